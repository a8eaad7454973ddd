import collections
import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / 'layout' / 'tank.py'
DEVICES = ('nmos', 'cmim', 'rppd', 'ptap1')

specification = importlib.util.spec_from_file_location('tank_layout', SCRIPT)
tank = importlib.util.module_from_spec(specification)
specification.loader.exec_module(tank)

CELLS = 2 ** tank.BITS - 1
PORTS = ({'vss', 'vtune', 'p', 'n'} | {f'b{bit}' for bit in range(tank.BITS)}
         | {f'b{bit}b' for bit in range(tank.BITS)})


def draw(output, script=SCRIPT, **environment):
    python = os.environ.get('PYTHON_EXE') or sys.executable
    return subprocess.run([python, str(script), str(output)], env=dict(os.environ, **environment),
                          capture_output=True, text=True, timeout=120)


def read(path):
    drawn = db.Layout()
    drawn.read(str(path))
    return drawn


def walk(layout, cell, trans, found):
    for instance in cell.each_inst():
        child = layout.cell(instance.cell_index)
        placed = trans * instance.cplx_trans
        name = child.name.split('$')[0]
        if name in DEVICES:
            box = child.bbox().transformed(placed)
            found[(name, box.left, box.bottom, box.right, box.top)] += 1
        else:
            walk(layout, child, placed, found)


def devices(layout):
    found = collections.Counter()
    walk(layout, layout.top_cell(), db.ICplxTrans(), found)
    return found


def mirrored(placed):
    return collections.Counter({(name, -right, bottom, -left, top): count
                                for (name, left, bottom, right, top), count in placed.items()})


def kinds(placed):
    return collections.Counter(name for name, *_ in placed.elements())


@pytest.fixture(scope='module')
def layout(tmp_path_factory):
    output = tmp_path_factory.mktemp('gds') / 'tank.gds'
    result = draw(output)
    assert result.returncode == 0, result.stderr
    return read(output)


def test_ports_labelled_on_metal(layout):
    top = layout.top_cell()
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                metal = top.shapes(layout.layer(info.layer, 0))
                point = shape.text.trans.disp
                on_metal = any(other.is_box() and other.box.contains(point) for other in metal.each())
                found[shape.text.string] = on_metal
    assert set(found) == PORTS
    assert all(found.values())


def test_devices_mirror_about_the_axis(layout):
    placed = devices(layout)
    counts = kinds(placed)
    assert counts['nmos'] == CELLS + 4
    assert counts['cmim'] == 2 * CELLS + 2 * tank.FIXED_COUNT
    assert counts['rppd'] == 4 * CELLS
    assert placed == mirrored(placed)


def test_symmetry_check_sees_a_shifted_device(layout):
    shifted = db.Layout()
    shifted.assign(layout)
    unit = shifted.cell('bank_unit')
    for instance in unit.each_inst():
        if shifted.cell(instance.cell_index).name.startswith('cmim'):
            instance.transform(db.Trans(100, 0))
            break
    placed = devices(shifted)
    assert placed != mirrored(placed)


def test_bank_is_one_cell_placed_along_the_axis(layout):
    top = layout.top_cell()
    unit = layout.cell('bank_unit')
    places = sorted(instance.dcplx_trans.disp.y for instance in top.each_inst()
                    if instance.cell_index == unit.cell_index())
    xs = {instance.dcplx_trans.disp.x for instance in top.each_inst() if instance.cell_index == unit.cell_index()}
    assert len(places) == CELLS
    assert xs == {0.0}
    steps = {round(upper - lower, 3) for lower, upper in zip(places, places[1:])}
    assert len(steps) == 1
    inside = kinds(devices_of(layout, unit))
    assert inside == {'cmim': 2, 'nmos': 1, 'rppd': 4}


def devices_of(layout, cell):
    found = collections.Counter()
    walk(layout, cell, db.ICplxTrans(), found)
    return found


def labels(layout):
    top = layout.top_cell()
    found = {}
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                found[shape.text.string] = shape.dtext.trans.disp
    return found


def test_each_bit_reaches_its_own_count_of_cells(layout):
    # bit k's labelled gate track carries 2^k gate stacks, and its complement tracks 2^k stubs a side
    top = layout.top_cell()
    unit = layout.cell('bank_unit')
    bottom = min(instance.dcplx_trans.disp.y for instance in top.each_inst()
                 if instance.cell_index == unit.cell_index())
    stacks = collections.Counter()
    for instance in top.each_inst():
        place = instance.dcplx_trans.disp
        if layout.cell(instance.cell_index).name.startswith('via_stack') and place.y > bottom:
            stacks[round(place.x, 3)] += 1
    found = labels(layout)
    for bit in range(tank.BITS):
        assert stacks[round(found[f'b{bit}'].x, 3)] == 2 ** bit
        complement = round(found[f'b{bit}b'].x, 3)
        assert stacks[complement] == stacks[-complement] == 2 ** bit


