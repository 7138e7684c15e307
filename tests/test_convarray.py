import importlib.util
from pathlib import Path

import numpy as np
import pytest

from ptap import spice

_spec = importlib.util.spec_from_file_location(
    "convarray_bench", Path(__file__).resolve().parent.parent / "benches" / "convarray" / "convarray.py")
convarray = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(convarray)

PS = 1e-12
SLOW = 200 * PS


def line_table(rows=4, stage=SLOW, first=2100 * PS, gap=0.0):
    """Tap edges of a line whose stage 1 is `first` long, each row one period after the last."""
    delays = np.array([first] + [stage] * 9)
    period = delays.sum() + gap
    row = np.concatenate([[0.0], np.cumsum(delays)])
    return np.array([row + n * period for n in range(rows)]), period


# TILED INTERVALS

def test_tiled_intervals_take_the_wrap_from_the_last_tap10():
    table, period = line_table(first=190 * PS, gap=30 * PS)
    intervals = convarray.tiled_intervals(table)
    assert intervals.shape == (3, 10)
    assert intervals[:, 1:] == pytest.approx(np.full((3, 9), SLOW))
    # tap1 of this row less tap10 of the last: stage 1 plus the gap
    assert intervals[:, 0] == pytest.approx(np.full(3, 220 * PS))
    assert intervals.sum(axis=1) == pytest.approx(np.full(3, period))


# CONVERTER 1 READING

def ramps(table, slope, extra):
    """Ideal ramps of the ten converters: each charges over its interval and then holds.

    Converter 1's ramp starts from a charge worth extra seconds of interval, as it did
    when it took in the gap before its pulse.
    """
    time = np.linspace(table[0, 0] - 100 * PS, table[-1, -1] + 400 * PS, 400001)
    waves = {}
    for k in range(1, 11):
        wave = np.zeros_like(time)
        for r in range(1, table.shape[0]):
            begin = table[r - 1, -1] if k == 1 else table[r, k - 1]
            end = table[r, k]
            start = extra if k == 1 else 0.0
            held = (end - begin + start) * slope
            wave = np.where((time >= begin) & (time < end), (time - begin + start) * slope, wave)
            nxt = table[r, k + 1] if k < 10 else table[r + 1, 1] if r + 1 < table.shape[0] else time[-1]
            wave = np.where((time >= end) & (time < nxt), held, wave)
        waves["ramp%d" % k] = wave
    return time, waves


@pytest.mark.parametrize("extra", [0.0, 1.0 * PS, -2.0 * PS])
@pytest.mark.parametrize("first", [190 * PS, 215 * PS])
def test_reading_errors_known_offset(extra, first):
    table, _ = line_table(first=first, gap=5 * PS)
    time, waves = ramps(table, 1.5e9, extra)
    errors = convarray.reading_errors(time, waves, table, [1, 2])
    assert errors == pytest.approx([extra, extra], abs=0.05 * PS)


# REFRESH PULSE

def pulse_wave(time, starts, width, vdd):
    wave = np.zeros_like(time)
    for start in starts:
        wave = np.where((time >= start) & (time < start + width), vdd, wave)
    return wave


def test_refresh_timing_known_lag_and_width():
    table, _ = line_table(rows=5)
    time = np.linspace(0.0, table[-1, -1] + 500 * PS, 200001)
    waves = {"tap9": pulse_wave(time, table[:, 9], 1000 * PS, 0.7),
             "refresh": pulse_wave(time, table[:, 9] + 140 * PS, 55 * PS, 0.7)}
    lags, widths = convarray.refresh_timing(time, waves, 0.7, table[0, 9] - PS)
    assert lags == pytest.approx(np.full(5, 140 * PS), abs=0.1 * PS)
    assert widths == pytest.approx(np.full(5, 55 * PS), abs=0.1 * PS)


def test_refresh_timing_skips_tap9_edges_before_release():
    table, _ = line_table(rows=5)
    time = np.linspace(0.0, table[-1, -1] + 500 * PS, 200001)
    waves = {"tap9": pulse_wave(time, table[:, 9], 1000 * PS, 0.7),
             "refresh": pulse_wave(time, table[:, 9] + np.arange(5) * 10 * PS + 100 * PS, 50 * PS, 0.7)}
    lags, _ = convarray.refresh_timing(time, waves, 0.7, table[2, 9] - PS)
    assert lags == pytest.approx([120 * PS, 130 * PS, 140 * PS], abs=0.1 * PS)


def test_refresh_timing_fails_without_pulses():
    table, _ = line_table(rows=5)
    time = np.linspace(0.0, table[-1, -1] + 500 * PS, 20001)
    waves = {"tap9": pulse_wave(time, table[:, 9], 1000 * PS, 0.7), "refresh": np.zeros_like(time)}
    with pytest.raises(spice.SimulationError):
        convarray.refresh_timing(time, waves, 0.7, 0.0)
