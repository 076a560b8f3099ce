# Input stage measurement tests

import os
import re
import shutil
import subprocess
import sys
import tempfile

import numpy

from results import record, summary

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BAND_HZ = numpy.linspace(6e9, 8e9, 17)
SOURCE_OHM = 25
POST = [sys.executable, os.path.join(ROOT, "tools", "operating_point.py")]
WORST = {
    "zin_re_min_ohm": numpy.argmin, "zin_re_max_ohm": numpy.argmax, "zin_im_max_ohm": numpy.argmax,
    "k_mag_min": numpy.argmin, "k_mag_max": numpy.argmax, "k_phase_max_deg": numpy.argmax,
    "residual_max": numpy.argmax, "s11_max_db": numpy.argmax,
}

# Two networks whose input and CS tanks are tuned below and above band centre,
# so every worst of one falls at another frequency than in the other. The
# gain-stage weights g5 and g7 are unequal, in opposite orders.
CASES = {
    "low": {"gm1": 16e-3, "gin": 4e-3, "cin": 1.0e-12, "input_hz": 6.5e9, "gm3": 60e-3,
            "r1": 300, "l1": 2.0e-9, "tank1_hz": 7.0e9, "r3": 180, "l3": 1.2e-9, "tank3_hz": 6.4e9,
            "g5": 28e-3, "g7": 36e-3, "r5": 530, "l5": 1.4e-9, "tank5_hz": 7.3e9},
    "high": {"gm1": 16e-3, "gin": 4e-3, "cin": 1.0e-12, "input_hz": 7.5e9, "gm3": 60e-3,
             "r1": 300, "l1": 2.0e-9, "tank1_hz": 7.0e9, "r3": 180, "l3": 1.2e-9, "tank3_hz": 7.6e9,
             "g5": 36e-3, "g7": 28e-3, "r5": 530, "l5": 1.4e-9, "tank5_hz": 6.7e9},
}


def netlist_parameters(case):
    omega = lambda hertz: 2 * numpy.pi * hertz
    return {
        "gm1": case["gm1"], "gm3": case["gm3"], "gin": case["gin"], "cin": case["cin"],
        "lin": 1 / (omega(case["input_hz"]) ** 2 * case["cin"]),
        "r1": case["r1"], "l1": case["l1"], "c1": 1 / (omega(case["tank1_hz"]) ** 2 * case["l1"]),
        "r3": case["r3"], "l3": case["l3"], "c3": 1 / (omega(case["tank3_hz"]) ** 2 * case["l3"]),
        "g5": case["g5"], "g7": case["g7"],
        "r5": case["r5"], "l5": case["l5"], "c5": 1 / (omega(case["tank5_hz"]) ** 2 * case["l5"]),
    }


def hand_responses(case):
    parameters = netlist_parameters(case)
    jw = 2j * numpy.pi * BAND_HZ
    node = parameters["gin"] + jw * parameters["cin"] + 1 / (jw * parameters["lin"])
    zin = 1 / (2 * parameters["gm1"] + node)
    z1 = 1 / (1 / parameters["r1"] + 1 / (jw * parameters["l1"]) + jw * parameters["c1"])
    z3 = 1 / (1 / parameters["r3"] + 1 / (jw * parameters["l3"]) + jw * parameters["c3"])
    node_ratio = parameters["gm3"] * z3 / (z1 * (1 / SOURCE_OHM + node))
    weight = parameters["g7"] / parameters["g5"]
    return zin, weight * node_ratio, node_ratio, weight


def curves(zin, ratio):
    s11 = (2 * zin - 50) / (2 * zin + 50)
    return {
        "zin_re_min_ohm": zin.real, "zin_re_max_ohm": zin.real, "zin_im_max_ohm": numpy.abs(zin.imag),
        "k_mag_min": numpy.abs(ratio), "k_mag_max": numpy.abs(ratio),
        "k_phase_max_deg": numpy.abs(numpy.angle(ratio, deg=True)),
        "residual_max": numpy.abs(1 - ratio), "s11_max_db": 20 * numpy.log10(numpy.abs(s11)),
    }


