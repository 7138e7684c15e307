import importlib.util
from pathlib import Path

import numpy as np
import pytest

from ptap import spice

_spec = importlib.util.spec_from_file_location(
    "balance_bench", Path(__file__).resolve().parent.parent / "benches" / "balance" / "balance.py")
balance = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(balance)


# ZERO OF THE CHARGE LINE

@pytest.mark.parametrize("order", [1, -1])
def test_balance_zero_known_line_either_order(order):
    skews = np.array([-10.0, 0.0, 10.0])[::order]
    charges = 2.0 * (skews - 3.0)
    zero, slope = balance.balance_zero(skews, charges)
    assert zero == pytest.approx(3.0, abs=1e-9)
    assert slope == pytest.approx(2.0, abs=1e-9)


def test_balance_zero_sign():
    zero, _ = balance.balance_zero([-10.0, 10.0], [-5.0, 15.0])
    assert zero == pytest.approx(-5.0, abs=1e-9)


@pytest.mark.parametrize("skews, charges", [
    ([-10.0, 0.0, 10.0], [3.0, 0.0, -3.0]),
    ([5.0, 5.0], [1.0, 2.0]),
    ([-10.0, 10.0], [1.0]),
    ([0.0], [1.0]),
    ([-10.0, np.nan], [1.0, 2.0]),
])
def test_balance_zero_rejects_bad_input(skews, charges):
    with pytest.raises(ValueError):
        balance.balance_zero(skews, charges)


# CROSSINGS AND CHARGE

def test_crossings_of_a_triangle():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert balance.crossings(time, wave, 0.25) == pytest.approx([0.25, 2.25])
    assert balance.crossings(time, wave, 0.25, rising=False) == pytest.approx([1.75, 3.75])


def test_charge_of_a_known_pulse():
    time = np.linspace(0.0, 4e-9, 4001)
    current = np.where((time >= 1e-9) & (time < 2e-9), 1e-6, 0.0)
    assert balance.charge(time, current, 0.0, 4e-9) == pytest.approx(1e-15, rel=2e-3)
    assert balance.charge(time, -current, 0.0, 4e-9) == pytest.approx(-1e-15, rel=2e-3)
    assert balance.charge(time, current, 2.5e-9, 4e-9) == pytest.approx(0.0, abs=1e-21)


def test_charge_needs_points():
    time = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(spice.SimulationError):
        balance.charge(time, np.ones(11), 0.0, 1e-9)
