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
    'Metal4.pin': (50, 2), 'Metal4.text': (50, 25),
}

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


class Row:
    def __init__(self, kind, items, bulk=None):
        self.kind = kind
        self.items = items
        self.bulk = bulk


def item_width(items):
    return sum(block.width for block, _ in items)


# Split a pair into equal pieces in ABBA order, dummies at both ends of each row
def pair_groups(core, first, second, bulk):
    total = 2 * first.ng * (first.l + 380)
    rows = max(1, min(first.ng, math.ceil(total / ROW_WIDTH)))
    per_row = 4 if first.ng >= 8 * rows else 2 if first.ng >= 2 * rows else 1
    pieces = rows * per_row
    fingers = [first.ng // pieces + (1 if i < first.ng % pieces else 0) for i in range(pieces)]
    dummy_nets = {'d': bulk, 'g': bulk, 's': bulk}
    result = []
    for row in range(rows):
        order = 'ABBA' * (per_row // 2) if per_row > 1 else 'AB'
        counts = fingers[row * per_row:(row + 1) * per_row]
        items = [(mos_block(core, first, 1, dummy_nets), False)]
        used = {'A': 0, 'B': 0}
        for position, letter in enumerate(order):
            device = first if letter == 'A' else second
            nets = dict(zip('dgs', device.nodes[:3]))
            block = mos_block(core, device, counts[used[letter]], nets)
            used[letter] += 1
            items.append((block, position >= len(order) / 2))
        items.append((mos_block(core, first, 1, dummy_nets), True))
        result.append(items)
    return result


def size_key(device):
    return (device.model, device.w, device.l, device.ng)


# Pair devices of equal size in netlist order
def find_pairs(devices):
    pairs, waiting = [], {}
    for device in devices:
        key = size_key(device)
        if key in waiting:
            pairs.append((waiting.pop(key), device))
        else:
            waiting[key] = device
    singles = [device for device in devices if device in waiting.values()]
    return pairs, singles


def differential_sides(ports):
    sides = {}
    for port in ports:
        stem = port[:-1]
        if port.endswith('p') and stem + 'n' in ports:
            sides[port], sides[stem + 'n'] = 'left', 'right'
    return sides


# Orient each pair so that its nets sit on their own side, and pass the sides on
def orient(pairs, sides):
    oriented = []
    for first, second in pairs:
        mapped = [(a, b) for a, b in zip(first.nodes, second.nodes) if a != b]
        if any(sides.get(a) == 'right' or sides.get(b) == 'left' for a, b in mapped):
            first, second = second, first
            mapped = [(b, a) for a, b in mapped]
        for a, b in mapped:
            sides.setdefault(a, 'left')
            sides.setdefault(b, 'right')
        oriented.append((first, second))
    return oriented


# Pack blocks into rows that are symmetric about x = 0
def symmetric_rows(kind, pairs, singles):
    rows, current = [], []
    for group in pairs + [(single,) for single in singles]:
        width = sum(block.width for block in group) + ROW_GAP * len(group)
        if current and sum(w for _, w in current) + width > ROW_WIDTH:
            rows.append(current)
            current = []
        current.append((group, width))
    if current:
        rows.append(current)
    result = []
    for row in rows:
        pairs_here = [group for group, _ in row if len(group) == 2]
        centre = [(group[0], False) for group, _ in row if len(group) == 1]
        left = [(group[0], False) for group in reversed(pairs_here)]
        right = [(group[1], True) for group in pairs_here]
        result.append(Row(kind, left + centre + right))
    return result


# Fill rows from the left, never splitting a group
def packed_rows(kind, groups, bulk):
    rows, current = [], []
    for group in groups:
        width = item_width(current + group) + ROW_GAP * (len(current) + len(group) - 1)
        if current and width > ROW_WIDTH:
            rows.append(Row(kind, current, bulk))
            current = []
        current += group
    if current:
        rows.append(Row(kind, current, bulk))
    return rows


def build(cell_name, netlist, output):
    ports, devices = read_netlist(netlist, cell_name)
    print(f'{cell_name}: {len(devices)} devices read from {netlist}')
    core = Core(cell_name)
    sides = differential_sides(ports)
    differential = bool(sides)
    matched = []

    nmos = [d for d in devices if d.model == 'sg13_lv_nmos']
    pmos = [d for d in devices if d.model == 'sg13_lv_pmos']
    if len({d.nodes[3] for d in nmos}) > 1:
        raise ValueError('NMOS bulks on several nets, but the substrate is one net')

    # Sort capacitor and resistor pairs by area, largest at the centre line
    rows = []
    for model, builder in (('cap_cmim', capacitor_block), ('rppd', resistor_block)):
        group = [d for d in devices if d.model == model]
        pairs, singles = find_pairs(group)
        pairs = orient(sorted(pairs, key=lambda p: -p[0].w * p[0].l), sides)
        matched += pairs
        blocks = [tuple(builder(core, d) for d in pair) for pair in pairs]
        rows.append(symmetric_rows(model, blocks, [builder(core, d) for d in singles]))
    capacitor_rows, resistor_rows = rows

    # Interleave MOS pairs, then pack the single devices, one well per bulk net
    mos_rows = []
    for model, group in (('sg13_lv_nmos', nmos), ('sg13_lv_pmos', pmos)):
        for bulk in sorted({d.nodes[3] for d in group}):
            members = [d for d in group if d.nodes[3] == bulk]
            pairs, singles = find_pairs(members)
            matched += pairs
            groups = [group for first, second in pairs
                      for group in pair_groups(core, first, second, bulk)]
            # Keep each interleaved pair on the centre line of a differential core
            if differential:
                mos_rows += [Row(model, group, bulk) for group in groups]
                groups = []
            groups += [[(mos_block(core, d, d.ng, dict(zip('dgs', d.nodes[:3]))), False)]
                       for d in singles]
            mos_rows += packed_rows(model, groups, bulk)
    rows = capacitor_rows + mos_rows + resistor_rows
    print(f'{cell_name}: {len(rows)} rows, {len(matched)} matched pairs')

    # Place rows bottom up, each above its own wiring channel
    channels = []
    y = 0
    for row in rows:
        nets = {pin[0] for block, _ in row.items for pin in block.pins}
        if row.bulk:
            nets.add(row.bulk)
        channel = {'nets': nets, 'bottom': y, 'pins': []}
        y += TRACK_GAP + sum(track_height(net) + TRACK_GAP for net in nets) + ROW_GAP
        width = item_width(row.items) + ROW_GAP * (len(row.items) - 1)
        x = left = snap(-width / 2)
        top = y
        for block, mirror in row.items:
            channel['pins'] += core.place(block, x, y, mirror)
            top = max(top, y + block.height)
            x += block.width + ROW_GAP
        if row.bulk:
            top = tie_strip(core, row, left, x - ROW_GAP, y, top, channel['pins'])
        channel['left'], channel['right'] = left, x - ROW_GAP
        channels.append(channel)
        y = top + ROW_GAP

    # Mirror the tracks and spines of matched nets about the centre line
    partners = {}
    for first, second in matched:
        for a, b in zip(first.nodes, second.nodes):
            if a != b:
                partners.setdefault(a, b)
                partners.setdefault(b, a)
    for net in sorted({net for channel in channels for net in channel['nets']}):
        if net not in sides:
            mirror = {'left': 'right', 'right': 'left'}.get(sides.get(partners.get(net)))
            sides[net] = mirror or centroid_side(channels, net, differential)
            if net in partners and partners[net] not in sides:
                sides[partners[net]] = {'left': 'right', 'right': 'left'}.get(sides[net], 'both')
    # Swap the halves from one channel to the next, so that stubs of both sides cross alike
    for number, channel in enumerate(channels):
        left, centre, right = mirrored(channel['nets'], sides, partners)
        if number % 2:
            left, right = right, left
        cursor = channel['bottom'] + TRACK_GAP
        channel['tracks'] = {}
        for net in left[::-1] + centre + right:
            channel['tracks'][net] = (cursor, cursor + track_height(net))
            cursor += track_height(net) + TRACK_GAP
    route(core, channels, ports, sides, partners)

    os.makedirs(os.path.dirname(output) or '.', exist_ok=True)
    core.layout.write(output)
    box = core.top.dbbox()
    print(f'{cell_name}: wrote {output}, {box.width():.1f} by {box.height():.1f} um')


def track_height(net):
    return POWER_TRACK if net in POWER_NETS else SIGNAL_TRACK


# Order nets as left ones, centre ones, then the partners of the left ones
def mirrored(nets, sides, partners):
    left = sorted(net for net in nets if sides[net] == 'left')
    right = [partners[net] for net in left if partners.get(net) in nets and sides[partners[net]] == 'right']
    right += sorted(net for net in nets if sides[net] == 'right' and net not in right)
    centre = sorted(net for net in nets if sides[net] not in ('left', 'right'))
    return left, centre, right


# Draw the substrate or well tie along the top of a MOS row, lifted at both ends
def tie_strip(core, row, left, right, row_y, row_top, pins):
    well = row.kind == 'sg13_lv_pmos'
    height = 1000 if well else 600
    strip_left, strip_right = left - 1000, right + 1000
    strip_y = row_top + (500 if well else 300)
    cell = core.pcell('ntap1' if well else 'ptap1', w=microns(strip_right - strip_left), l=microns(height))
    core.top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(strip_left, strip_y)))
    middle = strip_y + height // 2
    for x in (left - 500, right + 500):
        core.rect('Metal1', x - 155, middle - 155, x + 155, middle + 155)
        core.rect('Via1', x - 95, middle - 95, x + 95, middle + 95)
        pins.append([row.bulk, x, 200, 'Metal2', middle + 145])
    top = strip_y + height
    if well:
        core.rect('NWell', strip_left - 300, row_y, strip_right + 300, top + 300)
    return top + (300 if well else 0)


