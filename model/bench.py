#!/usr/bin/env python3
# budlna model bench

import argparse
import math
import os
import re
import subprocess
import sys
import time

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "model", "decks")
BAND_HZ = numpy.linspace(6e9, 8e9, 9)
BAND_MHZ = [int(round(hertz / 1e6)) for hertz in BAND_HZ]
CENTRE = 4
BOLTZMANN = 1.380649e-23
SOURCE_OHM = 50.0
LOAD_OHM = 100.0

# cubic.sp: dwell, tone levels and the analysed window of each step
CUBIC_DWELL = 2.5e-9
CUBIC_DBM = [-40.0, -28.0, -24.0, -20.0]
CUBIC_WINDOW = 1e-9
TONE_HZ = 7e9

# detector.sp: dwell and differential peak amplitudes at outp2 - outn2
DETECTOR_DWELL = 55e-9
DETECTOR_VOLTS = [0.1, 0.3, 0.45, 1.0]

# ngspice messages that void a run
FATAL = re.compile(r"(^|\s)(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|"
                   r"can't find|cannot find|singular matrix|not found", re.IGNORECASE)


class BenchError(Exception):
    pass


def progress(message):
    # signoff reads "name = value" lines as figures, so progress lines carry no equals sign
    print(f"model: {message}".replace("=", " is "), flush=True)


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run through signoff sim or signoff run")
    settings = {name: os.environ[name] for name in names}
    for path in (settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"]):
        if not os.path.isfile(path):
            raise BenchError(f"{path} does not exist")
    os.makedirs(settings["SIGNOFF_DIR"], exist_ok=True)
    return settings


def netlist_cells(path):
    with open(path) as handle:
        return {match.group(1).lower() for match in re.finditer(r"^\.subckt\s+(\S+)", handle.read(), re.MULTILINE | re.IGNORECASE)}


def flatten(path, cells, out, seen=()):
    # Inline every include that is not a listed cell, because signoff supplies the cells
    folder = os.path.dirname(path)
    with open(path) as handle:
        lines = handle.read().splitlines()
    for line in lines:
        match = re.match(r"^\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if not match:
            out.append(line.replace("$ROOT", ROOT))
            continue
        target = os.path.normpath(os.path.join(folder, match.group(1).strip("\"'")))
        if not os.path.isfile(target):
            raise BenchError(f"{path}: include {match.group(1)} not found")
        with open(target) as handle:
            defined = {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", handle.read(), re.MULTILINE | re.IGNORECASE)}
        if defined and defined <= cells:
            continue
        if target in seen:
            continue
        flatten(target, cells, out, seen + (target,))


def write_deck(name, settings, values):
    with open(os.path.join(DECKS, name + ".sp")) as handle:
        deck = handle.read()
    for key, value in values.items():
        deck = deck.replace("$" + key, f"{value:.9g}")
    deck = deck.replace("$SIGNOFF_HEADER", settings["SIGNOFF_HEADER"])
    deck = deck.replace("$SIGNOFF_NETLIST", settings["SIGNOFF_NETLIST"])
    deck = deck.replace("$SIGNOFF_DIR", settings["SIGNOFF_DIR"])
    deck = deck.replace("$ROOT", ROOT)
    path = os.path.join(settings["SIGNOFF_DIR"], name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck)
    return path


def simulate(name, settings, outputs, values=None):
    folder = settings["SIGNOFF_DIR"]
    for output in outputs:
        path = os.path.join(folder, output)
        if os.path.exists(path):
            os.remove(path)
    deck = write_deck(name, settings, values or {})
    started = time.monotonic()
    with open(os.path.join(folder, name + ".log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, name + ".log")) as handle:
        text = handle.read()
    bad = [line for line in text.splitlines() if FATAL.search(line)]
    if result.returncode != 0 or bad:
        detail = bad[0].strip() if bad else f"exit {result.returncode}"
        raise BenchError(f"{name}.sp failed ({detail}), see {name}.log")
    for output in outputs:
        if not os.path.isfile(os.path.join(folder, output)):
            raise BenchError(f"{name}.sp wrote no {output}, see {name}.log")
    progress(f"{name}.sp ran in {time.monotonic() - started:.1f} s")
    return text


def read_columns(path, names):
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise BenchError(f"{path} holds no data")
    header, rows = lines[0], lines[1:]
    try:
        data = numpy.array([[float(field) for field in row] for row in rows])
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if data.shape[1] != len(header) or not numpy.all(numpy.isfinite(data)):
        raise BenchError(f"{path}: garbled or not finite")
    columns = {}
    for name in names:
        found = [index for index, field in enumerate(header) if field == name]
        if not found:
            raise BenchError(f"{path}: no column {name}")
        columns[name] = data[:, found[0]]
        # complex vectors come as two columns of the same name
        if len(found) == 2:
            columns[name] = data[:, found[0]] + 1j * data[:, found[1]]
    columns["scale"] = data[:, 0]
    return columns


def read_band(path, names):
    columns = read_columns(path, names)
    if len(columns["scale"]) != len(BAND_HZ) or numpy.max(numpy.abs(columns["scale"] - BAND_HZ)) > 1e3:
        raise BenchError(f"{path}: frequencies are not the band points")
    return columns


def printed(text, names):
    values = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.MULTILINE)
        if not found:
            raise BenchError(f"{name} not printed")
        try:
            values[name] = float(found[-1])
        except ValueError:
            raise BenchError(f"{name} unreadable: {found[-1]}") from None
    return values


def db(value):
    return 20 * numpy.log10(numpy.abs(value))


def degrees(values):
    return numpy.degrees(numpy.unwrap(numpy.angle(values)))


def fundamental(time_axis, signal, start, stop):
    # Complex amplitude of the 7 GHz tone over a whole number of periods
    inside = (time_axis >= start) & (time_axis < stop)
    phase = 2 * numpy.pi * TONE_HZ * time_axis[inside]
    return 2 * numpy.mean(signal[inside] * numpy.exp(-1j * phase))


def cubic_term(amplitudes, gains):
    # Fit gain / gain0 - 1 = c A^2 + d A^4 on the stepped levels and keep c
    ratio = gains[1:] / gains[0] - 1
    squares = amplitudes[1:] ** 2
    matrix = numpy.column_stack([squares - amplitudes[0] ** 2, squares ** 2 - amplitudes[0] ** 4])
    solution = numpy.linalg.lstsq(matrix.astype(complex), ratio, rcond=None)[0]
    cubic = solution[0]
    if abs(cubic) == 0:
        raise BenchError("no cubic term in the power sweep")
    # c = -exp(j phi) / ip3^2
    return 1 / math.sqrt(abs(cubic)), math.degrees(numpy.angle(-cubic))


def saturating_law(square, slope, swing, knee):
    x = slope * square / swing
    return swing * x / (1 + x ** knee) ** (1 / knee)


def fit_law(amplitudes, shifts):
    # Least relative error over slope, swing and knee
    squares = amplitudes ** 2
    slopes = shifts[0] / squares[0] * numpy.linspace(0.95, 1.15, 41)
    swings = shifts[-1] * numpy.linspace(1.0, 1.3, 61)
    knees = numpy.linspace(1.0, 12.0, 221)
    slope, swing, knee = numpy.meshgrid(slopes, swings, knees, indexing="ij")
    error = numpy.zeros(slope.shape)
    for square, shift in zip(squares, shifts):
        error += (saturating_law(square, slope, swing, knee) / shift - 1) ** 2
    best = numpy.unravel_index(numpy.argmin(error), error.shape)
    worst = math.sqrt(error[best] / len(shifts))
    return slope[best], swing[best], knee[best], worst


def settle_time(time_axis, signal, edge, end):
    # Time from the edge until the signal stays within 10% of its step
    inside = (time_axis >= edge) & (time_axis <= end)
    times, values = time_axis[inside], signal[inside]
    before = signal[time_axis < edge][-1]
    final = numpy.mean(values[-20:])
    band = 0.1 * abs(final - before)
    if band == 0:
        raise BenchError("the input-stage current does not move with en")
    # The last fifth of the window must be flat
    if abs(values[-1] - values[int(0.8 * len(values))]) > 0.01 * abs(final - before):
        raise BenchError("the input-stage current does not settle within its window")
    outside = numpy.nonzero(numpy.abs(values - final) > band)[0]
    if len(outside) == 0:
        return 0.0
    return times[outside[-1] + 1] - edge


def block_runs(settings):
    parameters = {}

    # Input stage into the gain stage
    progress("block run 1 of 7, input stage into the gain stage (ac, noise, disabled)")
    simulate("input", settings, ["input_enabled.txt", "input_noise.txt", "input_disabled.txt"])
    enabled = read_band(os.path.join(settings["SIGNOFF_DIR"], "input_enabled.txt"), ["cg", "cs", "gain_out", "chain"])
    noise = read_band(os.path.join(settings["SIGNOFF_DIR"], "input_noise.txt"), ["inoise_spectrum"])
    disabled = read_band(os.path.join(settings["SIGNOFF_DIR"], "input_disabled.txt"), ["gain_out"])

    # Gain stage, one path at a time
    progress("block run 2 of 7, gain stage driven on each path (ac)")
    simulate("gain", settings, ["gain_cg.txt", "gain_cs.txt"])
    gain_cg = read_band(os.path.join(settings["SIGNOFF_DIR"], "gain_cg.txt"), ["gain_out"])["gain_out"]
    gain_cs = read_band(os.path.join(settings["SIGNOFF_DIR"], "gain_cs.txt"), ["gain_out"])["gain_out"]

    # Buffer
    progress("block run 3 of 7, buffer into 100 Ohm (ac)")
    simulate("buffer", settings, ["buffer.txt"])
    buffer = read_band(os.path.join(settings["SIGNOFF_DIR"], "buffer.txt"), ["chain"])["chain"]

    transfers = {"input_cg": enabled["cg"], "input_cs": enabled["cs"], "gain_cg": gain_cg, "gain_cs": gain_cs, "buffer": buffer}
    for name, values in transfers.items():
        for mhz, magnitude, angle in zip(BAND_MHZ, db(values), degrees(values)):
            parameters[f"{name}_db_{mhz}"] = magnitude
            parameters[f"{name}_deg_{mhz}"] = angle

    # Noise referred to the source EMF, as F with the source at 290 K
    source = 4 * BOLTZMANN * 290 * SOURCE_OHM
    for mhz, density in zip(BAND_MHZ, numpy.real(noise["inoise_spectrum"])):
        parameters[f"nf_db_{mhz}"] = 10 * math.log10(1 + density ** 2 / source)
    parameters["isolation_db"] = float(db(enabled["gain_out"][CENTRE] / disabled["gain_out"][CENTRE]))

    # The paths must add up to the gain-stage output of the same run
    composed = enabled["cg"] * gain_cg + enabled["cs"] * gain_cs
    checks = {
        "composition_error_db": float(numpy.max(numpy.abs(db(composed / enabled["gain_out"])))),
        "buffer_error_db": float(numpy.max(numpy.abs(db(composed * buffer / enabled["chain"])))),
    }

    # Cubic terms from the stepped tone
    progress("block run 4 of 7, stepped 7 GHz tone through the signal path (transient)")
    simulate("cubic", settings, ["cubic.txt"])
    sweep = read_columns(os.path.join(settings["SIGNOFF_DIR"], "cubic.txt"), ["emf", "gain_out", "chain"])
    emf, middle, output = [], [], []
    for step in range(len(CUBIC_DBM)):
        stop = (step + 1) * CUBIC_DWELL
        window = (stop - CUBIC_WINDOW, stop)
        emf.append(fundamental(sweep["scale"], sweep["emf"], *window))
        middle.append(fundamental(sweep["scale"], sweep["gain_out"], *window))
        output.append(fundamental(sweep["scale"], sweep["chain"], *window))
    emf, middle, output = numpy.array(emf), numpy.array(middle), numpy.array(output)
    expected = numpy.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (numpy.array(CUBIC_DBM) / 10))
    if numpy.max(numpy.abs(numpy.abs(emf) / expected - 1)) > 0.01:
        raise BenchError("cubic.txt: the source levels are not the stepped ones")
    parameters["front_ip3_v"], parameters["front_ip3_deg"] = cubic_term(numpy.abs(emf), middle / emf)
    parameters["buffer_ip3_v"], parameters["buffer_ip3_deg"] = cubic_term(numpy.abs(middle), output / middle)
    checks["sweep_gain_db"] = float(transducer_db(output[0], emf[0]))

    # Detector at rest with its bias, and thr against vth
    progress("block run 5 of 7, detector at rest with its bias (op)")
    text = simulate("detector_rest", settings, [])
    rest = printed(text, ["vth_low", "det_rest", "detref_rest", "thr_low", "vth_high", "vbdet", "thr_high", "detref_high"])

    # Detector against amplitude
    progress("block run 6 of 7, detector on a stepped tone (transient)")
    simulate("detector", settings, ["detector_steps.txt"], {"VBDET": rest["vbdet"]})
    steps = read_columns(os.path.join(settings["SIGNOFF_DIR"], "detector_steps.txt"), ["det", "detref"])
    if abs(steps["det"][0] - rest["det_rest"]) > 2e-3 or abs(steps["detref"][0] - rest["detref_rest"]) > 2e-3:
        raise BenchError("the detector with its bias block and with vbdet held rest at different levels")
    det_levels, detref_levels = [], []
    for step in range(len(DETECTOR_VOLTS)):
        stop = (step + 1) * DETECTOR_DWELL
        inside = (steps["scale"] >= stop - 2e-9) & (steps["scale"] < stop)
        det_levels.append(numpy.mean(steps["det"][inside]))
        detref_levels.append(numpy.mean(steps["detref"][inside]))
    amplitudes = numpy.array(DETECTOR_VOLTS)
    det_shift = numpy.array(det_levels) - rest["det_rest"]
    detref_shift = rest["detref_rest"] - numpy.array(detref_levels)
    if numpy.any(det_shift <= 0) or numpy.any(detref_shift <= 0):
        raise BenchError("the detector does not respond to the tone")
    parameters["det_rest_v"] = rest["det_rest"]
    parameters["det_slope_v_per_v2"], parameters["det_swing_v"], parameters["det_knee"], det_fit = fit_law(amplitudes, det_shift)
    parameters["detref_rest_v"] = rest["detref_rest"]
    parameters["detref_slope_v_per_v2"], parameters["detref_swing_v"], parameters["detref_knee"], detref_fit = fit_law(amplitudes, detref_shift)
    checks["det_fit_error"] = det_fit
    checks["detref_fit_error"] = detref_fit

    # Filter time constant from the first step, 63% point
    first = steps["scale"] < DETECTOR_DWELL
    rise = (steps["det"][first] - rest["det_rest"]) / det_shift[0]
    crossing = numpy.nonzero(rise >= 1 - math.exp(-1))[0]
    if len(crossing) == 0:
        raise BenchError("det does not settle within its first step")
    parameters["det_filter_ns"] = steps["scale"][first][crossing[0]] * 1e9
    parameters["thr_ratio"] = (rest["thr_low"] - rest["detref_rest"]) / (rest["vth_low"] - rest["detref_rest"])
    ratio_high = (rest["thr_high"] - rest["detref_high"]) / (rest["vth_high"] - rest["detref_high"])
    if abs(ratio_high / parameters["thr_ratio"] - 1) > 0.01:
        raise BenchError("thr does not follow vth through a fixed ratio")

    # Enable and disable settling of the input stage
    progress("block run 7 of 7, input-stage current as en toggles (transient)")
    simulate("enable", settings, ["enable.txt"])
    current = read_columns(os.path.join(settings["SIGNOFF_DIR"], "enable.txt"), ["current"])
    parameters["enable_settle_ns"] = settle_time(current["scale"], -current["current"], 10.1e-9, 259e-9) * 1e9
    parameters["disable_settle_ns"] = settle_time(current["scale"], -current["current"], 260.1e-9, 509e-9) * 1e9
    return parameters, checks


def write_parameters(path, parameters, settings, command):
    with open(path, "w") as handle:
        handle.write(f"# Generated by model/bench.py in {command}; do not edit\n")
        handle.write(f"# {settings['SIGNOFF_PROCESS']}, {settings['SIGNOFF_VDD']} V, {settings['SIGNOFF_TEMP']} C\n")
        for name, value in parameters.items():
            handle.write(f"{name} {value:.6g}\n")


def run_model(settings, params_path, run):
    folder = settings["SIGNOFF_DIR"]
    image = os.path.join(folder, "measure.vvp")
    sources = [os.path.join(ROOT, "model", "budlna.sv"), os.path.join(ROOT, "model", "measure_tb.sv"),
               os.path.join(ROOT, "rtl", "sequencer.sv")]
    compile_command = ["iverilog", "-g2012", "-Wall", "-s", "measure_tb", f"-Pmeasure_tb.PARAMS=\"{params_path}\"",
                       "-o", image] + sources
    result = subprocess.run(compile_command, capture_output=True, text=True)
    if result.returncode != 0 or result.stderr.strip():
        raise BenchError(f"iverilog failed: {(result.stderr or result.stdout).strip()}")
    started = time.monotonic()
    result = subprocess.run(["vvp", "-n", image, f"+run={run}"], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"model_{run}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr or "$finish called" not in result.stdout:
        reasons = [line for line in (result.stdout + result.stderr).splitlines() if "budlna_model" in line or "error" in line.lower()]
        raise BenchError(f"the model run {run} failed ({reasons[0].strip() if reasons else 'no $finish'}), see model_{run}.log")
    progress(f"model run {run} took {time.monotonic() - started:.1f} s")
    lines = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields and fields[0] in ("tone", "twotone", "noise", "detector"):
            try:
                lines.setdefault(fields[0], []).append([float(field) for field in fields[1:]])
            except ValueError:
                raise BenchError(f"model_{run}.log: unreadable line {line!r}") from None
    return {kind: numpy.array(rows) for kind, rows in lines.items()}


def transducer_db(output, emf):
    # Available power of the 50 Ohm source to the power in 100 Ohm
    return 20 * numpy.log10(numpy.abs(output / emf)) + 10 * math.log10(4 * SOURCE_OHM / LOAD_OHM)


def iip3_dbm(row):
    # Input power of each tone plus half the fundamental-to-product ratio, worse side
    dbm, fundamental_low, fundamental_high, product_low, product_high = row[1], row[3], row[4], row[5], row[6]
    sides = [dbm + 10 * math.log10(fundamental_low / product_low),
             dbm + 10 * math.log10(fundamental_high / product_high)]
    return min(sides)


def transistor_top(settings):
    cells = netlist_cells(settings["SIGNOFF_NETLIST"])
    lines = []
    flatten(os.path.join(ROOT, "circuits", "budlna.sp"), cells, lines)
    with open(os.path.join(settings["SIGNOFF_DIR"], "budlna_top.sp"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    simulate("top", settings, ["top.txt"])
    return read_band(os.path.join(settings["SIGNOFF_DIR"], "top.txt"), ["chain"])["chain"]


def figures(settings, parameters, checks):
    # Write the parameters for the model
    params_path = os.path.join(settings["SIGNOFF_DIR"], "budlna.params")
    write_parameters(params_path, parameters, settings,
                     f"signoff sim signoff/budlna.toml model --corner {settings['SIGNOFF_CORNER']}")

    # Gain across the band, two tones at 7 GHz and the noise floor, from the model's output
    progress("model run in Icarus: tones across the band, two tones at 7 GHz, noise")
    results = run_model(settings, params_path, "check")
    tones, pairs, quiet = results.get("tone"), results.get("twotone"), results.get("noise")
    if tones is None or len(tones) != len(BAND_HZ) or pairs is None or quiet is None:
        raise BenchError("the model run printed too few results")
    model_db = transducer_db(tones[:, 3] + 1j * tones[:, 4], tones[:, 2])

    # Whole IP on transistors
    progress("whole IP on transistors, extracted core (ac)")
    top = transistor_top(settings)
    top_db = db(top) + 10 * math.log10(4 * SOURCE_OHM / LOAD_OHM)

    # Noise figure of the model from its output with no input
    gain_7g = abs(tones[CENTRE, 3] + 1j * tones[CENTRE, 4]) / tones[CENTRE, 2]
    density = quiet[0, 1] / 2 / gain_7g ** 2 / quiet[0, 2]
    values = {
        "gain_error_db": abs(model_db[CENTRE] - top_db[CENTRE]),
        "model_gain_db": model_db[CENTRE],
        "transistor_gain_db": top_db[CENTRE],
        "band_error_max_db": float(numpy.max(numpy.abs(model_db - top_db))),
        "iip3_dbm": iip3_dbm(pairs[0]),
        "model_nf_7g_db": 10 * math.log10(1 + density / (4 * BOLTZMANN * 290 * SOURCE_OHM)),
    }
    values.update(checks)
    for name, value in values.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
    return values


def main():
    argparse.ArgumentParser(description="budlna model bench, run by signoff at each corner").parse_args()
    started = time.monotonic()
    try:
        settings = environment()
        progress(f"corner {settings['SIGNOFF_CORNER']}, {settings['SIGNOFF_VDD']} V, {settings['SIGNOFF_TEMP']} C")
        parameters, checks = block_runs(settings)
        values = figures(settings, parameters, checks)
    except BenchError as error:
        print(f"model: FAIL {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    progress(f"done in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
