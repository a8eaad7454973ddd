from medra import design, mash

HALF = design.PROFILE_CYCLES // 2
WORD_MASK = (1 << mash.WORD_BITS) - 1


def step(ratio=design.N_NOMINAL, depth=design.SPREAD_DEPTH):
    """Offset added each profile cycle, so that half a period reaches the whole depth."""
    return round(depth * ratio * mash.FRAC_ONE / HALF)


def offset(phase, step_size):
    phase %= design.PROFILE_CYCLES
    return step_size * (phase if phase < HALF else design.PROFILE_CYCLES - phase)


class Profile:
    """Triangular down-spread, clocked once a divider cycle.

    The word for the present cycle is `word`; `clock` moves the phase on. With spread off the
    offset is zero and the phase holds, as it does in standby.
    """

    def __init__(self, word, step_size=None, enabled=True, phase=0):
        self.base = mash.check_word(word)
        self.step_size = step(mash.ratio_from_word(word)) if step_size is None else int(step_size)
        self.enabled = enabled
        self.phase = phase % design.PROFILE_CYCLES

    @property
    def word(self):
        if not self.enabled:
            return self.base
        return (self.base - offset(self.phase, self.step_size)) & WORD_MASK

    def clock(self):
        if self.enabled:
            self.phase = (self.phase + 1) % design.PROFILE_CYCLES


def words(word, cycles, step_size=None, enabled=True, phase=0):
    """Words given to the modulator in `cycles` successive divider cycles."""
    profile = Profile(word, step_size, enabled, phase)
    sequence = []
    for _ in range(cycles):
        sequence.append(profile.word)
        profile.clock()
    return sequence
