import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import sweeps  # noqa: E402


# seeded steps

def steps(seed):
    return sweeps.random_steps(seed, 1e-3, 50e-6, 2e-3, (4e-6, 40e-6), 1e-6)


def test_same_seed_same_steps():
    assert steps(7) == steps(7)
    assert steps(7) != steps(8)


def test_steps_stay_in_range_and_time_rises():
    points = steps(3)
    times, levels = np.array(points).T
    assert points[0] == (0.0, 50e-6)
    assert times[-1] == pytest.approx(1e-3)
    assert np.all(np.diff(times) > 0)
    assert levels.min() >= 50e-6 and levels.max() <= 2e-3


def test_each_step_takes_its_edge_and_then_holds():
    points = steps(5)
    for k in range(1, len(points) - 2, 2):
        (start, before), (end, after) = points[k], points[k + 1]
        assert end - start == pytest.approx(1e-6)
        assert points[k - 1][1] == before
    assert sweeps.step_count(points) == (len(points) - 2) // 2 > 10


def test_pwl_shifts_every_point():
    assert sweeps.pwl([(0.0, 1.0), (1e-6, 2.0)], 1e-4) == "pwl(0.0001 1 0.000101 2)"


# regulation slopes

def test_slope_of_a_known_line_and_its_sign():
    x = np.linspace(1.62, 1.98, 50)
    assert sweeps.slope(x, 1.2 - 0.5e-3 * x) == pytest.approx(-0.5e-3)
    assert sweeps.slope(x, 1.2 + 2e-3 * x) == pytest.approx(2e-3)


def test_slope_needs_two_distinct_points():
    with pytest.raises(sweeps.SweepError):
        sweeps.slope([1.8], [1.2])
    with pytest.raises(sweeps.SweepError):
        sweeps.slope([1.8, 1.8], [1.2, 1.3])


def test_ramp_slopes_keep_rising_and_falling_apart():
    times = np.linspace(0, 4e-3, 4001)
    stimulus = np.interp(times, [0, 1e-3, 2e-3, 3e-3, 4e-3], [1.62, 1.62, 1.98, 1.98, 1.62])
    vout = np.where(times < 2.5e-3, 1.2 - 1e-3 * (stimulus - 1.62), 1.2 - 3e-3 * (stimulus - 1.62))
    rising, falling = sweeps.ramp_slopes(times, stimulus, vout, (1e-3, 2e-3), (3e-3, 4e-3), 50e-6)
    assert rising == pytest.approx(-1e-3)
    assert falling == pytest.approx(-3e-3)


# worst excursions

def test_excursions_in_both_orders():
    times = np.linspace(0, 10e-6, 101)
    for dip, peak in ((3e-6, 7e-6), (7e-6, 3e-6)):
        vout = 1.2 - 0.05 * np.isclose(times, dip) + 0.02 * np.isclose(times, peak)
        (drop, drop_time), (rise, rise_time) = sweeps.excursions(times, vout, 1.2, 0.0)
        assert drop == pytest.approx(0.05) and drop_time == pytest.approx(dip)
        assert rise == pytest.approx(0.02) and rise_time == pytest.approx(peak)


def test_excursions_ignore_what_comes_before_the_start():
    times = np.linspace(0, 10e-6, 101)
    vout = 1.2 - 0.1 * np.isclose(times, 1e-6) - 0.01 * np.isclose(times, 8e-6)
    (drop, drop_time), _ = sweeps.excursions(times, vout, 1.2, 2e-6)
    assert drop == pytest.approx(0.01) and drop_time == pytest.approx(8e-6)
    with pytest.raises(sweeps.SweepError):
        sweeps.excursions(times, vout, 1.2, 20e-6)


# parameters

def test_parameters_read_back(tmp_path):
    (tmp_path / "parameters.txt").write_text("beta = 0.666667\ncc = 7.01973e-12\n")
    assert sweeps.read_parameters(tmp_path / "parameters.txt") == {"beta": 0.666667, "cc": 7.01973e-12}


def test_garbled_or_empty_parameters_fail(tmp_path):
    (tmp_path / "garbled.txt").write_text("beta = 0.666667\ncc: 7e-12\n")
    with pytest.raises(sweeps.SweepError):
        sweeps.read_parameters(tmp_path / "garbled.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(sweeps.SweepError):
        sweeps.read_parameters(tmp_path / "empty.txt")
