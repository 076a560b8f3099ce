# Wiring budget of the drawn core

import argparse
import heapq
import itertools
import json
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from collections import defaultdict

import klayout.db as db
import klayout.pex as pex

NETS = ["inp", "inn", "cgp", "cgn", "csp", "csn", "g1", "g2", "g3", "g4"]
PAIRS = [("inp", "inn"), ("cgp", "cgn"), ("csp", "csn"), ("g1", "g2"), ("g3", "g4")]
COUPLING_SHOWN_FF = 2.0
SHORT_OHM = 1e-6
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# Kit files under $PDK_ROOT
# The sheet and via resistances are the typical ones of the kit's
# interconnect description, parasitics/itf/sg13g2_typ.itf.
ITF = os.path.join("ihp-sg13g2", "libs.tech", "parasitics", "itf", "sg13g2_typ.itf")
LAYER_MAP = os.path.join("ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
DRAWN = ["Activ", "GatPoly", "Cont", "pSD", "PolyRes", "RES", "MIM", "Vmim",
         "Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"] + METALS

# Conductors of the resistance network, by their ITF names
CONDUCTORS = {"sd": "Activ", "poly": "GatPoly", "Metal1": "Metal1", "Metal2": "Metal2",
              "Metal3": "Metal3", "Metal4": "Metal4", "Metal5": "Metal5",
              "TopMetal1": "TopMetal1", "TopMetal2": "TopMetal2"}

# Cuts of the resistance network: ITF name, bottom and top conductor
CUTS = {"cont_sd": ("ContIntActiv", "sd", "Metal1"), "cont_poly": ("Cont", "poly", "Metal1"),
        "Via1": ("Via1", "Metal1", "Metal2"), "Via2": ("Via2", "Metal2", "Metal3"),
        "Via3": ("Via3", "Metal3", "Metal4"), "Via4": ("Via4", "Metal4", "Metal5"),
        "TopVia1": ("TopVia1", "Metal5", "TopMetal1"), "TopVia2": ("TopVia2", "TopMetal1", "TopMetal2")}

MOS_CLASSES = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


class WiringError(Exception):
    pass


def kit_file(relative):
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise WiringError("PDK_ROOT is not set")
    path = os.path.join(root, relative)
    if not os.path.isfile(path):
        raise WiringError(f"the kit's file {path} is missing")
    return path


def read_itf():
    path = kit_file(ITF)
    sheets, cuts = {}, {}
    for line in open(path):
        match = re.match(r"\s*(CONDUCTOR|VIA)\s+(\w+)\s*\{(.*)\}", line)
        if not match:
            continue
        fields = dict(re.findall(r"(\w+)\s*=\s*([\w.+-]+)", match.group(3)))
        if match.group(1) == "CONDUCTOR" and "RPSQ" in fields:
            sheets[match.group(2)] = float(fields["RPSQ"])
        elif match.group(1) == "VIA" and "RPV" in fields and "AREA" in fields:
            cuts[match.group(2)] = (float(fields["RPV"]), float(fields["AREA"]))
    missing = [name for name in CONDUCTORS.values() if name not in sheets]
    missing += [itf for itf, _, _ in CUTS.values() if itf not in cuts]
    if missing:
        raise WiringError(f"{path} gives no resistance for {', '.join(missing)}")
    return path, sheets, cuts


def read_layer_map():
    path = kit_file(LAYER_MAP)
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise WiringError(f"the kit's layer map {path} is unreadable: {error}")
    layers = {}
    for entry in tree.iter("properties"):
        name = (entry.findtext("name") or "").strip()
        match = re.match(r"(\d+)/(\d+)", (entry.findtext("source") or "").strip())
        if match:
            layers[name] = (int(match.group(1)), int(match.group(2)))
    missing = [f"{name}.drawing" for name in DRAWN if f"{name}.drawing" not in layers]
    if missing:
        raise WiringError(f"the kit's layer map {path} lacks {', '.join(missing)}")
    return layers


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[afpnumkg])?\w*", text.strip().lower())
    if not match:
        raise WiringError(f"'{text}' is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def spice_lines(path, cell):
    if not os.path.isfile(path):
        raise WiringError(f"{path} is missing")
    lines = []
    for raw in open(path):
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    body, inside, found = [], False, False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = found = True
            body.append(line)
        elif words[0].lower() == ".ends" and inside:
            inside = False
        elif inside:
            body.append(line)
    if not found:
        raise WiringError(f"{path} holds no subcircuit {cell}")
    return body


# Read the devices of the schematic: name, class, terminal roles and nets
def read_schematic(path, cell):
    devices = []
    for line in spice_lines(path, cell)[1:]:
        words = [word for word in line.split() if "=" not in word]
        if not words[0].lower().startswith("x"):
            continue
        model = words[-1]
        if model in MOS_CLASSES and len(words) == 6:
            devices.append((words[0], MOS_CLASSES[model], dict(zip("dgs", words[1:4]))))
        elif model == "cap_cmim" and len(words) == 4:
            devices.append((words[0], "cmim", {"top": words[1], "bottom": words[2]}))
    if not devices:
        raise WiringError(f"{path}: no MOS or MIM device in {cell}")
    return devices


# Sum the extracted capacitors of each net, and each pair of nets
def read_capacitance(path, cell):
    lines = spice_lines(path, cell)
    nets = set(lines[0].split()[2:])
    total = defaultdict(float)
    coupling = defaultdict(lambda: defaultdict(float))
    for line in lines[1:]:
        words = line.split()
        terminals = [word for word in words[1:] if "=" not in word]
        if words[0][0].lower() == "c":
            if len(terminals) < 3:
                raise WiringError(f"{path}: unreadable capacitor line: {line}")
            first, second, farads = terminals[0], terminals[1], value(terminals[2])
            nets.update((first, second))
            if first == second:
                continue
            for net, other in ((first, second), (second, first)):
                total[net] += farads * 1e15
                coupling[net][other] += farads * 1e15
        else:
            nets.update(word for word in terminals[:-1])
    return nets, total, coupling


# Extract the connectivity and the devices of the layout
class Extraction:
    def __init__(self, path, layers):
        if not os.path.isfile(path):
            raise WiringError(f"{path} is missing")
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            raise WiringError(f"{path} is unreadable: {str(error).splitlines()[0]}")
        tops = list(self.layout.top_cells())
        if len(tops) != 1:
            raise WiringError(f"{path} holds {len(tops)} top cells, not one")
        self.top = tops[0]
        self.top.flatten(-1, True)
        self.dbu = self.layout.dbu
        self.layers = layers
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        self.regions = {}
        self.build()
        self.labels = self.read_labels()

    def drawn(self, name):
        return self.l2n.make_layer(self.layout.layer(*self.layers[f"{name}.drawing"]), f"{name}.drawing")

    def keep(self, name, region, derived=True):
        if derived:
            self.l2n.register(region, name)
        self.regions[name] = region
        return region

    def build(self):
        l2n = self.l2n
        raw = {name: self.drawn(name) for name in DRAWN}

        # Derive the conductors as the kit's LVS deck does
        marker = raw["PolyRes"] + raw["RES"]
        poly = self.keep("poly", raw["GatPoly"] - marker)
        gate = (raw["GatPoly"] & raw["Activ"]) - marker
        ngate = self.keep("ngate", gate - raw["pSD"])
        pgate = self.keep("pgate", gate & raw["pSD"])
        nsd = raw["Activ"].interacting(ngate) - raw["pSD"] - ngate
        psd = (raw["Activ"] & raw["pSD"]).interacting(pgate) - pgate
        sd = self.keep("sd", nsd + psd)
        for name in METALS + ["Cont", "Via1", "Via2", "Via3", "Via4", "TopVia2"]:
            self.keep(name, raw[name], derived=False)

        # Split TopVia1 into the capacitors' top plate vias and the others
        mim_top = self.keep("mim_top", raw["MIM"].overlapping(raw["TopMetal1"]))
        mim_bottom = self.keep("mim_bottom", (raw["MIM"] & raw["Metal5"]).covering(mim_top))
        mim_via = self.keep("mim_via", (raw["Vmim"] + raw["TopVia1"]) & raw["MIM"])
        self.keep("TopVia1", raw["TopVia1"] - mim_via)

        # Extract the MOS fingers and the MIM capacitors
        # Leave each bulk terminal on a net of its own, since the substrate is not judged
        bulk = self.keep("bulk", raw["GatPoly"] & raw["Activ"])
        l2n.extract_devices(db.DeviceExtractorMOS4Transistor("nmos"),
                            {"SD": nsd, "G": ngate, "P": poly, "W": bulk, "tS": sd, "tD": sd, "tG": poly})
        l2n.extract_devices(db.DeviceExtractorMOS4Transistor("pmos"),
                            {"SD": psd, "G": pgate, "P": poly, "W": bulk, "tS": sd, "tD": sd, "tG": poly})
        l2n.extract_devices(db.DeviceExtractorCapacitor("cmim", 1e-15),
                            {"P1": mim_top, "P2": mim_bottom, "tA": mim_top, "tB": self.regions["Metal5"]})

        # Connect the stack from diffusion and poly to TopMetal2
        stack = [("sd", "Cont"), ("poly", "Cont"), ("Cont", "Metal1"), ("Metal1", "Via1"), ("Via1", "Metal2"),
                 ("Metal2", "Via2"), ("Via2", "Metal3"), ("Metal3", "Via3"), ("Via3", "Metal4"),
                 ("Metal4", "Via4"), ("Via4", "Metal5"), ("Metal5", "TopVia1"), ("TopVia1", "TopMetal1"),
                 ("TopMetal1", "TopVia2"), ("TopVia2", "TopMetal2"), ("mim_top", "mim_via"),
                 ("mim_via", "TopMetal1")]
        for name in self.regions:
            if name not in ("ngate", "pgate"):
                l2n.connect(self.regions[name])
        for lower, upper in stack:
            l2n.connect(self.regions[lower], self.regions[upper])

        # Name the nets from the labels on each metal
        for name in METALS:
            for datatype in ("text", "pin", "drawing"):
                key = f"{name}.{datatype}"
                if key in self.layers:
                    texts = l2n.make_text_layer(self.layout.layer(*self.layers[key]), f"{key}.label")
                    l2n.connect(self.regions[name], texts)
        l2n.extract_netlist()
        self.circuit = l2n.netlist().circuit_by_name(self.top.name)
        if self.circuit is None:
            raise WiringError(f"no circuit {self.top.name} after extraction")
        self.layer_names = {l2n.layer_of(region): name for name, region in self.regions.items()}

    # Collect the label points on each metal
    def read_labels(self):
        labels = defaultdict(list)
        for name in METALS:
            for datatype in ("text", "pin", "drawing"):
                key = f"{name}.{datatype}"
                index = self.layout.find_layer(*self.layers[key]) if key in self.layers else None
                if index is None:
                    continue
                shapes = self.top.begin_shapes_rec(index)
                while not shapes.at_end():
                    shape = shapes.shape()
                    if shape.is_text():
                        text = shape.text.transformed(shapes.trans())
                        labels[text.string].append((name, db.Point(text.x, text.y)))
                    shapes.next()
        return labels

    def net_shapes(self, net, name):
        return self.l2n.shapes_of_net(net, self.regions[name], True)

    def devices(self):
        result = []
        for device in self.circuit.each_device():
            terminals = {}
            for definition in device.device_class().terminal_definitions():
                terminals[definition.name] = device.net_for_terminal(definition.id())
            result.append((device, device.device_class().name, terminals))
        return result


# Give the unlabelled nets their schematic names
# A schematic device with one net still unknown names that net, when every
# layout device of its class on its known nets has that terminal on one net.
def name_nets(extraction, schematic):
    names = {}
    for net in extraction.circuit.each_net():
        if net.name:
            names[net.name] = net.cluster_id
    layout_devices = [(kind, {role: (net.cluster_id if net else None) for role, net in terminals.items()})
                      for _, kind, terminals in extraction.devices()]

    def candidates(kind, roles, unknown):
        found = set()
        for layout_kind, nets in layout_devices:
            if layout_kind != kind:
                continue
            if kind == "cmim":
                pairs = [{"top": nets["A"], "bottom": nets["B"]}]
            else:
                pairs = [{"g": nets["G"], "d": nets["D"], "s": nets["S"]},
                         {"g": nets["G"], "d": nets["S"], "s": nets["D"]}]
            for pair in pairs:
                if all(pair[role] == names[net] for role, net in roles.items() if net != unknown):
                    found.update(pair[role] for role, net in roles.items() if net == unknown)
        return found

    changed = True
    while changed:
        changed = False
        for _, kind, roles in schematic:
            unknown = {net for net in roles.values() if net not in names}
            if len(unknown) != 1:
                continue
            unknown = unknown.pop()
            found = candidates(kind, roles, unknown) - set(names.values())
            if len(found) == 1:
                names[unknown] = found.pop()
                changed = True
    return names


# Label a layout device terminal with the schematic device that it belongs to
def terminal_label(kind, terminals, role, net_names, schematic):
    nets = {key: net_names.get(net.cluster_id) if net else None for key, net in terminals.items()}
    matches = []
    for name, schematic_kind, roles in schematic:
        if schematic_kind != kind:
            continue
        if kind == "cmim":
            if (roles["top"], roles["bottom"]) == (nets["A"], nets["B"]):
                matches.append(f"{name}.{'top' if role == 'A' else 'bottom'}")
        elif roles["g"] == nets["G"] and sorted((roles["d"], roles["s"])) == sorted((nets["D"], nets["S"])):
            if role == "G":
                matches.append(f"{name}.g")
            else:
                own = nets[role]
                matches.append(f"{name}.{'d' if roles['d'] == own else 's'}")
    if matches:
        return "+".join(sorted(set(matches)))
    return f"{kind}({','.join(str(nets[key]) for key in sorted(nets))}).{role}"


# Find the net's origin and its device terminals, each as port polygons
def net_ports(extraction, net, name, net_names, schematic):
    origin = []
    for metal, point in extraction.labels.get(name, []):
        if extraction.net_shapes(net, metal).interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count():
            origin.append((metal, "vertex", point))

    devices = {device.id(): (kind, terminals) for device, kind, terminals in extraction.devices()}
    groups = defaultdict(list)
    plates = []
    for reference in net.each_terminal():
        device = reference.device()
        kind, terminals = devices[device.id()]
        role = reference.terminal_def().name
        if kind in ("nmos", "pmos") and role == "B":
            continue
        label = terminal_label(kind, terminals, role, net_names, schematic)
        shapes = extraction.l2n.shapes_of_terminal(reference)
        if kind == "cmim" and role == "A":
            layer = "TopMetal1"
            region = extraction.net_shapes(net, "TopMetal1") & shapes_on(extraction, shapes, "mim_top")
        elif kind == "cmim":
            layer = "Metal5"
            region = shapes_on(extraction, shapes, "Metal5")
        else:
            layer = "poly" if role == "G" else "sd"
            region = shapes_on(extraction, shapes, layer)
        if region.is_empty():
            raise WiringError(f"{name}: terminal {label} has no shape on {layer}")
        pieces = [(layer, "polygon", piece) for piece in region.each_merged()]
        groups[label] += pieces
        if kind == "cmim":
            plates.append((region.area(), label))

    # Start an unlabelled net at its largest capacitor plate
    if not origin:
        if not plates:
            raise WiringError(f"{name}: no label on the net's metal and no capacitor plate to start from")
        start = max(plates)[1]
        origin = groups.pop(start)
        origin_text = f"{start} plate"
    else:
        origin_text = "label on " + "+".join(sorted({metal for metal, _, _ in origin}))
    if not groups:
        raise WiringError(f"{name}: the net feeds no device terminal")
    return origin_text, origin, dict(groups)


def shapes_on(extraction, shapes, name):
    region = db.Region()
    for index, piece in shapes.items():
        if extraction.layer_names.get(index) == name:
            region += piece
    return region


# Extract the resistance network of one net, its ports lumped by group
# KLayout's square counting takes a polygon port as a point at its centre, so
# every port is cut out of its conductor and joined to it by points along the
# edges where they touch. The cuts are added here for the same reason: a cut
# inside a port lands on the port itself.
def net_network(extraction, net, origin, groups, sheets, cuts, shorted=()):
    ids = {name: number for number, name in enumerate(CONDUCTORS)}
    tech = pex.RExtractorTech()
    for name, itf_name in CONDUCTORS.items():
        conductor = pex.RExtractorTechConductor()
        conductor.layer = ids[name]
        conductor.resistance = SHORT_OHM if name in shorted else sheets[itf_name]
        tech.add_conductor(conductor)

    # Take the net's own shapes, contacts split by what they land on
    shapes = {name: extraction.net_shapes(net, name) for name in CONDUCTORS}
    contacts = extraction.net_shapes(net, "Cont")
    cut_shapes = {"cont_sd": contacts & shapes["sd"], "cont_poly": contacts & shapes["poly"]}
    for name in CUTS:
        if name not in cut_shapes:
            cut_shapes[name] = extraction.net_shapes(net, name)

    # Sort the ports by layer
    ports = defaultdict(list)
    vertex_ports = defaultdict(list)
    elements = []
    for key, pieces in [("origin", origin)] + list(groups.items()):
        for layer, form, piece in pieces:
            if form == "polygon":
                ports[layer].append((db.Region(piece), key))

    def port_at(layer, point):
        spot = db.Region(db.Box(point, point).enlarged(1, 1))
        for piece, key in ports.get(layer, []):
            if piece.bbox().enlarged(1, 1).contains(point) and piece.interacting(spot).count():
                return key
        return None

    # Join a label that sits on a port straight to it
    for layer, form, point in origin:
        if form == "vertex":
            key = port_at(layer, point)
            if key is None:
                vertex_ports[ids[layer]].append((point, "origin"))
            elif key != "origin":
                elements.append(("origin", key, SHORT_OHM))

    # Join ports that touch on one layer
    for layer, entries in ports.items():
        for (first, first_key), (second, second_key) in itertools.combinations(entries, 2):
            if first_key != second_key and first.bbox().touches(second.bbox()) and first.interacting(second).count():
                elements.append((first_key, second_key, SHORT_OHM))

    # Cut the ports out and touch them along their edges
    geometry = {}
    for layer, region in shapes.items():
        holes = db.Region()
        for piece, _ in ports.get(layer, []):
            holes += piece
        rest = region - holes
        geometry[ids[layer]] = rest
        for piece, key in ports.get(layer, []):
            for edge in piece.edges().each():
                strip = (db.Edges([edge]).extended(0, 0, 1, 1, False) - piece) & rest
                for sliver in strip.each():
                    vertex_ports[ids[layer]].append((sliver.bbox().center(), key))

    # Land each cut on a port or on a point of its conductor
    for name, (itf_name, bottom, top) in CUTS.items():
        per_cut, area = cuts[itf_name]
        for number, cut in enumerate(cut_shapes[name].each_merged()):
            centre = cut.bbox().center()
            ends = []
            for layer in (bottom, top):
                spot = db.Region(db.Box(centre, centre).enlarged(1, 1))
                owner = port_at(layer, centre)
                if owner is not None:
                    ends.append(owner)
                elif geometry[ids[layer]].interacting(spot).count():
                    node = ("cut", name, number, layer)
                    vertex_ports[ids[layer]].append((centre, node))
                    ends.append(node)
            if len(ends) == 2:
                elements.append((ends[0], ends[1], per_cut * area / (cut.area() * extraction.dbu ** 2)))

    extractor = pex.RNetExtractor(extraction.dbu)
    points = {layer: [point for point, _ in entries] for layer, entries in vertex_ports.items()}
    network = extractor.extract(tech, geometry, points, {})
    for element in network.each_element():
        ends = []
        for node in (element.a(), element.b()):
            if node.type() == pex.RNodeType.VertexPort:
                ends.append(vertex_ports[node.layer()][node.port_index()][1])
            else:
                ends.append(("internal", node.object_id()))
        elements.append((ends[0], ends[1], element.resistance()))
    return reduce_network(elements, {"origin"} | set(groups))


# Eliminate every internal node, fewest neighbours first
def reduce_network(elements, kept):
    links = defaultdict(dict)
    for first, second, ohms in elements:
        if first == second:
            continue
        if ohms < 0:
            raise WiringError(f"a resistance of {ohms} Ohm between {first} and {second}")
        ohms = max(ohms, SHORT_OHM)
        links[first][second] = links[first].get(second, 0.0) + 1.0 / ohms
        links[second][first] = links[second].get(first, 0.0) + 1.0 / ohms
    queue = [(len(neighbours), str(node), node) for node, neighbours in links.items() if node not in kept]
    heapq.heapify(queue)
    while queue:
        degree, _, node = heapq.heappop(queue)
        if node not in links or degree != len(links[node]):
            if node in links:
                heapq.heappush(queue, (len(links[node]), str(node), node))
            continue
        neighbours = links.pop(node)
        total = sum(neighbours.values())
        for other in neighbours:
            del links[other][node]
        for (first, g_first), (second, g_second) in itertools.combinations(neighbours.items(), 2):
            added = g_first * g_second / total
            links[first][second] = links[first].get(second, 0.0) + added
            links[second][first] = links[second].get(first, 0.0) + added
        for other in neighbours:
            if other not in kept:
                heapq.heappush(queue, (len(links[other]), str(other), other))
    return {(first, second): conductance for first, neighbours in links.items()
            for second, conductance in neighbours.items() if str(first) < str(second)}


# Find the resistance between two nodes of a small network, the rest floating
def resistance_between(conductances, first, second, merged=()):
    def rename(node):
        return second if node in merged else node
    elements = [(rename(a), rename(b), 1.0 / g) for (a, b), g in conductances.items() if g > 0]
    left = reduce_network(elements, {first, second})
    g = left.get((first, second)) or left.get((second, first)) or 0.0
    return 1.0 / g if g > 0 else float("inf")


def ratio(first, second):
    return first / second if second else float("inf")


def budget(args):
    itf_path, sheets, cuts = read_itf()
    layers = read_layer_map()
    schematic = read_schematic(args.schematic, args.cell)
    print(f"wiring: sheet and via resistances from {itf_path}", flush=True)
    print(f"wiring: reading capacitors from {args.extracted}", flush=True)
    netlist_nets, total, coupling = read_capacitance(args.extracted, args.cell)
    print(f"wiring: extracting {args.gds}", flush=True)
    extraction = Extraction(args.gds, layers)
    names = name_nets(extraction, schematic)
    by_id = {cluster: name for name, cluster in names.items()}

    figures = {}
    for name in args.nets:
        if name not in netlist_nets:
            raise WiringError(f"net {name} is not in {args.extracted}")
        if name not in names:
            raise WiringError(f"net {name} is not found in {args.gds}")
        net = extraction.circuit.net_by_cluster_id(names[name])
        print(f"wiring: {name}", flush=True)
        origin_text, origin, groups = net_ports(extraction, net, name, by_id, schematic)
        conductances = net_network(extraction, net, origin, groups, sheets, cuts)
        each = {group: resistance_between(conductances, "origin", group) for group in groups}
        lumped = resistance_between(conductances, "origin", "terminals", merged=set(groups))

        # Take the poly's share, which Magic's RC extraction leaves out
        metal = net_network(extraction, net, origin, groups, sheets, cuts, shorted=("poly",))
        metal_lumped = resistance_between(metal, "origin", "terminals", merged=set(groups))
        unreached = [group for group, ohms in each.items() if ohms == float("inf")]
        if unreached:
            raise WiringError(f"{name}: no resistive path from {origin_text} to {', '.join(unreached)}")
        figures[name] = {
            "capacitance_ff": total.get(name, 0.0),
            "coupling_ff": dict(sorted(coupling[name].items(), key=lambda item: -item[1])),
            "origin": origin_text,
            "resistance_ohm": lumped,
            "poly_ohm": lumped - metal_lumped,
            "branches_ohm": dict(sorted(each.items())),
            "terminals": {group: len(pieces) for group, pieces in sorted(groups.items())},
            "network": [[first, second, 1.0 / g] for (first, second), g in sorted(conductances.items(), key=str)
                        if g > 1e-9],
        }
    return figures


def print_tables(figures):
    print()
    print("| Net | Wiring C (fF) | Beside it, over 2 fF (fF) | From | R to terminals (Ohm) | Of it in poly (Ohm) "
          "| R to each device (Ohm), its terminal shapes |")
    print("|---|---|---|---|---|---|---|")
    for name, figure in figures.items():
        beside = ", ".join(f"{other} {farads:.1f}" for other, farads in figure["coupling_ff"].items()
                           if farads > COUPLING_SHOWN_FF)
        branches = ", ".join(f"{group} {ohms:.3f} ({figure['terminals'][group]})"
                             for group, ohms in figure["branches_ohm"].items())
        print(f"| {name} | {figure['capacitance_ff']:.1f} | {beside or 'none'} | {figure['origin']} | "
              f"{figure['resistance_ohm']:.4f} | {figure['poly_ohm']:.4f} | {branches} |")

    print()
    print("| Pair | C p/n | R p/n |")
    print("|---|---|---|")
    for first, second in PAIRS:
        if first in figures and second in figures:
            capacitance = ratio(figures[first]["capacitance_ff"], figures[second]["capacitance_ff"])
            resistance = ratio(figures[first]["resistance_ohm"], figures[second]["resistance_ohm"])
            print(f"| {first}/{second} | {capacitance:.3f} | {resistance:.3f} |")


def main():
    parser = argparse.ArgumentParser(description="Wiring capacitance and resistance of the RF nets")
    parser.add_argument("--cell", default="lna_input")
    parser.add_argument("--gds", default="build/layout/lna_input.gds")
    parser.add_argument("--extracted", default="build/extracted/lna_input.spice")
    parser.add_argument("--schematic", default="circuits/lna_input.sp")
    parser.add_argument("--nets", default=",".join(NETS))
    parser.add_argument("--json", help="write the figures and each net's reduced network here")
    args = parser.parse_args()
    args.nets = [net for net in args.nets.split(",") if net]
    try:
        figures = budget(args)
    except WiringError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 2
    print_tables(figures)
    if args.json:
        os.makedirs(os.path.dirname(args.json) or ".", exist_ok=True)
        with open(args.json, "w") as handle:
            json.dump(figures, handle, indent=1)
        print(f"\nwiring: wrote {args.json}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
