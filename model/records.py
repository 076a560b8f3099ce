#!/usr/bin/env python3
# budlna model records

import argparse
import math
import os
import subprocess
import sys
import time

import numpy

import bench

CORNERS = ["typical", "slow_cold", "slow_hot", "fast_cold"]
OUTPUT = os.path.join(bench.ROOT, "build", "model")


def corner_parameters(corner):
    # Block runs at the corner through signoff, which leaves the parameter file in the run folder
    bench.progress(f"block runs at {corner} through signoff sim")
    started = time.monotonic()
    result = subprocess.run(["signoff", "sim", "signoff/budlna.toml", "model", "--corner", corner],
                            cwd=bench.ROOT, capture_output=True, text=True)
    folder = os.path.join(bench.ROOT, "build", "signoff", "budlna.sim.model", "spec", "model", corner)
    params = os.path.join(folder, "budlna.params")
    if result.returncode != 0 or not os.path.isfile(params):
        raise bench.BenchError(f"signoff sim at {corner} failed: {(result.stdout + result.stderr).strip()[-400:]}")
    summary = result.stdout.splitlines()[0] if result.stdout else ""
    bench.progress(f"{corner} block runs took {time.monotonic() - started:.0f} s; {summary}")

    # Keep the corner's own copies, because the next corner empties the folder
    keep = os.path.join(OUTPUT, corner)
    os.makedirs(keep, exist_ok=True)
    for name in ("budlna.params", "header.spice", "cells.spice"):
        with open(os.path.join(folder, name)) as source, open(os.path.join(keep, name), "w") as target:
            target.write(source.read())
    # ngspice needs signoff's start-up file (threads, device models) outside signoff too
    with open(os.path.join(bench.ROOT, "build", "signoff", "budlna.sim.model", "spice", ".spiceinit")) as source:
        with open(os.path.join(keep, ".spiceinit"), "w") as target:
            target.write(source.read())
    os.environ["SPICE_USERINIT_DIR"] = keep
    settings = {"SIGNOFF_DIR": keep, "SIGNOFF_CORNER": corner,
                "SIGNOFF_HEADER": os.path.join(keep, "header.spice"), "SIGNOFF_NETLIST": os.path.join(keep, "cells.spice")}
    return settings, os.path.join(keep, "budlna.params")


def transistor_iip3(settings):
    # Two tones 100 MHz apart, read over 20 ns after 5 ns of settling
    bench.simulate("two_tone", settings, ["two_tone.txt"])
    sweep = bench.read_columns(os.path.join(settings["SIGNOFF_DIR"], "two_tone.txt"), ["chain"])
    inside = sweep["scale"] >= 5e-9
    time_axis, signal = sweep["scale"][inside], sweep["chain"][inside]
    amplitude = lambda hertz: abs(numpy.mean(signal * numpy.exp(-2j * numpy.pi * hertz * time_axis)))
    sides = [-30 + 10 * math.log10(amplitude(6.95e9) / amplitude(6.85e9)),
             -30 + 10 * math.log10(amplitude(7.05e9) / amplitude(7.15e9))]
    return min(sides)


def write_table(name, header, lines):
    path = os.path.join(OUTPUT, name)
    with open(path, "w") as handle:
        handle.write(header + "\n")
        handle.writelines(line + "\n" for line in lines)
    bench.progress(f"wrote {path}")


def p1db(dbm, gains):
    # First point 1 dB under the small-signal gain, interpolated
    target = gains[0] - 1
    for k in range(1, len(gains)):
        if gains[k] < target:
            return dbm[k - 1] + (dbm[k] - dbm[k - 1]) * (gains[k - 1] - target) / (gains[k - 1] - gains[k])
    raise bench.BenchError("the sweep ends before 1 dB of compression")


def linearity(corners):
    rows = []
    checks = []
    for corner in corners:
        settings, params = corner_parameters(corner)
        bench.progress(f"two tones on transistors at {corner}")
        checks.append((corner, transistor_iip3(settings)))
        results = bench.run_model(settings, params, "linearity")
        tones, pairs = results.get("tone"), results.get("twotone")
        if tones is None or pairs is None or len(pairs) != len(bench.BAND_HZ):
            raise bench.BenchError(f"the linearity run at {corner} printed too few results")
        for hertz, pair in zip(bench.BAND_HZ, pairs):
            sweep = tones[numpy.abs(tones[:, 0] - hertz) < 1e3]
            gains = bench.transducer_db(sweep[:, 3] + 1j * sweep[:, 4], sweep[:, 2])
            rows.append((corner, hertz / 1e9, gains[0], p1db(sweep[:, 1], gains), bench.iip3_dbm(pair)))
    write_table("linearity.csv", "corner,frequency_ghz,gain_db,p1db_in_dbm,iip3_dbm",
                [f"{row[0]},{row[1]:.3f},{row[2]:.3f},{row[3]:.2f},{row[4]:.2f}" for row in rows])
    print(f"{'corner':<10} {'GHz':>5} {'gain dB':>8} {'P1dB dBm':>9} {'IIP3 dBm':>9}")
    for row in rows:
        print(f"{row[0]:<10} {row[1]:5.2f} {row[2]:8.2f} {row[3]:9.2f} {row[4]:9.2f}")

    # Set the model's IIP3 at 7 GHz beside the transistors' own
    pairs = []
    for corner, value in checks:
        model = [row[4] for row in rows if row[0] == corner and abs(row[1] - 7.0) < 1e-6][0]
        pairs.append((corner, model, value))
    write_table("iip3_transistors.csv", "corner,model_iip3_dbm,transistor_iip3_dbm",
                [f"{corner},{model:.2f},{value:.2f}" for corner, model, value in pairs])
    for corner, model, value in pairs:
        print(f"{corner:<10} IIP3 at 7 GHz: model {model:.2f} dBm, transistors {value:.2f} dBm (signal path, 6.95 and 7.05 GHz)")


def detector(corners):
    rows = []
    for corner in corners:
        settings, params = corner_parameters(corner)
        results = bench.run_model(settings, params, "detector")
        levels = results.get("detector")
        if levels is None or len(levels) != 41:
            raise bench.BenchError(f"the detector run at {corner} printed too few results")
        for level in levels:
            rows.append((corner, level[1], 1000 * (level[2] - level[3])))
    write_table("detector_curve.csv", "corner,input_dbm,shift_mv",
                [f"{row[0]},{row[1]:.1f},{row[2]:.2f}" for row in rows])
    for corner in corners:
        picked = [row for row in rows if row[0] == corner and row[1] in (-45.0, -35.0, -25.0, -15.0, -5.0)]
        print(f"{corner:<10} " + "  ".join(f"{row[1]:.0f} dBm {row[2]:7.1f} mV" for row in picked))


def main():
    parser = argparse.ArgumentParser(description="budlna model records at each corner")
    parser.add_argument("record", choices=["linearity", "detector"])
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    arguments = parser.parse_args()
    os.makedirs(OUTPUT, exist_ok=True)
    try:
        if arguments.record == "linearity":
            linearity(arguments.corners)
        else:
            detector(arguments.corners)
    except bench.BenchError as error:
        print(f"model: FAIL {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
