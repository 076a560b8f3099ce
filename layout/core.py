# Drawn core layout

import math
import os
import re

import pya

# Inputs from klayout -rd
CELL = globals().get('cell')
NETLIST = globals().get('netlist') or f'circuits/{CELL}.sp'
OUTPUT = globals().get('output') or f'build/layout/{CELL}.gds'

# Grid and spacing, in nm
GRID = 5
ROW_WIDTH = 160000
ROW_GAP = 1500
TRACK_GAP = 500
SPINE_GAP = 1000
SIGNAL_TRACK = 500
POWER_TRACK = 2000
SIGNAL_SPINE = 1000
POWER_SPINE = 3000
POWER_NETS = ('vdd', 'vss')

LAYERS = {
    'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'Metal1': (8, 0),
    'Via1': (19, 0), 'Metal2': (10, 0), 'Via2': (29, 0), 'Metal3': (30, 0),
    'Via3': (49, 0), 'Metal4': (50, 0), 'Via4': (66, 0), 'Metal5': (67, 0),
    'TopVia1': (125, 0), 'TopMetal1': (126, 0), 'NWell': (31, 0),
}
PIN_LAYERS = ('Metal2', 'Metal3', 'Metal4', 'Metal5', 'TopMetal1')
LAYERS.update({f'{name}.pin': (LAYERS[name][0], 2) for name in PIN_LAYERS})
LAYERS.update({f'{name}.text': (LAYERS[name][0], 25) for name in PIN_LAYERS})

# Via size, space, space in arrays over 3 by 3, end enclosure, side enclosure
VIAS = {
    'Via2': (190, 220, 290, 50, 5), 'Via3': (190, 220, 290, 50, 5),
    'Via4': (190, 220, 290, 50, 5),
}

SCALE = {'f': 1e-15, 'p': 1e-12, 'n': 1e-9, 'u': 1e-6, 'm': 1e-3, 'k': 1e3}


def snap(value):
    return int(math.floor(value / GRID + 0.5)) * GRID


def microns(value):
    return f'{value / 1000:g}u'


def to_nm(text):
    match = re.fullmatch(r'([0-9.eE+-]+)([fpnumk]?)', text.strip())
    if not match:
        raise ValueError(f'unreadable size {text!r}')
    value = float(match.group(1)) * SCALE.get(match.group(2), 1.0)
    return snap(value * 1e9)


class Device:
    def __init__(self, name, model, nodes, params):
        self.name = name
        self.model = model
        self.nodes = nodes
        self.w = to_nm(params['w'])
        self.l = to_nm(params['l'])
        self.ng = int(params.get('ng', '1'))


# Read the subcircuit
def read_netlist(path, name):
    lines = []
    for raw in open(path):
        line = raw.split('$')[0].rstrip()
        if line.startswith('+') and lines:
            lines[-1] += ' ' + line[1:]
        elif line.strip() and not line.lstrip().startswith('*'):
            lines.append(line.strip())
    ports, devices, inside = None, [], False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == '.subckt' and words[1] == name:
            ports, inside = words[2:], True
        elif head == '.ends' and inside:
            inside = False
        elif inside:
            # Skip the estimated wire loads, since the drawn wiring replaces them
            if head.startswith('c'):
                continue
            params = dict(word.split('=', 1) for word in words if '=' in word)
            terms = [word for word in words[1:] if '=' not in word]
            model = terms[-1]
            terminals = {'sg13_lv_nmos': 4, 'sg13_lv_pmos': 4, 'rppd': 3, 'cap_cmim': 2}
            if not head.startswith('x') or terminals.get(model) != len(terms) - 1:
                raise ValueError(f'{path}: no layout for line: {line}')
            devices.append(Device(words[0], model, terms[:-1], params))
    if ports is None:
        raise ValueError(f'{path}: no subcircuit {name}')
    return ports, devices


# Hold the shapes of one item, with its bottom edge at y = 0
class Block:
    def __init__(self):
        self.shapes = []
        self.cells = []
        self.pins = []

    def add(self, layer, x0, y0, x1, y1):
        self.shapes.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def pin(self, net, x, width, layer, top):
        self.pins.append([net, x, width, layer, top])

    def finish(self, margin_x, margin_bottom, margin_top):
        boxes = [shape[1:] for shape in self.shapes] + [
            (box.left, box.bottom, box.right, box.top)
            for cell, trans in self.cells for box in [cell.bbox().transformed(trans)]]
        left = min(box[0] for box in boxes) - margin_x
        bottom = min(box[1] for box in boxes) - margin_bottom
        self.width = max(box[2] for box in boxes) + margin_x - left
        self.height = max(box[3] for box in boxes) + margin_top - bottom
        self.shapes = [(layer, x0 - left, y0 - bottom, x1 - left, y1 - bottom)
                       for layer, x0, y0, x1, y1 in self.shapes]
        self.cells = [(cell, pya.Trans(-left, -bottom) * trans) for cell, trans in self.cells]
        for pin in self.pins:
            pin[1] -= left
            pin[4] -= bottom
        return self


