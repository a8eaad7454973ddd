import argparse
import math
import os
import sys

# varactor pair, sg13_lv_nmos units
VARACTOR_W = 2.0
VARACTOR_L = 0.3
VARACTOR_UNITS = 57

# bit-0 cell: a cap from each side to its own node, the switch between the nodes, four bias resistors
CAP_W = 6.9
CAP_L = 6.9
SWITCH_W = 5.0
SWITCH_L = 0.13
SWITCH_FINGERS = 3
RESISTOR_W = 0.5
RESISTOR_L = 17.3
RESISTOR_BENDS = 6

# fixed capacitance from each side to vss, none when the count is zero
FIXED_W = 10.0
FIXED_L = 10.0
FIXED_COUNT = 0

BITS = 4

# gate tracks of b0 to b3 on the axis, Metal3
GATE_LINE_X = [-0.825, -0.275, 0.275, 0.825]
TRACK_WIDTH = 0.3
# complement tracks over the resistors' outer ends, b0b outermost
BIAS_PITCH = 0.6
# room between the varactor rows for a 0.62 um Metal1 bar with 0.18 um to each row's strips
VARACTOR_SPLIT = 0.98
VARACTOR_INNER = 0.8


def snap(value, grid=0.005):
    return round(value / grid) * grid


def bank_order(bits=BITS):
    """Bit of each bank cell from the bottom, bit k on 2^k cells about a common centre."""
    order = []
    for position in range(1, 2 ** bits):
        trailing = (position & -position).bit_length() - 1
        order.append(bits - 1 - trailing)
    return order


def kit_path():
    path = os.environ.get('KLAYOUT_PATH')
    if not path and os.environ.get('PDK_ROOT'):
        path = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2', 'libs.tech', 'klayout')
    if not path or not os.path.isdir(os.path.join(path, 'python', 'sg13g2_pycell_lib')):
        sys.exit(f'tank.py: no IHP PCell library under {path!r} (set KLAYOUT_PATH or PDK_ROOT)')
    return path


def load_kit():
    path = kit_path()
    sys.path += [os.path.join(path, 'python'),
                 os.path.join(path, 'python', 'pycell4klayout-api', 'source', 'python')]
    import pya
    import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev
    return pya


class Drawing:
    LAYERS = {
        'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'pSD': (14, 0), 'SalBlock': (28, 0),
        'Metal1': (8, 0), 'Via1': (19, 0), 'Metal2': (10, 0), 'Metal3': (30, 0), 'Metal4': (50, 0),
        'Metal5': (67, 0), 'TopMetal1': (126, 0), 'EXTBlock': (111, 0),
    }

    def __init__(self, pya):
        self.pya = pya
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell('tank')
        self.target = self.top
        self.pcells = {}

    def layer(self, name, purpose=0):
        number = self.LAYERS[name][0]
        return self.layout.layer(number, purpose)

    def box(self, name, x1, y1, x2, y2, mirror=True):
        shapes = self.target.shapes(self.layer(name))
        x1, y1, x2, y2 = (snap(value) for value in (x1, y1, x2, y2))
        shapes.insert(self.pya.DBox(x1, y1, x2, y2))
        if mirror:
            shapes.insert(self.pya.DBox(-x2, y1, -x1, y2))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, 'SG13_dev', params)
        return self.pcells[key]

    def place(self, cell, x, y, rotation=0, flip=False, mirror=True, trans=None):
        pya = self.pya
        trans = trans or pya.DTrans(rotation, flip, snap(x), snap(y))
        self.target.insert(pya.DCellInstArray(cell.cell_index(), trans))
        if mirror:
            self.target.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DTrans.M90) * trans))
        return trans

    def shapes(self, cell, name, purpose=0, trans=None):
        boxes = []
        iterator = cell.begin_shapes_rec(self.layer(name, purpose))
        while not iterator.at_end():
            shape = iterator.shape()
            if not shape.is_text():
                box = shape.dbox.transformed(iterator.dtrans())
                boxes.append(box.transformed(trans) if trans else box)
            iterator.next()
        return boxes

    def extent(self, cell, name, trans):
        return cell.dbbox_per_layer(self.layer(name)).transformed(trans)

    def stack(self, bottom, top, x, y, mirror=True, columns=2, rows=2):
        cell = self.pcell('via_stack', b_layer=bottom, t_layer=top, vn_columns=columns,
                          vn_rows=rows, vt1_columns=1, vt1_rows=1)
        self.place(cell, x, y, mirror=mirror)

    def label(self, name, text, x, y, half=0.3):
        self.box(name, x - half, y - half, x + half, y + half, mirror=False)
        self.top.shapes(self.layer(name, 2)).insert(self.pya.DBox(x - half, y - half, x + half, y + half))
        self.top.shapes(self.layer(name, 25)).insert(self.pya.DText(text, x, y))


