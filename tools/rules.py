# Latch-up and wide-metal spacing rules

import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

LAYER_NAMES = [
    "Activ.drawing", "pSD.drawing", "nSD.drawing", "nSD.block", "NWell.drawing", "PWell.block",
    "Cont.drawing", "Metal1.drawing", "Metal2.drawing", "Metal3.drawing", "Metal4.drawing",
    "Metal5.drawing", "TopMetal2.drawing",
]
TIE_REACH_UM = 20.0
CIRCLE_POINTS = 256

# Wide-line spacing: rule, layer, width exceeded, run exceeded, least space (um)
# Metal1 takes the same 1 um run as the other metals, as in the kit's M1.e.
SPACING_RULES = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
] + [
    (f"M{number}.{letter}", f"Metal{number}", width, run, space)
    for number in range(2, 6)
    for letter, width, run, space in (("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.6))
] + [
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    pass


def kit_layers():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise RuleError("PDK_ROOT is not set")
    path = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(path):
        raise RuleError(f"the kit's layer map {path} is missing")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise RuleError(f"the kit's layer map {path} is unreadable: {error}")

    # Read the layer and datatype of each named layer
    layers = {}
    for entry in tree.iter("properties"):
        name = (entry.findtext("name") or "").strip()
        match = re.match(r"(\d+)/(\d+)", (entry.findtext("source") or "").strip())
        if name in LAYER_NAMES and match:
            layers[name] = (int(match.group(1)), int(match.group(2)))
    missing = [name for name in LAYER_NAMES if name not in layers]
    if missing:
        raise RuleError(f"the kit's layer map {path} lacks {', '.join(missing)}")
    return layers


def read_layout(path):
    if not os.path.isfile(path):
        raise RuleError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path} is unreadable: {str(error).splitlines()[0]}")
    tops = list(layout.top_cells())
    if not tops:
        raise RuleError(f"{path} holds no cell")
    return layout, tops


def flat_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def place(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f}) um"


def check_latch_up(regions, dbu):
    active = regions["Activ.drawing"]

    # Derive N+ and P+ active as the kit's deck does
    # Active under neither pSD nor an nSD block takes the n implant.
    implant_n = regions["nSD.drawing"] + (active - (regions["pSD.drawing"] + regions["nSD.block"]))
    n_plus = active & implant_n
    p_plus = active - n_plus
    well = regions["NWell.drawing"] + regions["PWell.block"]

    # Find the substrate ties, contacted P+ outside every well
    ties = (p_plus - well).interacting(regions["Cont.drawing"])
    exposed = n_plus - well
    if exposed.is_empty():
        return []

    # Grow each tie by a circle whose vertices lie on the reach, so that the
    # check is exact on axis and at most 0.002 um strict between vertices
    radius = TIE_REACH_UM / dbu
    circle = db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * step / CIRCLE_POINTS)),
                 round(radius * math.sin(2 * math.pi * step / CIRCLE_POINTS)))
        for step in range(CIRCLE_POINTS)
    ])
    reach = ties.minkowski_sum(circle) if not ties.is_empty() else db.Region()
    far = exposed - reach
    return [f"LU.b: N+ active outside a well beyond {TIE_REACH_UM:g} um of a substrate tie, "
            f"{place(piece.bbox(), dbu)}" for piece in far.each()]


def check_spacing(regions, dbu):
    violations = []
    for rule, layer, width, run, space in SPACING_RULES:
        metal = regions[f"{layer}.drawing"]
        if metal.is_empty():
            continue

        # Keep the parts of each line that are wider than the limit
        half = round(width / dbu / 2)
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue
        wide_edges = wide.edges()

        # Judge every space with a run above the limit that faces a wide part
        # A notch within one shape counts as a space here, unlike in the kit's deck.
        pairs = metal.space_check(round(space / dbu), False, db.Metrics.Euclidian, None,
                                  round(run / dbu) + 1, None)
        for pair in pairs.each():
            facing = [(db.Edges([edge]) & wide_edges).length() for edge in (pair.first, pair.second)]
            if max(facing) == 0:
                continue
            run_um = min(pair.first.length(), pair.second.length()) * dbu
            violations.append(
                f"{rule}: {layer} space {pair.distance() * dbu:.3f} um beside a line wider than "
                f"{width:g} um over {run_um:.3f} um, least {space:g} um, {place(pair.bbox(), dbu)}")
    return violations


def check_file(path, layers):
    layout, tops = read_layout(path)
    dbu = layout.dbu
    violations = []
    for top in tops:
        regions = {name: flat_region(layout, top, layer) for name, layer in layers.items()}
        if all(region.is_empty() for region in regions.values()):
            raise RuleError(f"{path}: cell {top.name} has no shape on any judged layer")
        for line in check_latch_up(regions, dbu) + check_spacing(regions, dbu):
            violations.append(f"{os.path.basename(path)} {top.name} {line}")
    return violations


def main(paths):
    if not paths:
        print("rules: no layout given", file=sys.stderr)
        return 2
    try:
        layers = kit_layers()
        total = 0
        for path in paths:
            print(f"rules: checking {path}", flush=True)
            violations = check_file(path, layers)
            for line in violations:
                print(line)
            total += len(violations)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    print(f"rules: {total} violations in {len(paths)} layouts")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
