"""Loop constants shared by the benches, the model and the calibration rule."""

F_REF = 125e6
N_NOMINAL = 29.6
N_STEP = 29.65
RATIO_RANGE = (28.8, 30.08)

# spread
SPREAD_DEPTH = 0.005
PROFILE_CYCLES = 4096

# calibration
COUNT_CYCLES = 32768
SEARCH_CYCLES = 1024
# The gain on a tap chord at typical is 269 to 329 MHz/V over the bands (model bench at tt, extracted
# tank). G0 is set at 312 MHz/V, so that the calibration takes codes 8 to 10 at typical and a chip
# searched at one end of the temperature range keeps its bandwidth above 1.2 MHz at the other.
KVCO_NOMINAL = 312e6
CHORD_SPAN_NOMINAL = 0.10
ICP_UNIT_SHARE = 1 / 24
CODE_OFFSET = 16

# control window
# The mid tap, where the band search runs, follows the varactor's C-V transition from a replica,
# 0.29 V at slow and cold to 0.47 V at fast and hot; VCTRL_MID is its value at typical.
VCTRL_LOW = 0.25
VCTRL_MID = 0.40
VCTRL_HIGH = 0.85
TUNING_POINTS = [0.25, 0.35, 0.45, 0.55, 0.65, 0.75, 0.85]


def search_ratio(ratio=N_NOMINAL, depth=SPREAD_DEPTH):
    """The band search and the calibration always aim at the centre of the full down-spread."""
    return ratio * (1 - depth / 2)


def edge_count(frequency, ratio=N_NOMINAL, cycles=COUNT_CYCLES):
    """Divider edges counted over a window of reference cycles."""
    return int(cycles * frequency / (ratio * F_REF))


def gain_target():
    """G0: the count difference expected across one chord of the taps at the nominal oscillator gain.

    One G0 serves every ratio, so it takes no ratio. The count difference falls as 1/N, like the
    loop gain, so a fixed G0 holds Icp Kvco / N, and with it the bandwidth, across the ratio range.
    """
    return round(COUNT_CYCLES * KVCO_NOMINAL * CHORD_SPAN_NOMINAL / (search_ratio() * F_REF))


def chord(count_low, count_mid, count_high, cycles=COUNT_CYCLES):
    """The pair of taps whose counts hold the lock count, so the gain is read where the loop will lock.

    In lock the divider gives exactly one edge per reference cycle, so the lock count is the
    window length. A lock point beyond the outer taps takes the nearer chord.
    """
    if count_mid >= cycles:
        return count_low, count_mid
    return count_mid, count_high


def pump_code(count_low, count_mid, count_high, target=None, cycles=COUNT_CYCLES):
    """code = round(24 G0 / G) - 16 on the chord that holds the lock count; None where calibration fails."""
    target = gain_target() if target is None else target
    lower, upper = chord(count_low, count_mid, count_high, cycles)
    gain = upper - lower
    if gain <= 0:
        return None
    code = round(target / (ICP_UNIT_SHARE * gain)) - CODE_OFFSET
    return code if 0 <= code <= 15 else None
