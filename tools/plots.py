# Datasheet plots
# This script generates the PNG files in doc/plots/ from runs that it makes
# itself. The PNGs are committed beside it, so rerun it after a design change.

import argparse
import concurrent.futures
import csv
import json
import math
import os
import shutil
import subprocess
import sys
import threading
import time
import tomllib

CONFIG = "signoff/budlna.toml"
LIMITS = "signoff/budlna.limits.toml"
RUNS = "build/plots"
PLOTS = "doc/plots"
CORNERS = ["typical", "slow_cold", "slow_hot", "fast_cold"]
CORE = ["lna_input", "bias"]
DETECTOR_CURVE = "build/model/detector_curve.csv"
DETECTOR_HEADER = ["corner", "input_dbm", "shift_mv"]
LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
TEXT_DATATYPE = 25
LABEL_GAP = 9
STEPS = ["sparam", "noise", "compression", "detector", "core"]
SIMULATIONS = 2

# slow_cold is the corner of least P1dB in the CI run of this tree, so the
# compression curve is drawn there and at typical only.
COMPRESSION_CORNERS = ["typical", "slow_cold"]

# Each simulated step: its bench, its corners and the file its deck writes
BENCHES = {
    "sparam": ("sparam", CORNERS, "sparam_curves.txt"),
    "noise": ("noise", CORNERS, "nf_curve.txt"),
    "compression": ("compression", COMPRESSION_CORNERS, "compression_curve.txt"),
}

STYLE = {
    "typical": ("#1f4e9a", "-"),
    "slow_cold": ("#2a9d8f", "--"),
    "slow_hot": ("#c0392b", "-."),
    "fast_cold": ("#8e44ad", ":"),
}

print_lock = threading.Lock()


def say(text):
    with print_lock:
        print(f"plots: {text}", flush=True)


def fail(text):
    raise SystemExit(f"plots: FAILED: {text}")


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3})
    return plt


def read_limits():
    if not os.path.isfile(LIMITS):
        fail(f"{LIMITS} does not exist")
    with open(LIMITS, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    return {row["name"]: row for row in rows}


def limit(limits, name, key):
    if name not in limits or key not in limits[name]:
        fail(f"{LIMITS} has no {key} for row {name}")
    return limits[name][key]


# Check every input before the first run

def check_inputs(steps, detector_curve, klayout_python):
    if any(step in BENCHES for step in steps):
        if shutil.which("signoff") is None:
            fail("signoff is not on PATH")
        if not os.path.isfile(CONFIG):
            fail(f"{CONFIG} does not exist")
        for cell in CORE:
            netlist = f"build/extracted/{cell}.merged.spice"
            if not os.path.isfile(netlist):
                fail(f"{netlist} does not exist; run make extract first")
        if not os.path.isfile("build/sequencer.vvp"):
            fail("build/sequencer.vvp does not exist; run make cosim first")
    if "detector" in steps and not os.path.isfile(detector_curve):
        fail(f"{detector_curve} does not exist; make model-detector writes it")
    if "core" in steps:
        for cell in CORE:
            if not os.path.isfile(f"build/layout/{cell}.gds"):
                fail(f"build/layout/{cell}.gds does not exist; run make layout first")
        if shutil.which(klayout_python) is None:
            fail(f"{klayout_python} (the Python with the klayout module) does not exist")
        if not os.environ.get("PDK_ROOT"):
            fail("PDK_ROOT is not set")


# Run the benches, two at a time

def parse_figures(stdout, bench, corner):
    head = f"{bench} {corner}: "
    lines = stdout.splitlines()
    if not lines or not lines[0].startswith(head):
        return None
    # A name printed more than once comes as its range, low..high
    figures = {}
    for item in lines[0][len(head):].split(", "):
        name, _, value = item.partition("=")
        try:
            numbers = [float(end) for end in value.split("..")]
        except ValueError:
            return None
        if len(numbers) > 2 or not all(math.isfinite(number) for number in numbers):
            return None
        figures[name.strip()] = numbers[0] if len(numbers) == 1 else value
    return figures


def run_bench(bench, corner, data_file):
    out = os.path.join(RUNS, f"{bench}_{corner}")
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner,
               "--samples", "0", "-j", "1", "--out", out]
    say(f"{bench} at {corner} started: {' '.join(command)}")
    start = time.monotonic()
    result = subprocess.run(command, capture_output=True, text=True)
    seconds = time.monotonic() - start

    # A missed row exits with 1, which is still a run with its figures
    figures = parse_figures(result.stdout, bench, corner)
    missed = [line for line in result.stdout.splitlines() if line.startswith("row ") and ", missed" in line]
    if figures is None or result.returncode not in (0, 1) or (result.returncode == 1 and not missed):
        text = (result.stdout + result.stderr).strip().splitlines()
        error = f"{bench} at {corner} FAILED after {seconds:.0f} s, exit {result.returncode}: " \
                f"{text[0] if text else 'no output'}"
        say(error)
        return None, error
    path = os.path.join(out, "spec", bench, corner, data_file)
    if not os.path.isfile(path):
        error = f"{bench} at {corner} wrote no {path}"
        say(error)
        return None, error
    printed = ", ".join(f"{name}={value}" for name, value in figures.items())
    record = {"bench": bench, "corner": corner, "command": " ".join(command),
              "seconds": round(seconds), "figures": figures, "data": path}
    say(f"{bench} at {corner} done in {seconds:.0f} s: {printed}")
    for line in missed:
        say(f"  {line}")
    return record, None


