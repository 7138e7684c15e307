import numpy as np
import pytest

from ptap.held import (converter1_lead, first_after, full_spread, rms_spread, sample, span_least, span_mean,
                       span_most, windows)

PERIOD = 2000.0  # ps
STAGE = 200.0
ROWS = 4


# EDGES

def test_first_after_takes_the_earliest_later_edge_in_either_order():
    assert first_after([10.0, 30.0, 50.0], 20.0, 100.0) == 30.0
    assert first_after([50.0, 30.0, 10.0], 20.0, 100.0) == 30.0


def test_first_after_leaves_out_the_edge_itself_and_edges_too_late():
    assert first_after([20.0, 25.0], 20.0, 10.0) == 25.0
    with pytest.raises(ValueError):
        first_after([20.0, 45.0], 20.0, 10.0)
    with pytest.raises(ValueError):
        first_after([], 20.0, 10.0)
    with pytest.raises(ValueError):
        first_after([25.0, float("nan")], 20.0, 10.0)


# LEVELS

def test_sample_interpolates():
    assert sample([0.0, 10.0], [0.0, 0.5], 4.0) == pytest.approx(0.2)
    with pytest.raises(ValueError):
        sample([0.0, 10.0], [0.0, 0.5], 11.0)
    with pytest.raises(ValueError):
        sample([0.0, 10.0], [0.0, float("nan")], 4.0)
    with pytest.raises(ValueError):
        sample([0.0, 10.0], [0.0, 0.5, 1.0], 4.0)


def test_span_mean_of_a_ramp_between_points():
    time = np.linspace(0.0, 10.0, 11)
    assert span_mean(time, time, 2.5, 6.5) == pytest.approx(4.5)
    assert span_mean(time, 3.0 - time, 2.5, 6.5) == pytest.approx(-1.5)


def test_span_mean_weights_by_time_not_by_point():
    time = np.array([0.0, 1.0, 1.1, 1.2, 10.0])
    value = np.array([0.0, 0.0, 1.0, 1.0, 1.0])
    assert span_mean(time, value, 0.0, 10.0) == pytest.approx((0.05 + 8.9) / 10.0)


def test_span_mean_refuses_an_empty_or_outside_span():
    time = np.linspace(0.0, 10.0, 11)
    with pytest.raises(ValueError):
        span_mean(time, time, 6.0, 2.0)
    with pytest.raises(ValueError):
        span_mean(time, time, 2.0, 12.0)


def test_span_extremes_include_the_interpolated_ends():
    time = np.linspace(0.0, 10.0, 11)
    assert span_least(time, time, 2.5, 3.5) == pytest.approx(2.5)
    assert span_most(time, time, 2.5, 3.5) == pytest.approx(3.5)
    sine = np.sin(np.linspace(0.0, 2 * np.pi, 401))
    points = np.linspace(0.0, 1.0, 401)
    assert span_most(points, sine, 0.0, 1.0) == pytest.approx(1.0)
    assert span_least(points, sine, 0.0, 1.0) == pytest.approx(-1.0)
    assert span_most(points, sine, 0.5, 1.0) == pytest.approx(0.0, abs=1e-12)


# CONVERTER WINDOWS

def table():
    return np.array([[row * PERIOD + k * STAGE + 50.0 for k in range(11)] for row in range(ROWS)])


def switch_edges(taps, delays):
    """Falling and rising gate edges for each converter: open delays[k] after its trigger, close 12 after its tap."""
    opens, closes = [], []
    for k in range(10):
        if k == 0:
            triggers = np.concatenate(([taps[0, 0] - STAGE], taps[:, 10]))
        else:
            triggers = taps[:, k]
        opens.append(triggers + delays[k])
        closes.append(taps[:, k + 1] + 12.0)
    return opens, closes


def test_windows_time_each_converter_from_its_own_trigger():
    taps = table()
    delays = np.array([27.0] + [31.0 + 0.5 * k for k in range(1, 10)])
    opens, closes = switch_edges(taps, delays)
    found = windows(taps, 2, opens, closes, STAGE)
    assert found["trigger"][0] == taps[1, 10]
    assert found["trigger"][4] == taps[2, 4]
    assert np.allclose(found["opening"] - found["trigger"], delays)
    assert np.allclose(found["closing"], taps[2, 1:] + 12.0)
    # ramp 1 is reset by window 10 of its own row, ramp 2 by window 1 of the next
    assert found["reset"][0] == pytest.approx(taps[2, 9] + delays[9])
    assert found["reset"][1] == pytest.approx(taps[2, 10] + delays[0])
    assert found["reset"][5] == pytest.approx(taps[3, 4] + delays[4])


def test_windows_fail_on_a_missing_or_misplaced_edge():
    taps = table()
    delays = np.full(10, 30.0)
    opens, closes = switch_edges(taps, delays)
    with pytest.raises(ValueError):
        windows(taps, 0, opens, closes, STAGE)
    missing = [edges.copy() for edges in opens]
    missing[6] = missing[6][missing[6] < taps[2, 6]]
    with pytest.raises(ValueError, match="converter 7"):
        windows(taps, 2, missing, closes, STAGE)
    early = [edges.copy() for edges in closes]
    early[3] = early[3] - 120.0
    with pytest.raises(ValueError, match="converter 4"):
        windows(taps, 2, opens, early, STAGE)
    with pytest.raises(ValueError):
        windows(taps, 2, opens[:9], closes[:9], STAGE)
    with pytest.raises(ValueError):
        windows(taps[:, :10], 2, opens, closes, STAGE)


def test_converter1_lead_is_signed():
    delays = np.array([30.0] + [33.0] * 9)
    assert converter1_lead(delays) == pytest.approx(-3.0)
    delays = np.array([33.0] + [30.0] * 8 + [39.0])
    assert converter1_lead(delays) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        converter1_lead(delays[:9])
    with pytest.raises(ValueError):
        converter1_lead(np.array([np.nan] + [30.0] * 9))


def test_spreads():
    assert rms_spread([1.0, 3.0]) == pytest.approx(1.0)
    assert rms_spread([3.0, 1.0, 2.0]) == pytest.approx(np.sqrt(2.0 / 3.0))
    assert full_spread([0.02, 0.059, 0.031]) == pytest.approx(0.039)
    assert full_spread([0.059, 0.02]) == pytest.approx(0.039)
    for function in (rms_spread, full_spread):
        with pytest.raises(ValueError):
            function([1.0])
        with pytest.raises(ValueError):
            function([1.0, float("inf")])
