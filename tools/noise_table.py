#!/usr/bin/env python3
"""Terms of F - 1 by device

"""

import argparse
import re
import sys

import numpy as np

GROUPS = [
    (r"^xdut\.xfront\.xin\.xm[12]$", "M1/M2 (CG pair)"),
    (r"^xdut\.xfront\.xin\.xm[34]$", "M3/M4 (CS pair)"),
    (r"^xdut\.xfront\.xin\.xr1[pn](_\d+)?$", "R1"),
    (r"^xdut\.xfront\.xin\.xr3[pn](_\d+)?$", "R3"),
    (r"^xdut\.xfront\.xin\.xrb\d(_\d+)?$", "input gate resistors"),
    (r"^xdut\.xfront\.xin\.", "input stage, other"),
    (r"^xdut\.xfront\.xlin[pn]\.", "Lin"),
    (r"^xdut\.xfront\.xl1[pn]\.", "L1"),
    (r"^xdut\.xfront\.xl3[pn]\.", "L3"),
    (r"^xdut\.xgain\.xl5[pn]\.", "L5"),
    (r"^xdut\.xgain\.xgain\.xm\d$", "M5 to M8 (gain stage)"),
    (r"^xdut\.xgain\.xgain\.xr5[pn]$", "R5"),
    (r"^xdut\.xgain\.", "gain stage, other"),
    (r"^xdut\.xbuf\.", "buffer"),
    (r"^xdut\.xdet\.", "detector"),
    (r"^xdut\.xbias\.", "bias"),
    (r"^xdut\.(xcmp|xclk|xseq)\.", "comparator and clock"),
    (r"^xbi\.", "input balun"),
    (r"^[^.]+$", "bench pins"),
    (r"", "other"),
]

# Handled as benches/noise.sp handles them
SOURCE = "rsrc"
INPUT_BALUN = ("xbi.rp", "xbi.rs")
RECEIVER = ("xbo.rp", "xbo.rs")
NEEDED = ("frequency", "onoise_spectrum", "onoise_" + SOURCE, "source_290k", "nf_total_db")
TOLERANCE = 1e-6


def fail(message):
    raise SystemExit(f"noise_table: {message}")


def read_raw(path):
    """Return the variable names and the value matrix of an ASCII raw file."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        fail(f"cannot read {path} ({error.strerror})")
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + i].split()[1] for i in range(count)]
        values_at = lines.index("Values:") + 1
        numbers = [float(line.split()[-1]) for line in lines[values_at:] if line.split()]
    except (StopIteration, ValueError, IndexError) as error:
        fail(f"{path} is not an ASCII raw file ({error})")
    if len(numbers) != count * points or points == 0:
        fail(f"{path} holds {len(numbers)} values, expected {count * points}")
    values = np.array(numbers).reshape(points, count)
    if not np.all(np.isfinite(values)):
        fail(f"{path} holds values that are not numbers")
    return names, values


def device_totals(names):
    """Return the noise vectors that are a device's total, not one of its parts."""
    vectors = {name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"}

    # A part is its device's total followed by an underscore and the part's name
    def is_part(name):
        return any(name[index] == "_" and name[:index] in vectors for index in range(len("onoise_") + 1, len(name)))

    return sorted(name for name in vectors if not is_part(name))


def instance_of(vector):
    """Return the instance path of a device's total noise vector."""
    name = vector[len("onoise_"):]
    match = re.fullmatch(r"([a-z])\.(.+)", name)
    if not match:
        return name

    # A kit device is one element inside the kit's subcircuit, named for its model
    path = match.group(2)
    if match.group(1) == "n":
        path = path.rsplit(".", 1)[0]
    return path


def terms_of_f(names, values):
    """Return the frequencies, each device's term of F - 1 and the bench's F - 1."""
    column = {}
    for index, name in enumerate(names):
        column.setdefault(name, index)
    for needed in NEEDED:
        if needed not in column:
            fail(f"{needed} is missing")
    frequency = values[:, column["frequency"]]
    source_290k = values[:, column["source_290k"]]
    scale = source_290k / values[:, column["onoise_" + SOURCE]] ** 2

    # Check that the devices add up to the whole output noise
    totals = device_totals(names)
    power = {instance_of(name): values[:, column[name]] ** 2 for name in totals}
    whole = values[:, column["onoise_spectrum"]] ** 2
    if len(power) != len(totals) or np.max(abs(sum(power.values()) / whole - 1)) > TOLERANCE:
        fail("the devices' noise does not add up to the whole output noise")

    # Take the input balun to 290 K and leave out the source and the receiver
    terms = {}
    for device, noise in power.items():
        if device == SOURCE or device in RECEIVER:
            continue
        if device in INPUT_BALUN:
            noise = scale * noise
        terms[device] = noise / source_290k
    bench = 10 ** (values[:, column["nf_total_db"]] / 10) - 1
    return frequency, terms, bench


def group_of(device):
    return next(label for pattern, label in GROUPS if re.search(pattern, device))


def print_rows(title, rows, picks, digits):
    print(f"{title:<34}" + "".join(f"{frequency / 1e9:>8.1f} GHz" for frequency in picks[1]))
    for label, term in sorted(rows.items(), key=lambda item: (-max(item[1][picks[0]]), item[0])):
        print(f"{label:<34}" + "".join(f"{term[i]:>12.{digits}f}" for i in picks[0]))


def main():
    parser = argparse.ArgumentParser(description="Terms of F - 1 from the noise bench's noise_split.raw")
    parser.add_argument("raw", help="RUN_FOLDER/noise_split.raw")
    parser.add_argument("--devices", action="store_true", help="one row a device instead of a group")
    arguments = parser.parse_args()

    names, values = read_raw(arguments.raw)
    frequency, terms, bench = terms_of_f(names, values)

    # Print the terms at the band edges and centre
    picks = [int(np.argmin(abs(frequency - f))) for f in (6e9, 7e9, 8e9)]
    picks = (picks, frequency[picks])
    if arguments.devices:
        print_rows("term of F - 1 (device)", terms, picks, 4)
    else:
        groups = {}
        for device, term in terms.items():
            label = group_of(device)
            groups[label] = groups.get(label, 0) + term
        print_rows("term of F - 1 (group)", groups, picks, 3)
    total = sum(terms.values())
    digits = 4 if arguments.devices else 3
    print(f"{'sum of the terms':<34}" + "".join(f"{total[i]:>12.{digits}f}" for i in picks[0]))
    print(f"{'bench F - 1 (nf_total_db)':<34}" + "".join(f"{bench[i]:>12.{digits}f}" for i in picks[0]))

    # Hold the sum to the bench's F - 1 before the input balun loss is taken out
    worst = float(np.max(abs(total - bench) / (1 + bench)))
    if worst > TOLERANCE:
        fail(f"the terms add up to {worst:.2g} away from the bench's F - 1 (nf_total_db)")
    print(f"noise_table: the terms add up to the bench's F - 1 (nf_total_db, input balun loss not taken out) "
          f"within {TOLERANCE:g} at every frequency")


if __name__ == "__main__":
    main()