def hand_figures(zin, ratio, node_ratio, weight):
    figures = {name: values[WORST[name](values)] for name, values in curves(zin, ratio).items()}
    figures["zin_re_7g_ohm"] = zin.real[8]
    figures["zin_im_7g_ohm"] = zin.imag[8]
    figures["k_mag_7g"] = abs(ratio[8])
    figures["s11_7g_db"] = curves(zin, ratio)["s11_max_db"][8]
    figures["weight_7g"] = weight
    figures["k_nodes_7g"] = abs(node_ratio[8])
    return figures


def run_bench(case, folder):
    with open(os.path.join(ROOT, "benches", "input_stage.sp")) as handle:
        deck = handle.read()
    deck = deck.replace(".include ../circuits/front_end.sp", f".include {ROOT}/tests/cases/input_network.sp")
    deck = deck.replace(".include ../circuits/gain_stage.sp\n", "")
    deck = deck.replace(".include ../circuits/inductor.sp", f".include {ROOT}/circuits/inductor.sp")
    values = " ".join(f"{name}={value:.10g}" for name, value in netlist_parameters(case).items())
    deck = deck.replace("\n.control", f"\n.param vdd=1.2 {values}\n.control", 1)
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write(deck)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")

    # Run the deck, then the post script on what it wrote
    environment = dict(os.environ, SPICE_USERINIT_DIR=folder)
    simulation = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=300)
    figures = {}
    match = re.search(r"^s11_max_db\s*=\s*(\S+)", simulation.stdout, re.MULTILINE)
    if match:
        figures["s11_max_db"] = float(match.group(1))
    post = run_post(folder)
    figures.update(printed_figures(post))
    return figures, post


def printed_figures(post):
    figures = {}
    for line in post.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = float(value)
    return figures


def run_post(folder):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = folder
    return subprocess.run(POST, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)


def tolerance_of(name, value):
    return 0.02 if name.endswith("_deg") or name.endswith("_db") else 2e-3 * abs(value)


def check_known_answers(work):
    worst_index = {}
    hand_curves = {}
    results = {}
    for label, case in CASES.items():
        print(f"input_stage: network tuned {label}, through benches/input_stage.sp and tools/operating_point.py", flush=True)
        folder = os.path.join(work, label)
        os.makedirs(folder)
        zin, ratio, node_ratio, weight = hand_responses(case)
        want = hand_figures(zin, ratio, node_ratio, weight)
        hand_curves[label] = curves(zin, ratio)
        worst_index[label] = {name: WORST[name](values) for name, values in hand_curves[label].items()}
        got, post = run_bench(case, folder)
        results[label] = got
        record(f"{label}_post_exit", post.returncode == 0, f"exit {post.returncode} {post.stderr.strip()}")

        # Compare every figure with the hand result
        for name, value in want.items():
            tolerance = tolerance_of(name, value)
            if name not in got:
                record(f"{label}_{name}", False, f"not printed (want {value:.6g})")
                continue
            ok = abs(got[name] - value) <= tolerance
            record(f"{label}_{name}", ok, f"{got[name]:.6g} (want {value:.6g} within {tolerance:.2g})")

        # Show that a factor of 2, a swapped sign or swapped weights lie outside the tolerances
        wrong = {
            "zin doubled": hand_figures(2 * zin, ratio, node_ratio, weight),
            "k doubled": hand_figures(zin, 2 * ratio, node_ratio, weight),
            "k negated": hand_figures(zin, -ratio, node_ratio, weight),
            "weights swapped": hand_figures(zin, node_ratio / weight, node_ratio, 1 / weight),
            "weights left out": hand_figures(zin, node_ratio, node_ratio, 1),
        }
        for mistake, figures in wrong.items():
            caught = [name for name in ("zin_re_7g_ohm", "k_mag_7g", "residual_max", "k_phase_max_deg", "weight_7g")
                      if name in got and abs(figures[name] - got[name]) > 0.05 * max(abs(figures[name]), 1)]
            record(f"{label}_catches_{mistake.replace(' ', '_')}", bool(caught), f"{mistake} moves {', '.join(caught) or 'nothing'}")

    # Check that the measurement takes each worst at its own network's frequency
    # The two networks put every worst at different frequencies with unequal
    # values, so a worst read at a fixed point, or at the other network's, fails.
    for name in WORST:
        notes = []
        ok = True
        for label, other in (("low", "high"), ("high", "low")):
            curve = hand_curves[label][name]
            own, elsewhere = curve[worst_index[label][name]], curve[worst_index[other][name]]
            tolerance = tolerance_of(name, own)
            value = results[label].get(name)
            ok = ok and abs(own - elsewhere) > tolerance and value is not None and abs(value - own) <= tolerance
            notes.append(f"{label} {value if value is None else f'{value:.6g}'} (worst {own:.6g} at "
                         f"{BAND_HZ[worst_index[label][name]] / 1e9:.3f} GHz, {elsewhere:.6g} at "
                         f"{BAND_HZ[worst_index[other][name]] / 1e9:.3f} GHz)")
        record(f"order_{name}", ok, "; ".join(notes))
    return os.path.join(work, "low")


