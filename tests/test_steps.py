import numpy as np
import pytest

from medra import measure, steps


def test_histogram_counts_each_step_once_in_its_bin():
    time = np.concatenate([np.arange(0, 10) * 1.5e-12, 13.5e-12 + np.arange(1, 4) * 100e-12])
    rows = {(lower, upper): (count, covered) for lower, upper, count, covered in steps.histogram(time)}
    assert rows[(1e-12, 2e-12)] == (9, pytest.approx(13.5e-12))
    assert rows[(99e-12, 101e-12)] == (3, pytest.approx(300e-12))
    assert sum(count for count, _ in rows.values()) == time.size - 1
    assert rows[(101e-12, np.inf)][0] == 0


def test_histogram_needs_a_rising_time_vector():
    with pytest.raises(measure.MeasureError):
        steps.histogram([0.0])
    with pytest.raises(measure.MeasureError):
        steps.histogram([0.0, 2e-12, 1e-12])
    with pytest.raises(measure.MeasureError):
        steps.histogram([0.0, np.nan, 1e-12])


@pytest.mark.parametrize("dense_first", [True, False])
def test_per_cycle_finds_the_dense_half(dense_first):
    period = 8e-9
    dense, sparse = np.linspace(0.01, 0.49, 30), np.linspace(0.51, 0.99, 10)
    if not dense_first:
        dense, sparse = dense + 0.5, sparse - 0.5
    cycle = np.sort(np.concatenate([dense, sparse]))
    time = np.concatenate([(index + cycle) * period for index in range(5)])
    edges = np.arange(6) * period
    density = steps.per_cycle(time, edges, 2)
    assert density.tolist() == ([30.0, 10.0] if dense_first else [10.0, 30.0])


def test_per_cycle_needs_two_edges():
    with pytest.raises(measure.MeasureError):
        steps.per_cycle(np.linspace(0, 1e-9, 11), [0.5e-9], 4)


def test_a_difference_of_two_vectors():
    waves = {"v(a)": np.array([1.0, 2.0]), "v(b)": np.array([0.5, 0.5])}
    assert steps.signal(waves, "v(a)-v(b)").tolist() == [0.5, 1.5]
    with pytest.raises(measure.MeasureError):
        steps.signal(waves, "v(c)")
