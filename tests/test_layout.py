import collections
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / 'layout' / 'tank.py'
PORTS = {'vss', 'vtune', 'b0', 'b1', 'b2', 'b3', 'p', 'n'}
DEVICES = ('nmos', 'cmim', 'rppd', 'ptap1')


def draw(output, **environment):
    python = os.environ.get('PYTHON_EXE') or sys.executable
    return subprocess.run([python, str(SCRIPT), str(output)], env=dict(os.environ, **environment),
                          capture_output=True, text=True, timeout=120)


def devices(layout):
    top = layout.top_cell()
    placed = collections.Counter()
    for instance in top.each_inst():
        name = layout.cell(instance.cell_index).name.split('$')[0]
        if name in DEVICES:
            box = instance.bbox()
            placed[(name, box.left, box.bottom, box.right, box.top)] += 1
    return placed


def mirrored(placed):
    return collections.Counter({(name, -right, bottom, -left, top): count
                                for (name, left, bottom, right, top), count in placed.items()})


@pytest.fixture(scope='module')
def layout(tmp_path_factory):
    output = tmp_path_factory.mktemp('gds') / 'tank.gds'
    result = draw(output)
    assert result.returncode == 0, result.stderr
    drawn = db.Layout()
    drawn.read(str(output))
    return drawn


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
    counts = collections.Counter(name for name, *_ in placed.elements())
    assert counts['nmos'] == 9
    assert counts['cmim'] == 8
    assert counts['rppd'] == 8
    assert placed == mirrored(placed)


def test_symmetry_check_sees_a_shifted_device(layout):
    shifted = db.Layout()
    shifted.assign(layout)
    top = shifted.top_cell()
    for instance in top.each_inst():
        if shifted.cell(instance.cell_index).name.startswith('cmim'):
            instance.transform(db.Trans(100, 0))
            break
    placed = devices(shifted)
    assert placed != mirrored(placed)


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
