# Wiring budget tests

import json
import os
import shutil
import subprocess
import sys
import tempfile

import klayout.db as db

from results import record, summary

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
import wiring_cost

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WIRING = [sys.executable, os.path.join(ROOT, "tools", "wiring.py")]
SCHEMATIC = os.path.join(ROOT, "tests", "cases", "wiring_case.sp")
EXTRACTED = os.path.join(ROOT, "tests", "cases", "wiring_case.spice")
NETS = "a,c,d,f,gt,h"

# Layer numbers as in the kit's KLayout layer map
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1, METAL1_TEXT = (8, 0), (8, 25)
METAL4, METAL4_TEXT = (50, 0), (50, 25)
METAL5, METAL5_TEXT = (67, 0), (67, 25)
VIA4 = (66, 0)
MIM = (36, 0)
VMIM = (129, 0)
TOPMETAL1, TOPMETAL1_TEXT = (126, 0), (126, 25)

# Hand values from the kit's sheet resistances (0.088 Ohm a square on Metal4
# and Metal5, 0.110 on Metal1) and cut resistances (9 Ohm a Via4, 17 Ohm a
# contact on diffusion). Every cut of an array sits at one distance from the
# label, so the array is exactly its cuts in parallel.
STRAP_OHM = 20 * 0.088
VIAS_OHM = 2.5 * 0.088 + 9 / 8
CONTACTS_OHM = 1.5 * 0.110 + 17 / 3
BRANCH_OHM = 10 * 0.088
GATE_POLY_OHM = 3 * 7.0
GATE_OHM = GATE_POLY_OHM + 15


def capacitor(shapes, texts, left, top_name):
    shapes += [(MIM, left, 0, left + 10, 10), (METAL5, left, 0, left + 10, 10),
               (TOPMETAL1, left, 0, left + 10, 10), (VMIM, left + 4.8, 4.8, left + 5.2, 5.2)]
    texts.append((TOPMETAL1_TEXT, top_name, left + 5, 5))


