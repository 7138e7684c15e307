import importlib.util
from pathlib import Path

import numpy as np
import pytest

SOURCE = Path(__file__).resolve().parents[1] / "benches" / "held" / "held.py"
spec = importlib.util.spec_from_file_location("held_bench", SOURCE)
held = importlib.util.module_from_spec(spec)
spec.loader.exec_module(held)

VDD = 0.7
PERIOD = 2e-9
STAGE = 200e-12
EDGE = 10e-12
ROWS = 6
LAUNCH = held.FIRST_EDGE + 30e-12
TIME = np.arange(0.0, held.FIRST_EDGE + (ROWS + 1) * PERIOD, 0.5e-12)
OPENINGS = np.array([27.0] + [33.0 + 0.25 * k for k in range(1, 10)]) * 1e-12
LATCH = np.array([24.8, 23.4, 23.1, 23.0, 22.6, 20.6, 23.5, 23.2, 23.3, 20.8]) * 1e-12
STARTS = np.array([21, 35, 40, 22, 59, 30, 28, 45, 20, 33]) * 1e-3
HELDS = np.array([0.47, 0.49, 0.52, 0.50, 0.48, 0.51, 0.50, 0.49, 0.48, 0.50])
INTEG = 0.26 + 0.001 * np.arange(10)


def tap(row, k):
    return LAUNCH + row * PERIOD + k * STAGE


def wave(points):
    points = sorted(points)
    return np.interp(TIME, [t for t, _ in points], [v for _, v in points])


def step(times, rising, width=EDGE):
    """A level that switches at each of times, starting low if rising."""
    level = 0.0 if rising else VDD
    points = [(0.0, level)]
    for at in times:
        points += [(at - width / 2, level), (at + width / 2, VDD - level)]
        level = VDD - level
    return wave(points)


def waves():
    found = {}
    for k in range(11):
        rises = [tap(row, k) for row in range(ROWS)]
        found["v(tap%d_p)" % k] = step(sorted(rises + [at + PERIOD / 2 for at in rises]), True)
    openings, closings = [], []
    for k in range(10):
        rises = [tap(row, k + 1) for row in range(ROWS)]
        found["v(xline.tap%d_n)" % (k + 1)] = step(sorted([at + LATCH[k] for at in rises]
                                                          + [at + PERIOD / 2 + LATCH[k] for at in rises]), False)
        triggers = [tap(row - 1, 10) if k == 0 else tap(row, k) for row in range(ROWS)]
        openings.append([at + OPENINGS[k] for at in triggers])
        closings.append([tap(row, k + 1) + 12e-12 for row in range(ROWS)])
        found["v(xline.xconv%d.pulse_n)" % (k + 1)] = step(sorted(openings[k] + closings[k]), False)
    for k in range(10):
        points = [(0.0, HELDS[k])]
        for row in range(ROWS):
            opening, closing = openings[k][row], closings[k][row]
            points += [(opening - 60e-12, STARTS[k]), (opening + 2e-12, STARTS[k]), (closing, HELDS[k])]
            reset = row + 1 if k > 0 else row
            if reset < ROWS:
                points.append((openings[k - 1][reset], HELDS[k]))
        found["v(xline.xconv%d.ramp)" % (k + 1)] = wave(points)
        found["v(xline.xconv%d.integ)" % (k + 1)] = np.full(TIME.size, INTEG[k])
    # ctail rises to 0.25 V once a cycle, chg peaks at 0.64 V in each gap
    bumps = [(tap(row, 5), 0.25) for row in range(ROWS)]
    found["v(xline.ctail)"] = wave([(0.0, 0.2)] + [(at + dt, 0.2 if dt else level) for at, level in bumps
                                                   for dt in (-50e-12, 0.0, 50e-12)])
    peaks = [(tap(row, 3) + 20e-12, 0.64 - 0.01 * row) for row in range(ROWS)]
    found["v(xline.chg)"] = wave([(0.0, 0.3)] + [(at + dt, 0.3 if dt else level) for at, level in peaks
                                                 for dt in (-15e-12, 0.0, 15e-12)])
    found["v(vctl)"] = np.full(TIME.size, 0.35)
    return found


def test_measure_reads_the_known_levels_and_timing():
    found = held.measure(TIME, waves(), VDD, PERIOD, 3)
    assert found["line_error"] == pytest.approx(0.0, abs=1e-15)
    assert np.allclose(found["delays"], OPENINGS, atol=0.01e-12)
    assert np.allclose(found["latch"], LATCH, atol=0.01e-12)
    assert np.allclose(found["starts"], STARTS, atol=1e-5)
    assert np.allclose(found["helds"], HELDS, atol=1e-5)
    assert np.allclose(found["integ"], INTEG)
    assert found["ctail"] == pytest.approx([0.2 + 0.05 * 50e-12 / PERIOD, 0.2, 0.25], abs=1e-6)
    assert np.allclose(found["vds_least"], INTEG - 0.25, atol=1e-6)
    assert found["chg_peak"] == pytest.approx(0.61, abs=1e-6)
    assert found["conv1_lead"] == pytest.approx(OPENINGS[0] - OPENINGS[1:].mean(), abs=0.01e-12)
    assert found["start_spread"] == pytest.approx(0.039, abs=1e-5)


def test_measure_fails_on_a_missing_window():
    found = waves()
    found["v(xline.xconv6.pulse_n)"] = np.full(TIME.size, VDD)
    with pytest.raises(ValueError, match="converter 6"):
        held.measure(TIME, found, VDD, PERIOD, 3)


def test_measure_fails_on_a_missing_latch_edge():
    found = waves()
    found["v(xline.tap4_n)"] = np.full(TIME.size, VDD)
    with pytest.raises(ValueError):
        held.measure(TIME, found, VDD, PERIOD, 3)


def test_measure_fails_past_the_last_row():
    with pytest.raises(ValueError):
        held.measure(TIME, waves(), VDD, PERIOD, ROWS)


def test_probes_need_every_vector():
    deck = held.DECK.read_text()
    assert set(held.NEEDED) <= set(held.probes(deck))
    with pytest.raises(held.spice.SimulationError):
        held.probes(deck.replace("v(xline.xconv7.ramp)", "v(xline.xconv7.rampx)"))
    with pytest.raises(held.spice.SimulationError):
        held.probes(deck.replace("wrdata waves.txt", "* wrdata waves.txt"))