def run_benches(steps, jobs):
    wanted = [(BENCHES[step][0], corner, BENCHES[step][2])
              for step in steps if step in BENCHES for corner in BENCHES[step][1]]
    if not wanted:
        return {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_bench, *job) for job in wanted]
        results = [future.result() for future in futures]
    errors = [error for _, error in results if error]
    if errors:
        fail(f"{len(errors)} of {len(wanted)} runs failed")

    # Keep the list of runs beside them
    records = {(record["bench"], record["corner"]): record for record, _ in results}
    with open(os.path.join(RUNS, "runs.json"), "w") as handle:
        json.dump(list(records.values()), handle, indent=1)
    return records


# Read the curves that the decks wrote

def read_columns(path, names):
    with open(path) as handle:
        header = handle.readline().split()
        if header[:len(names)] != names:
            fail(f"{path} has columns {header}, not {names}")
        columns = [[] for _ in names]
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            try:
                values = [float(field) for field in fields[:len(names)]]
            except ValueError:
                values = []
            if len(values) != len(names) or not all(math.isfinite(value) for value in values):
                fail(f"{path} line {number} is not {len(names)} numbers")
            for column, value in zip(columns, values):
                column.append(value)
    if len(columns[0]) < 2:
        fail(f"{path} holds fewer than two points")
    return columns


def band(columns, low=6e9, high=8e9):
    keep = [index for index, frequency in enumerate(columns[0]) if low - 1 <= frequency <= high + 1]
    return [[column[index] for index in keep] for column in columns]


def save(plt, figure, output, name, colours=None):
    path = os.path.join(output, name)
    figure.savefig(path, dpi=100, pil_kwargs={"optimize": True})
    plt.close(figure)

    # Reduce the layout picture to a palette, because its fill patterns
    # make a full-colour PNG several times larger
    if colours:
        from PIL import Image
        with Image.open(path) as image:
            reduced = image.convert("RGB").quantize(colors=colours, dither=Image.Dither.NONE)
        reduced.save(path, optimize=True)
    size = os.path.getsize(path) / 1000
    say(f"wrote {path} ({size:.0f} kB)")
    if size > 100:
        say(f"  {path} is over 100 kB")


# Draw the frequency plots at every corner

def plot_band(plt, records, bench, names, column, title, label, bounds, output, name):
    figure, axes = plt.subplots(figsize=(6.0, 3.4))
    for corner in CORNERS:
        record = records[(bench, corner)]
        columns = band(read_columns(record["data"], names))
        colour, line = STYLE[corner]
        axes.plot([f / 1e9 for f in columns[0]], columns[column], color=colour, linestyle=line,
                  linewidth=1.6, label=corner)
    for value, text, line in bounds:
        axes.axhline(value, color="black", linestyle=line, linewidth=1.0)
        axes.annotate(text, (6.02, value), xytext=(0, 3), textcoords="offset points", fontsize=8)
    axes.set_xlim(6.0, 8.0)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel(label)
    axes.set_title(title)
    axes.legend(loc="best", fontsize=8)
    figure.tight_layout()
    save(plt, figure, output, name)


def plot_sparam(plt, records, limits, output):
    names = ["frequency", "s21db", "s11db", "mu"]
    s21 = limit(limits, "s21", "min")
    s11 = limit(limits, "s11", "max")
    stretch = limit(limits, "s11_stretch", "max")
    plot_band(plt, records, "sparam", names, 1, "S21, extracted core (sparam bench)", "S21 (dB)",
              [(s21, f"limit {s21:g} dB", "--")], output, "s21.png")
    plot_band(plt, records, "sparam", names, 2, "S11, extracted core (sparam bench)", "S11 (dB)",
              [(s11, f"limit {s11:g} dB", "--"), (stretch, f"stretch {stretch:g} dB", ":")],
              output, "s11.png")


def plot_noise(plt, records, limits, output):
    nf = limit(limits, "nf", "max")
    plot_band(plt, records, "noise", ["frequency", "nf_db"], 1, "NF, extracted core (noise bench)",
              "NF (dB)", [(nf, f"limit {nf:g} dB", "--")], output, "nf.png")


