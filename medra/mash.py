import math

import numpy as np

FRAC_BITS = 24
FRAC_ONE = 1 << FRAC_BITS
WORD_BITS = 30
NINT_RANGE = range(27, 33)

LFSR_BITS = 23
LFSR_TAP = 17
LFSR_SEED = (1 << LFSR_BITS) - 1


def check_word(word):
    if isinstance(word, bool) or not isinstance(word, (int, np.integer)):
        raise TypeError(f"word must be an integer, not {word!r}")
    word = int(word)
    if not 0 <= word < 1 << WORD_BITS:
        raise ValueError(f"word {word:#x} does not fit in {WORD_BITS} bits")
    if word >> FRAC_BITS not in NINT_RANGE:
        raise ValueError(f"integer part {word >> FRAC_BITS} is outside 27..32")
    return word


def word_from_ratio(ratio):
    if not isinstance(ratio, (int, float)) or not math.isfinite(ratio):
        raise ValueError(f"ratio must be a finite number, not {ratio!r}")
    return check_word(round(ratio * FRAC_ONE))


def ratio_from_word(word):
    word = check_word(word)
    return (word >> FRAC_BITS) + (word % FRAC_ONE) / FRAC_ONE


class Mash:
    def __init__(self):
        self.reset()

    def reset(self):
        self.accumulator1 = 0
        self.accumulator2 = 0
        self.carry1 = 0
        self.carry2 = 0
        self.carry2_last = 0
        self.nint = None
        self.lfsr = LFSR_SEED

    def modulus(self, word=None):
        """The modulus on the output now: the integer part clocked with the carries.

        Before the first clock edge the output reads the integer part of the word on the input,
        which must then be given.
        """
        nint = self.nint if self.nint is not None else check_word(word) >> FRAC_BITS
        return (nint + self.carry1 + self.carry2 - self.carry2_last) % 64

    def clock(self, word):
        word = check_word(word)
        frac = word % FRAC_ONE
        dither = self.lfsr >> (LFSR_BITS - 1)

        sum1 = self.accumulator1 + frac + dither
        sum2 = self.accumulator2 + sum1 % FRAC_ONE

        self.carry2_last = self.carry2
        self.accumulator1, self.carry1 = sum1 % FRAC_ONE, sum1 >> FRAC_BITS
        self.accumulator2, self.carry2 = sum2 % FRAC_ONE, sum2 >> FRAC_BITS
        self.nint = word >> FRAC_BITS

        feedback = dither ^ ((self.lfsr >> LFSR_TAP) & 1)
        self.lfsr = (self.lfsr << 1 | feedback) % (1 << LFSR_BITS)
        return self.modulus()


def moduli(word, cycles):
    """Modulus after each of the first `cycles` clock edges that follow reset."""
    word = check_word(word)
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 1:
        raise ValueError(f"cycles must be a positive integer, not {cycles!r}")
    modulator = Mash()
    return np.array([modulator.clock(word) for _ in range(cycles)], dtype=int)


def dither(cycles):
    """The dither bit, the LFSR's top bit, at each of the first `cycles` clock edges that follow reset."""
    # bit n + 23 of the stream is bit n xor bit n + 5, so over the field of two bit n + 23 m is
    # bit n xor bit n + 5 m for every power of two m, which fills the stream in doubling blocks
    span = LFSR_BITS - 1 - LFSR_TAP
    bits = np.zeros(cycles + LFSR_BITS, dtype=np.int64)
    bits[:LFSR_BITS] = [LFSR_SEED >> (LFSR_BITS - 1 - index) & 1 for index in range(LFSR_BITS)]
    filled, scale = LFSR_BITS, 1
    while filled < bits.size:
        while 2 * scale * LFSR_BITS <= filled:
            scale *= 2
        block = min((LFSR_BITS - span) * scale, bits.size - filled)
        far, near = filled - LFSR_BITS * scale, filled - (LFSR_BITS - span) * scale
        bits[filled:filled + block] = bits[far:far + block] ^ bits[near:near + block]
        filled += block
    return bits[:cycles]


def long_run(word, cycles):
    """The same moduli as `moduli`, in whole-array arithmetic for long runs."""
    word = check_word(word)
    if isinstance(cycles, bool) or not isinstance(cycles, int) or not 1 <= cycles < 1 << 36:
        raise ValueError(f"cycles must be a positive integer below 2**36, not {cycles!r}")
    first = np.cumsum(word % FRAC_ONE + dither(cycles))
    carry1 = np.diff(first >> FRAC_BITS, prepend=0)
    second = np.cumsum(first % FRAC_ONE)
    carry2 = np.diff(second >> FRAC_BITS, prepend=0)
    return ((word >> FRAC_BITS) + carry1 + carry2 - np.concatenate([[0], carry2[:-1]])) % 64


def residues(word, cycles):
    """The second accumulator's residue after each of the first `cycles` clock edges that follow reset,
    in units of 2**-24 oscillator period."""
    word = check_word(word)
    if isinstance(cycles, bool) or not isinstance(cycles, int) or not 1 <= cycles < 1 << 36:
        raise ValueError(f"cycles must be a positive integer below 2**36, not {cycles!r}")
    first = np.cumsum(word % FRAC_ONE + dither(cycles))
    return np.cumsum(first % FRAC_ONE) % FRAC_ONE


def statistics(sequence):
    """Mean, smallest and largest modulus of a sequence of whole moduli."""
    values = np.asarray(sequence)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("a modulus sequence must be a non-empty list")
    if not np.issubdtype(values.dtype, np.integer):
        if not np.issubdtype(values.dtype, np.floating) or not np.all(values == np.round(values)):
            raise ValueError("moduli must be whole numbers")
        values = values.astype(int)
    if values.min() < 16 or values.max() > 63:
        raise ValueError(f"moduli {values.min()}..{values.max()} are outside the divider's 16..63")
    return float(values.mean()), int(values.min()), int(values.max())
