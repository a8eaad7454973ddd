import dataclasses
from pathlib import Path

import numpy as np
import pytest

from medra import band_shift, model

TYPICAL = Path(__file__).parent / "cases/parameters_tt.json"


def scaled(parameters, factor):
    curves = [[vctrl, [value * factor for value in frequency]] for vctrl, frequency in parameters.curves]
    return dataclasses.replace(parameters, curves=curves)


def test_known_shift_in_both_orders():
    schematic = model.Parameters.load(TYPICAL)
    extracted = scaled(schematic, 0.98)
    before, after, shift = band_shift.shifts(schematic, extracted)
    assert np.allclose(shift, -2.0)
    assert np.all(after < before)
    _, _, back = band_shift.shifts(extracted, schematic)
    assert np.allclose(back, 100 * (1 / 0.98 - 1))


def test_mid_point_is_interpolated_at_0p55():
    parameters = model.Parameters.load(TYPICAL)
    flat = [[[0.25, 0.85], [3.0e9 + band, 3.6e9 + band]] for band in range(16)]
    mids = band_shift.mid_frequencies(dataclasses.replace(parameters, curves=flat))
    assert np.allclose(mids, [3.3e9 + band for band in range(16)])


def test_missing_band_fails():
    parameters = model.Parameters.load(TYPICAL)
    curves = list(parameters.curves)
    curves[7] = None
    with pytest.raises(band_shift.ShiftError):
        band_shift.mid_frequencies(dataclasses.replace(parameters, curves=curves))


def test_table_and_missing_input(tmp_path):
    with pytest.raises(model.ParameterError):
        band_shift.main(["--schematic", f"tt={tmp_path / 'none.json'}", "--extracted", f"tt={TYPICAL}",
                         "--table", str(tmp_path / "t.rst"), "--png", str(tmp_path / "p.png")])
    band_shift.main(["--schematic", f"tt={TYPICAL}", "--extracted", f"tt={TYPICAL}",
                     "--table", str(tmp_path / "t.rst"), "--png", str(tmp_path / "p.png")])
    text = (tmp_path / "t.rst").read_text()
    assert "+0.00%" in text and text.count("\n") > 16
