"""Loop constants shared by the benches and the calibration rule."""

F_REF = 125e6
N_NOMINAL = 29.6
N_STEP = 29.65

# calibration
COUNT_CYCLES = 32768
KVCO_NOMINAL = 119e6
TAP_SPAN_NOMINAL = 0.30
ICP_UNIT_SHARE = 1 / 24
CODE_OFFSET = 16

# control window
VCTRL_LOW = 0.25
VCTRL_MID = 0.55
VCTRL_HIGH = 0.85
TUNING_POINTS = [0.25, 0.35, 0.45, 0.55, 0.65, 0.75, 0.85]


def edge_count(frequency, ratio=N_NOMINAL, cycles=COUNT_CYCLES):
    """Divider edges counted over a window of reference cycles."""
    return int(cycles * frequency / (ratio * F_REF))


def gain_target():
    """G0: the count difference expected between the taps at the nominal oscillator gain."""
    return round(COUNT_CYCLES * KVCO_NOMINAL * TAP_SPAN_NOMINAL / (N_NOMINAL * F_REF))


def pump_code(count_low, count_high, target=None):
    """code = round(24 G0 / G) - 16; None where calibration fails (G <= 0 or code outside 0..15)."""
    target = gain_target() if target is None else target
    gain = count_high - count_low
    if gain <= 0:
        return None
    code = round(target / (ICP_UNIT_SHARE * gain)) - CODE_OFFSET
    return code if 0 <= code <= 15 else None
