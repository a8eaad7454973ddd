import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest
from scipy.signal import welch

from medra import design, mash, qnc

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "logic" / "qnc_requantiser_tb.sv"
MASH = ROOT / "rtl" / "mash.sv"
REQUANTISER = ROOT / "rtl" / "qnc_requantiser.sv"
RATIOS = (design.N_NOMINAL, *design.RATIO_RANGE)
CYCLES = 100_000
HOLD_FROM = 90_000
SHORT_CYCLES = 20_000
LAGS = range(-3, 4)


def build(folder, bench=None, requantiser=None):
    """Compile the bench, with the bench's or the requantiser's text replaced where given."""
    folder.mkdir(parents=True, exist_ok=True)
    sources = []
    for path, text in ((BENCH, bench), (MASH, None), (REQUANTISER, requantiser)):
        source = folder / path.name
        source.write_text(path.read_text() if text is None else text)
        sources.append(str(source))
    program = folder / "qnc_requantiser_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(program), *sources],
                   check=True, capture_output=True, timeout=120)
    return program


def patched(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, f"{old!r} is not in {path.name} once"
    return text.replace(old, new)


def icarus(program, **plusargs):
    return subprocess.run(["vvp", "-n", str(program), *(f"+{name}={value}" for name, value in plusargs.items())],
                          capture_output=True, text=True, timeout=120)


def rtl_rows(program, word, cycles, **plusargs):
    """Modulus, residue and q after each edge."""
    result = icarus(program, word=word, cycles=cycles, **plusargs)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr
    rows = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("edge")]
    assert len(rows) == cycles and all(len(row) == 3 for row in rows)
    return np.array(rows, dtype=np.int64)


def hold_edge(steps):
    """The first edge from HOLD_FROM whose step and the three after it are all nonzero, so that blanking shows."""
    nonzero = steps != 0
    return next(edge for edge in range(HOLD_FROM, steps.size - 3) if nonzero[edge - 1:edge + 3].all())


def correlations(q, errors):
    """Correlation of q at edge j with the edge error at j - lag, for each lag."""
    q, errors = np.asarray(q, dtype=float), np.asarray(errors, dtype=float)
    result = {}
    for lag in LAGS:
        start, stop = max(lag, 0), q.size + min(lag, 0)
        result[lag] = np.corrcoef(q[start:stop], errors[start - lag:stop - lag])[0, 1]
    return result


def lined_up(found):
    # the edge error is a difference of a white residue, so it correlates with itself by -1/2 one lag away
    return (found[0] > 0.99 and all(-0.55 < found[lag] < -0.45 for lag in (-1, 1))
            and all(abs(found[lag]) < 0.05 for lag in (-3, -2, 2, 3)))


@dataclass
class Run:
    word: int
    hold: int
    moduli: np.ndarray
    residues: np.ndarray
    q: np.ndarray
    errors: np.ndarray
    steps: np.ndarray


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return build(tmp_path_factory.mktemp("qnc"))


@pytest.fixture(scope="module", params=RATIOS, ids=str)
def run(request, program):
    word = mash.word_from_ratio(request.param)
    errors = qnc.edge_errors(mash.residues(word, CYCLES))
    steps = qnc.requantise(errors)
    hold = hold_edge(steps)
    rows = rtl_rows(program, word, CYCLES, hold=hold)
    return Run(word, hold, rows[:, 0], rows[:, 1], rows[:, 2], errors, steps)


def settled(values, run):
    """Edges 3 to the hold, between the blanks."""
    return values[qnc.BLANK_CYCLES:run.hold]


# rtl against the model

def test_rtl_matches_model(run):
    np.testing.assert_array_equal(run.moduli, mash.long_run(run.word, CYCLES))
    np.testing.assert_array_equal(run.residues, mash.residues(run.word, CYCLES))
    np.testing.assert_array_equal(run.q, qnc.requantiser(run.word, CYCLES, releases=(0, run.hold)))


@pytest.mark.parametrize("ratio", [29.65, 27.001, 32.999])
def test_residues_match_the_stepped_modulator(ratio):
    word = mash.word_from_ratio(ratio)
    modulator = mash.Mash()
    stepped = []
    for _ in range(3000):
        modulator.clock(word)
        stepped.append(modulator.accumulator2)
    np.testing.assert_array_equal(mash.residues(word, 3000), stepped)


# pipeline

def test_q_lines_up_with_the_edge_error(run):
    found = correlations(settled(run.q, run), settled(run.errors, run))
    assert lined_up(found), found


@pytest.mark.parametrize("shift", [-1, 1, 2])
def test_q_a_cycle_off_is_not_lined_up(run, shift):
    shifted = np.roll(run.steps, shift)
    assert not lined_up(correlations(settled(shifted, run), settled(run.errors, run)))


def test_negated_q_is_not_lined_up(run):
    assert not lined_up(correlations(settled(-run.steps, run), settled(run.errors, run)))