def draw(path):
    shapes, texts = [], []

    # Draw a 20 square Metal5 strap from a label to a plate
    capacitor(shapes, texts, 0, "ta")
    shapes.append((METAL5, -21, 4.5, 0, 5.5))
    texts.append((METAL5_TEXT, "a", -20, 5))

    # Run 2.5 squares of Metal4 to a column of eight Via4 cuts on a plate
    capacitor(shapes, texts, 30, "tc")
    shapes.append((METAL4, 19.5, 3, 30.7, 7))
    shapes += [(VIA4, 30.405, 3.2 + 0.45 * k, 30.595, 3.39 + 0.45 * k) for k in range(8)]
    texts.append((METAL4_TEXT, "c", 20.5, 5))

    # Run 1.5 squares of Metal1 to a column of three contacts on a source
    shapes += [(ACTIV, 60, 0, 63, 2), (GATPOLY, 61, -0.3, 61.13, 2.3), (METAL1, 57, 0, 61, 2),
               (CONT, 62.2, 0.92, 62.36, 1.08), (METAL1, 62, 0.5, 63, 1.5)]
    shapes += [(CONT, 60.42, 0.3 + 0.6 * k, 60.58, 0.46 + 0.6 * k) for k in range(3)]
    texts += [(METAL1_TEXT, "d", 57.5, 1), (METAL1_TEXT, "dr", 62.5, 1)]

    # Contact the gate 3 squares of 0.5 um poly above the channel
    shapes += [(GATPOLY, 60.815, 2, 61.315, 4), (CONT, 60.985, 3.42, 61.145, 3.58), (METAL1, 60.8, 3.2, 61.3, 3.8)]
    texts.append((METAL1_TEXT, "gt", 61.065, 3.5))

    # Feed two plates from a label at the middle of a strap
    capacitor(shapes, texts, 80, "tf1")
    capacitor(shapes, texts, 110, "tf2")
    shapes.append((METAL5, 90, 4.5, 110, 5.5))
    texts.append((METAL5_TEXT, "f", 100, 5))

    # Put a label on one plate, 20 squares from the next
    capacitor(shapes, texts, 140, "th1")
    capacitor(shapes, texts, 170, "th2")
    shapes.append((METAL5, 150, 4.5, 170, 5.5))
    texts.append((METAL5_TEXT, "h", 145, 5))

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, left, bottom, right, top in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))
    for layer, text, x, y in texts:
        cell.shapes(layout.layer(*layer)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
    layout.write(path)
    return path


def run_wiring(arguments):
    return subprocess.run(WIRING + arguments, cwd=ROOT, capture_output=True, text=True, timeout=300)


def near(value, want, tolerance=0.001):
    return abs(value - want) <= tolerance * abs(want)


def check_known_answers(work):
    print("wiring: known-answer cell", flush=True)
    gds = draw(os.path.join(work, "case.gds"))
    figures_path = os.path.join(work, "case.json")
    result = run_wiring(["--cell", "case", "--gds", gds, "--extracted", EXTRACTED, "--schematic", SCHEMATIC,
                         "--nets", NETS, "--json", figures_path])
    if result.returncode != 0 or not os.path.isfile(figures_path):
        record("runs", False, f"exit {result.returncode}, {result.stderr.strip() or 'no figures written'}")
        return
    record("runs", True, "exit 0")
    with open(figures_path) as handle:
        figures = json.load(handle)

    # Check the resistances against the hand values
    cases = [
        ("strap_20_squares", figures["a"]["resistance_ohm"], STRAP_OHM),
        ("via4_8_cuts", figures["c"]["resistance_ohm"], VIAS_OHM),
        ("contacts_3_cuts", figures["d"]["resistance_ohm"], CONTACTS_OHM),
        ("branch_first", figures["f"]["branches_ohm"].get("XCF1.bottom", 0), BRANCH_OHM),
        ("branch_second", figures["f"]["branches_ohm"].get("XCF2.bottom", 0), BRANCH_OHM),
        ("branches_shorted", figures["f"]["resistance_ohm"], BRANCH_OHM / 2),
        ("gate_contact_and_poly", figures["gt"]["resistance_ohm"], GATE_OHM),
        ("gate_poly_share", figures["gt"]["poly_ohm"], GATE_POLY_OHM),
        ("label_on_far_plate", figures["h"]["branches_ohm"].get("XCH2.bottom", 0), STRAP_OHM),
    ]
    for name, value, want in cases:
        record(name, near(value, want), f"{value:.4f} Ohm, want {want:.4f} Ohm within 0.1%")
    on_plate = figures["h"]["branches_ohm"].get("XCH1.bottom", 1)
    record("label_on_own_plate", on_plate < 1e-4, f"{on_plate:.6f} Ohm, want under 0.0001 Ohm")

    # Check the terminal names and the capacitor sums
    record("terminal_names", sorted(figures["d"]["branches_ohm"]) == ["XM1.s"] and
           sorted(figures["gt"]["branches_ohm"]) == ["XM1.g"] and
           sorted(figures["f"]["branches_ohm"]) == ["XCF1.bottom", "XCF2.bottom"],
           f"d feeds {sorted(figures['d']['branches_ohm'])}, gt feeds {sorted(figures['gt']['branches_ohm'])}, "
           f"f feeds {sorted(figures['f']['branches_ohm'])}")
    sums = [("capacitance_a", figures["a"]["capacitance_ff"], 8.5),
            ("coupling_a_c", figures["a"]["coupling_ff"].get("c", 0), 3.5),
            ("capacitance_c", figures["c"]["capacitance_ff"], 4.5),
            ("capacitance_f", figures["f"]["capacitance_ff"], 4.5)]
    for name, value, want in sums:
        record(name, near(value, want, 1e-6), f"{value:.3f} fF, want {want} fF")
    table = [line for line in result.stdout.splitlines() if line.startswith("| a |")]
    record("table_printed", len(table) == 1, table[0] if table else "no row for a")
    check_wired_netlist(work, figures)


# Check that the cost bench's netlist moves each terminal onto its own node
def check_wired_netlist(work, figures):
    print("wiring: netlist with the wiring resistance in place", flush=True)
    schematic = wiring_cost.schematic_devices(SCHEMATIC, "case")
    target = os.path.join(work, "wired.spice")
    count = wiring_cost.wire_netlist(figures, schematic, EXTRACTED, target)
    lines = [line.split() for line in open(target)]
    instances = {words[0]: words[1:] for words in lines if words and words[0].startswith("X")}
    resistors = [words for words in lines if words and words[0].startswith("Rwire_")]
    moved = (instances["X0"][:3] == ["dr", "gt_wire0", "d_wire0"] and instances["XCF1"][:2] == ["tf1", "f_wire0"]
             and instances["XCF2"][:2] == ["tf2", "f_wire1"] and instances["XCA"][:2] == ["ta", "a_wire0"])
    record("terminals_moved", moved, f"X0 {instances['X0'][:3]}, XCF1 {instances['XCF1'][:2]}, "
           f"XCF2 {instances['XCF2'][:2]}, XCA {instances['XCA'][:2]}")
    branch = [float(words[3]) for words in resistors if words[1:3] == ["a_wire0", "a"] or words[1:3] == ["a", "a_wire0"]]
    record("resistor_written", count == len(resistors) and len(branch) == 1 and near(branch[0], STRAP_OHM),
           f"{count} resistors, a to XCA.bottom {branch}")

    # Refuse a netlist that lacks a device of the figures
    short = os.path.join(work, "short.spice")
    with open(EXTRACTED) as source, open(short, "w") as handle:
        handle.writelines(line for line in source if not line.startswith("XCF2"))
    try:
        wiring_cost.wire_netlist(figures, schematic, short, os.path.join(work, "short_wired.spice"))
        record("rejects_missing_instance", False, "no error")
    except wiring_cost.CostError as error:
        record("rejects_missing_instance", "XCF2.bottom" in str(error), str(error))


def check_failures(work):
    print("wiring: missing files and nets", flush=True)
    gds = draw(os.path.join(work, "case.gds"))
    base = ["--cell", "case", "--schematic", SCHEMATIC]
    for label, arguments, reason in (
            ("missing_layout", ["--gds", os.path.join(work, "absent.gds"), "--extracted", EXTRACTED,
                                "--nets", NETS], "absent.gds is missing"),
            ("missing_netlist", ["--gds", gds, "--extracted", os.path.join(work, "absent.spice"),
                                 "--nets", NETS], "absent.spice is missing"),
            ("missing_net", ["--gds", gds, "--extracted", EXTRACTED, "--nets", "a,nonet"], "net nonet"),
            ("net_not_drawn", ["--gds", gds, "--extracted", EXTRACTED, "--nets", "a,vss"], "net vss is not found"),
            ("wrong_cell", ["--gds", gds, "--extracted", EXTRACTED, "--nets", NETS, "--cell", "nocell"],
             "no subcircuit nocell")):
        result = run_wiring(base + arguments)
        ok = result.returncode not in (0, 1) and reason in result.stderr
        record(f"rejects_{label}", ok, f"exit {result.returncode}, {result.stderr.strip() or 'no reason given'}")


def main():
    work = tempfile.mkdtemp(prefix="wiring_")
    try:
        check_known_answers(work)
        check_failures(work)
    finally:
        shutil.rmtree(work, ignore_errors=True)
    return summary()


if __name__ == "__main__":
    sys.exit(main())
