# Noise table tests

import os
import shutil
import subprocess
import sys
import tempfile

from results import record, summary

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TABLE = [sys.executable, os.path.join(ROOT, "tools", "noise_table.py")]
CORNER_KELVIN = 358.15
TOLERANCE = 2e-4

# Hand terms of F - 1 for the attenuator at 85 C between ideal baluns
# Every resistor is a series voltage in its branch, so its term is
# (T / 290) (R / 50) |H / H_source|^2, with H the output current per volt.
# The input balun is taken to 290 K, so its T / 290 is 1.
ARM_OHM = 35.355
SOURCE_OHM = 50 + 1 + 1
SHUNT_OHM = 2 * ARM_OHM
LOAD_OHM = 1.414 ** 2 * (50 + 1) + 1.414 ** 2
BRANCH_OHM = 2 * ARM_OHM + LOAD_OHM


def parallel(first, second):
    return first * second / (first + second)


GAIN_SOURCE = SHUNT_OHM / (SHUNT_OHM + BRANCH_OHM) / (SOURCE_OHM + parallel(SHUNT_OHM, BRANCH_OHM))
GAIN_SHUNT = SOURCE_OHM / (SOURCE_OHM + BRANCH_OHM) / (SHUNT_OHM + parallel(SOURCE_OHM, BRANCH_OHM))
GAIN_SERIES = 1 / (BRANCH_OHM + parallel(SOURCE_OHM, SHUNT_OHM))
HOT = CORNER_KELVIN / 290
HAND = {
    "xbi.rp": 1 / 50,
    "xbi.rs": 1 / 50,
    "xdut.rshp": HOT * ARM_OHM / 50 * (GAIN_SHUNT / GAIN_SOURCE) ** 2,
    "xdut.rshn": HOT * ARM_OHM / 50 * (GAIN_SHUNT / GAIN_SOURCE) ** 2,
    "xdut.rsep": HOT * ARM_OHM / 50 * (GAIN_SERIES / GAIN_SOURCE) ** 2,
    "xdut.rsen": HOT * ARM_OHM / 50 * (GAIN_SERIES / GAIN_SOURCE) ** 2,
}
PINS = ("rsup", "ren", "rstart", "rrst", "rclk", "rvth")


def run_bench(folder):
    with open(os.path.join(ROOT, "benches", "noise.sp")) as handle:
        deck = handle.read()
    deck = deck.replace(".include ../circuits/budlna.sp", f".include {ROOT}/tests/cases/attenuator.sp")
    deck = deck.replace(".include bench_balun.sp", f".include {ROOT}/tests/cases/ideal_balun.sp")
    deck = deck.replace("$ROOT", ROOT)
    deck += ".temp 85\n.param vdd=1.2 atten_dtemp=0\n"
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write(deck)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=folder)
    return subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=120)


def run_table(path):
    return subprocess.run(TABLE + ["--devices", path], capture_output=True, text=True, timeout=60)


def rows(output):
    table = {}
    for line in output.splitlines():
        fields = line.rsplit(None, 3)
        try:
            table[fields[0]] = [float(field) for field in fields[1:]]
        except (ValueError, IndexError):
            continue
    return table


