import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lm import measure  # noqa: E402
from lm.measure import MeasureError  # noqa: E402

# UNEVEN GRIDS
RAMP_TIME = np.array([0.0, 0.3, 1.0, 1.7, 4.0, 10.0])          # v = t
TRIANGLE_TIME = np.array([0.0, 0.2, 1.0, 1.1, 2.0])
TRIANGLE = np.array([0.0, 0.2, 1.0, 0.9, 0.0])                 # up to 1 at t=1, down to 0 at t=2


# CROSSINGS
def test_ramp_crossing_is_exact():
    assert measure.crossing(RAMP_TIME, RAMP_TIME, 2.5) == pytest.approx(2.5, abs=1e-12)
    assert measure.crossing(RAMP_TIME, RAMP_TIME, 0.65) == pytest.approx(0.65, abs=1e-12)
    assert measure.crossing(RAMP_TIME, RAMP_TIME, 2.5, "fall") is None


def test_triangle_edges_are_told_apart():
    assert measure.crossing(TRIANGLE_TIME, TRIANGLE, 0.25, "rise") == pytest.approx(0.25)
    assert measure.crossing(TRIANGLE_TIME, TRIANGLE, 0.25, "fall") == pytest.approx(1.75)
    assert list(measure.crossings(TRIANGLE_TIME, TRIANGLE, 0.25, "either")) == pytest.approx([0.25, 1.75])


def test_window_limits_the_crossings():
    time = np.linspace(0, 4, 9)
    square = np.array([0, 1, 0, 1, 0, 1, 0, 1, 0], dtype=float)    # rises at 0.25, 1.25 ..., falls at 0.75 ...
    assert list(measure.crossings(time, square, 0.5, "rise", after=1.0, before=3.0)) == pytest.approx([1.25, 2.25])
    assert measure.crossing(time, square, 0.5, "fall", after=1.0) == pytest.approx(1.75)
    assert measure.crossing(time, square, 0.5, "rise", after=3.5) is None


def test_level_may_follow_a_waveform():
    time = np.array([0.0, 0.5, 2.0])
    steady = np.ones(3)
    level = time.copy()                  # steady minus level falls through zero at t=1
    assert measure.crossing(time, steady, level, "fall") == pytest.approx(1.0)
    assert measure.crossing(time, steady, level, "rise") is None


@pytest.mark.parametrize("time, values, level, edge", [
    (RAMP_TIME, RAMP_TIME, 1.0, "up"),
    (RAMP_TIME, RAMP_TIME[:-1], 1.0, "rise"),
    (RAMP_TIME[::-1], RAMP_TIME, 1.0, "rise"),
    (RAMP_TIME, RAMP_TIME, np.ones(3), "rise"),
    (np.array([0.0]), np.array([0.0]), 1.0, "rise"),
    (RAMP_TIME, np.where(RAMP_TIME > 5, np.nan, RAMP_TIME), 1.0, "rise"),
])
def test_bad_crossing_input_fails(time, values, level, edge):
    with pytest.raises(MeasureError):
        measure.crossings(time, values, level, edge)


# SAMPLES AND WINDOWS
def test_value_at_interpolates():
    assert measure.value_at(TRIANGLE_TIME, TRIANGLE, 0.6) == pytest.approx(0.6)
    assert measure.value_at(TRIANGLE_TIME, TRIANGLE, 1.55) == pytest.approx(0.45)
    with pytest.raises(MeasureError):
        measure.value_at(TRIANGLE_TIME, TRIANGLE, 2.1)
    with pytest.raises(MeasureError):
        measure.value_at(TRIANGLE_TIME, TRIANGLE, -0.1)


def test_window_extremes_use_interpolated_ends():
    assert measure.window_min(RAMP_TIME, RAMP_TIME, 1.2, 3.0) == pytest.approx(1.2)
    assert measure.window_max(RAMP_TIME, RAMP_TIME, 1.2, 3.0) == pytest.approx(3.0)
    falling = 10 - RAMP_TIME
    assert measure.window_min(RAMP_TIME, falling, 1.2, 3.0) == pytest.approx(7.0)
    assert measure.window_max(RAMP_TIME, falling, 1.2, 3.0) == pytest.approx(8.8)


def test_window_min_finds_an_inner_dip():
    time = np.array([0.0, 1.0, 1.3, 2.0, 3.0])
    dip = np.array([1.0, 1.0, 0.7, 1.0, 1.0])
    assert measure.window_min(time, dip, 0.5, 2.5) == pytest.approx(0.7)
    assert measure.window_min(time, dip, 1.65, 2.5) == pytest.approx(0.85)


@pytest.mark.parametrize("start, stop", [(3.0, 1.0), (1.0, 1.0), (-1.0, 2.0), (5.0, 10.5)])
def test_bad_window_fails(start, stop):
    with pytest.raises(MeasureError):
        measure.window_min(RAMP_TIME, RAMP_TIME, start, stop)
    with pytest.raises(MeasureError):
        measure.integral(RAMP_TIME, RAMP_TIME, start, stop)


# INTEGRALS
def test_integral_of_a_known_charge():
    time = np.array([0.0, 1e-9, 1.5e-9, 2.0e-9, 3.0e-9, 10e-9])
    current = np.array([0.0, 0.0, 4e-3, 0.0, 0.0, 0.0])         # triangle, 0.5 * 1 ns * 4 mA = 2 pC
    assert measure.integral(time, current, 0.0, 10e-9) == pytest.approx(2e-12, rel=1e-9, abs=0)
    assert measure.integral(time, -current, 0.0, 10e-9) == pytest.approx(-2e-12, rel=1e-9, abs=0)
    assert measure.integral(time, current, 1.5e-9, 10e-9) == pytest.approx(1e-12, rel=1e-9, abs=0)
    assert measure.integral(time, current, 1.75e-9, 10e-9) == pytest.approx(0.25e-12, rel=1e-9, abs=0)


def test_integral_of_a_ramp_with_cut_ends():
    assert measure.integral(RAMP_TIME, RAMP_TIME, 1.2, 3.0) == pytest.approx((3.0 ** 2 - 1.2 ** 2) / 2)


def test_window_ends_rounded_in_ns_still_fit():
    time = np.linspace(0, 1.5e-7, 301)
    stop = (140.0 + 10.0) * 1e-9
    assert stop > time[-1]
    assert measure.integral(time, np.ones_like(time), 140e-9, stop) == pytest.approx(10e-9, rel=1e-9, abs=0)


# LOGIC LEVELS
@pytest.mark.parametrize("value, level", [(1.1, 1), (1.07, None), (0.6, None), (0.13, None), (0.11, 0), (-0.02, 0)])
def test_logic_level(value, level):
    assert measure.logic_level(value, 1.2) == level


def test_logic_level_needs_a_supply_and_a_number():
    with pytest.raises(MeasureError):
        measure.logic_level(0.5, 0.0)
    with pytest.raises(MeasureError):
        measure.logic_level(float("nan"), 1.2)
