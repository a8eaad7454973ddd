import argparse
import os
import sys

SWITCH_L = 0.13
SWITCH_W = 5.0
VARACTOR_L = 0.3
VARACTOR_W = 2.0
VARACTOR_FINGERS = 30
# room between the rows for a 0.62 um Metal1 bar with 0.18 um to each row's strips
VARACTOR_SPLIT = 0.98

# bank bits: bit, cap w and l, switch fingers per device (bit 3 is two devices)
BITS = [
    (0, 6.6, 6.6, [4]),
    (1, 6.6, 13.2, [8]),
    (2, 13.2, 13.2, [16]),
    (3, 13.2, 26.4, [16, 16]),
]

# cap column, one MIM above the other on each side
MIM_INNER = 11.2
MIM_GAP = 2.0
MIM_BOTTOM = 20.0
# switch origins, each with its top strap inside its own cap's bottom plate
SWITCH_Y = {0: [20.5], 1: [28.5], 2: [39.5], 3: [55.0, 64.0]}
# bias resistors, lying, below the bank
RES_RIGHT = 10.0
RES_BOTTOM = 1.8
RES_PITCH = 4.2
BANK_LINE_X = [6.5, 7.4, 8.3, 9.2]
GATE_LINE_X = [-1.5, -0.5, 0.5, 1.5]
CAP_STACK_X = 10.75
TIE_COLUMN_X = 4.8
EDGE_X = 26.0
BRIDGE_X = 21.0
VARACTOR_CENTRE = 17.8


def snap(value, grid=0.005):
    return round(value / grid) * grid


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
        'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'Metal1': (8, 0),
        'Via1': (19, 0), 'Metal2': (10, 0), 'Metal3': (30, 0), 'Metal5': (67, 0),
        'TopMetal1': (126, 0),
    }

    def __init__(self, pya):
        self.pya = pya
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell('tank')
        self.pcells = {}

    def layer(self, name, purpose=0):
        number = self.LAYERS[name][0]
        return self.layout.layer(number, purpose)

    def box(self, name, x1, y1, x2, y2, mirror=True):
        shapes = self.top.shapes(self.layer(name))
        x1, y1, x2, y2 = (snap(value) for value in (x1, y1, x2, y2))
        shapes.insert(self.pya.DBox(x1, y1, x2, y2))
        if mirror:
            shapes.insert(self.pya.DBox(-x2, y1, -x1, y2))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, 'SG13_dev', params)
        return self.pcells[key]

    def place(self, cell, x, y, rotation=0, flip=False, mirror=True):
        pya = self.pya
        trans = pya.DTrans(rotation, flip, snap(x), snap(y))
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        if mirror:
            self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DTrans.M90) * trans))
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

    def stack(self, bottom, top, x, y, mirror=True, columns=2, rows=2):
        cell = self.pcell('via_stack', b_layer=bottom, t_layer=top, vn_columns=columns,
                          vn_rows=rows, vt1_columns=1, vt1_rows=1)
        self.place(cell, x, y, mirror=mirror)

    def label(self, name, text, x, y, half=0.3):
        self.box(name, x - half, y - half, x + half, y + half, mirror=False)
        self.top.shapes(self.layer(name, 2)).insert(self.pya.DBox(x - half, y - half, x + half, y + half))
        self.top.shapes(self.layer(name, 25)).insert(self.pya.DText(text, x, y))


def gate_bar(drawing, device, trans, width, extend_left=None):
    # poly bar over the finger ends, contacted once a finger, under a 0.62 um Metal1 bar
    gates = sorted(drawing.shapes(device, 'GatPoly', trans=trans), key=lambda box: box.left)
    left, right = gates[0].left, gates[-1].right
    top = trans.disp.y + width
    drawing.box('GatPoly', left - 0.1, top + 0.07, right + 0.1, top + 0.48, mirror=False)
    for gate in gates:
        centre = gate.center().x
        drawing.box('Cont', centre - 0.08, top + 0.25, centre + 0.08, top + 0.41, mirror=False)
    metal_left = min(left, extend_left) if extend_left is not None else left
    drawing.box('Metal1', metal_left - 0.1, top + 0.20, right + 0.1, top + 0.82, mirror=False)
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