class Core:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = 'sg13g2'
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.pcells = {}

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, 'SG13_dev', params)
            if cell is None:
                raise RuntimeError(f'no PCell {name} in SG13_dev')
            self.pcells[key] = cell
        return self.pcells[key]

    def boxes(self, cell, layer):
        region = pya.Region(cell.begin_shapes_rec(self.index[layer]))
        return sorted((p.bbox() for p in region.merged().each()), key=lambda b: (b.left, b.bottom))

    def rect(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.index[layer]).insert(pya.Box(x0, y0, x1, y1))

    def place(self, block, x, y, mirror=False):
        def fold(x0, x1):
            return (x + block.width - x1, x + block.width - x0) if mirror else (x + x0, x + x1)
        for layer, x0, y0, x1, y1 in block.shapes:
            left, right = fold(x0, x1)
            self.rect(layer, left, y + y0, right, y + y1)
        for cell, trans in block.cells:
            if mirror:
                trans = pya.Trans(x + block.width, y) * pya.Trans(pya.Trans.M90, 0, 0) * trans
            else:
                trans = pya.Trans(x, y) * trans
            self.top.insert(pya.CellInstArray(cell.cell_index(), trans))
        pins = []
        for net, offset, width, layer, top in block.pins:
            pin_x = x + block.width - offset if mirror else x + offset
            pins.append([net, pin_x, width, layer, y + top])
        return pins

    def vias(self, via, x0, y0, x1, y1):
        size, space, array_space, end, side = VIAS[via]
        spans = (x1 - x0, y1 - y0)
        edges = [end if span >= size + 2 * end else side for span in spans]
        counts = [(span - 2 * edge + space) // (size + space) for span, edge in zip(spans, edges)]
        if counts[0] > 3 and counts[1] > 3:
            space = array_space
            counts = [(span - 2 * edge + space) // (size + space) for span, edge in zip(spans, edges)]
        if min(counts) < 1:
            raise RuntimeError(f'no room for {via} in {spans[0]} by {spans[1]} nm')
        starts = []
        for count, low, span in zip(counts, (x0, y0), spans):
            starts.append(snap(low + (span - count * size - (count - 1) * space) / 2))
        for i in range(counts[0]):
            for j in range(counts[1]):
                left = starts[0] + i * (size + space)
                bottom = starts[1] + j * (size + space)
                self.rect(via, left, bottom, left + size, bottom + size)

    # Mark a port on a metal shape of its net
    def label(self, net, layer, x0, y0, x1, y1):
        self.rect(f'{layer}.pin', x0, y0, x1, y1)
        text = pya.Text(net, pya.Trans((x0 + x1) // 2, (y0 + y1) // 2))
        self.top.shapes(self.index[f'{layer}.text']).insert(text)

    # Drop from Metal5 or TopMetal1 to Metal3 inside the box
    def stack(self, upper, x0, y0, x1, y1):
        if upper == 'TopMetal1':
            x, y = snap((x0 + x1) / 2), snap((y0 + y1) / 2)
            self.rect('TopVia1', x - 210, y - 210, x + 210, y + 210)
            self.rect('Metal5', min(x0, x - 310), min(y0, y - 310), max(x1, x + 310), max(y1, y + 310))
        self.vias('Via4', x0, y0, x1, y1)
        self.rect('Metal4', x0, y0, x1, y1)
        self.vias('Via3', x0, y0, x1, y1)


# Build a MOS piece: PCell, gate strap on top, drain and source lifted to Metal2
def mos_block(core, device, fingers, nets):
    finger = device.w // device.ng
    if device.w % device.ng:
        raise ValueError(f'{device.name}: w={device.w} nm does not split into {device.ng} equal fingers')
    if finger < 300 and finger % 10:
        raise ValueError(f'{device.name}: finger width {finger} nm is under 0.3 um and off the 10 nm grid')
    cell = core.pcell(device.model.replace('sg13_lv_', ''), w=microns(finger * fingers),
                      l=microns(device.l), ng=fingers)
    block = Block()
    block.cells.append((cell, pya.Trans()))
    active = cell.bbox_per_layer(core.index['Activ'])
    gates = core.boxes(cell, 'GatPoly')
    strips = core.boxes(cell, 'Metal1')
    if len(gates) != fingers or len(strips) != fingers + 1:
        raise RuntimeError(f'{device.name}: PCell gave {len(gates)} gates and {len(strips)} strips')

    # Drop the strips just below the active area onto a drain bar and a lower source bar
    low = min(strip.bottom for strip in strips)
    bars = {'d': low - 550, 's': low - 1350}
    centres = {'d': [], 's': []}
    for number, strip in enumerate(strips):
        terminal = 's' if number % 2 == 0 else 'd'
        centre = (strip.left + strip.right) // 2
        middle = bars[terminal]
        centres[terminal].append(centre)
        bottom = min(strip.bottom, strip.top - 450)
        block.add('Metal1', centre - 105, bottom, centre + 105, bottom + 450)
        block.add('Via1', centre - 95, bottom + 50, centre + 95, bottom + 240)
        block.add('Metal2', centre - 100, middle - 145, centre + 100, bottom + 290)
        block.add('Via2', centre - 95, middle - 95, centre + 95, middle + 95)
    for terminal, middle in bars.items():
        xs = centres[terminal]
        block.add('Metal3', xs[0] - 200, middle - 250, xs[-1] + 200, middle + 250)
        block.pin(nets[terminal], xs[len(xs) // 2], 200, 'Metal2', middle + 145)

    # Strap the gates above the active area
    poly_top = max(gate.top for gate in gates)
    metal_top = max(strip.top for strip in strips)
    contact = snap(max(poly_top + 70, active.top + 140, metal_top + 200))
    via_x = -550
    positions = list(range(via_x - 80, gates[-1].right - 159, 340))
    bar_right = max(gates[-1].right, positions[-1] + 230)
    block.add('GatPoly', via_x - 150, poly_top - 30, bar_right, contact + 230)
    for x in positions:
        block.add('Cont', x, contact, x + 160, contact + 160)
    block.add('Metal1', via_x - 155, contact, positions[-1] + 210, contact + 160)
    block.add('Metal1', via_x - 155, contact - 75, via_x + 155, contact + 235)
    block.add('Via1', via_x - 95, contact - 15, via_x + 95, contact + 175)
    block.pin(nets['g'], via_x, 200, 'Metal2', contact + 225)
    return block.finish(300, 500, 300)


# Build a resistor lying along x, each end lifted to Metal2
def resistor_block(core, device):
    if device.w < 500 or device.l < 500:
        raise ValueError(f'{device.name}: rppd under 0.5 um ({device.w} by {device.l} nm)')
    cell = core.pcell('rppd', w=microns(device.w), l=microns(device.l))
    block = Block()
    turn = pya.Trans(pya.Trans.R90, 0, 0)
    block.cells.append((cell, turn))
    ends = sorted((box.transformed(turn) for box in core.boxes(cell, 'Metal1')), key=lambda b: b.left)
    for net, end in zip(device.nodes, ends):
        x = snap((end.left + end.right) / 2)
        y = snap((end.bottom + end.top) / 2)
        block.add('Via1', x - 95, y - 95, x + 95, y + 95)
        block.pin(net, x, 200, 'Metal2', y + 145)
    return block.finish(500, 600, 500)


# Build a MIM capacitor: bottom plate on a Metal5 tab, top plate on a TopMetal1 tab
def capacitor_block(core, device):
    cell = core.pcell('cmim', w=microns(device.w), l=microns(device.l))
    block = Block()
    block.cells.append((cell, pya.Trans()))
    bottom_plate = cell.bbox_per_layer(core.index['Metal5'])
    top_plate = cell.bbox_per_layer(core.index['TopMetal1'])
    tab_bottom = bottom_plate.bottom - 1200
    bottom_x = bottom_plate.left + 500
    top_x = top_plate.right - 1820
    # Keep the Metal5 pads under the top plate tab clear of the bottom plate tab
    if top_x - 820 - (bottom_x + 500) < 600:
        raise ValueError(f'{device.name}: cap_cmim too narrow for its two tabs')
    block.add('Metal5', bottom_x - 500, tab_bottom, bottom_x + 500, bottom_plate.bottom + 500)
    block.pin(device.nodes[1], bottom_x, 1000, 'Metal5', bottom_plate.bottom + 500)
    block.add('TopMetal1', top_x - 820, tab_bottom, top_x + 820, top_plate.bottom + 1000)
    block.pin(device.nodes[0], top_x, 1640, 'TopMetal1', top_plate.bottom + 1000)
    return block.finish(1000, 0, 1000)


# Draw the substrate or well tie along the top of a MOS row, lifted at both ends
def tie_strip(core, well, bulk, left, right, row_y, row_top, pins):
    height = 1000 if well else 600
    strip_left, strip_right = left - 1000, right + 1000
    strip_y = row_top + (500 if well else 300)
    cell = core.pcell('ntap1' if well else 'ptap1', w=microns(strip_right - strip_left), l=microns(height))
    core.top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(strip_left, strip_y)))
    middle = strip_y + height // 2
    for x in (left - 500, right + 500):
        core.rect('Metal1', x - 155, middle - 155, x + 155, middle + 155)
        core.rect('Via1', x - 95, middle - 95, x + 95, middle + 95)
        pins.append([bulk, x, 200, 'Metal2', middle + 145])
    top = strip_y + height
    if well:
        core.rect('NWell', strip_left - 300, row_y, strip_right + 300, top + 300)
    return top + (300 if well else 0)



# Metal stack of the input stage, and the cut above each level
LAYERS.update({'TopVia2': (133, 0), 'TopMetal2': (134, 0), 'TopMetal2.pin': (134, 2), 'TopMetal2.text': (134, 25)})
VIAS.update({'Via1': (190, 220, 290, 50, 10), 'TopVia1': (420, 420, 420, 420, 420),
             'TopVia2': (900, 1060, 1060, 500, 500)})
METALS = ('Metal1', 'Metal2', 'Metal3', 'Metal4', 'Metal5', 'TopMetal1', 'TopMetal2')
CUTS = ('Via1', 'Via2', 'Via3', 'Via4', 'TopVia1', 'TopVia2')

# Input stage pitches, in nm
FINGER_PITCH = 510
ISLAND_PITCH = 2640
CROSS_SPACE = 2000
CROSS_REACH = 9000
GATE_REACH = 8000
GATE_TURN = 2500
RISER = 2000
CS_PIECE = 8
DAMPING_UNIT = 25000
DAMPING_STRAP = 7000

# Common-gate rows, in nm from the lower row's active
CG_INNER = 13500
CG_BUS = (2140, 5000)
CG_DRAIN = (-7000, -3000)
CG_MIDDLE = 8000
CG_STRAP = 1850
CG_GATE_END = 6000
CG_DRAIN_END = 12000


# Draw into a cell of its own, which the top cell places twice
class Half(Core):
    def __init__(self, core, name):
        self.layout, self.index, self.pcells = core.layout, core.index, core.pcells
        self.top = core.layout.create_cell(name)

    def insert(self, cell, x, y):
        self.top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x, y)))


# Fill a box on every metal from low to high, with via arrays set in from its edges
# The inset keeps the arrays of two abutting boxes a via space apart.
def plate(core, low, high, x0, y0, x1, y1, inset=150):
    first = METALS.index(low)
    for level in range(first, METALS.index(high) + 1):
        core.rect(METALS[level], x0, y0, x1, y1)
        if level > first:
            core.vias(CUTS[level - 1], x0 + inset, y0 + inset, x1 - inset, y1 - inset)


# Draw the left part of a track, from its outer end to the crossing zone
def track(half, low, high, span, outer):
    plate(half, low, high, outer, span[0], -CROSS_REACH - CROSS_SPACE, span[1])


# Swap the nets of two tracks at the centre line
# The net of the lower left track climbs to the upper right one on the track
# layers. The net of the upper left track drops to the lower right one on a
# bridge one level up, which lies over the rising net across the zone.
def crossing(core, lower, upper, low, high, cut_floor=None):
    (y0, y1), (y2, y3) = lower, upper
    reach, space = CROSS_REACH, CROSS_SPACE
    width = reach - space // 2
    bridge = METALS.index(high) + 1
    landing = reach + space + width // 2

    # Rising net
    plate(core, low, high, -reach - space, y0, reach, y1)
    plate(core, low, high, reach - width, y1, reach, y2)
    plate(core, low, high, reach - width, y2, reach + space, y3)

    # Falling net
    plate(core, low, high, -reach - space, y2, -reach + width, y3)
    core.rect(METALS[bridge], -reach, y0, -reach + width, y3)
    core.rect(METALS[bridge], -reach, y0, landing, y1)
    core.vias(CUTS[bridge - 1], -reach + 150, y2 + 150, -reach + width - 150, y3 - 150)
    core.vias(CUTS[bridge - 1], reach + space + 150, max(y0, cut_floor or y0) + 150, landing - 150, y1 - 150)


# Swap the common-source gate nets at the centre line
# The lower left net rises on TopMetal1 and passes over the upper left net,
# which runs on Metal2 to Metal4 under it and then falls to the lower right
# track. The two nets share only that short strip.
def gate_crossing(core, lower, upper):
    (b0, b1), (a0, a1) = lower, upper
    reach, width = GATE_REACH, GATE_TURN
    rise = (-width // 2 - 1200 - width // 2, -width // 2 - 1200 + width // 2)
    fall = (-rise[1], -rise[0])
    drop = (fall[1] + 600, fall[1] + 600 + width)

    # Rising net
    core.rect('TopMetal1', -reach, b0, rise[1], b1)
    core.rect('TopMetal1', rise[0], b0, rise[1], a1)
    core.rect('TopMetal1', rise[0], a0, drop[1], a1)
    plate(core, 'Metal3', 'TopMetal1', drop[0], a0, drop[1], a1)
    plate(core, 'Metal3', 'Metal5', drop[1], a0, reach, a1)

    # Falling net
    plate(core, 'Metal3', 'Metal5', -reach, a0, rise[0] - 300, a1)
    plate(core, 'Metal2', 'Metal4', rise[0] - 300, a0, fall[1], a1)
    plate(core, 'Metal3', 'Metal5', fall[0], b1, fall[1], a0)
    plate(core, 'Metal3', 'TopMetal1', fall[0], b0, reach, b1)


# Place rppd units with their bodies along y, and return the end boxes of each
def rppd_units(core, width, length, corners):
    cell = core.pcell('rppd', w=microns(width), l=microns(length))
    ends = sorted(core.boxes(cell, 'Metal1'), key=lambda box: box.bottom)
    units = []
    for x, y in corners:
        core.top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x, y)))
        units.append([end.moved(x, y) for end in ends])
    return units


