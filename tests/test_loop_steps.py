import importlib.util
from pathlib import Path

import numpy as np
import pytest

from ptap import spice

_spec = importlib.util.spec_from_file_location(
    "loop_bench", Path(__file__).resolve().parent.parent / "benches" / "loop" / "loop.py")
loop = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(loop)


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