def corrupt(source, work, label, change):
    folder = os.path.join(work, label)
    shutil.copytree(source, folder)
    change(folder)
    return folder


def edit_lines(path, change):
    with open(path) as handle:
        lines = handle.read().splitlines(keepends=True)
    with open(path, "w") as handle:
        handle.writelines(change(lines))


def negate_output(lines):
    header = lines[0].split()
    columns = [index for index, name in enumerate(header) if name in ("v(outp2)", "v(outn2)")]
    rows = []
    for line in lines[1:]:
        fields = line.split()
        for index in columns:
            fields[index] = f"{-float(fields[index]):.10e}"
        rows.append(" ".join(fields) + "\n")
    return lines[:1] + rows


def check_bad_inputs(good, work):
    print("input_stage: missing and garbled inputs", flush=True)
    drive = "input_drive.txt"
    test = "test_current.txt"
    cg = "cg_injection.txt"
    cs = "cs_injection.txt"
    changes = {
        "missing_drive": lambda folder: os.remove(os.path.join(folder, drive)),
        "missing_test": lambda folder: os.remove(os.path.join(folder, test)),
        "missing_cg": lambda folder: os.remove(os.path.join(folder, cg)),
        "missing_cs": lambda folder: os.remove(os.path.join(folder, cs)),
        "empty_drive": lambda folder: open(os.path.join(folder, drive), "w").close(),
        "empty_cs": lambda folder: open(os.path.join(folder, cs), "w").close(),
        "short_test": lambda folder: edit_lines(os.path.join(folder, test), lambda lines: lines[:-1]),
        "short_cg": lambda folder: edit_lines(os.path.join(folder, cg), lambda lines: lines[:-1]),
        "nan_drive": lambda folder: edit_lines(os.path.join(folder, drive),
                                               lambda lines: lines[:5] + [lines[5].replace(lines[5].split()[3], "nan", 1)] + lines[6:]),
        "nan_cs": lambda folder: edit_lines(os.path.join(folder, cs),
                                            lambda lines: lines[:7] + [lines[7].replace(lines[7].split()[9], "nan", 1)] + lines[8:]),
        "garbled_test": lambda folder: edit_lines(os.path.join(folder, test),
                                                  lambda lines: lines[:3] + ["6.2500e+09 garbled row\n"] + lines[4:]),
        "garbled_cg": lambda folder: edit_lines(os.path.join(folder, cg),
                                                lambda lines: lines[:9] + ["7.0000e+09 garbled row\n"] + lines[10:]),
        "swapped_columns": lambda folder: edit_lines(os.path.join(folder, test),
                                                     lambda lines: [lines[0].replace("v(cgp)", "v(tmp)").replace("v(csp)", "v(cgp)").replace("v(tmp)", "v(csp)")] + lines[1:]),
        "swapped_outputs_cs": lambda folder: edit_lines(os.path.join(folder, cs),
                                                        lambda lines: [lines[0].replace("v(outp2)", "v(tmp)").replace("v(outn2)", "v(outp2)").replace("v(tmp)", "v(outn2)")] + lines[1:]),
        "wrong_band": lambda folder: edit_lines(os.path.join(folder, drive),
                                                lambda lines: lines[:1] + [line.replace("e+09", "e+08", 1) for line in lines[1:]]),
        "wrong_band_cg": lambda folder: edit_lines(os.path.join(folder, cg),
                                                   lambda lines: lines[:1] + [line.replace("e+09", "e+08", 1) for line in lines[1:]]),
        "singular_injections": lambda folder: shutil.copyfile(os.path.join(folder, cg), os.path.join(folder, cs)),
        "output_off_paths": lambda folder: edit_lines(os.path.join(folder, test), negate_output),
    }
    for label, change in changes.items():
        post = run_post(corrupt(good, work, label, change))
        printed = [line for line in post.stdout.splitlines() if " = " in line]
        ok = post.returncode != 0 and post.stderr.strip() != "" and not printed
        record(f"rejects_{label}", ok, f"exit {post.returncode}, {post.stderr.strip() or 'no reason given'}")

    post = run_post(None)
    record("rejects_no_folder", post.returncode != 0, f"exit {post.returncode}, {post.stderr.strip() or 'no reason given'}")