def test_bank_order_has_a_common_centre():
    order = tank.bank_order(4)
    assert len(order) == 15
    centre = (len(order) - 1) / 2
    for bit in range(4):
        positions = [position for position, value in enumerate(order) if value == bit]
        assert len(positions) == 2 ** bit
        assert sum(positions) / len(positions) == centre
    assert tank.bank_order(2) == [1, 0, 1]


def test_no_fixed_capacitance(tmp_path):
    script = tmp_path / 'tank.py'
    text = SCRIPT.read_text()
    assert re.search(r'^FIXED_COUNT = \d+$', text, re.M)
    script.write_text(re.sub(r'^FIXED_COUNT = \d+$', 'FIXED_COUNT = 0', text, flags=re.M))
    output = tmp_path / 'tank.gds'
    result = draw(output, script=script)
    assert result.returncode == 0, result.stderr
    placed = devices(read(output))
    assert kinds(placed)['cmim'] == 2 * CELLS
    assert placed == mirrored(placed)


def schematic_devices():
    body = []
    for line in (ROOT / 'spice' / 'tank.sp').read_text().splitlines():
        words = line.split()
        if words and words[0][0].lower() == 'x':
            nodes = [word for word in words[1:] if '=' not in word]
            parameters = dict(word.split('=', 1) for word in words[1:] if '=' in word)
            body.append((nodes[:-1], nodes[-1], parameters))
    return body


def microns(text):
    assert text.endswith('u'), text
    return float(text[:-1])


def units(parameters):
    return int(parameters.get('m', 1)) * int(parameters.get('ng', 1))


def finger(parameters):
    return microns(parameters['w']) / int(parameters.get('ng', 1))


def test_schematic_has_the_drawn_sizes():
    body = schematic_devices()
    varactors = [(nodes, parameters) for nodes, model, parameters in body
                 if model == 'sg13_lv_nmos' and nodes[1] == 'p' and nodes[0] == nodes[2] == 'vtune']
    assert sum(units(parameters) for _, parameters in varactors) == tank.VARACTOR_UNITS
    for _, parameters in varactors:
        assert finger(parameters) == pytest.approx(tank.VARACTOR_W)
        assert microns(parameters['l']) == tank.VARACTOR_L

    caps = [(nodes, parameters) for nodes, model, parameters in body if model == 'cap_cmim' and nodes[0] == 'p']
    fixed = [parameters for nodes, parameters in caps if nodes[1] == 'vss']
    bank = [parameters for nodes, parameters in caps if nodes[1] != 'vss']
    assert len(fixed) == tank.FIXED_COUNT
    assert all((microns(p['w']), microns(p['l'])) == (tank.FIXED_W, tank.FIXED_L) for p in fixed)
    assert len(bank) == CELLS
    assert all((microns(p['w']), microns(p['l'])) == (tank.CAP_W, tank.CAP_L) for p in bank)

    for bit in range(tank.BITS):
        switches = [parameters for nodes, model, parameters in body
                    if model == 'sg13_lv_nmos' and nodes[1] == f'b{bit}']
        assert len(switches) == 2 ** bit
        for parameters in switches:
            assert units(parameters) == tank.SWITCH_FINGERS
            assert finger(parameters) == pytest.approx(tank.SWITCH_W)
            assert microns(parameters['l']) == tank.SWITCH_L

    resistors = [parameters for nodes, model, parameters in body if model == 'rppd']
    assert len(resistors) == 4 * CELLS
    for parameters in resistors:
        assert microns(parameters['w']) == tank.RESISTOR_W
        assert microns(parameters['l']) == tank.RESISTOR_L
        assert int(parameters['b']) == tank.RESISTOR_BENDS


def test_missing_output_folder_fails(tmp_path):
    output = tmp_path / 'missing' / 'tank.gds'
    result = draw(output)
    assert result.returncode != 0
    assert 'no folder' in result.stderr
    assert not output.exists()


def test_missing_kit_fails(tmp_path):
    output = tmp_path / 'tank.gds'
    result = draw(output, KLAYOUT_PATH=str(tmp_path / 'nokit'), PDK_ROOT='')
    assert result.returncode != 0
    assert 'no IHP PCell library' in result.stderr
    assert not output.exists()
