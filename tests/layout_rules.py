# Layout rule script tests

import os
import shutil
import subprocess
import sys
import tempfile

import klayout.db as db

from results import record, summary

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RULES = [sys.executable, os.path.join(ROOT, "tools", "rules.py")]

# Layer numbers as in the kit's KLayout layer map
ACTIV = (1, 0)
PSD = (14, 0)
CONT = (6, 0)
NWELL = (31, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
         "Metal5": (67, 0), "TopMetal2": (134, 0)}


def draw(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, left, bottom, right, top in shapes:
        index = layout.layer(*layer)
        cell.shapes(index).insert(db.DBox(left, bottom, right, top))
    layout.write(path)
    return path


def tie(left, bottom):
    return [(ACTIV, left, bottom, left + 1, bottom + 1),
            (PSD, left - 0.3, bottom - 0.3, left + 1.3, bottom + 1.3),
            (CONT, left + 0.42, bottom + 0.42, left + 0.58, bottom + 0.58)]


def n_plus(left, bottom, right, top):
    return [(ACTIV, left, bottom, right, top)]


def pair(layer, width, space, run, neighbour_width, length=None):
    length = length or run + 4
    return [(METAL[layer], 0, 0, width, length),
            (METAL[layer], width + space, 2, width + space + neighbour_width, 2 + run)]


def latch_up_cases():
    cases = {}

    # Put the far edge of a 4 um N+ strip just inside and just outside the reach
    for label, far in (("inside", 19.9), ("outside", 20.1)):
        cases[f"lu_axis_{label}"] = (tie(0, 0) + n_plus(1 + far - 4, 0, 1 + far, 1), ["LU.b"] if far > 20 else [])

    # Place a corner diagonally, where a square grow would pass 20.1 um
    for label, far in (("inside", 19.9), ("outside", 20.1)):
        offset = far / 2 ** 0.5
        cases[f"lu_diagonal_{label}"] = (tie(0, 0) + n_plus(1 + offset - 1, 1 + offset - 1, 1 + offset, 1 + offset),
                                         ["LU.b"] if far > 20 else [])

    # Check that an uncontacted P+ is no tie and that N+ in a well is not judged
    cases["lu_uncontacted_tie"] = (tie(0, 0)[:2] + n_plus(5, 0, 6, 1), ["LU.b"])
    cases["lu_no_tie"] = (n_plus(0, 0, 1, 1), ["LU.b"])
    cases["lu_in_well"] = ([(NWELL, -1, -1, 3, 3)] + n_plus(0, 0, 1, 1) + tie(60, 0), [])
    return cases


def spacing_cases():
    cases = {}

    # Check Metal1 beside a 0.5 um line, and beside a line of exactly 0.3 um
    cases["m1_space_0.21"] = (pair("Metal1", 0.5, 0.21, 5, 0.2), ["M1.e"])
    cases["m1_space_0.23"] = (pair("Metal1", 0.5, 0.23, 5, 0.2), [])
    cases["m1_line_0.3_wide"] = (pair("Metal1", 0.3, 0.21, 5, 0.2), [])
    cases["m1_run_0.9"] = (pair("Metal1", 0.5, 0.21, 0.9, 0.2), [])
    cases["m1_wide_space_0.55"] = (pair("Metal1", 12, 0.55, 15, 0.5), ["M1.f"])
    cases["m1_wide_space_0.65"] = (pair("Metal1", 12, 0.65, 15, 0.5), [])

    # Check Metal2 over long and short runs, and the 10 um case
    cases["m2_space_0.23"] = (pair("Metal2", 0.5, 0.23, 5, 0.2), ["M2.e"])
    cases["m2_space_0.25"] = (pair("Metal2", 0.5, 0.25, 5, 0.2), [])
    cases["m2_run_0.8"] = (pair("Metal2", 0.5, 0.23, 0.8, 0.2), [])
    cases["m2_line_0.39_wide"] = (pair("Metal2", 0.39, 0.23, 5, 0.2), [])
    cases["m2_wide_space_0.55"] = (pair("Metal2", 12, 0.55, 15, 0.5), ["M2.f"])
    cases["m2_wide_space_0.65"] = (pair("Metal2", 12, 0.65, 15, 0.5), [])
    cases["m2_wide_run_8"] = (pair("Metal2", 12, 0.55, 8, 0.5), [])
    notch = [(METAL["Metal2"], 0, 0, 0.5, 5), (METAL["Metal2"], 0, 0, 0.93, 0.5), (METAL["Metal2"], 0.73, 0, 0.93, 5)]
    cases["m2_notch_0.23"] = (notch, ["M2.e"])

    # Check the upper thin metals once each
    for layer in ("Metal3", "Metal4", "Metal5"):
        cases[f"{layer.lower()}_space_0.23"] = (pair(layer, 0.5, 0.23, 5, 0.2), [f"M{layer[-1]}.e"])

    # Check TopMetal2 beside a 6 um line
    cases["tm2_space_4.9"] = (pair("TopMetal2", 6, 4.9, 55, 2), ["TM2.bR"])
    cases["tm2_space_5.1"] = (pair("TopMetal2", 6, 5.1, 55, 2), [])
    cases["tm2_run_40"] = (pair("TopMetal2", 6, 4.9, 40, 2), [])
    return cases


def run_rules(paths):
    return subprocess.run(RULES + paths, cwd=ROOT, capture_output=True, text=True, timeout=300)


def check_cases(work):
    print("layout_rules: drawn cases", flush=True)
    for name, (shapes, want) in {**latch_up_cases(), **spacing_cases()}.items():
        path = draw(os.path.join(work, f"{name}.gds"), shapes)
        result = run_rules([path])
        lines = result.stdout.splitlines()
        found = sorted(line.split()[2].rstrip(":") for line in lines if line.startswith(f"{name}.gds "))
        last = lines[-1] if lines else ""
        ok = (result.returncode == (1 if want else 0) and found == sorted(want)
              and last == f"rules: {len(want)} violations in 1 layouts")
        record(name, ok, f"exit {result.returncode}, found {found or 'nothing'}, want {want or 'nothing'}")


def check_bad_files(work):
    print("layout_rules: missing and garbled layouts", flush=True)
    good = draw(os.path.join(work, "good.gds"), pair("Metal2", 0.5, 0.25, 5, 0.2))
    garbled = os.path.join(work, "garbled.gds")
    with open(garbled, "w") as handle:
        handle.write("this is not a GDS stream\n")
    truncated = os.path.join(work, "truncated.gds")
    with open(good, "rb") as source, open(truncated, "wb") as target:
        data = source.read()
        target.write(data[: len(data) // 2])
    empty = os.path.join(work, "empty.gds")
    db.Layout().write(empty)

    for label, paths in (("missing", [os.path.join(work, "absent.gds")]), ("garbled", [garbled]),
                         ("truncated", [truncated]), ("no_cell", [empty]),
                         ("good_then_missing", [good, os.path.join(work, "absent.gds")]), ("none", [])):
        result = run_rules(paths)
        ok = result.returncode not in (0, 1) and result.stderr.strip() != ""
        record(f"rejects_{label}", ok, f"exit {result.returncode}, {result.stderr.strip() or 'no reason given'}")

    # Check that the counts of two layouts add up
    dirty = draw(os.path.join(work, "dirty.gds"), pair("Metal2", 0.5, 0.23, 5, 0.2))
    result = run_rules([good, dirty])
    last = result.stdout.splitlines()[-1] if result.stdout else ""
    record("two_layouts", result.returncode == 1 and last == "rules: 1 violations in 2 layouts", f"exit {result.returncode}, '{last}'")


def main():
    work = tempfile.mkdtemp(prefix="layout_rules_")
    try:
        check_cases(work)
        check_bad_files(work)
    finally:
        shutil.rmtree(work, ignore_errors=True)
    return summary()


if __name__ == "__main__":
    sys.exit(main())