def read_table(path):
    with open(path) as handle:
        lines = [line for line in handle.read().splitlines() if line.strip()]
    return lines[0], numpy.array([[float(field) for field in line.split()] for line in lines[1:]])


def write_table(path, header, table):
    with open(path, "w") as handle:
        handle.write(header + "\n")
        for row in table:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def mix_injections(folder, first_share, second_share):
    cg_path = os.path.join(folder, "cg_injection.txt")
    cs_path = os.path.join(folder, "cs_injection.txt")
    header, cg_table = read_table(cg_path)
    _, cs_table = read_table(cs_path)
    cg_values = cg_table[:, 1::2] + 1j * cg_table[:, 2::2]
    cs_values = cs_table[:, 1::2] + 1j * cs_table[:, 2::2]

    # Replace each injection by a blend of both, which leaves Tg and Ts as they are
    blends = (cg_values + first_share * cs_values, cs_values + second_share * cg_values)
    for path, values in zip((cg_path, cs_path), blends):
        table = numpy.empty_like(cg_table)
        table[:, 0] = cg_table[:, 0]
        table[:, 1::2] = values.real
        table[:, 2::2] = values.imag
        write_table(path, header, table)


def exchange_injections(folder):
    cg_path = os.path.join(folder, "cg_injection.txt")
    cs_path = os.path.join(folder, "cs_injection.txt")
    swap_path = os.path.join(folder, "swap.txt")
    os.rename(cg_path, swap_path)
    os.rename(cs_path, cg_path)
    os.rename(swap_path, cs_path)


def check_blended_injections(good, work):
    print("input_stage: blended and exchanged injections give the same figures", flush=True)
    reference = printed_figures(run_post(good))
    changes = {
        "blended": lambda folder: mix_injections(folder, 0.7 - 0.4j, -0.3 + 1.1j),
        "exchanged": exchange_injections,
    }
    for label, change in changes.items():
        post = run_post(corrupt(good, work, label, change))
        got = printed_figures(post)
        differing = [name for name, value in reference.items()
                     if name not in got or abs(got[name] - value) > 1e-5 * max(abs(value), 1)]
        ok = post.returncode == 0 and bool(reference) and not differing
        record(f"{label}_injections", ok,
               f"exit {post.returncode}, {len(got)} figures, differing: {', '.join(differing) or 'none'} {post.stderr.strip()}")


def main():
    work = tempfile.mkdtemp(prefix="input_stage_")
    try:
        good = check_known_answers(work)
        check_blended_injections(good, work)
        check_bad_inputs(good, work)
    finally:
        shutil.rmtree(work, ignore_errors=True)
    return summary()


if __name__ == "__main__":
    sys.exit(main())
