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


def prompt_answer(step, g, cycles, residual=0.0):
    """x(n+1) = x(n) - g (x(n) - r x(0)), the step landing in cycle 0."""
    x = [step]
    for _ in range(cycles - 1):
        x.append(x[-1] - g * (x[-1] - residual * step))
    return np.array(x)


def late_answer(step, g, cycles):
    """x(n+1) = x(n) - g x(n-1), a converter that acts a refresh late."""
    x = [step, step]
    while len(x) < cycles:
        x.append(x[-1] - g * x[-2])
    return np.array(x[:cycles])


def record_with(answer, start=3, level=0.4 * PS):
    """Interval error by row: a steady level, then the answer added on from row `start`."""
    return np.concatenate([np.full(start, level), level + answer]), start


# STEP ANSWER

def test_prompt_converter_reads_its_gain_and_no_overshoot():
    record, first = record_with(prompt_answer(-10 * PS, 0.2, 40))
    figures, error = convarray.step_response(record, first, len(record))
    assert figures["step_ps"] == pytest.approx(-10.0)
    assert figures["g"] == pytest.approx(0.2, abs=1e-3)
    assert figures["g_first"] == pytest.approx(0.2, abs=1e-3)
    assert figures["overshoot_pct"] == pytest.approx(0.0, abs=0.01)
    # 0.8^n under 0.1 from n = 11 on
    assert figures["cycles_to_10pct"] == 11
    assert error[0] == pytest.approx(-10 * PS)


def test_late_converter_reads_its_gain_in_the_second_cycle():
    record, first = record_with(late_answer(-10 * PS, 0.6, 60))
    figures, _ = convarray.step_response(record, first, len(record))
    assert figures["g_first"] == pytest.approx(0.0, abs=1e-6)
    assert figures["g_second"] == pytest.approx(0.6, abs=1e-3)
    assert figures["g"] == pytest.approx(0.6, abs=1e-3)
    # complex poles at g = 0.6 overshoot by about 44%
    assert 35 < figures["overshoot_pct"] < 50


def test_overshoot_is_counted_against_the_correction_of_either_sign():
    for step in (-10 * PS, 8 * PS):
        record, first = record_with(late_answer(step, 0.3, 60))
        figures, _ = convarray.step_response(record, first, len(record))
        assert figures["step_ps"] == pytest.approx(1e12 * step)
        # g = 0.3 still has complex poles, with a small overshoot
        assert 0.5 < figures["overshoot_pct"] < 10


def test_leaky_converter_reads_its_residual_share():
    record, first = record_with(prompt_answer(-10 * PS, 0.3, 50, residual=0.1))
    figures, _ = convarray.step_response(record, first, len(record))
    assert figures["residual_share"] == pytest.approx(0.1, abs=1e-3)
    # the gain is read against the step, not against what is finally removed
    assert figures["g"] == pytest.approx(0.27, abs=1e-3)


def test_window_ends_at_the_next_step():
    record, first = record_with(prompt_answer(-10 * PS, 0.5, 8))
    record = np.concatenate([record, record[-1] + 20 * PS + np.zeros(6)])
    figures, _ = convarray.step_response(record, first, first + 8)
    assert figures["window_cycles"] == 8
    assert figures["overshoot_pct"] == pytest.approx(0.0, abs=0.01)


def test_step_that_is_not_corrected_fails():
    record, first = record_with(np.full(10, -10 * PS))
    with pytest.raises(spice.SimulationError):
        convarray.step_response(record, first, len(record))


def test_step_answered_the_wrong_way_fails():
    record, first = record_with(-10 * PS * np.linspace(1.0, 1.5, 10))
    with pytest.raises(spice.SimulationError):
        convarray.step_response(record, first, len(record))


def test_window_shorter_than_the_answer_fails():
    record, first = record_with(prompt_answer(-10 * PS, 0.5, 4))
    with pytest.raises(spice.SimulationError):
        convarray.step_response(record, first, len(record))


# STEP SOURCES

def test_each_stage_steps_just_after_its_own_tap_and_stays_stepped():
    period = 2000 * PS
    times = convarray.step_times(period)
    assert list(times) == list(convarray.STEPPED_STAGES)
    stage_delay = period / convarray.STAGES
    for number, (stage, start) in enumerate(times.items()):
        cycle = convarray.STEP_FIRST_CYCLE + convarray.STEP_SPACING * number
        tap = convarray.LEAD + cycle * period + (stage + 1) * stage_delay
        assert tap < start < tap + stage_delay
    text = convarray.step_sources(period, 0.5e-6)
    lines = text.splitlines()
    assert len(lines) == len(convarray.STEPPED_STAGES)
    assert lines[0].startswith("Istep1 0 trim1 pwl(")
    assert lines[0].rstrip(")").endswith("0.5u")


def test_no_step_sources_without_a_current():
    assert "Istep" not in convarray.step_sources(2000 * PS, None)


def test_held_step_case_steps_one_stage_for_its_whole_run():
    stages, first, spacing = convarray.HELD_STEPS
    period = 2000 * PS
    times = convarray.step_times(period, convarray.HELD_STEPS)
    assert list(times) == list(stages)
    case = convarray.CASES["held_step"]
    assert case["cycles"] == first + spacing
    assert times[stages[0]] < convarray.LEAD + (first + 1) * period


def test_reference_offset_step_is_counted_from_zero():
    # converter 1 held 20 ps long through hold, released in row 3
    answer = prompt_answer(20 * PS, 0.3, 30)
    record = np.concatenate([np.full(3, 20 * PS), answer[1:]])
    figures, _ = convarray.step_response(record, 2, len(record), baseline=0.0)
    assert figures["step_ps"] == pytest.approx(20.0)
    assert figures["g"] == pytest.approx(0.3, abs=1e-3)
    # counted from the row before, the held error would read as no step at all
    with pytest.raises(spice.SimulationError):
        convarray.step_response(record, 2, len(record))