def gate_bar(drawing, device, trans, width, reach):
    # poly bar over the finger ends, contacted once a finger, under a 0.62 um Metal1 bar
    gates = sorted(drawing.shapes(device, 'GatPoly', trans=trans), key=lambda box: box.left)
    left, right = gates[0].left, gates[-1].right
    top = trans.disp.y + width
    drawing.box('GatPoly', left - 0.1, top + 0.07, right + 0.1, top + 0.48, mirror=False)
    for gate in gates:
        centre = gate.center().x
        drawing.box('Cont', centre - 0.08, top + 0.25, centre + 0.08, top + 0.41, mirror=False)
    drawing.box('Metal1', min(left - 0.1, -reach), top + 0.20, max(right + 0.1, reach), top + 0.82, mirror=False)
    return top + 0.51


def strip_vias(drawing, strips, low, high):
    # Metal1 widened around each Via1, since a finger's strip is narrower than the via
    for strip in strips:
        centre = strip.center().x
        drawing.box('Metal1', centre - 0.13, low, centre + 0.13, high, mirror=False)
        middle = (low + high) / 2
        for offset in (-0.3, 0.11):
            drawing.box('Via1', centre - 0.095, middle + offset, centre + 0.095, middle + offset + 0.19,
                        mirror=False)


def via1(drawing, x, y, mirror=True):
    drawing.box('Via1', x - 0.095, y - 0.095, x + 0.095, y + 0.095, mirror=mirror)


