import math

import numpy as np
import pytest

from duffel_trip import measure
from duffel_trip.measure import MeasureError


def hysteresis_output(x, rise_at, fall_at, start_high=False, high=1.8):
    """OUT of an ideal comparator that goes high at x >= rise_at and low at x <= fall_at."""
    state = start_high
    out = np.empty_like(x)
    for index, value in enumerate(x):
        if not state and value >= rise_at:
            state = True
        elif state and value <= fall_at:
            state = False
        out[index] = high if state else 0.0
    return out


# crossings

def test_crossings_on_a_triangle():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([0.0, 2.0, 0.0, 2.0, 0.0])
    np.testing.assert_allclose(measure.crossings(t, y, 0.5, "rise"), [0.25, 2.25])
    np.testing.assert_allclose(measure.crossings(t, y, 0.5, "fall"), [1.75, 3.75])
    np.testing.assert_allclose(measure.crossings(t, y, 0.5), [0.25, 1.75, 2.25, 3.75])
    np.testing.assert_allclose(measure.crossings(t, y, 1.5, "both"), [0.75, 1.25, 2.75, 3.25])


def test_crossings_of_a_sine():
    frequency = 1e3
    t = np.linspace(0, 2e-3, 20001)
    y = np.sin(2 * np.pi * frequency * t)
    level = 0.5
    first = math.asin(level) / (2 * np.pi * frequency)
    rises = measure.crossings(t, y, level, "rise")
    falls = measure.crossings(t, y, level, "fall")
    np.testing.assert_allclose(rises, [first, first + 1e-3], atol=1e-9)
    np.testing.assert_allclose(falls, [0.5e-3 - first, 1.5e-3 - first], atol=1e-9)


def test_crossings_sample_on_level_counts_once():
    t = np.arange(5.0)
    y = np.array([0.0, 1.0, 2.0, 1.0, 0.0])
    np.testing.assert_allclose(measure.crossings(t, y, 1.0, "rise"), [1.0])
    np.testing.assert_allclose(measure.crossings(t, y, 1.0, "fall"), [3.0])


def test_crossings_reject_bad_input():
    t = np.arange(4.0)
    with pytest.raises(MeasureError, match="direction"):
        measure.crossings(t, t, 1.0, "up")
    with pytest.raises(MeasureError, match="one length"):
        measure.crossings(t, t[:3], 1.0)
    with pytest.raises(MeasureError, match="not finite"):
        measure.crossings(t, np.array([0.0, np.nan, 2.0, 3.0]), 1.0)


# thresholds

def swept_input(start_low=True):
    """Triangle from -0.1 to +0.1 and back twice, 0.2 mV a sample."""
    ramp = np.linspace(-0.1, 0.1, 1001)
    one = np.concatenate([ramp, ramp[-2::-1]])
    x = np.concatenate([one, one[1:]])
    return x if start_low else -x


@pytest.mark.parametrize("start_low", [True, False], ids=["rising_first", "falling_first"])
def test_thresholds_non_inverting(start_low):
    x = swept_input(start_low)
    out = hysteresis_output(x, 0.030, -0.020, start_high=not start_low)
    window = measure.thresholds(x, out, 0.9)

    assert len(window.rise) == 2
    assert len(window.fall) == 2
    np.testing.assert_allclose(window.rise, 0.030, atol=2e-4)
    np.testing.assert_allclose(window.fall, -0.020, atol=2e-4)


@pytest.mark.parametrize("start_low", [True, False], ids=["rising_first", "falling_first"])
def test_thresholds_keep_each_sense_when_rise_is_below_fall(start_low):
    # inverting output: it rises as x falls through -0.030 and falls as x rises through +0.020
    x = swept_input(start_low)
    out = 1.8 - hysteresis_output(x, 0.020, -0.030, start_high=not start_low)
    window = measure.thresholds(x, out, 0.9)

    np.testing.assert_allclose(window.rise, -0.030, atol=2e-4)
    np.testing.assert_allclose(window.fall, 0.020, atol=2e-4)


def test_thresholds_interpolate_between_samples():
    x = np.array([0.00, 0.01, 0.02, 0.03])
    out = np.array([0.0, 0.0, 1.2, 1.8])
    window = measure.thresholds(x, out, 0.9)
    np.testing.assert_allclose(window.rise, [0.0175])
    assert len(window.fall) == 0


# step delays

