# Merged against finger-by-finger extracted input stage

import os
import re
import shutil
import subprocess
import sys
import tempfile

import numpy

from results import record, summary

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
EXTRACTED = os.path.join(ROOT, "build", "extracted")
FINGERS = os.path.join(EXTRACTED, "lna_input.spice")
MERGED = os.path.join(EXTRACTED, "lna_input.merged.spice")
BENCH = os.path.join(ROOT, "benches", "input_stage.sp")
FILES = {
    "input_drive.txt": ["v(inp)", "v(inn)", "current"],
    "output_drive.txt": ["v(outp2)", "v(outn2)"],
    "test_current.txt": ["v(cgp)", "v(cgn)", "v(csp)", "v(csn)", "v(outp2)", "v(outn2)"],
    "cg_injection.txt": ["v(cgp)", "v(cgn)", "v(csp)", "v(csn)", "v(outp2)", "v(outn2)"],
    "cs_injection.txt": ["v(cgp)", "v(cgn)", "v(csp)", "v(csn)", "v(outp2)", "v(outn2)"],
}
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
DB_TOLERANCE = 0.01
RATIO_TOLERANCE = 0.001
DEGREE_TOLERANCE = 0.1

# The kit's typical corner, as signoff writes it ahead of every deck
HEADER = """* run at tt, 1.2 V, 27 C
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerMOShv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.lib {models}/cornerHBT.lib hbt_typ
.lib {models}/cornerDIO.lib dio_tt
.include {models}/sg13g2_bondpad.lib
.option seed=1 method=gear reltol=1e-4 rshunt=1e12
.temp 27
.param vdd=1.2
"""


def write_deck(folder, netlist, models):
    with open(BENCH) as handle:
        bench = handle.read()
    title, _, body = bench.partition("\n")

    # Point the bench at the circuits and at the netlist under test
    body = body.replace("../circuits/", f"{ROOT}/circuits/")
    body = body.replace("\n.control", f"\n.include {netlist}\n.include {ROOT}/circuits/bias.sp\n.control", 1)

    # Keep the output under the differential drive too
    body = body.replace("wrdata input_drive.txt v(inp) v(inn) current",
                        "wrdata input_drive.txt v(inp) v(inn) current\nwrdata output_drive.txt v(outp2) v(outn2)", 1)
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write(title + "\n" + HEADER.format(models=models) + body)

    # Load the kit's compiled models, which its own start-up file finds through $PDK
    osdi = os.path.join(os.path.dirname(models), "osdi")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
        for model in OSDI:
            handle.write(f"osdi '{os.path.join(osdi, model)}'\n")


def read_responses(path, names):
    with open(path) as handle:
        lines = [line.split() for line in handle.read().splitlines() if line.strip()]
    expected = ["frequency"] + [name for name in names for _ in range(2)]
    if not lines or lines[0] != expected:
        raise ValueError(f"{os.path.basename(path)} does not have the columns {' '.join(expected)}")
    table = numpy.array([[float(field) for field in line] for line in lines[1:]])
    return table[:, 0], {name: table[:, 1 + 2 * index] + 1j * table[:, 2 + 2 * index]
                         for index, name in enumerate(names)}


def figures(folder):
    """Return the frequency, Zin, S11, the drive gain and the cancelling ratio."""
    runs = {}
    for name, columns in FILES.items():
        frequency, runs[name] = read_responses(os.path.join(folder, name), columns)
    drive, output = runs["input_drive.txt"], runs["output_drive.txt"]
    zin = (drive["v(inp)"] - drive["v(inn)"]) / (2 * drive["current"])
    s11 = (2 * zin - 50) / (2 * zin + 50)
    gain = output["v(outp2)"] - output["v(outn2)"]

    # Weigh the CG and CS drains by the gain stage, as tools/operating_point.py does
    def paths(run):
        return run["v(cgp)"] - run["v(cgn)"], run["v(csn)"] - run["v(csp)"], run["v(outp2)"] - run["v(outn2)"]

    cg_first, cs_first, out_first = paths(runs["cg_injection.txt"])
    cg_second, cs_second, out_second = paths(runs["cs_injection.txt"])
    determinant = cg_first * cs_second - cs_first * cg_second
    cg_weight = (out_first * cs_second - out_second * cs_first) / determinant
    cs_weight = (cg_first * out_second - cg_second * out_first) / determinant
    common_gate, common_source, _ = paths(runs["test_current.txt"])
    ratio = -(cs_weight * common_source) / (cg_weight * common_gate)
    return frequency, {"zin": zin, "s11": s11, "gain": gain, "k": ratio}