# Place rppd units with their bodies along x, and return the end boxes of each, left first
def rppd_units_across(core, width, length, corners):
    cell = core.pcell('rppd', w=microns(width), l=microns(length))
    turn = pya.Trans(pya.Trans.R90, 0, 0)
    ends = sorted((end.transformed(turn) for end in core.boxes(cell, 'Metal1')), key=lambda box: box.left)
    units = []
    for x, y in corners:
        core.top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x + length, y) * turn))
        units.append([end.moved(x + length, y) for end in ends])
    return units


# Join the two ends of a dummy unit around its outer side
def short_dummy(core, ends, outward):
    first, second = ends
    if first.left == second.left:
        x = first.left - 1000 if outward < 0 else first.right + 700
        for end in ends:
            core.rect('Metal1', min(x, end.left), end.bottom, max(x + 300, end.right), end.top)
        core.rect('Metal1', x, first.bottom, x + 300, second.top)
    else:
        y = first.bottom - 1000 if outward < 0 else first.top + 700
        for end in ends:
            core.rect('Metal1', end.left, min(y, end.bottom), end.right, max(y + 300, end.top))
        core.rect('Metal1', first.left, y, second.right, y + 300)


# Contact a gate strap from a Metal1 island and lift it to Metal2
def gate_contacts(core, x, y):
    core.rect('Metal1', x - 145, y + 80, x + 145, y + 1110)
    for row in range(3):
        core.rect('Cont', x - 80, y + 130 + 340 * row, x + 80, y + 290 + 340 * row)
        core.rect('Via1', x - 95, y + 90 + 410 * row, x + 95, y + 280 + 410 * row)


# Contact the gate strap from a narrow Metal1 island and lift its top to Metal2
# The island sits 280 nm above the drain strip's end to keep Cgd down.
def gate_islands(core, x, y):
    core.rect('Metal1', x - 105, y + 180, x + 105, y + 880)
    for row in range(2):
        core.rect('Cont', x - 80, y + 230 + 340 * row, x + 80, y + 390 + 340 * row)
    core.rect('Via1', x - 95, y + 640, x + 95, y + 830)


# Contact a dummy gate strap under Metal1 that is tied to vss
def dummy_contacts(core, x, y):
    for row in range(3):
        core.rect('Cont', x - 80, y + 130 + 340 * row, x + 80, y + 290 + 340 * row)