# Draw the compression curves

def plot_compression(plt, records, limits, output):
    p1db_limit = limit(limits, "p1db", "min")
    figure, axes = plt.subplots(figsize=(6.0, 3.6))
    for corner in COMPRESSION_CORNERS:
        record = records[("compression", corner)]
        pin, pout = read_columns(record["data"], ["pin_dbm", "pout_dbm"])
        colour, line = STYLE[corner]
        axes.plot(pin, pout, color=colour, linestyle=line, marker="o", markersize=3, linewidth=1.4,
                  label=corner)

        # Extend the first step's gain as the linear response
        gain = pout[0] - pin[0]
        axes.plot([pin[0], pin[-1]], [pin[0] + gain, pin[-1] + gain], color=colour, linewidth=0.8,
                  linestyle=(0, (2, 2)))

        # Mark the P1dB that the bench printed
        p1db = record["figures"]["p1db_in_dbm"]
        out = interpolate(pin, pout, p1db)
        axes.plot([p1db], [out], marker="s", color=colour, markersize=6, markerfacecolor="none")
        axes.annotate(f"P1dB {p1db:.2f} dBm", (p1db, out), xytext=(6, -14), textcoords="offset points",
                      fontsize=8, color=colour)
    axes.axvline(p1db_limit, color="black", linestyle="--", linewidth=1.0)
    axes.annotate(f"limit {p1db_limit:g} dBm", (p1db_limit, axes.get_ylim()[0]), xytext=(3, 4),
                  textcoords="offset points", fontsize=8)
    axes.set_xlabel("Input power at the device pins (dBm)")
    axes.set_ylabel("Output power at the device pins (dBm)")
    axes.set_title("Output against input power at 7 GHz, extracted core (compression bench)")
    axes.title.set_fontsize(9)
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    save(plt, figure, output, "p1db.png")


def interpolate(xs, ys, x):
    for index in range(len(xs) - 1):
        if xs[index] <= x <= xs[index + 1]:
            share = (x - xs[index]) / (xs[index + 1] - xs[index])
            return ys[index] + share * (ys[index + 1] - ys[index])
    fail(f"P1dB {x} dBm lies outside the stepped input range")


# Draw the detector curve

def read_detector_curve(path):
    curves = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or [field.strip() for field in header] != DETECTOR_HEADER:
            fail(f"{path} must begin with the header {','.join(DETECTOR_HEADER)}, not {header}")
        for number, row in enumerate(reader, start=2):
            if not row or not "".join(row).strip():
                continue
            if len(row) != 3 or not row[0].strip():
                fail(f"{path} line {number} is not corner,input_dbm,shift_mv")
            try:
                power, shift = float(row[1]), float(row[2])
            except ValueError:
                fail(f"{path} line {number} holds no number: {','.join(row)}")
            if not (math.isfinite(power) and math.isfinite(shift)):
                fail(f"{path} line {number} holds a value that is not finite")
            curves.setdefault(row[0].strip(), []).append((power, shift))
    if not curves:
        fail(f"{path} holds no data")
    for corner, points in curves.items():
        if len(points) < 2:
            fail(f"{path} holds fewer than two points at {corner}")
    return curves


def plot_detector(plt, path, limits, output):
    shift_limit = limit(limits, "testmode", "min")
    curves = read_detector_curve(path)
    say(f"read {path}: {', '.join(f'{corner} {len(points)} points' for corner, points in curves.items())}")
    figure, axes = plt.subplots(figsize=(6.0, 3.4))
    for corner, points in curves.items():
        points.sort()
        colour, line = STYLE.get(corner, (None, "-"))
        axes.plot([point[0] for point in points], [point[1] for point in points], color=colour,
                  linestyle=line, marker="o", markersize=3, linewidth=1.4, label=corner)
    axes.axhline(shift_limit, color="black", linestyle="--", linewidth=1.0)
    axes.annotate(f"limit {shift_limit:g} mV at -25 dBm", (axes.get_xlim()[0], shift_limit), xytext=(3, 3),
                  textcoords="offset points", fontsize=8)
    axes.axvline(-25, color="grey", linestyle=":", linewidth=1.0)
    if all(point[1] > 0 for points in curves.values() for point in points):
        axes.set_yscale("log")
    axes.set_xlabel("Input power (dBm)")
    axes.set_ylabel("Detector output shift (mV)")
    axes.set_title(f"Detector output against input power ({os.path.basename(path)})")
    axes.legend(loc="best", fontsize=8)
    figure.tight_layout()
    save(plt, figure, output, "detector.png")


# Render a drawn cell with KLayout
# This part runs under the Python that has the klayout module.