def test_rtl_without_the_second_register_runs_a_cycle_ahead(tmp_path):
    source = patched(REQUANTISER, "q <= (settled == 2'd2) ? requantised : '0;",
                     "q <= (settled == 2'd2) ? rounded[ValueBits-1:RemainderBits] : '0;")
    word = mash.word_from_ratio(design.N_NOMINAL)
    q = rtl_rows(build(tmp_path, requantiser=source), word, SHORT_CYCLES)[:, 2]
    errors = qnc.edge_errors(mash.residues(word, SHORT_CYCLES))
    found = correlations(q[qnc.BLANK_CYCLES:], errors[qnc.BLANK_CYCLES:])
    assert not lined_up(found)
    assert max(found, key=found.get) == -1


def test_rtl_with_the_residues_swapped_is_not_lined_up(tmp_path):
    source = patched(REQUANTISER, "assign error = $signed({2'b0, residue_last}) - $signed({2'b0, residue});",
                     "assign error = $signed({2'b0, residue}) - $signed({2'b0, residue_last});")
    word = mash.word_from_ratio(design.N_NOMINAL)
    q = rtl_rows(build(tmp_path, requantiser=source), word, SHORT_CYCLES)[:, 2]
    errors = qnc.edge_errors(mash.residues(word, SHORT_CYCLES))
    found = correlations(q[qnc.BLANK_CYCLES:], errors[qnc.BLANK_CYCLES:])
    assert not lined_up(found)
    assert found[0] < -0.99


# shaping

def test_running_sum_of_the_requantisation_error_stays_within_half_a_step(run):
    shaped = settled(run.q * qnc.STEP - run.errors, run)
    assert np.abs(np.cumsum(shaped)).max() <= qnc.STEP // 2

    # plain rounding of the same errors wanders off
    plain = settled((run.errors + qnc.STEP // 2) // qnc.STEP * qnc.STEP - run.errors, run)
    assert np.abs(np.cumsum(plain)).max() > 100 * qnc.STEP


def slope(error):
    """Decibels a decade of the error's density from 200 kHz to 2 MHz."""
    frequency, density = welch(error / mash.FRAC_ONE, fs=design.F_REF, nperseg=4096)
    low = (frequency >= 200e3) & (frequency <= 2e6)
    return np.polyfit(np.log10(frequency[low]), 10 * np.log10(density[low]), 1)[0]


def test_requantisation_error_rises_20_db_a_decade(run):
    assert 18 < slope(settled(run.q * qnc.STEP - run.errors, run)) < 22

    # plain rounding does not
    assert slope(settled((run.errors + qnc.STEP // 2) // qnc.STEP * qnc.STEP - run.errors, run)) < 10


def test_q_stays_inside_six_bits(run):
    assert run.q.min() >= qnc.Q_RANGE.start and run.q.max() < qnc.Q_RANGE.stop
    np.testing.assert_array_equal(run.q[2:run.hold], run.steps[2:run.hold])

    # 5 bits would clip
    assert run.q.min() < -16 or run.q.max() > 15


# blanking

def test_blanking_gives_two_zero_cycles_after_release(run):
    assert list(run.q[:3]) == [0, 0, run.steps[2]] and run.steps[2] != 0
    around = slice(run.hold - 1, run.hold + 3)
    assert list(run.q[around]) == [run.steps[run.hold - 1], 0, 0, run.steps[run.hold + 2]]
    assert np.all(run.steps[around] != 0)


# model's known answers

def test_edge_error_known_answer():
    assert list(qnc.edge_errors([5, 7, 11, 2, 3])) == [0, 0, -5, -2, -4]


def test_quarter_step_requantises_to_one_in_four():
    steps = qnc.requantise([qnc.STEP // 4] * 4096)
    assert list(steps[:4]) == [0, 1, 0, 0]
    assert steps.sum() == 1024


def test_blank_known_answer():
    assert list(qnc.blank([1, 2, 3, 4, 5, 6, 7], [0, 3])) == [0, 0, 3, 0, 0, 6, 7]


# missing or garbled input

def test_bench_without_word_or_cycles_fails(program):
    assert icarus(program, cycles=10).returncode != 0
    assert icarus(program, word=mash.word_from_ratio(29.6)).returncode != 0


def test_requantiser_without_residue_fails(tmp_path):
    bench = patched(BENCH, "(.clk, .rst_n, .rst, .residue, .q)", "(.clk, .rst_n, .rst, .residue(), .q)")
    result = icarus(build(tmp_path, bench=bench), word=mash.word_from_ratio(29.6), cycles=10)
    assert result.returncode != 0


@pytest.mark.parametrize("residues", [[], [-1], [mash.FRAC_ONE], [1.5, 2.0], [[1, 2]], [True, False], ["7"]])
def test_bad_residues_are_refused(residues):
    with pytest.raises(ValueError):
        qnc.edge_errors(residues)


@pytest.mark.parametrize("errors", [[mash.FRAC_ONE], [-mash.FRAC_ONE], [0.5]])
def test_bad_errors_are_refused(errors):
    with pytest.raises(ValueError):
        qnc.requantise(errors)


@pytest.mark.parametrize("releases", [[], [-1], [7], [3, 3], [4, 2], [1.0]])
def test_bad_releases_are_refused(releases):
    with pytest.raises(ValueError):
        qnc.blank([1, 2, 3, 4, 5, 6, 7], releases)


@pytest.mark.parametrize("cycles", [0, -1, 1.5, True])
def test_bad_cycles_are_refused(cycles):
    with pytest.raises(ValueError):
        mash.residues(mash.word_from_ratio(29.6), cycles)