def check_known_answers(raw):
    print("noise_table: attenuator at 85 C between ideal baluns, through benches/noise.sp", flush=True)
    table = run_table(raw)
    record("table_exit", table.returncode == 0, f"exit {table.returncode} {table.stderr.strip()}")
    got = rows(table.stdout)

    # Compare each device's term with its hand value at 6, 7 and 8 GHz
    for device, want in HAND.items():
        values = got.get(device, [])
        ok = len(values) == 3 and all(abs(value - want) <= TOLERANCE for value in values)
        record(f"term_{device}", ok, f"{values} (want {want:.4f} within {TOLERANCE:g})")
    pins = [max(got.get(pin, [1])) for pin in PINS]
    record("bench_pins_silent", max(pins) <= TOLERANCE, f"largest {max(pins):.4f}")

    # Hold the sum to the bench's F - 1 and to the hand sum
    total = got.get("sum of the terms", [])
    bench = got.get("bench F - 1 (nf_total_db)", [])
    want = sum(HAND.values())
    record("sum_is_bench", len(total) == 3 and len(bench) == 3 and all(abs(a - b) <= 1e-4 for a, b in zip(total, bench)), f"sum {total}, bench {bench}")
    record("sum_is_hand", len(total) == 3 and all(abs(value - want) <= 1e-3 for value in total),
           f"{total} (want {want:.4f} within 0.001)")

    # Show that a missing rescale or a factor of 2 lies outside the tolerance
    mistakes = {
        "balun_rescale_left_out": ("xbi.rp", HAND["xbi.rp"] * HOT),
        "attenuator_rescaled": ("xdut.rshp", HAND["xdut.rshp"] / HOT),
        "factor_of_2": ("xbi.rs", HAND["xbi.rs"] * 2),
    }
    for name, (device, wrong) in mistakes.items():
        values = got.get(device, [])
        ok = bool(values) and abs(values[1] - wrong) > 5 * TOLERANCE
        record(f"catches_{name}", ok, f"{device} {values[1] if values else None} against {wrong:.4f}")


def edit_raw(source, target, change):
    with open(source) as handle:
        lines = handle.read().splitlines(keepends=True)
    with open(target, "w") as handle:
        handle.writelines(change(lines))


def value_line(lines, point, name):
    """Return the line index of one variable's value at one point."""
    count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
    start = lines.index("Variables:\n") + 1
    variable = next(index for index in range(count) if lines[start + index].split()[1] == name)
    wanted = point * count + variable
    filled = [index for index in range(lines.index("Values:\n") + 1, len(lines)) if lines[index].strip()]
    return filled[wanted]


def set_value(lines, point, name, change):
    index = value_line(lines, point, name)
    fields = lines[index].split()
    fields[-1] = change(fields[-1])
    lines[index] = "\t".join(fields) + "\n"
    return lines


def check_bad_inputs(raw, work):
    print("noise_table: missing and garbled inputs", flush=True)
    changes = {
        "empty": lambda lines: [],
        "truncated": lambda lines: lines[:-40],
        "no_source_290k": lambda lines: [line.replace("\tsource_290k\t", "\tsource_other\t") for line in lines],
        "no_nf_total_db": lambda lines: [line.replace("\tnf_total_db\t", "\tnf_other\t") for line in lines],
        "garbled_value": lambda lines: set_value(lines, 8, "onoise_r.xdut.rsep", lambda field: "garbled"),
        "nan_value": lambda lines: set_value(lines, 3, "onoise_r.xbi.rp", lambda field: "nan"),
        "device_doubled": lambda lines: set_value(lines, 8, "onoise_r.xdut.rshp",
                                                  lambda field: f"{2 * float(field):.15e}"),
        "bench_shifted": lambda lines: set_value(lines, 8, "nf_total_db",
                                                 lambda field: f"{float(field) + 0.1:.15e}"),
    }
    cases = {"missing": os.path.join(work, "missing.raw")}
    for label, change in changes.items():
        cases[label] = os.path.join(work, f"{label}.raw")
        edit_raw(raw, cases[label], change)
    for label, path in cases.items():
        table = run_table(path)
        reason = table.stderr.strip().splitlines()[-1] if table.stderr.strip() else "no reason given"
        ok = table.returncode != 0 and reason.startswith("noise_table:")
        record(f"rejects_{label}", ok, f"exit {table.returncode}, {reason}")


def main():
    work = tempfile.mkdtemp(prefix="noise_table_")
    try:
        bench = run_bench(work)
        raw = os.path.join(work, "noise_split.raw")
        record("bench_wrote_raw", bench.returncode == 0 and os.path.exists(raw),
               f"exit {bench.returncode}, {'noise_split.raw written' if os.path.exists(raw) else 'no noise_split.raw'}")
        if os.path.exists(raw):
            check_known_answers(raw)
            check_bad_inputs(raw, work)
    finally:
        shutil.rmtree(work, ignore_errors=True)
    return summary()


if __name__ == "__main__":
    sys.exit(main())