def draw(pya):
    drawing = Drawing(pya)

    # cap column, top plates outward
    cap_tops = {}
    y = MIM_BOTTOM
    for bit, width, length, _ in BITS:
        cap = drawing.pcell('cmim', w=f'{width}u', l=f'{length}u')
        if bit == 0:
            # the small cap sits outward; its bottom plate reaches in on Metal5
            drawing.place(cap, -MIM_INNER - 2 * width, y)
            drawing.box('Metal5', -MIM_INNER - width, y, -(MIM_INNER - 0.6), y + length)
            height = length
        elif bit == 1:
            # turned a quarter so the column stays 13.2 um wide
            drawing.place(cap, -MIM_INNER, y, rotation=1)
            height = width
        else:
            drawing.place(cap, -MIM_INNER - width, y)
            height = length
        cap_tops[bit] = (y, y + height)
        y += height + MIM_GAP
    bank_top = y - MIM_GAP

    # top plates joined across each gap
    for lower, upper in zip(BITS, BITS[1:]):
        drawing.box('TopMetal1', -BRIDGE_X - 1.0, cap_tops[lower[0]][1] - 1.0, -BRIDGE_X + 1.0,
                    cap_tops[upper[0]][0] + 1.0)

    # bank switches on the axis
    straps = {bit: [] for bit, *_ in BITS}
    for bit, _, _, fingers_list in BITS:
        for fingers, origin_y in zip(fingers_list, SWITCH_Y[bit]):
            device = drawing.pcell('nmos', w=f'{fingers * SWITCH_W:g}u', l=f'{SWITCH_L}u', ng=str(fingers))
            active = drawing.shapes(device, 'Activ')
            half = max(box.right for box in active) / 2
            trans = drawing.place(device, -half, origin_y, mirror=False)
            strips = sorted(drawing.shapes(device, 'Metal1', trans=trans), key=lambda box: box.left)
            strips = [box for box in strips if box.height() > SWITCH_W - 0.01]
            p_strap = (origin_y + 3.9, origin_y + 4.6)
            n_strap = (origin_y + 0.4, origin_y + 1.1)
            strip_vias(drawing, strips[0::2], *p_strap)
            strip_vias(drawing, strips[1::2], *n_strap)
            drawing.box('Metal2', -CAP_STACK_X - 0.35, p_strap[0], strips[-1].right + 0.05, p_strap[1], mirror=False)
            drawing.box('Metal2', strips[0].left - 0.05, n_strap[0], CAP_STACK_X + 0.35, n_strap[1], mirror=False)
            for side, strap in ((-1, p_strap), (1, n_strap)):
                strap_y = (strap[0] + strap[1]) / 2
                drawing.stack('Metal2', 'Metal5', side * CAP_STACK_X, strap_y, mirror=False)
                drawing.stack('Metal2', 'Metal3', side * BANK_LINE_X[bit], strap_y, mirror=False)
                straps[bit].append((side, strap_y))

            line_x = GATE_LINE_X[bit]
            gate_y = gate_bar(drawing, device, trans, SWITCH_W, extend_left=line_x - 0.35)
            drawing.stack('Metal1', 'Metal3', line_x, gate_y, mirror=False)
            drawing.box('Metal3', line_x - 0.2, 0.0, line_x + 0.2, gate_y, mirror=False)

    # bias resistors, lying, bank end inward
    resistor = drawing.pcell('rppd', w='0.5u', l='12u', b='4', ps='0.18u')
    rotated = resistor.dbbox().transformed(pya.DTrans(3, False, 0, 0))
    for bit, *_ in BITS:
        x = -RES_RIGHT - rotated.right
        y = RES_BOTTOM + bit * RES_PITCH - rotated.bottom
        trans = drawing.place(resistor, x, y, rotation=3)
        ends = sorted(drawing.shapes(resistor, 'Metal1', 2, trans=trans), key=lambda box: box.left)
        inner, outer = ends[-1], ends[0]
        middle = inner.center().y
        drawing.box('Metal1', inner.left, inner.bottom, -BANK_LINE_X[bit] + 0.35, inner.top)
        drawing.stack('Metal1', 'Metal3', -BANK_LINE_X[bit], middle)
        for side in (-1, 1):
            line_top = max(strap_y for strap_side, strap_y in straps[bit] if strap_side == side)
            drawing.box('Metal3', side * BANK_LINE_X[bit] - 0.2, middle, side * BANK_LINE_X[bit] + 0.2, line_top,
                        mirror=False)
        drawing.box('Metal1', -EDGE_X + 0.5, outer.bottom, outer.right, outer.top)

    # substrate ties: bottom row, columns beside the switches and resistors, row under the varactors
    varactor_tie = bank_top + 1.2
    ties = [
        (drawing.pcell('ptap1', w=f'{2 * EDGE_X:g}u', l='1u'), -EDGE_X, 0.0, False),
        (drawing.pcell('ptap1', w='1u', l=f'{varactor_tie - 1.0:g}u'), -TIE_COLUMN_X - 1.0, 1.0, True),
        (drawing.pcell('ptap1', w='1u', l=f'{MIM_BOTTOM - 2.6:g}u'), -EDGE_X, 1.0, True),
        (drawing.pcell('ptap1', w=f'{2 * EDGE_X:g}u', l='1u'), -EDGE_X, varactor_tie, False),
    ]
    for cell, x, y, mirror in ties:
        drawing.place(cell, x, y, mirror=mirror)

    # the ties' own Metal1 stops short of each joint
    for x, joints in ((-TIE_COLUMN_X - 1.0, (1.0, varactor_tie)), (-EDGE_X, (1.0,))):
        for y in joints:
            drawing.box('Metal1', x + 0.08, y - 0.5, x + 0.92, y + 0.5)

    # varactor, each side folded into two rows of 15 that face a shared gate bar
    half = drawing.pcell('nmos', w=f'{VARACTOR_FINGERS // 2 * VARACTOR_W:g}u', l=f'{VARACTOR_L}u',
                         ng=str(VARACTOR_FINGERS // 2))
    width = max(box.right for box in drawing.shapes(half, 'Activ'))
    left = snap(-VARACTOR_CENTRE - width / 2)
    lower_y = varactor_tie + 1.8
    upper_y = lower_y + VARACTOR_W + VARACTOR_SPLIT
    lower = drawing.place(half, left, lower_y)
    upper = drawing.place(half, left, upper_y + VARACTOR_W, flip=True)

    # source and drain strips to vtune on Metal2, joined across the axis
    for trans, row_y in ((lower, lower_y), (upper, upper_y)):
        strips = [box for box in drawing.shapes(half, 'Metal1', trans=trans) if box.height() > VARACTOR_W - 0.01]
        strap = (row_y + 0.65, row_y + 1.35)
        strip_vias(drawing, strips, *strap)
        strip_vias(drawing, [box.transformed(pya.DTrans(pya.DTrans.M90)) for box in strips], *strap)
        drawing.box('Metal2', left, strap[0], -left, strap[1], mirror=False)
    vtune_y = upper_y + 1.0
    drawing.box('Metal2', -0.35, lower_y + 0.65, 0.35, upper_y + 1.35, mirror=False)
    drawing.stack('Metal2', 'Metal3', 0.0, vtune_y, mirror=False)

    # one poly line through both rows a finger, contacted once between them
    gap = (lower_y + VARACTOR_W, upper_y)
    gate_y = snap(sum(gap) / 2)
    gates = sorted(drawing.shapes(half, 'GatPoly', trans=lower), key=lambda box: box.left)
    for gate in gates:
        centre = gate.center().x
        drawing.box('GatPoly', gate.left, gap[0], gate.right, gap[1])
        drawing.box('Cont', centre - 0.08, gate_y - 0.08, centre + 0.08, gate_y + 0.08)
    drawing.box('Metal1', gates[0].left, gap[0] + 0.18, gates[-1].right, gap[1] - 0.18)

    # stack at the bar's middle, straight down onto the bit 3 top plate
    centre = snap(left + width / 2)
    drawing.stack('Metal1', 'TopMetal1', centre, gate_y)
    drawing.box('TopMetal1', centre - 0.82, cap_tops[3][1] - 1.0, centre + 0.82, gate_y + 0.82)
    top = upper_y + VARACTOR_W + 0.5
    drawing.box('Metal3', -0.2, vtune_y, 0.2, top, mirror=False)

    # ports
    drawing.label('TopMetal1', 'p', -VARACTOR_CENTRE, gate_y)
    drawing.label('TopMetal1', 'n', VARACTOR_CENTRE, gate_y)
    drawing.label('Metal3', 'vtune', 0.0, top - 0.2, half=0.2)
    drawing.label('Metal1', 'vss', 0.0, 0.5)
    for bit, line_x in enumerate(GATE_LINE_X):
        drawing.label('Metal3', f'b{bit}', line_x, 0.3, half=0.2)
    return drawing


def picture(pya, gds, png):
    view = pya.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(kit_path(), 'tech', 'sg13g2.lyp'))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 600, 980)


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