RISE_DELAY = 1.5e-6
FALL_DELAY = 0.7e-6
EDGE = 10e-9


def step_record(rise_delay, fall_delay, start_high=False, drop=None):
    """Stimulus toggling every 20 us from 10 us, OUT following after the given delays."""
    t = np.arange(0, 100e-6, 5e-9)
    toggles = [10e-6, 30e-6, 50e-6, 70e-6]

    def level_after(moments):
        state = np.full(t.shape, 1.0 if start_high else 0.0)
        for number, moment in enumerate(moments):
            if moment is None:
                continue
            going_up = (number % 2 == 0) != start_high
            ramp = np.clip((t - moment) / EDGE, 0, 1)
            state = np.where(t >= moment, ramp if going_up else 1 - ramp, state)
        return state

    stimulus = 0.9 + 0.05 * (2 * level_after(toggles) - 1)
    responses = []
    for number, moment in enumerate(toggles):
        going_up = (number % 2 == 0) != start_high
        responses.append(None if number == drop else moment + (rise_delay if going_up else fall_delay))
    out = 1.8 * level_after(responses)
    return t, stimulus, out


@pytest.mark.parametrize("start_high", [False, True], ids=["rising_first", "falling_first"])
def test_step_delays_unequal(start_high):
    t, stimulus, out = step_record(RISE_DELAY, FALL_DELAY, start_high)
    delays = measure.step_delays(t, stimulus, out, 0.9, 0.9)

    assert len(delays.rise) == 2
    assert len(delays.fall) == 2
    np.testing.assert_allclose(delays.rise, RISE_DELAY, atol=1e-9)
    np.testing.assert_allclose(delays.fall, FALL_DELAY, atol=1e-9)


def test_step_delays_swapped_values():
    t, stimulus, out = step_record(FALL_DELAY, RISE_DELAY)
    delays = measure.step_delays(t, stimulus, out, 0.9, 0.9)
    np.testing.assert_allclose(delays.rise, FALL_DELAY, atol=1e-9)
    np.testing.assert_allclose(delays.fall, RISE_DELAY, atol=1e-9)


@pytest.mark.parametrize("drop", [0, 1, 3])
def test_step_delays_missing_edge_raises(drop):
    t, stimulus, out = step_record(RISE_DELAY, FALL_DELAY, drop=drop)
    with pytest.raises(MeasureError, match="no (rising|falling) OUT edge"):
        measure.step_delays(t, stimulus, out, 0.9, 0.9)


def test_step_delays_late_response_is_missing():
    # each response lands after the next stimulus edge
    t, stimulus, out = step_record(25e-6, 25e-6)
    with pytest.raises(MeasureError, match="no rising OUT edge"):
        measure.step_delays(t, stimulus, out, 0.9, 0.9)


def test_step_delays_without_stimulus_edge_raises():
    t = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(MeasureError, match="never crosses"):
        measure.step_delays(t, np.zeros_like(t), np.zeros_like(t), 0.9, 0.9)


# settling

def test_settle_time_from_last_bad_sample():
    t = np.arange(11.0)
    ok = np.array([0, 0, 1, 1, 0, 0, 1, 1, 1, 1, 1], dtype=bool)
    assert measure.settle_time(t, ok, 0.0) == 6.0
    assert measure.settle_time(t, ok, 2.0) == 4.0
    assert measure.settle_time(t, ok, 5.5) == pytest.approx(0.5)


def test_settle_time_ignores_samples_before_t0():
    t = np.arange(11.0)
    ok = np.array([0, 0, 0, 1, 1, 1, 1, 1, 1, 1, 1], dtype=bool)
    assert measure.settle_time(t, ok, 5.0) == 0.0
    assert measure.settle_time(t, np.ones(11, dtype=bool), 0.0) == 0.0


def test_settle_time_not_settled_is_infinite():
    t = np.arange(11.0)
    ok = np.ones(11, dtype=bool)
    ok[-1] = False
    assert measure.settle_time(t, ok, 0.0) == math.inf
    assert measure.settle_time(t, np.zeros(11, dtype=bool), 0.0) == math.inf


def test_settle_time_rejects_bad_input():
    t = np.arange(5.0)
    with pytest.raises(MeasureError):
        measure.settle_time(t, np.ones(4, dtype=bool), 0.0)
    with pytest.raises(MeasureError, match="after the end"):
        measure.settle_time(t, np.ones(5, dtype=bool), 6.0)
