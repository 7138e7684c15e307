import importlib.util
from pathlib import Path

import numpy as np
import pytest

from ptap import spice

_spec = importlib.util.spec_from_file_location(
    "loop_bench", Path(__file__).resolve().parent.parent / "benches" / "loop" / "loop.py")
loop = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(loop)


# CALIBRATION BREAKPOINT

class Written(loop.Decks):
    def __init__(self, work):
        self.work = Path(work)


def deck_text(monkeypatch, tmp_path, deck, **lines):
    written = {}

    def run_timed(text, name, work):
        written["text"] = text
        return "", 0.0

    monkeypatch.setattr(spice, "run_timed", run_timed)
    Written(tmp_path).run(deck, "run", {}, "* stimulus\n", **lines)
    return written["text"]


def test_breakpoint_goes_before_run(monkeypatch, tmp_path):
    line = "stop when time > 5e-10 when v(xtop.tap3_p) > 0.63"
    text = deck_text(monkeypatch, tmp_path, "loop_calibrate", breakpoint=line + "\n")
    control = text[text.index(".control"):].splitlines()
    assert control.index(line) == control.index("run") - 1
    assert loop.BREAKPOINT not in text


def test_no_breakpoint_leaves_the_comment(monkeypatch, tmp_path):
    text = deck_text(monkeypatch, tmp_path, "loop_calibrate")
    assert "stop when" not in text


def test_breakpoint_in_a_deck_without_the_line_fails(monkeypatch, tmp_path):
    with pytest.raises(spice.SimulationError):
        deck_text(monkeypatch, tmp_path, "loop_transistor", breakpoint="stop when time > 1e-9\n")


# BEHAVIOURAL LINE FIT

CAL = {"points": [(0.34, 2.30e-9), (0.36, 2.10e-9), (0.37, 2.00e-9)],
       "curve": np.array([5e-9, -9e-9, 2.19e-9])}


def fake_line(monkeypatch, bend):
    """A line delay linear in the coefficients, with a small bend that Newton's steps leave behind."""
    calls = []

    def delays(decks, coefficients, points):
        calls.append(np.array(coefficients))
        a0, a1, a2 = coefficients
        volts = np.array([v for v, _ in points]) - 0.35
        total = 10 * (a0 + a1 * volts + a2 * volts ** 2) + 50e-12
        return total + bend * (a0 - 2e-10) ** 2 / 1e-10

    monkeypatch.setattr(loop, "behavioural_delays", delays)
    return calls


@pytest.mark.parametrize("bend", [0.0, 0.05, -0.05])
def test_fit_meets_every_point(monkeypatch, bend):
    calls = fake_line(monkeypatch, bend)
    guess = loop.fit_behavioural(None, CAL)
    volts = np.array([v for v, _ in CAL["points"]]) - 0.35
    targets = np.array([d for _, d in CAL["points"]])
    got = 10 * (guess[0] + guess[1] * volts + guess[2] * volts ** 2) + 50e-12 + bend * (guess[0] - 2e-10) ** 2 / 1e-10
    assert np.all(np.abs(got - targets) < 0.5e-12)
    assert len(calls) <= 14


def test_fit_stops_once_close(monkeypatch):
    calls = fake_line(monkeypatch, 0.0)
    loop.fit_behavioural(None, CAL)
    # overhead run, one Newton step of four runs, and the run that finds it close
    assert len(calls) == 6


def test_fit_that_never_closes_fails(monkeypatch):
    monkeypatch.setattr(loop, "behavioural_delays", lambda decks, coefficients, points: np.zeros(3))
    with pytest.raises((spice.SimulationError, np.linalg.LinAlgError)):
        loop.fit_behavioural(None, CAL)