# Draw the common-source pair M3/M4, its gate and drain tracks, CC3 and CN3
# Each run of same-letter pieces shares one gate bar. A runs rise on a Metal3
# riser to the A track above the vss bar, and B runs climb in place to the B
# track on TopMetal1, so the A risers pass under the top layer only.
def draw_cs_half(half, devices, row, fingers, tracks):
    centre = fingers // 2
    inner = centre - 1 - devices['XM3'].ng // 2 - devices['XM4'].ng // 2
    row_left = -(fingers * FINGER_PITCH + 300) // 2
    edge = row_left - 16000
    gate_a, gate_b = tracks['cs_gateA'], tracks['cs_gateB']

    # Under CC3 its own bottom plate carries the A track, so the track drops Metal3 there
    under = (-tracks['gap'] - devices['XCC3'].w, -tracks['gap'])
    bar_low, bar_high = row + 2690, row + 2980

    def strip(k):
        return (k - centre) * FINGER_PITCH

    # Pieces of eight fingers, ABBA from the centre line outward
    slots = devices['XM3'].ng // CS_PIECE
    runs = []
    for slot in range(slots):
        letter = 'ABBA'[slot % 4]
        first = centre - inner - CS_PIECE * (slot + 1)
        if runs and runs[-1][0] == letter:
            runs[-1][1] = first
        else:
            runs.append([letter, first, first])
        drain = tracks['cs_drain' + letter]
        for k in range(first, first + CS_PIECE, 4):
            half.rect('GatPoly', strip(k) + 190, row + 2100, strip(k + 4) - 190, row + 2900)
        for k in range(first + 1, first + CS_PIECE, 2):
            x = strip(k)
            half.rect('Metal1', x - 105, row, x + 105, row + 2000)
            half.vias('Via1', x - 105, row, x + 105, row + 1930)
            half.rect('Metal2', x - 150, drain[0], x + 150, row + 1930)
            half.vias('Via2', x - 150, drain[0], x + 150, drain[1])
            gate_islands(half, x, row + 2100)
        for k in range(first, first + CS_PIECE + 1, 2):
            half.rect('Metal1', strip(k) - 80, row + 2000, strip(k) + 80, tracks['vss_bar'][0])

    # Gate bar of each run, lifted to its track
    for letter, outer, last in runs:
        left, right = strip(outer + 1) - 100, strip(last + CS_PIECE - 1) + 100
        if letter == 'A':
            middle = strip((outer + last + CS_PIECE) // 2)
            plate(half, 'Metal2', 'Metal3', left, bar_low, right, bar_high, inset=0)
            half.rect('Metal3', middle - RISER // 2, bar_high, middle + RISER // 2, gate_a[0])
            if under[0] < middle < under[1]:
                plate(half, 'Metal3', 'Metal4', middle - RISER // 2, gate_a[0], middle + RISER // 2, gate_a[1])
        else:
            half.rect('Metal2', left, bar_low, right, bar_high)
            half.vias('Via2', left + 250, bar_low, right - 250, bar_high)
            plate(half, 'Metal3', 'Metal5', left + 250, row + 2280, right - 250, row + 3100, inset=0)
            count = (right - left - 700 + 420) // 840
            start = snap((left + right) / 2 - (count * 840 - 420) / 2)
            for number in range(count):
                x = start + number * 840
                half.rect('TopVia1', x, row + 2480, x + 420, row + 2900)

    # End dummy, gate tied to vss
    half.rect('GatPoly', strip(0) + 105, row + 2100, strip(0) + 405, row + 3140)
    dummy_contacts(half, strip(0) + 255, row + 2100)
    half.rect('Metal1', strip(0) - 80, row + 2000, strip(1) + 80, tracks['vss_bar'][0])

    # Source bar with its substrate tie, joined to the vss strap at the end
    vss_bar, vss_strap = tracks['vss_bar'], tracks['vss_strap']
    plate(half, 'Metal1', 'Metal2', edge, vss_strap[0], 0, vss_strap[1])
    plate(half, 'Metal1', 'Metal1', row_left - 3000, vss_bar[0], 0, vss_bar[1])
    plate(half, 'Metal1', 'Metal2', row_left - 3000, vss_strap[1], row_left + 230, vss_bar[1])
    tie = half.pcell('ptap1', w=microns(3000 - row_left), l='0.6u')
    half.insert(tie, row_left - 3000, vss_bar[0] + 700)

    # Drain and gate tracks
    # The outer drain track adds Metal5 for lower resistance, and stops it short of the crossing's landing.
    track(half, 'Metal3', 'Metal4', tracks['cs_drainA'], edge)
    plate(half, 'Metal4', 'Metal5', edge, tracks['cs_drainA'][0], -CROSS_REACH - CROSS_SPACE - 5000,
          tracks['cs_drainA'][1])
    track(half, 'Metal3', 'Metal4', tracks['cs_drainB'], row_left - 5500)
    plate(half, 'Metal3', 'Metal5', row_left - 1000, gate_a[0], under[0], gate_a[1])
    plate(half, 'Metal4', 'Metal5', under[0], gate_a[0], under[1], gate_a[1])
    plate(half, 'Metal3', 'Metal5', under[1], gate_a[0], -GATE_REACH, gate_a[1])
    half.rect('TopMetal1', row_left - 1000, gate_b[0], -GATE_REACH, gate_b[1])

    # CC3 with its bottom plate over the gate track of M3
    top = gate_a[1]
    coupling = devices['XCC3']
    half.insert(half.pcell('cmim', w=microns(coupling.w), l=microns(coupling.l)), -tracks['gap'] - coupling.w,
                tracks['coupling'])

    # CN3 beside it, top plate dropped to the csn track past the row end
    neutral = devices['XCN3']
    cell = half.pcell('cmim', w=microns(neutral.w), l=microns(neutral.l))
    half.insert(cell, row_left - 2600, top)
    top_plate = cell.bbox_per_layer(half.index['TopMetal1']).left + row_left - 2600
    plate(half, 'Metal3', 'TopMetal1', row_left - 5500, top + 1000, row_left - 3500, top + 4000)
    half.rect('TopMetal1', row_left - 3500, top + 1000, top_plate + 500, top + 4000)
    plate(half, 'Metal3', 'Metal4', row_left - 5500, tracks['cs_drainB'][1], row_left - 3500, top + 1000)

    # R3P: two units in parallel between the vdd edge and the csp track, dummies outside
    load = devices['XR3P']
    corners = [(row_left - 12000, 8000 + number * (load.w // 2 + 1000)) for number in range(4)]
    units = rppd_units_across(half, load.w // 2, load.l, corners)
    for number, (left, right) in enumerate(units):
        half.rect('Metal1', edge + 3000, left.bottom, left.right, left.top)
        if number in (1, 2):
            half.vias('Via1', right.left, right.bottom, right.right, right.top)
            half.rect('Metal2', right.left, tracks['cs_drainA'][0], right.right, right.top)
            half.vias('Via2', right.left, tracks['cs_drainA'][0], right.right, tracks['cs_drainA'][1])
    short_dummy(half, units[0], -1)
    short_dummy(half, units[3], 1)
    return edge


# Draw RCM under the vss strap, its units in a row from the centre line outward
# The ltap ends share a strap on every metal up to TopMetal2 along the cell's
# bottom edge, because it carries the 3.4 mA of M1/M2 into a 1 Ohm load. From
# the pin it adds 0.03 Ohm, and the vss band and strap add 0.12 Ohm.
def draw_damping_half(half, devices, edge, tracks):
    damping = devices['XRCM']
    count = damping.w // (2 * DAMPING_UNIT)
    if damping.w != 2 * count * DAMPING_UNIT:
        raise ValueError(f'XRCM: w={damping.w} nm does not split into {DAMPING_UNIT} nm units on each half')
    corners = [(-500 - number * (DAMPING_UNIT + 1000) - DAMPING_UNIT, tracks['damping'])
               for number in range(count + 1)]
    if corners[-1][0] - 1500 < edge:
        raise ValueError(f'XRCM: {count} units of {DAMPING_UNIT} nm and a dummy overrun the cell edge')
    units = rppd_units(half, DAMPING_UNIT, damping.l, corners)
    print(f'lna_input: RCM in {2 * count} units of {microns(DAMPING_UNIT)} by {microns(damping.l)}, a dummy at each end')

    # Join the vss ends in one band under the strap, the outer dummy shorted to them
    plate(half, 'Metal1', 'Metal2', units[-1][1].left, units[0][1].bottom, 0, tracks['vss_strap'][0])
    short_dummy(half, units[-1], -1)

    # Drop the ltap ends onto their strap
    top = units[0][0].top
    tracks['ltap_strap'] = (top - DAMPING_STRAP, top)
    plate(half, 'Metal1', 'TopMetal2', units[-2][0].left, top - DAMPING_STRAP, 0, top)


# Draw one row of common-gate islands, drains down, gate bus on top, sources lifted to TopMetal1
# The row holds one device only, so its gate and drain never cross each other.
def draw_cg_row(half, name, islands, inner):
    row = Half(half, name)
    island = row.pcell('nmos', w=microns(4 * 2000), l='0.13u', ng=4)
    for slot in range(islands):
        left = -inner - slot * ISLAND_PITCH - 2340
        right = left + 2340
        row.insert(island, left, 0)
        xs = [left + 150 + k * FINGER_PITCH for k in range(5)]

        # Gate strap over the fingers' upper ends
        row.rect('GatPoly', left, 2100, right, 3140)
        for x in xs[0::2]:
            row.rect('Metal1', x - 105, 0, x + 105, 2000)
            row.vias('Via1', x - 105, 0, x + 105, 1600)
            gate_contacts(row, x, 2100)

        # Sources straight up to TopMetal1 over the island, the cuts as dense as the rules allow
        # The straps' TopMetal1 encloses the TopVia1 array, so only Metal5 bounds it.
        plate(row, 'Metal2', 'Metal5', left - 5, 0, right + 5, 1600, inset=0)
        row.rect('TopMetal1', left - 5, 0, right + 5, 1600)
        for i in range(3):
            for j in range(2):
                x, y = left + 135 + 840 * i, 130 + 840 * j
                row.rect('TopVia1', x, y, x + 420, y + 420)

        # Drains down to a bar under the island and one riser at its middle
        for x in xs[1::2]:
            row.rect('Metal1', x - 80, -1760, x + 80, 0)
        row.rect('Metal1', xs[1] - 105, -1760, xs[3] + 105, -1470)
        row.rect('Via1', xs[2] - 95, -1710, xs[2] + 95, -1520)
        row.rect('Metal2', xs[2] - 140, CG_DRAIN[0], xs[2] + 140, -1470)
        row.vias('Via2', xs[2] - 140, CG_DRAIN[0], xs[2] + 140, CG_DRAIN[1])
    return row.top


# Draw the common-gate pair M1/M2, CX2, RB1 and R1P
# Each half holds two rows: its own device next to the input strap and the
# other half's device above, so M1 and M2 form a cross-quad about the centre.
# The gate buses of the two rows face each other, the drains leave outward.
def draw_cg_half(half, devices, row, edge, tracks):
    islands = devices['XM1'].ng // 8
    inner, outer = CG_INNER, CG_INNER + islands * ISLAND_PITCH - 300
    cell = draw_cg_row(half, 'lna_input_cg_row', islands, inner)
    half.insert(cell, 0, row)
    upper = 2 * CG_MIDDLE
    half.top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(pya.Trans.M0, 0, row + upper)))

    # Gate buses along both rows, each into the centre zone
    for y0, y1 in ((row + CG_BUS[0], row + CG_BUS[1]), (row + upper - CG_BUS[1], row + upper - CG_BUS[0])):
        plate(half, 'Metal2', 'Metal3', -outer, y0, -CG_GATE_END, y1)

    # Drain tracks: the own one out to the cell edge, the other one to the outer island
    drain_own = (row + CG_DRAIN[0], row + CG_DRAIN[1])
    drain_other = (row + upper - CG_DRAIN[1], row + upper - CG_DRAIN[0])
    plate(half, 'Metal3', 'Metal4', edge, drain_own[0], -CG_DRAIN_END, drain_own[1])
    plate(half, 'Metal3', 'Metal4', -outer, drain_other[0], -CG_DRAIN_END, drain_other[1])

    # Source straps: the own one joins CC3's top plate and runs to the pin, doubled on TopMetal2
    # The part from the pin lies below the own drain track and is doubled on TopMetal2, which
    # is tall because it sits far above the track. TopMetal1 crosses the track only at the islands and CX2.
    strap_far = tracks['strap_far']
    strap_own = (strap_far[0], row + CG_STRAP)
    strap_other = (row + upper - CG_STRAP, row + upper + 500)
    half.rect('TopMetal1', edge, strap_far[0], -CROSS_REACH - CROSS_SPACE, strap_far[1])
    half.rect('TopMetal1', -outer - 500, row - 1000, -CROSS_REACH - CROSS_SPACE, strap_own[1])
    doubled = -CROSS_REACH - CROSS_SPACE - 3000
    half.rect('TopMetal2', edge, strap_far[0], doubled, row + CG_MIDDLE)
    half.vias('TopVia2', edge + 500, strap_far[0], doubled - 500, strap_far[1])
    half.vias('TopVia2', -outer, row - 1000, doubled - 500, row + CG_STRAP)
    half.rect('TopMetal1', -outer - 500, strap_other[0], -CROSS_REACH - CROSS_SPACE, strap_other[1])
    tracks.update({'cg_strap_own': strap_own, 'cg_strap_other': strap_other, 'cg_drain_own': drain_own,
                   'cg_drain_other': drain_other})

    # Substrate tie between the gate buses, joined to the CS source bar past the outer island
    middle = row + CG_MIDDLE
    half.insert(half.pcell('ptap1', w=microns(outer - CG_INNER + 500), l='0.6u'), -outer, middle - 300)
    half.rect('Metal1', -outer - 1300, tracks['vss_bar'][0], -outer - 700, middle + 300)
    half.rect('Metal1', -outer - 1300, middle - 300, -outer + 300, middle + 300)

    # CX2 past the outer islands: top plate on the own strap, bottom plate on the other row's bus
    cross = devices['XCX2']
    cx_right = -outer - 2500
    cx_bottom = row - 1000
    cx = half.pcell('cmim', w=microns(cross.w), l=microns(cross.l))
    half.insert(cx, cx_right - cross.w, cx_bottom)
    half.rect('TopMetal1', cx_right - cross.w // 2 - 3000, strap_far[0], cx_right - cross.w // 2 + 3000, cx_bottom + 3000)
    bus = (row + upper - CG_BUS[1], row + upper - CG_BUS[0])
    plate(half, 'Metal2', 'Metal5', cx_right - cross.w + 1000, bus[0], -outer + 200, bus[1])

    # RB1 and its dummies in the gap, g end on the own bus, vbcg end towards the centre line
    bias = devices['XRB1']
    units = rppd_units_across(half, bias.w, bias.l, [(-CG_INNER + 1000, middle + dy) for dy in (-1800, 0, 1800)])
    gate_end, vbcg_end = units[1]
    half.vias('Via1', gate_end.left, gate_end.bottom, gate_end.right, gate_end.top)
    half.rect('Metal2', gate_end.left, row + CG_BUS[1] - 500, gate_end.right, gate_end.top)
    half.rect('Metal1', vbcg_end.left, vbcg_end.bottom, -150, vbcg_end.top)
    for number in (0, 2):
        short_dummy(half, units[number], 1 if number else -1)
        end = units[number][0]
        half.rect('Metal1', -CG_INNER, end.bottom, end.right, end.top)
    half.rect('Metal1', -CG_INNER, middle - 2000, -CG_INNER + 300, middle + 2000)

    # R1P: two units in parallel from the own drain track up to the vdd strap, dummies outside
    load = devices['XR1P']
    bottom = drain_own[1] + 1500
    corners = [(edge + 4500 + number * (load.w // 2 + 1000), bottom) for number in range(4)]
    units = rppd_units(half, load.w // 2, load.l, corners)
    vdd = (drain_other[1] + 3000, drain_other[1] + 6000)
    for number, (low, high) in enumerate(units):
        half.rect('Metal1', high.left, high.bottom, high.right, vdd[0])
        if number in (1, 2):
            half.vias('Via1', low.left, low.bottom, low.right, low.top)
            half.rect('Metal2', low.left, drain_own[0], low.right, low.top)
            half.vias('Via2', low.left, drain_own[0], low.right, drain_own[1])
    short_dummy(half, units[0], -1)
    short_dummy(half, units[3], 1)

    # vdd strap along the top and down the edge to R3P
    tracks['vdd_strap'] = vdd
    plate(half, 'Metal1', 'Metal2', edge, vdd[0], 0, vdd[1])
    plate(half, 'Metal1', 'Metal2', edge, 7500, edge + 3000, vdd[0])
    return middle


# Swap the nets of two tracks at the centre line, with the verticals where given
# The lower left net rises at x in rise to the upper right track; the upper
# left net falls at x in fall on the layer above and lands on the lower right.
def swap(core, lower, upper, layers, rise, fall, ends, bridge, landing=1500):
    (y0, y1), (y2, y3) = lower, upper
    low, high = layers
    plate(core, low, high, -ends[0], y0, rise[1], y1)
    plate(core, rise[2], rise[3], rise[0], y1, rise[1], y2)
    plate(core, low, high, rise[0], y2, ends[1], y3)
    plate(core, low, high, -ends[1], y2, fall[1], y3)
    core.rect(bridge, fall[0], y0, fall[1], y3)
    landing = ends[0] + landing
    core.rect(bridge, fall[0], y0, landing, y1)
    cut = CUTS[METALS.index(bridge) - 1]
    core.vias(cut, fall[0] + 150, y2 + 150, fall[1] - 150, y3 - 150)
    core.vias(cut, ends[0] + 150, y0 + 150, landing - 150, y1 - 150)


# Draw the input stage
# The n half is the mirror image of the p half about x = 0: the p half is drawn
# in a cell of its own and placed twice. Matched pieces alternate ABBA from the
# centre line outward, which the mirror makes common-centroid, and every net
# of a pair changes tracks at the centre line. A is the p device of a pair.
def draw_lna_input(core, devices):
    for name, piece in (('XM1', 4), ('XM3', CS_PIECE)):
        device = devices[name]
        if device.w != 2000 * device.ng or device.l != 130 or device.ng % (2 * piece):
            raise ValueError(f'{name}: the floorplan is drawn for 2 um fingers of 0.13 um, pieces of {piece} on each half')

    # Tracks, bottom up
    # RCM's row is placed so that its ltap strap lies 8.3 um below the csp/csn tracks, past the
    # 8 um side halo of Magic's extraction, which keeps ltap out of their wiring capacitance.
    row = 12500
    tracks = {
        'damping': -3130, 'vss_strap': (0, 3000), 'cs_drainA': (5000, 7000), 'cs_drainB': (9000, 11000),
        'vss_bar': (row + 3300, row + 5300), 'cs_gateB': (row + 2050, row + 3690),
        'cs_gateA': (row + 6500, row + 10500), 'coupling': row + 7100, 'gap': 11000,
    }
    coupling_top = tracks['coupling'] + devices['XCC3'].l
    strap_far = (coupling_top - 1040, coupling_top + 1500)
    cg_row = coupling_top + 9000
    tracks['strap_far'] = strap_far

    # Both halves
    fingers = 2 * (1 + devices['XM3'].ng // 2 + devices['XM4'].ng // 2 + 23)
    half = Half(core, 'lna_input_half')
    edge = draw_cs_half(half, devices, row, fingers, tracks)
    draw_damping_half(half, devices, edge, tracks)
    cg_middle = draw_cg_half(half, devices, cg_row, edge, tracks)
    for trans in (pya.Trans(), pya.Trans(pya.Trans.M90, 0, 0)):
        core.top.insert(pya.CellInstArray(half.top.cell_index(), trans))
    print(f'lna_input: M3/M4 on one active of {fingers} fingers, M1/M2 in {devices["XM1"].ng // 2} islands')

    # Common-source row across the centre line, dummies at the centre tied to vss
    row_left = -(fingers * FINGER_PITCH + 300) // 2
    centre = fingers // 2 - 23
    core.top.insert(pya.CellInstArray(core.pcell('nmos', w=microns(2000 * fingers), l='0.13u', ng=fingers).cell_index(),
                                      pya.Trans(row_left, row)))
    middle = -23 * FINGER_PITCH
    core.rect('GatPoly', middle + 105, row + 2100, -middle - 105, row + 3140)
    core.rect('Metal1', middle - 80, row + 2000, -middle + 80, tracks['vss_bar'][0])
    for k in range(46):
        dummy_contacts(core, middle + k * FINGER_PITCH + 255, row + 2100)
    for k in range(47):
        x = middle + k * FINGER_PITCH
        core.rect('Metal1', x - 80, tracks['vss_strap'][1], x + 80, row)

    # Crossings
    crossing(core, tracks['cs_drainA'], tracks['cs_drainB'], 'Metal3', 'Metal4')
    gate_crossing(core, tracks['cs_gateB'], tracks['cs_gateA'])

    # The straps cross in a band at the row's height, above the drain tracks, so no strap lies over
    # one drain's crossing and not over the other's.
    band = (cg_row - 1000, tracks['cg_strap_own'][1])
    swap(core, band, tracks['cg_strap_other'], ('TopMetal1', 'TopMetal1'), (1000, 5000, 'TopMetal1', 'TopMetal1'),
         (-5000, -1000), (CROSS_REACH + CROSS_SPACE, CROSS_REACH + CROSS_SPACE), 'TopMetal2', landing=4000)
    swap(core, (cg_row + CG_BUS[0], cg_row + CG_BUS[1]),
         (cg_row + 2 * CG_MIDDLE - CG_BUS[1], cg_row + 2 * CG_MIDDLE - CG_BUS[0]),
         ('Metal2', 'Metal3'), (2000, 5000, 'Metal2', 'Metal3'), (-5000, -2000), (CG_GATE_END, CG_GATE_END), 'Metal4')
    # Both drains climb on Metal5, so they pass the gate buses alike and two levels above them
    (y0, y1), (y2, y3) = tracks['cg_drain_own'], tracks['cg_drain_other']
    plate(core, 'Metal3', 'Metal4', -CG_DRAIN_END, y0, 10500, y1)
    core.rect('Metal4', 8000, y1 - 600, 10500, y1 + 1200)
    core.vias('Via4', 8000, y1 + 500, 10500, y1 + 1200)
    core.rect('Metal5', 8000, y1 + 500, 10500, y3)
    plate(core, 'Metal3', 'Metal5', 8000, y2, CG_DRAIN_END, y3)
    plate(core, 'Metal3', 'Metal5', -CG_DRAIN_END, y2, -8000, y3)
    core.rect('Metal5', -10500, y0, -8000, y3)
    core.rect('Metal4', -10500, y1 + 300, -8000, y1 + 1200)
    core.vias('Via4', -10500, y1 + 500, -8000, y1 + 1200)
    core.rect('Metal5', -10500, y0, CG_DRAIN_END + 1500, y1)
    core.vias('Via4', CG_DRAIN_END + 150, y0 + 150, CG_DRAIN_END + 1350, y1 - 150)

    # Gate bias resistors of M3/M4 at the centre, g ends on the crossing, vbcg ends joined
    # The g4 end lands on a stack from the TopMetal1 strip of the crossing, above the g3 strip under it.
    bias = devices['XRB1']
    cs_gate = tracks['cs_gateA']
    tap = (680, cs_gate[1] + 600, 2320, cs_gate[1] + 2240)
    core.rect('TopMetal1', tap[0], cs_gate[0], tap[2], tap[3])
    plate(core, 'Metal2', 'TopMetal1', *tap)
    units = rppd_units(core, bias.w, bias.l, [(x, cs_gate[1] + 3000) for x in (-3250, -1750, 1250, 2750)])
    for number in (1, 2):
        gate_end, vbcg_end = units[number]
        core.vias('Via1', gate_end.left, gate_end.bottom, gate_end.right, gate_end.top)
        core.rect('Metal2', gate_end.left, cs_gate[0] if number == 1 else tap[1], gate_end.right, gate_end.top)
        core.vias('Via1', vbcg_end.left, vbcg_end.bottom, vbcg_end.right, vbcg_end.top)
    joined = units[1][1], units[2][1]
    core.rect('Metal2', joined[0].left, joined[0].bottom, joined[1].right, joined[0].top)
    for number, outward in ((0, -1), (3, 1)):
        short_dummy(core, units[number], outward)
    tie = units[0][0].bottom - 700
    for number in (0, 3):
        end = units[number][0]
        core.rect('Metal1', end.left, min(tie, end.bottom), end.right, max(tie + 260, end.top))
    core.rect('Metal1', units[0][0].left, tie, units[3][0].right, tie + 300)
    vbcg_low = units[1][1].bottom

    # vbcg up the centre line to RB1/RB2, on Metal1 through the crossings, and the dummies' tie to vss
    vbcg_turn = coupling_top - 3000
    core.rect('Metal2', -250, vbcg_low, 250, vbcg_turn + 300)
    core.rect('Metal1', -150, vbcg_turn, 150, cg_middle + 300)
    core.vias('Via1', -150, vbcg_turn, 150, vbcg_turn + 300)
    core.rect('Metal1', -150, tracks['vss_bar'][1] - 300, 150, tie + 300)

    # Ports
    edge = row_left - 16000
    for side, suffix in ((1, 'p'), (-1, 'n')):
        def box(x0, x1):
            return (min(side * x0, side * x1), max(side * x0, side * x1))
        x0, x1 = box(edge, edge + 2500)
        core.label('in' + suffix, 'TopMetal2', x0, strap_far[0], x1, cg_row + CG_MIDDLE)
        core.label('cg' + suffix, 'Metal3', x0, tracks['cg_drain_own'][0], x1, tracks['cg_drain_own'][1])
        core.label('cs' + suffix, 'Metal3', x0, tracks['cs_drainA'][0], x1, tracks['cs_drainA'][1])
    core.label('vdd', 'Metal2', -2000, tracks['vdd_strap'][0], 2000, tracks['vdd_strap'][1])
    core.label('vss', 'Metal2', -2000, tracks['vss_strap'][0], 2000, tracks['vss_strap'][1])
    core.label('ltap', 'TopMetal2', -2000, tracks['ltap_strap'][0], 2000, tracks['ltap_strap'][1])
    core.label('vbcg', 'Metal2', -250, vbcg_low + 20000, 250, vbcg_low + 22000)


# Build one active of equal fingers, each strip lifted to a pin of its own net
def finger_block(core, device, strips):
    fingers = len(strips) - 1
    cell = core.pcell(device.model.replace('sg13_lv_', ''), w=microns(device.w // device.ng * fingers),
                      l=microns(device.l), ng=fingers)
    block = Block()
    block.cells.append((cell, pya.Trans()))
    active = cell.bbox_per_layer(core.index['Activ'])
    gates = core.boxes(cell, 'GatPoly')
    metal = core.boxes(cell, 'Metal1')

    # Lift each strip at its lower end
    for net, strip in zip(strips, metal):
        centre = (strip.left + strip.right) // 2
        bottom = min(strip.bottom, strip.top - 450)
        block.add('Metal1', centre - 105, bottom, centre + 105, bottom + 450)
        block.add('Via1', centre - 95, bottom + 50, centre + 95, bottom + 240)
        block.pin(net, centre, 200, 'Metal2', bottom + 290)

    # Strap the gates above the active area
    # LVS drops a dummy only when its gate is on its strips' net, so an end dummy off the gate net
    # stays out of the strap and gets a tie of its own.
    gate = device.nodes[1]
    loose = [number for number in {0, fingers - 1} if strips[number] == strips[number + 1] != gate]
    poly_top = max(box.top for box in gates)
    contact = snap(max(poly_top + 70, active.top + 140, max(box.top for box in metal) + 200))
    via_x = -550
    low = gates[1].left if 0 in loose else via_x - 150
    high = gates[-2].right if fingers - 1 in loose else gates[-1].right
    positions = list(range(low + 70, high - 159, 340))
    block.add('GatPoly', low, poly_top - 30, max(high, positions[-1] + 230), contact + 230)
    for x in positions:
        block.add('Cont', x, contact, x + 160, contact + 160)
    block.add('Metal1', via_x - 155, contact, positions[-1] + 210, contact + 160)
    block.add('Metal1', via_x - 155, contact - 75, via_x + 155, contact + 235)
    block.add('Via1', via_x - 95, contact - 15, via_x + 95, contact + 175)
    block.pin(gate, via_x, 200, 'Metal2', contact + 225)

    # Tie each loose dummy gate to its outer strip below the active area
    for number in loose:
        box = gates[number]
        strip = metal[0 if number == 0 else -1]
        centre = (box.left + box.right) // 2
        outer = (strip.left + strip.right) // 2
        block.add('GatPoly', min(box.left, centre - 150), box.bottom - 350,
                  max(box.right, centre + 150), box.bottom + 30)
        block.add('Cont', centre - 80, box.bottom - 280, centre + 80, box.bottom - 120)
        block.add('Metal1', min(outer, centre) - 130, box.bottom - 280,
                  max(outer, centre) + 130, box.bottom - 120)
        block.add('Metal1', outer - 105, box.bottom - 280, outer + 105, strip.bottom + 450)
    return block.finish(300, 500, 300)


# Build a resistor along y, its lower end lifted at the left and its upper end at the right
def resistor_column(core, device):
    cell = core.pcell('rppd', w=microns(device.w), l=microns(device.l))
    block = Block()
    block.cells.append((cell, pya.Trans()))
    ends = sorted(core.boxes(cell, 'Metal1'), key=lambda box: box.bottom)
    for net, end, x in zip(device.nodes, ends, (ends[0].left + 145, ends[0].right - 145)):
        y = (end.bottom + end.top) // 2
        block.add('Via1', x - 95, y - 95, x + 95, y + 95)
        block.pin(net, x, 200, 'Metal2', y + 145)
    return block.finish(500, 600, 500)


# Copy one finger of a device with every terminal on one net
def dummy(device, net):
    return Device(device.name + '_dummy', device.model, [net] * len(device.nodes),
                  {'w': microns(device.w // device.ng), 'l': microns(device.l)})


# List the strip nets of an array: an end dummy, two fingers for each letter, an end dummy
def units(pattern, nets, source):
    strips = [source, source]
    for letter in pattern:
        strips += [nets[letter], source]
    return strips + [source]


# Stack the tracks of a channel, the nets of one line sharing a track
def track_levels(tracks, bottom):
    levels, y = {}, bottom + TRACK_GAP
    for line in tracks:
        height = POWER_TRACK if line in POWER_NETS else SIGNAL_TRACK
        for net in line.split():
            levels[net] = (y, y + height)
        y += height + TRACK_GAP
    return levels, y


# Drop the pins of a row onto the tracks of its channel
def channel(core, name, levels, pins, reach):
    spans = {net: list(xs) for net, xs in reach.items() if net in levels}
    for net, x, width, layer, top in pins:
        if net not in levels:
            raise RuntimeError(f'{name}: no track for {net}')
        y0, y1 = levels[net]
        half = width // 2
        if layer == 'Metal2':
            core.rect(layer, x - half, y0, x + half, top)
            core.vias('Via2', x - half, y0, x + half, y1)
        else:
            core.rect(layer, x - half, min(y0, (y0 + y1) // 2 - 630), x + half, top)
            core.stack(layer, x - half, y0, x + half, y1)
        spans.setdefault(net, []).extend((x - half, x + half))

    # Run each track across its pins and spines
    ends = {}
    for net, xs in spans.items():
        left, right = min(xs) - 300, max(xs) + 300
        core.rect('Metal3', left, levels[net][0], right, levels[net][1])
        for other, (low, high) in ends.items():
            if levels[other] == levels[net] and left < high + 500 and low < right + 500:
                raise RuntimeError(f'{name}: {net} overlaps {other} on one track')
        ends[net] = (left, right)
    if set(levels) - set(spans):
        raise RuntimeError(f'{name}: tracks without pins: {sorted(set(levels) - set(spans))}')


# Draw the bias block
def draw_bias(core, devices):
    def array(name, strips):
        return finger_block(core, devices[name], strips)

    def plain(name, fingers=None):
        drain, _, source = devices[name].nodes[:3]
        return array(name, [drain if i % 2 else source for i in range((fingers or devices[name].ng) + 1)])

    def resistors(*names):
        return [resistor_block(core, devices[name]) for name in names]

    def spacer(width):
        block = Block()
        block.width, block.height = width, 0
        return block

    # Interleave the pcore feeds in two rows, the second the first turned about its centre
    feeds = {'C': 'cg_feed', 'G': 'gtdiode', 'r': 'ncore', 'p': 'pcore', 'v': 'vgs_error',
             't': 'tdiode', 'f': 'vbgain', 's': 'vbsink', 'l': 'idle', 'd': 'vbdet'}
    feed_row = 'CGCrCpCvCtCfCsCl' + 'CrCpCvCGCtCfCsCG'

    # Set the tdiode copies about their diode
    tails = {'d': 'tdiode', 's': 'target', 'a': 'taila', 'b': 'tailb', 'g': 'gtaila',
             'h': 'gtailb', 'x': 'ttaila', 'y': 'ttailb'}

    # Split the cascodes about the constant-gm pair
    cascode = array('XMcwide', units('C' * 32, {'C': 'pcore'}, 'nwide'))
    reference = array('XMcref', units('CCCC', {'C': 'ncore'}, 'nref'))
    wide = array('XMwide', units('W' * 16, {'W': 'nwide'}, 'degen'))

    # Build the servo quads, input pairs in ABBA pieces
    def pair(first, second):
        end = finger_block(core, dummy(devices[first], 'vss'), ['vss', 'vss'])
        return [end, plain(first, 4), plain(second, 4), plain(second, 4), plain(first, 4), end]

    pairs = pair('XMina', 'XMinb') + pair('XMgina', 'XMginb') + pair('XMtina', 'XMtinb')
    loads = [array(name, units('pttppttp', {'p': pull, 't': sink}, 'vdd')) for name, pull, sink in (
        ('XMpull', 'pull', 'sink'), ('XMgpull', 'gpull', 'gsink'), ('XMtpull', 'tpull', 'tsink'))]
    switches = [plain('XMinvn'), plain('XMena'), plain('XMenb'), plain('XMkick')]
    inverter = plain('XMinvp')

    # Centre each load array over its input pair
    slack = sum(block.width + ROW_GAP for block in pairs[:6]) - loads[0].width - 2 * ROW_GAP
    lead = snap(sum(block.width + ROW_GAP for block in switches) + (slack - ROW_GAP) / 2)
    lead -= inverter.width + ROW_GAP

    # Close each resistor string with its drain resistor and end dummies
    unit_end = resistor_column(core, dummy(devices['XRt1'], 'vss'))

    def string(*names):
        return [unit_end] + [resistor_column(core, devices[name]) for name in names] + [unit_end]

    rows = [
        ('long diodes', 'nmos',
         ['vss', 'tdiode gain_target', 'taila gtdiode', 'gtaila', 'ttaila', 'target', 'tailb', 'gtailb',
          'ttailb'],
         [array('XMtdiode', units('agxsbhyddyhbsxga', tails, 'vss')),
          array('XMgtdiode', units('sdds', {'s': 'gain_target', 'd': 'gtdiode'}, 'vss'))]),
        # The pins from XRsplit to XRdegen sit well left of their spines, so their tracks nest and each takes a
        # line apart from its neighbours.
        ('resistors', None,
         ['vss', 'vdd', 't1 t3 t5 gt1 cg_drain cg_source sourcea gain_target ttailb vgs_node',
          't2 t4 target gt2 gain_drain tail_drain', 'sourceb degen ttaila', 'gtaila tail_target', 'gtailb tt1',
          'tt2'],
         string('XRt1', 'XRt2', 'XRt3', 'XRt4', 'XRt5', 'XRt6', 'XRd1') +
         [resistor_column(core, devices['XRcgloss'])] + resistors('XRsplit') +
         string('XRgt1', 'XRgt2', 'XRgt3', 'XRgd') + resistors('XRgsplit', 'XRdegen') +
         string('XRtt1', 'XRtt2', 'XRtt3', 'XRtd') + resistors('XRtsplit', 'XRvgs')),
        ('mirrors and replicas', 'nmos',
         ['vss', 'sink vbcg vbgain tsink vbsink ttdiode vgs_error',
          'cg_drain cg_dump gsink gain_drain vbbuf vbdet vgs_node',
          'cg_source disable tail_source tail_target vgs_mirror', 'cg_feed tail_drain'],
         [array('XMdown', ['sink', 'sink', 'vss'] + ['vbcg', 'vss'] * 4 + ['vss']),
          plain('XMcgreplica'), plain('XMcgdiode'), plain('XMcgdump'), plain('XMcgoff'),
          array('XMgdown', ['gsink', 'gsink', 'vss', 'vbgain', 'vbgain']), plain('XMgainreplica'),
          array('XMtdown', ['tsink', 'tsink', 'vss', 'vbsink', 'vbsink']),
          plain('XMfreplica'), plain('XMsinkreplica'),
          array('XMttdiode', ['vss', 'vss', 'tail_target', 'vss', 'ttdiode', 'vss', 'ttdiode', 'vss',
                              'tail_target', 'vss', 'vbbuf', 'vbbuf']),
          plain('XMdetreplica'), plain('XMvsense'), plain('XMvgain')]),
        ('constant gm', 'nmos',
         ['vss', 'ncore', 'nwide', 'pcore', 'nref', 'degen', 'idle'],
         [cascode, reference, wide, array('XMref', units('RSR', {'R': 'nref', 'S': 'idle'}, 'vss')),
          wide, reference, cascode]),
        ('servo inputs', 'nmos',
         ['vss', 'vdd', 'en idle tail_drain vbbuf', 'disable gain_drain ttaila vgs_error vgs_zero',
          'taila pcore cg_drain gtaila tail_target', 'sourcea gain_target ttailb', 'tailb gtailb tpull',
          'sourceb gpull', 'target', 'pull'],
         switches + pairs + resistors('XRzero', 'XRbuf')),
        ('servo loads', 'pmos',
         ['vdd', 'en pull gsink tpull vgs_mirror', 'disable gpull ttdiode', 'sink tsink vgs_node', 'vbdet',
          'gtdiode'],
         [inverter, spacer(lead), loads[0], spacer(slack), loads[1], spacer(slack), loads[2],
          array('XMvdiode', units('TVTDTGTVdVTGTDTVT', {'T': 'ttdiode', 'V': 'vgs_node', 'D': 'vgs_mirror',
                                                        'G': 'gtdiode', 'd': 'vbdet'}, 'vdd'))]),
        ('feeds', 'pmos',
         ['vdd', 'pcore', 'cg_feed', 'gtdiode', 'ncore', 'vgs_error', 'tdiode', 'vbgain', 'vbsink', 'idle'],
         [array('XMcgfeed', units(feed_row, feeds, 'vdd'))]),
        ('turned feeds', 'pmos',
         ['vss', 'vdd', 'pcore', 'gtdiode', 'cg_feed', 'vbsink idle', 'vbgain', 'tdiode', 'disable',
          'vgs_error', 'vbcg', 'ncore', 'vbdet'],
         [array('XMcgfeed', units(feed_row[::-1].replace('l', 'd'), feeds, 'vdd')),
          plain('XMcgswitch'), plain('XMbleed')]),
        ('capacitors', None,
         ['vss', 'vbcg', 'vbgain', 'vbsink', 'vbbuf', 'vbdet', 'vgs_zero'],
         [capacitor_block(core, devices[name])
          for name in ('XCcg', 'XCgain', 'XCsink', 'XCdet', 'XCbuf', 'XCcomp')]),
    ]

    # Spine of each net that leaves its channel, x in um
    spine_x = {
        'en': 10.5, 'sink': 12.5, 'taila': 19, 'pcore': 22.5, 'cg_drain': 38, 'cg_source': 43, 'target': 45,
        'pull': 47.5, 'tailb': 54, 'disable': 57, 'cg_feed': 60, 'sourcea': 62.5, 'vbcg': 68, 'gsink': 71,
        'tdiode': 73.5, 'sourceb': 76, 'vbgain': 78, 'gpull': 86.5, 'ncore': 88.5, 'tsink': 91,
        'gain_target': 93, 'gain_drain': 96, 'vbsink': 98, 'gtaila': 104, 'gtailb': 106.5, 'idle': 108.5,
        'tail_drain': 116.5, 'degen': 122.5, 'ttailb': 125.5, 'tpull': 131, 'ttaila': 133, 'ttdiode': 135.5,
        'tail_target': 143, 'vbbuf': 154, 'vgs_error': 156, 'vbdet': 159, 'gtdiode': 161.5,
        'vgs_zero': 166.5, 'vgs_mirror': 174, 'vgs_node': 181.5,
    }

    # Frame the rows with power spines, vss outermost
    left = 2 * POWER_SPINE + 3 * SPINE_GAP
    width = max(sum(block.width + ROW_GAP for block in row[3]) for row in rows)
    edge = left + width + 2 * (SPINE_GAP + POWER_SPINE)
    spines = [(net, x, x + POWER_SPINE) for net, x in (
        ('vss', SPINE_GAP), ('vdd', 2 * SPINE_GAP + POWER_SPINE),
        ('vdd', edge - 2 * (SPINE_GAP + POWER_SPINE)), ('vss', edge - SPINE_GAP - POWER_SPINE))]
    spines += [(net, snap(x * 1000) - SIGNAL_SPINE // 2, snap(x * 1000) + SIGNAL_SPINE // 2)
               for net, x in spine_x.items()]
    reach = {}
    for net, x0, x1 in spines:
        reach.setdefault(net, []).extend((x0, x1))
    ports = {'servo inputs': {'en': 300},
             'capacitors': dict.fromkeys(('vbcg', 'vbgain', 'vbbuf', 'vbsink', 'vbdet'), edge - 300)}

    # Place the rows bottom up, each above its channel and below its tie strip
    y, channels, wells = 0, {}, []
    for name, kind, tracks, blocks in rows:
        levels, y = track_levels(tracks, y)
        y += ROW_GAP
        x, top, pins = left, y, []
        for block in blocks:
            pins += core.place(block, x, y)
            x += block.width + ROW_GAP
            top = max(top, y + block.height)
        if kind:
            top = tie_strip(core, kind == 'pmos', 'vdd' if kind == 'pmos' else 'vss', left, x - ROW_GAP, y,
                            top, pins)
        if kind == 'pmos':
            wells.append((y, top, x - ROW_GAP))
        ends = {net: reach.get(net, []) + [end] for net, end in ports.get(name, {}).items()}
        channel(core, name, levels, pins, {**reach, **ends})
        print(f'bias: row {name} placed over a channel of {len(tracks)} tracks')
        channels[name] = levels
        y = top + ROW_GAP

    # Keep the PMOS rows and the channels between them in one well
    core.rect('NWell', left - 1300, wells[0][0], max(well[2] for well in wells) + 1300, wells[-1][1])

    # Join each spine to the tracks of its net
    for net, x0, x1 in spines:
        found = [levels[net] for levels in channels.values() if net in levels]
        core.rect('Metal4', x0, found[0][0], x1, found[-1][1])
        for y0, y1 in found:
            core.vias('Via3', x0, y0, x1, y1)

    # Label the supplies on their left spines, en and the outputs at the cell edge
    for net, x0, x1 in spines[:2]:
        core.label(net, 'Metal4', x0, channels['resistors'][net][0], x1, channels['resistors'][net][1])
    for name, ends in ports.items():
        for net, x in ends.items():
            core.label(net, 'Metal3', x - 300, channels[name][net][0], x + 300, channels[name][net][1])


def build(cell_name, netlist, output):
    ports, devices = read_netlist(netlist, cell_name)
    print(f'{cell_name}: {len(devices)} devices read from {netlist}')
    core = Core(cell_name)
    named = {device.name: device for device in devices}
    {'lna_input': draw_lna_input, 'bias': draw_bias}[cell_name](core, named)
    os.makedirs(os.path.dirname(output) or '.', exist_ok=True)
    core.layout.write(output)
    box = core.top.dbbox()
    print(f'{cell_name}: wrote {output}, {box.width():.1f} by {box.height():.1f} um')


build(CELL, NETLIST, OUTPUT)