class Unit:
    """The bit-0 cell, drawn once: its own cell and the places where the bank's lines reach it."""

    def __init__(self, drawing):
        pya = drawing.pya
        # An odd bend count puts both heads at one end, where the vss strap would cover the bank node's head.
        if RESISTOR_BENDS % 2:
            sys.exit(f'tank.py: a resistor of {RESISTOR_BENDS} bends has both heads at one end')
        self.cell = drawing.layout.create_cell('bank_unit')
        drawing.target = self.cell

        resistor = drawing.pcell('rppd', w=f'{RESISTOR_W:g}u', l=f'{RESISTOR_L:g}u', b=str(RESISTOR_BENDS),
                                 ps='0.18u')
        lying = resistor.dbbox().transformed(pya.DTrans(pya.DTrans.R270))
        cap = drawing.pcell('cmim', w=f'{CAP_W:g}u', l=f'{CAP_L:g}u')
        switch = drawing.pcell('nmos', w=f'{SWITCH_FINGERS * SWITCH_W:g}u', l=f'{SWITCH_L:g}u',
                               ng=str(SWITCH_FINGERS))
        switch_half = max(box.right for box in drawing.shapes(switch, 'Activ')) / 2
        self.switch_half = switch_half

        # plate stacks clear of the switch and of the gate tracks' stacks, the caps just beyond them
        reach = max(abs(x) for x in GATE_LINE_X) + TRACK_WIDTH / 2
        self.stack_x = snap(max(reach + 0.56, switch_half + 0.45))
        self.cap_inner = self.stack_x + 0.5
        self.tie_x = snap(max(switch_half + 0.4, reach + 0.2))

        # two resistor rows abut, so the cell is their height unless the cap or the switch needs more
        self.height = snap(max(2 * lying.height(), CAP_L + 1.8, SWITCH_W + 1.3))
        middle = self.height / 2

        # caps, one a side
        cap_y = middle - CAP_L / 2
        drawing.place(cap, -self.cap_inner - CAP_W, cap_y)
        plate = drawing.shapes(cap, 'TopMetal1', trans=pya.DTrans(-self.cap_inner - CAP_W, cap_y))[0]
        self.plate = (plate.left, plate.right)

        # switch on the axis, even strips to the p-side node, odd strips to the n-side node
        switch_y = snap(middle - (SWITCH_W + 0.68) / 2)
        trans = drawing.place(switch, -switch_half, switch_y, mirror=False)
        strips = sorted((box for box in drawing.shapes(switch, 'Metal1', trans=trans)
                         if box.height() > SWITCH_W - 0.01), key=lambda box: box.left)
        centre = switch_y + SWITCH_W / 2
        offset = min(0.6, SWITCH_W / 2 - 0.4)
        if offset < 0.45:
            sys.exit(f'tank.py: a {SWITCH_W} um switch finger is too short for its two straps')
        strap_a = (centre + offset - 0.35, centre + offset + 0.35)
        strap_b = (centre - offset - 0.35, centre - offset + 0.35)
        strip_vias(drawing, strips[0::2], *strap_a)
        strip_vias(drawing, strips[1::2], *strap_b)
        self.gate_y = gate_bar(drawing, switch, trans, SWITCH_W, reach)

        # resistors lying beside each cap, bank ends inward, under the plate's margin, and meeting at the middle
        inner = self.cap_inner + CAP_W
        upper = pya.DTrans(pya.DTrans.R270)
        upper = pya.DTrans(snap(-inner - lying.right), snap(middle - lying.bottom)) * upper
        lower_lying = resistor.dbbox().transformed(pya.DTrans(pya.DTrans.M45))
        lower = pya.DTrans(pya.DTrans.M45)
        lower = pya.DTrans(snap(-inner - lower_lying.right), snap(middle - lower_lying.top)) * lower
        heads = {}
        for name, trans in (('upper', upper), ('lower', lower)):
            drawing.place(resistor, 0, 0, trans=trans)
            ends = sorted(drawing.shapes(resistor, 'Metal1', 2, trans=trans), key=lambda box: box.left)
            heads[name] = (ends[0], ends[-1])
        self.half = inner + lying.width()

        # blanket implant, block and salicide block over both rows to the cell's edges, so that rows abut
        for name in ('pSD', 'EXTBlock'):
            reach_box = drawing.extent(resistor, name, upper)
            drawing.box(name, reach_box.left, 0.0, reach_box.right, self.height)
        body = max(drawing.shapes(resistor, 'SalBlock', trans=upper), key=lambda box: box.area())
        drawing.box('SalBlock', body.left, 0.0, body.right, self.height)

        # bank node: inner heads joined, strap over to the switch, stack up to the plate
        inner_upper, inner_lower = heads['upper'][1], heads['lower'][1]
        join_low = min(inner_lower.bottom, strap_b[0])
        join_high = max(inner_upper.top, strap_a[1])
        join_x = inner_upper.center().x
        drawing.box('Metal1', join_x - 0.15, join_low, join_x + 0.15, join_high)
        for side, strap in ((-1, strap_a), (1, strap_b)):
            strap_y = sum(strap) / 2
            via1(drawing, side * -join_x, strap_y, mirror=False)
            drawing.stack('Metal2', 'Metal5', side * self.stack_x, strap_y, mirror=False)
        drawing.box('Metal2', join_x - 0.15, strap_a[0], strips[-1].right + 0.05, strap_a[1], mirror=False)
        drawing.box('Metal2', strips[0].left - 0.05, strap_b[0], -join_x + 0.15, strap_b[1], mirror=False)

        # outer heads: the upper to a Metal2 stub under the complement tracks, the lower to the vss column
        bias_head, vss_head = heads['upper'][0], heads['lower'][0]
        self.bias_x = [snap(self.half - 0.9 - BIAS_PITCH * bit) for bit in range(BITS)]
        self.bias_y = bias_head.center().y
        via1(drawing, bias_head.center().x, self.bias_y)
        drawing.box('Metal2', bias_head.left - 0.05, bias_head.bottom, -self.bias_x[-1] + 0.25, bias_head.top)
        drawing.box('Metal1', -self.half - 0.6, vss_head.bottom, vss_head.right, vss_head.top)

        drawing.target = drawing.top


def tie(drawing, x, y, width, length, mirror=True):
    cell = drawing.pcell('ptap1', w=f'{width:g}u', l=f'{length:g}u')
    drawing.place(cell, x, y, mirror=mirror)


