import numpy as np

from medra import mash

STEP_BITS = 4
REMAINDER_BITS = mash.FRAC_BITS - STEP_BITS
STEP = 1 << REMAINDER_BITS
Q_BITS = 6
Q_RANGE = range(-(1 << Q_BITS - 1), 1 << Q_BITS - 1)
BLANK_CYCLES = 2


def integers(values, name):
    values = np.asarray(values)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"{name} must be a non-empty list")
    if not np.issubdtype(values.dtype, np.integer) or values.dtype == bool:
        raise ValueError(f"{name} must be whole numbers, not {values.dtype}")
    return values.astype(np.int64)


def edge_errors(residues):
    """e[j] = -(E2[j-2] - E2[j-3]) at edges j = 1, 2, ..., in units of 2**-24 oscillator period.

    E2[k] is the second accumulator's residue after edge k, as `mash.residues` gives it, and zero from
    reset back. Element i of the result belongs to edge i + 1."""
    residues = integers(residues, "residues")
    if residues.min() < 0 or residues.max() >= mash.FRAC_ONE:
        raise ValueError(f"residues {residues.min()}..{residues.max()} are outside 0..2**{mash.FRAC_BITS} - 1")
    # e2[k + 2] holds E2[k], from E2[-2]
    e2 = np.concatenate([np.zeros(3, dtype=np.int64), residues])
    j = np.arange(1, residues.size + 1)
    return -(e2[j - 2 + 2] - e2[j - 3 + 2])


def requantise(errors):
    """Steps of 1/16 period, rounded half up, each sample carrying the remainder of the one before."""
    errors = integers(errors, "errors")
    if np.abs(errors).max() >= mash.FRAC_ONE:
        raise ValueError("an edge error reaches a whole period")
    steps = np.empty(errors.size, dtype=np.int64)
    remainder = 0
    for index, error in enumerate(errors.tolist()):
        value = error + remainder
        step = (value + STEP // 2) >> REMAINDER_BITS
        remainder = value - step * STEP
        steps[index] = step
    return steps


def blank(steps, releases):
    """Steps with the first BLANK_CYCLES edges after each release set to zero.

    A release r frees the loop after edge r, so r = 0 frees it before the first edge."""
    steps = integers(steps, "steps").copy()
    releases = integers(releases, "releases")
    if releases.min() < 0 or releases.max() >= steps.size or np.any(np.diff(releases) <= 0):
        raise ValueError(f"releases {releases.tolist()} must rise within 0..{steps.size - 1}")
    for release in releases:
        steps[release:release + BLANK_CYCLES] = 0
    return steps


def requantiser(word, cycles, releases=(0,)):
    """The requantiser's q after each of the first `cycles` edges that follow reset."""
    return blank(requantise(edge_errors(mash.residues(word, cycles))), releases)
