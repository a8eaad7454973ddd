"""Writes parameters_tt.json, a typical-corner parameter set typed from the last schematic runs.

Band 7 is the loop bench's lock band at tt: its segment gains of 181, 113, 56 and 17 MHz/V at
0.25-0.35, 0.55-0.65, 0.65-0.75 and 0.75-0.85 V, the 29.65 lock point at 0.65 V, and 150 and
135 MHz/V in the two segments between, which give the 117 MHz/V that the 0.40-0.70 V chord read.
The other bands add a constant capacitance per code to band 7, sized so that the bank spans the
3.442 to 3.927 GHz of the vco_tuning bench, and the varactor's share shrinks towards band 0 so that
the gain near mid stays within the 104 to 128 MHz/V that the same bench printed.

Run from the repository's root: PYTHONPATH=. python3 tests/cases/parameters_tt.py
"""
from pathlib import Path

import numpy as np

from medra import design
from medra.model import Parameters

POINTS = np.array(design.TUNING_POINTS)
BANDS = 16
LOCK_BAND = 7
GAINS = np.array([181, 150, 135, 113, 56, 17]) * 1e6
LOCK_FREQUENCY = design.N_STEP * design.F_REF
LOCK_VCTRL = 0.65
BANK = (3.442e9, 3.927e9)
SHRINK = 0.12

UNIT = 113e-6 / (16 + 7)
MISMATCH = 0.0063


def lock_band():
    steps = np.concatenate([[0.0], np.cumsum(GAINS * np.diff(POINTS))])
    anchor = np.interp(LOCK_VCTRL, POINTS, steps)
    return LOCK_FREQUENCY + steps - anchor


def bank():
    inverse = 1 / lock_band() ** 2
    middle = inverse[3]
    swing = inverse - middle

    def share(band):
        return 1 - SHRINK * max(LOCK_BAND - band, 0) / LOCK_BAND

    # capacitance per code, as 1/f^2, on each side of the lock band
    lower = (1 / BANK[0] ** 2 - inverse[0]) / (BANDS - 1 - LOCK_BAND)
    upper = (middle + share(0) * swing[-1] - 1 / BANK[1] ** 2) / LOCK_BAND
    curves = []
    for band in range(BANDS):
        added = lower * (band - LOCK_BAND) if band >= LOCK_BAND else -upper * (LOCK_BAND - band)
        curves.append(1 / np.sqrt(middle + share(band) * swing + added))
    return curves



def parameters():
    codes = np.arange(16)
    return Parameters(
        f_ref=design.F_REF,
        curves=[[POINTS.tolist(), [round(value, -3) for value in curve]] for curve in bank()],
        icp_up=[round(value, 10) for value in (16 + codes) * UNIT * (1 + MISMATCH / 2)],
        icp_dn=[round(value, 10) for value in (16 + codes) * UNIT * (1 - MISMATCH / 2)],
        r1=20.0e3, c1=35.1e-12, c2=2.51e-12,
        taps=(0.400, 0.550, 0.700),
        divider_delay=0.65e-9, reset_width=0.4e-9, restart_time=50e-9, first_delay=4.6e-9,
        corner="tt",
        source=("typed from the schematic runs at tt (loop bench log, vco_tuning bench, cp bench, first "
                "transistor loop run) by tests/cases/parameters_tt.py, with the other bands scaled from band 7"),
    )


if __name__ == "__main__":
    parameters().save(Path(__file__).with_suffix(".json"))