def draw(pya):
    drawing = Drawing(pya)
    unit = Unit(drawing)
    order = bank_order()
    inner_tie = unit.tie_x
    outer_tie = snap(unit.half + 0.4)
    edge = outer_tie + 1.0

    # complement bars, Metal4, across the axis above the bottom tie row
    bar_y = [1.6 + BIAS_PITCH * bit for bit in range(BITS)]
    for bit, y in enumerate(bar_y):
        x = unit.bias_x[bit]
        drawing.box('Metal4', -x - 0.15, y - 0.15, x + 0.15, y + 0.15, mirror=False)
        drawing.stack('Metal3', 'Metal4', x, y, columns=1, rows=1)
    floor = bar_y[-1] + 0.6

    # fixed caps over the bars, plates merged outward, on the vss column through one stack above the bars
    plate_bottom = None
    if FIXED_COUNT:
        fixed = drawing.pcell('cmim', w=f'{FIXED_W:g}u', l=f'{FIXED_L:g}u')
        stack_y = bar_y[-1] + 0.7
        fixed_y = max(1.6, stack_y - FIXED_L / 2)
        for index in range(FIXED_COUNT):
            drawing.place(fixed, -unit.cap_inner - FIXED_W - index * (FIXED_W + 0.6), fixed_y)
        plate = drawing.shapes(fixed, 'TopMetal1')[0]
        drawing.box('TopMetal1', -unit.cap_inner - FIXED_COUNT * (FIXED_W + 0.6) + 0.6, fixed_y + plate.bottom,
                    -unit.cap_inner, fixed_y + plate.top)
        drawing.stack('Metal1', 'Metal5', inner_tie + 0.5, stack_y)
        drawing.box('Metal5', min(inner_tie + 0.15, unit.cap_inner - 0.5), stack_y - 0.31,
                    max(inner_tie + 0.85, unit.cap_inner - 0.5), stack_y + 0.31)
        plate_bottom = fixed_y
        floor = max(floor, fixed_y + FIXED_L + 0.6)

    # bank, one placement of the unit a cell, with its bit's gate stack and complement stubs
    bank_y = floor + 0.4
    gate_top = [0.0] * BITS
    bias_top = [0.0] * BITS
    for position, bit in enumerate(order):
        y = bank_y + position * unit.height
        drawing.place(unit.cell, 0.0, y, mirror=False)
        x = GATE_LINE_X[bit]
        drawing.stack('Metal1', 'Metal3', x, y + unit.gate_y, mirror=False, columns=1, rows=1)
        # the one-via stack's Metal2 alone is under the minimum area
        drawing.box('Metal2', x - 0.15, y + unit.gate_y - 0.25, x + 0.15, y + unit.gate_y + 0.25, mirror=False)
        drawing.stack('Metal2', 'Metal3', unit.bias_x[bit], y + unit.bias_y, columns=1, rows=1)
        gate_top[bit] = max(gate_top[bit], y + unit.gate_y + 0.15)
        bias_top[bit] = max(bias_top[bit], y + unit.bias_y + 0.15)
    bank_top = bank_y + len(order) * unit.height
    if plate_bottom is None:
        plate_bottom = bank_y

    # gate and complement tracks, labelled at the bottom row
    half = TRACK_WIDTH / 2
    for bit in range(BITS):
        x = GATE_LINE_X[bit]
        drawing.box('Metal3', x - half, 0.15, x + half, gate_top[bit], mirror=False)
        x = unit.bias_x[bit]
        drawing.box('Metal3', -x - half, 0.15, -x + half, bias_top[bit], mirror=False)
        drawing.box('Metal3', x - half, bar_y[bit] - 0.15, x + half, bias_top[bit], mirror=False)

    # substrate ties: bottom row, columns beside the switches and outside the resistors, row under the varactors
    varactor_tie = bank_top + 0.6
    tie(drawing, -edge, 0.0, 2 * edge, 1.0, mirror=False)
    tie(drawing, inner_tie, 1.3, 1.0, varactor_tie - 1.6)
    tie(drawing, outer_tie, 1.3, 1.0, varactor_tie - 1.6)
    tie(drawing, -edge, varactor_tie, 2 * edge, 1.0, mirror=False)

    # Columns stop 0.3 um short of the rows and are joined by bare diffusion and Metal1, because abutting
    # ties can bring their contact grids closer than Cnt.b allows.
    for x in (inner_tie, outer_tie):
        for low, high in ((1.0, 1.3), (varactor_tie - 0.3, varactor_tie)):
            drawing.box('Activ', x, low - 0.01, x + 1.0, high + 0.01)
            drawing.box('pSD', x - 0.03, low - 0.01, x + 1.03, high + 0.01)
            drawing.box('Metal1', x + 0.08, low - 0.5, x + 0.92, high + 0.5)

    # varactor, each side folded into two rows that face a shared gate bar
    lower_units = math.ceil(VARACTOR_UNITS / 2)
    upper_units = VARACTOR_UNITS // 2
    lower_row = drawing.pcell('nmos', w=f'{lower_units * VARACTOR_W:g}u', l=f'{VARACTOR_L:g}u',
                              ng=str(lower_units))
    upper_row = drawing.pcell('nmos', w=f'{upper_units * VARACTOR_W:g}u', l=f'{VARACTOR_L:g}u',
                              ng=str(upper_units))
    lower_width = max(box.right for box in drawing.shapes(lower_row, 'Activ'))
    upper_width = max(box.right for box in drawing.shapes(upper_row, 'Activ'))
    lower_y = varactor_tie + 1.8
    upper_y = lower_y + VARACTOR_W + VARACTOR_SPLIT
    lower = drawing.place(lower_row, -VARACTOR_INNER - lower_width, lower_y)
    upper = drawing.place(upper_row, -VARACTOR_INNER - upper_width, upper_y + VARACTOR_W, flip=True)

    # source and drain strips to vtune on Metal2, joined across the axis
    for row, trans, row_y in ((lower_row, lower, lower_y), (upper_row, upper, upper_y)):
        strips = [box for box in drawing.shapes(row, 'Metal1', trans=trans) if box.height() > VARACTOR_W - 0.01]
        strap = (row_y + 0.65, row_y + 1.35)
        strip_vias(drawing, strips, *strap)
        strip_vias(drawing, [box.transformed(pya.DTrans(pya.DTrans.M90)) for box in strips], *strap)
        left = trans.disp.x
        drawing.box('Metal2', left, strap[0], -left, strap[1], mirror=False)
    vtune_y = upper_y + 1.0
    drawing.box('Metal2', -0.35, lower_y + 0.65, 0.35, upper_y + 1.35, mirror=False)
    drawing.stack('Metal2', 'Metal3', 0.0, vtune_y, mirror=False)

    # one poly line through both rows a finger, contacted once between them; an odd unit's line stops short
    gap = (lower_y + VARACTOR_W, upper_y)
    gate_y = snap(sum(gap) / 2)
    gates = sorted(drawing.shapes(lower_row, 'GatPoly', trans=lower), key=lambda box: box.left)
    paired = gates[lower_units - upper_units:]
    for gate in gates:
        centre = gate.center().x
        top = gap[1] if gate in paired else gap[1] - 0.1
        drawing.box('GatPoly', gate.left, gap[0], gate.right, top)
        drawing.box('Cont', centre - 0.08, gate_y - 0.08, centre + 0.08, gate_y + 0.08)
    drawing.box('Metal1', gates[0].left, gap[0] + 0.18, gates[-1].right, gap[1] - 0.18)

    # tank nodes: TopMetal1 down the cap column, over to the varactor bar's middle
    bus = ((unit.plate[0] + unit.plate[1]) / 2 - 1.0, (unit.plate[0] + unit.plate[1]) / 2 + 1.0)
    centre = snap((paired[0].left + paired[-1].right) / 2)
    drawing.stack('Metal1', 'TopMetal1', centre, gate_y)
    drawing.box('TopMetal1', bus[0], plate_bottom + 1.0, bus[1], gate_y + 0.82)
    drawing.box('TopMetal1', centre - 0.82, gate_y - 0.82, bus[1], gate_y + 0.82)
    top = upper_y + VARACTOR_W + 0.5
    drawing.box('Metal3', -0.2, vtune_y, 0.2, top, mirror=False)

    # ports
    drawing.label('TopMetal1', 'p', centre, gate_y)
    drawing.label('TopMetal1', 'n', -centre, gate_y)
    drawing.label('Metal3', 'vtune', 0.0, top - 0.2, half=0.2)
    drawing.label('Metal1', 'vss', 0.0, 0.5)
    for bit in range(BITS):
        drawing.label('Metal3', f'b{bit}', GATE_LINE_X[bit], 0.35, half=half)
        drawing.label('Metal3', f'b{bit}b', -unit.bias_x[bit], 0.35, half=half)
    return drawing


def picture(pya, gds, png):
    view = pya.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(kit_path(), 'tech', 'sg13g2.lyp'))
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
    view.zoom_box(box)
    height = 900
    view.save_image(png, round(height * box.width() / box.height()), height)


def main(argv):
    arguments = argparse.ArgumentParser(description='Draw the tank cell into a GDS file.')
    arguments.add_argument('gds')
    arguments.add_argument('--png', help='also render the drawn cell to this image')
    options = arguments.parse_args(argv[1:])
    for path in [options.gds] + ([options.png] if options.png else []):
        folder = os.path.dirname(os.path.abspath(path))
        if not os.path.isdir(folder):
            sys.exit(f'tank.py: no folder {folder}')
    pya = load_kit()
    drawing = draw(pya)
    drawing.layout.write(options.gds)
    if options.png:
        picture(pya, options.gds, options.png)


if __name__ == '__main__':
    main(sys.argv)
