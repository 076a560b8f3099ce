# gm table of the signal devices

import argparse
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from crossings import parse_figures  # noqa: E402

CONFIG = "signoff/crossings/crossings.toml"
BENCH = "gm"
CORNERS = ["typical", "slow_cold", "slow_hot", "fast_cold",
           "slow_cold_bcs", "fast_hot_bcs", "typical_wcs", "typical_bcs"]
DEVICES = ["m1", "m3", "m5", "m7", "m9"]
REFERENCE = "typical"


def read_corner(output, corner):
    """Return {device: (gm_ms, id_ma, gm_id)} from signoff's first line, or None."""
    figures = parse_figures(output, BENCH, corner)
    if figures is None:
        return None
    devices = {}
    for device in DEVICES:
        names = [f"gm_{device}_ms", f"id_{device}_ma", f"gm_id_{device}"]
        if any(name not in figures for name in names):
            return None

        # A name printed twice comes back as a range, which a single .op never gives
        values = [figures[name][1] for name in names]
        if any(low != high for low, high in values):
            return None
        devices[device] = tuple(low for low, _ in values)
    return devices


def run_corner(corner):
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--schematic", "--samples", "0", "-j", "1"]
    result = subprocess.run(command, capture_output=True, text=True)
    devices = read_corner(result.stdout, corner)
    if devices is None:
        output = (result.stdout + result.stderr).strip()
        first = output.splitlines()[0] if output else "no output"
        return None, f"exit {result.returncode}: {first}"
    return devices, ""


def table(results):
    reference = results.get(REFERENCE)
    width = max(len(corner) for corner in results) + 2
    lines = []

    # List gm with its ratio to typical
    lines.append("gm in mS (ratio to typical), schematic operating points")
    lines.append("corner".ljust(width) + "".join(device.upper().rjust(17) for device in DEVICES))
    for corner, devices in results.items():
        if devices is None:
            lines.append(corner.ljust(width) + "FAILED".rjust(17))
            continue
        cells = []
        for device in DEVICES:
            gm = devices[device][0]
            ratio = f"{gm / reference[device][0]:.3f}" if reference else "n/a"
            cells.append(f"{gm:.2f} ({ratio})".rjust(17))
        lines.append(corner.ljust(width) + "".join(cells))

    # List drain current and gm/Id
    for title, index, form in (("drain current in mA", 1, "{:.3f}"), ("gm/Id in 1/V", 2, "{:.2f}")):
        lines.append("")
        lines.append(title)
        lines.append("corner".ljust(width) + "".join(device.upper().rjust(10) for device in DEVICES))
        for corner, devices in results.items():
            if devices is None:
                lines.append(corner.ljust(width) + "FAILED".rjust(10))
                continue
            lines.append(corner.ljust(width)
                         + "".join(form.format(devices[device][index]).rjust(10) for device in DEVICES))
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Print gm of M1, M3, M5, M7 and M9 at each corner.")
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    corners = list(dict.fromkeys(parser.parse_args().corners))

    # Run one corner at a time
    results = {}
    failures = []
    for corner in corners:
        print(f"gm_table: {BENCH} at {corner}", flush=True)
        devices, reason = run_corner(corner)
        results[corner] = devices
        if devices is None:
            failures.append(corner)
            print(f"gm_table: {corner} FAILED, {reason}", flush=True)

    print()
    print(table(results))
    if failures:
        print(f"\ngm_table: no figures at {', '.join(failures)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
