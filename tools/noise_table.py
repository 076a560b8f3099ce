#!/usr/bin/env python3
"""Noise split

"""

import re
import sys

import numpy as np

GROUPS = [
    (r"xfront\.xin\.xm[12]$", "M1/M2 (CG pair)"),
    (r"xfront\.xin\.xm[34]$", "M3/M4 (CS pair)"),
    (r"xfront\.xin\.xr1[pn]$", "R1"),
    (r"xfront\.xin\.xr3[pn]$", "R3"),
    (r"xfront\.xin\.xrb\d$", "input gate resistors"),
    (r"xfront\.xin\.", "input stage, other"),
    (r"xfront\.xlin[pn]\.", "Lin"),
    (r"xfront\.xl1[pn]\.", "L1"),
    (r"xfront\.xl3[pn]\.", "L3"),
    (r"xfront\.xl5[pn]\.", "L5"),
    (r"xfront\.xgain\.xm\d$", "M5 to M8 (gain stage)"),
    (r"xfront\.xgain\.xr5[pn]$", "R5"),
    (r"xfront\.xgain\.", "gain stage, other"),
    (r"xbuf\.", "buffer"),
    (r"xdet\.", "detector"),
    (r"xbias\.", "bias"),
    (r"xbi\.", "input balun"),
    (r"", "other"),
]


def read_raw(path):
    """Return the variable names and the value matrix of an ASCII raw file."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + i].split()[1] for i in range(count)]
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise SystemExit(f"noise_table: {path} is not an ASCII raw file ({error})")
    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if fields:
            numbers.append(float(fields[-1]))
    if len(numbers) != count * points:
        raise SystemExit(f"noise_table: {path} holds {len(numbers)} values, expected {count * points}")
    return names, np.array(numbers).reshape(points, count)


def device_of(name):
    """Return the instance path of a device's total noise, or None for a part."""
    match = re.fullmatch(r"onoise_n\.xdut\.(.+)\.n(?:sg13_lv_nmos|sg13_lv_pmos|r1)", name)
    if match:
        return match.group(1)
    match = re.fullmatch(r"onoise_r\.(.+)", name)
    if match and match.group(1).endswith(("_thermal", "_1overf")):
        return None
    if match and not match.group(1).startswith(("rsrc", "xbo.", "rload")):
        return match.group(1).replace("xdut.", "", 1)
    return None


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: noise_table.py RUN_FOLDER/noise_split.raw")
    names, values = read_raw(sys.argv[1])
    column = {name: index for index, name in enumerate(names)}
    for needed in ("frequency", "source_290k"):
        if needed not in column:
            raise SystemExit(f"noise_table: {needed} is missing from {sys.argv[1]}")
    frequency = values[:, column["frequency"]]
    source = values[:, column["source_290k"]]

    # Sum each group's noise power over the source's own
    shares = {}
    seen = set()
    for name, index in column.items():
        device = device_of(name)
        if device is None or name in seen:
            continue
        seen.add(name)
        label = next(label for pattern, label in GROUPS if re.search(pattern, device))
        shares[label] = shares.get(label, 0) + values[:, index] ** 2 / source

    # Print the table at the band edges and centre
    picks = [int(np.argmin(abs(frequency - f))) for f in (6e9, 7e9, 8e9)]
    print(f"{'group':<26}" + "".join(f"{frequency[i] / 1e9:>8.1f} GHz" for i in picks))
    for label, share in sorted(shares.items(), key=lambda item: -max(item[1][picks])):
        print(f"{label:<26}" + "".join(f"{share[i]:>12.3f}" for i in picks))
    total = sum(shares.values())
    print(f"{'sum of the groups':<26}" + "".join(f"{total[i]:>12.3f}" for i in picks))

    # Take F - 1 from the whole output noise as the bench does
    if "nf_total_db" in column:
        bench = 10 ** (values[:, column["nf_total_db"]] / 10) - 1
        print(f"{'F - 1 of the bench':<26}" + "".join(f"{bench[i]:>12.3f}" for i in picks))


if __name__ == "__main__":
    main()