def route(core, channels, ports, sides, partners):
    # Give a vertical spine to every port and to every net in several channels
    count = {}
    for channel in channels:
        for net in channel['nets']:
            count[net] = count.get(net, 0) + 1
    spined = {net for net in count if net in ports or count[net] > 1}
    spines = {}
    inner_left, inner_centre, inner_right = mirrored(spined - set(ports), sides, partners)
    outer_left, outer_centre, outer_right = mirrored(spined & set(ports), sides, partners)
    edges = {'left': min(c['left'] for c in channels) - 2000,
             'right': max(c['right'] for c in channels) + 2000}
    # Keep the differential ports outermost, at the edge where the inductors connect
    for side, sign, nets in (('left', -1, inner_left + inner_centre + outer_centre + outer_left),
                             ('right', 1, inner_right + inner_centre + outer_centre + outer_right)):
        x = edges[side]
        for net in nets:
            width = POWER_SPINE if net in POWER_NETS else SIGNAL_SPINE
            spines.setdefault(net, []).append((x + sign * width // 2, width))
            x += sign * (width + SPINE_GAP)

    # Draw the tracks, the stubs down to them and the spines across them
    for channel in channels:
        for net, (y0, y1) in channel['tracks'].items():
            xs = []
            for pin_net, x, width, layer, top in channel['pins']:
                if pin_net != net:
                    continue
                half = width // 2
                xs += [x - half, x + half]
                stub_bottom = y0 if layer != 'TopMetal1' else min(y0, (y0 + y1) // 2 - 630)
                core.rect(layer, x - half, stub_bottom, x + half, top)
                if layer == 'Metal2':
                    core.vias('Via2', x - half, y0, x + half, y1)
                else:
                    core.stack(layer, x - half, y0, x + half, y1)
            for centre, width in spines.get(net, []):
                xs += [centre - width // 2, centre + width // 2]
            core.rect('Metal3', min(xs) - 300, y0, max(xs) + 300, y1)
    for net, columns in spines.items():
        spans = [c['tracks'][net] for c in channels if net in c['tracks']]
        low = min(s[0] for s in spans)
        high = max(s[1] for s in spans)
        for centre, width in columns:
            x0, x1 = centre - width // 2, centre + width // 2
            core.rect('Metal4', x0, low, x1, high)
            for y0, y1 in spans:
                core.vias('Via3', x0, y0, x1, y1)
            if net in ports:
                core.rect('Metal4.pin', x0, low, x1, high)
                for layer in ('Metal4.pin', 'Metal4.text'):
                    text = pya.Text(net, pya.Trans(centre, (low + high) // 2))
                    core.top.shapes(core.index[layer]).insert(text)


# Put a net on the side of its pins, or on both sides of a differential core when centred
def centroid_side(channels, net, differential):
    xs = [pin[1] for c in channels for pin in c['pins'] if pin[0] == net] or [0]
    spread = max(c['right'] for c in channels) - min(c['left'] for c in channels)
    mean = sum(xs) / len(xs)
    if differential and abs(mean) < 0.05 * spread:
        return 'both'
    return 'left' if mean <= 0 else 'right'


build(CELL, NETLIST, OUTPUT)