def simulate(label, netlist, models, work):
    folder = os.path.join(work, label)
    os.makedirs(folder)
    write_deck(folder, netlist, models)
    environment = dict(os.environ, SPICE_USERINIT_DIR=folder)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                         capture_output=True, text=True, timeout=300)
    try:
        return figures(folder)
    except (OSError, ValueError, IndexError) as error:
        tail = run.stdout.strip().splitlines()[-1:] if run.stdout.strip() else ["no output"]
        print(f"merged_input: {label} gave no figures ({error}; ngspice exit {run.returncode}, {tail[0]})")
        return None


def compare(label, reference, other):
    """Record whether two runs agree at every frequency."""
    if reference is None or other is None:
        record(f"{label}_ran", False, "a run gave no figures")
        return False
    frequency, first = reference
    _, second = other
    worst = {
        "s21_db": numpy.abs(20 * numpy.log10(numpy.abs(second["gain"] / first["gain"]))),
        "s21_deg": numpy.abs(numpy.angle(second["gain"] / first["gain"], deg=True)),
        "s11_db": numpy.abs(20 * numpy.log10(numpy.abs(second["s11"]) / numpy.abs(first["s11"]))),
        "zin_ratio": numpy.abs(second["zin"] / first["zin"] - 1),
        "k_mag": numpy.abs(numpy.abs(second["k"]) - numpy.abs(first["k"])),
        "k_deg": numpy.abs(numpy.angle(second["k"] / first["k"], deg=True)),
    }
    tolerance = {"s21_db": DB_TOLERANCE, "s21_deg": DEGREE_TOLERANCE, "s11_db": DB_TOLERANCE,
                 "zin_ratio": RATIO_TOLERANCE, "k_mag": RATIO_TOLERANCE, "k_deg": DEGREE_TOLERANCE}
    agree = True
    for name, difference in worst.items():
        index = int(numpy.argmax(difference))
        ok = difference[index] <= tolerance[name]
        agree = agree and ok
        record(f"{label}_{name}", ok, f"largest difference {difference[index]:.2g} at "
               f"{frequency[index] / 1e9:.3f} GHz (allowed {tolerance[name]:g})")
    return agree


def main():
    work = tempfile.mkdtemp(prefix="merged_input_")
    try:
        models = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "ngspice", "models")
        missing = [path for path in (FINGERS, MERGED, os.path.join(models, "cornerMOSlv.lib"))
                   if not os.path.isfile(path)]
        record("inputs_present", not missing,
               f"missing {', '.join(missing)} (run make extract, set PDK_ROOT)" if missing else "both netlists and the kit")
        if missing:
            return summary()

        # Run the input stage bench on both netlists at typical
        print("merged_input: benches/input_stage.sp at typical on the finger-by-finger and the merged lna_input",
              flush=True)
        fingers = simulate("fingers", FINGERS, models, work)
        merged = simulate("merged", MERGED, models, work)
        if fingers is not None:
            frequency, values = fingers
            centre = int(numpy.argmin(numpy.abs(frequency - 7e9)))
            print(f"merged_input: fingers at 7 GHz: gain {20 * numpy.log10(abs(values['gain'][centre])):.3f} dB, "
                  f"S11 {20 * numpy.log10(abs(values['s11'][centre])):.3f} dB, |k| {abs(values['k'][centre]):.4f}")
        compare("merged", fingers, merged)

        # Show that eight fingers fewer on XM3 lie outside the tolerances
        print("merged_input: the merged netlist with XM3 short of 8 fingers must differ", flush=True)
        with open(MERGED) as handle:
            text = handle.read()
        short = re.sub(r"^(XM3 .*\bm=)(\d+)", lambda match: f"{match.group(1)}{int(match.group(2)) - 8}",
                       text, count=1, flags=re.MULTILINE)
        short_path = os.path.join(work, "short.spice")
        with open(short_path, "w") as handle:
            handle.write(short)
        shortened = simulate("short", short_path, models, work)
        outside = short != text and shortened is not None and fingers is not None
        if outside:
            _, first = fingers
            _, second = shortened
            moved = numpy.max(numpy.abs(numpy.abs(second["k"]) - numpy.abs(first["k"])))
            outside = moved > RATIO_TOLERANCE
        record("catches_missing_fingers", outside, f"|k| moves by {moved:.2g} (allowed {RATIO_TOLERANCE:g})"
               if outside else "the shortened netlist was not told apart")
    finally:
        shutil.rmtree(work, ignore_errors=True)
    return summary()


if __name__ == "__main__":
    sys.exit(main())