def render_cell(gds, png, info):
    import klayout.db as db
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 700, 700)
    box = view.box()

    # Keep the port labels, which the plot writes in its own font
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    pins = []
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype != TEXT_DATATYPE:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                pins.append([shape.text_string, shape.text_dpos.x, shape.text_dpos.y])
    cell_box = top.dbbox()
    with open(info, "w") as handle:
        json.dump({"cell": top.name, "view": [box.left, box.bottom, box.right, box.top],
                   "cell_box": [cell_box.left, cell_box.bottom, cell_box.right, cell_box.top],
                   "pins": pins}, handle)


def plot_core(plt, klayout_python, output):
    folder = os.path.join(RUNS, "core")
    os.makedirs(folder, exist_ok=True)
    figure, panels = plt.subplots(1, len(CORE), figsize=(9.0, 4.9))
    for axes, cell in zip(panels, CORE):
        gds = f"build/layout/{cell}.gds"
        png = os.path.join(folder, f"{cell}.png")
        info = os.path.join(folder, f"{cell}.json")
        say(f"rendering {gds} with {klayout_python}")
        result = subprocess.run([klayout_python, __file__, "--render", gds, png, info],
                                capture_output=True, text=True)
        if result.returncode != 0 or not os.path.isfile(png) or not os.path.isfile(info):
            fail(f"rendering {gds} failed: {(result.stdout + result.stderr).strip()}")
        with open(info) as handle:
            data = json.load(handle)
        if not data["pins"]:
            fail(f"{gds} has no port labels on a text layer (datatype {TEXT_DATATYPE})")
        left, bottom, right, top = data["view"]
        axes.imshow(plt.imread(png), extent=[left, right, bottom, top], interpolation="antialiased")

        # Name the ports beside the edge, spread apart where labels crowd
        for side in ("left", "right"):
            pins = sorted((pin for pin in data["pins"] if (pin[1] < 0) == (side == "left")),
                          key=lambda pin: pin[2])
            last = -math.inf
            for name, x, y in pins:
                placed = max(y, last + LABEL_GAP)
                last = placed
                shift = -12 if side == "left" else 12
                axes.annotate(name, (x, y), xytext=(x + shift, placed), textcoords="data",
                              ha="right" if side == "left" else "left", va="center", fontsize=7,
                              color="#003366", arrowprops={"arrowstyle": "-", "linewidth": 0.5,
                                                           "color": "#003366"})
        cell_left, cell_bottom, cell_right, cell_top = data["cell_box"]
        axes.set_title(f"{cell}, {cell_right - cell_left:.0f} x {cell_top - cell_bottom:.0f} um")
        axes.set_xlim(cell_left - 40, cell_right + 40)
        axes.set_ylim(cell_bottom - 5, cell_top + 5)
        axes.set_xlabel("x (um)")
        axes.grid(False)
    panels[0].set_ylabel("y (um)")
    figure.tight_layout()
    save(plt, figure, output, "core.png", colours=48)


def main():
    if len(sys.argv) == 5 and sys.argv[1] == "--render":
        render_cell(*sys.argv[2:])
        return 0

    parser = argparse.ArgumentParser(description="Make the datasheet plots from their own runs.")
    parser.add_argument("steps", nargs="*", default=STEPS, help=f"some of {' '.join(STEPS)}")
    parser.add_argument("--detector-curve", default=DETECTOR_CURVE)
    parser.add_argument("--klayout-python", default=os.environ.get("PYTHON_EXE", "python3"))
    parser.add_argument("--output", default=PLOTS)
    parser.add_argument("--jobs", type=int, default=SIMULATIONS)
    arguments = parser.parse_args()
    steps = list(dict.fromkeys(arguments.steps))
    unknown = [step for step in steps if step not in STEPS]
    if unknown:
        fail(f"unknown step {' '.join(unknown)}; the steps are {' '.join(STEPS)}")
    if not 1 <= arguments.jobs <= SIMULATIONS:
        fail(f"--jobs must be 1 to {SIMULATIONS}")

    # Check inputs and limits first, so a missing file fails before the runs
    say(f"steps {' '.join(steps)}")
    check_inputs(steps, arguments.detector_curve, arguments.klayout_python)
    limits = read_limits()
    plt = pyplot()
    os.makedirs(RUNS, exist_ok=True)
    os.makedirs(arguments.output, exist_ok=True)

    # Run the benches
    start = time.monotonic()
    records = run_benches(steps, arguments.jobs)

    # Draw the plots
    if "sparam" in steps:
        plot_sparam(plt, records, limits, arguments.output)
    if "noise" in steps:
        plot_noise(plt, records, limits, arguments.output)
    if "compression" in steps:
        plot_compression(plt, records, limits, arguments.output)
    if "detector" in steps:
        plot_detector(plt, arguments.detector_curve, limits, arguments.output)
    if "core" in steps:
        plot_core(plt, arguments.klayout_python, arguments.output)
    say(f"done in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
