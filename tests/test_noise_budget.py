from pathlib import Path

import numpy as np
import pytest

from ptap import noise_budget as nb

CASES = Path(__file__).parent / "cases"
PERIOD = 2e-9


def load(name):
    data = np.loadtxt(CASES / name, ndmin=2)
    return nb.spectrum(data[:, 0], data[:, 1])


def flat_source(path="direct", gamma=1e9, width=100e-12, spec=None, **extra):
    spec = spec or load("noise_white.txt")
    phases = np.linspace(0.0, width, 11)
    return nb.Source("test", "block", path, phases, np.full(11, gamma), [spec] * 11, **extra)


# WHITE SOURCE THROUGH A KNOWN SENSITIVITY

def test_white_source_through_flat_sensitivity():
    # per cycle the variance is (S_i / 2) gamma^2 width, spread flat up to fref / 2
    source = flat_source()
    frequency = np.array([1e6, 1e7, 5e7])
    psd = nb.timing_psd(source, frequency, PERIOD)
    expected = 1e-24 * (1e9) ** 2 * 100e-12 * PERIOD
    assert psd == pytest.approx(np.full(3, expected), rel=0.05)


def test_white_rms_over_the_band():
    source = flat_source()
    frequency, _, per_source, _ = nb.combine([source], PERIOD, 0.2, 0.0, points=40)
    expected = np.sqrt(1e-24 * 1e18 * 100e-12 * PERIOD * (nb.BAND[1] - nb.BAND[0]))
    assert per_source["test"] == pytest.approx(expected, rel=0.05)


def test_copies_share_one_device():
    # ten windows of a tenth each: a white source's power drops tenfold
    one = nb.timing_psd(flat_source(), np.array([1e7]), PERIOD)[0]
    ten = nb.timing_psd(flat_source(gamma=1e8, copies=10), np.array([1e7]), PERIOD)[0]
    assert ten == pytest.approx(one / 10, rel=0.05)


def test_flicker_uses_the_sensitivity_mean():
    frequency = np.array([1e3, 1e4, 1e5])
    spec = nb.spectrum(frequency, 1e-9 / np.sqrt(frequency))    # 1/f power
    source = flat_source(spec=spec, width=200e-12)
    psd = nb.timing_psd(source, np.array([2e4]), PERIOD)[0]
    assert psd == pytest.approx((1e9 * 200e-12) ** 2 * 1e-18 / 2e4, rel=0.1)


# SAMPLED STEERING NOISE

def test_steering_pattern_of_two_stages():
    # one converter up, the other down: tap 1 moves by one unit, tap 2 not at all
    assert nb.steering_pattern(2) == pytest.approx(1.0)


def test_steering_pattern_of_three_stages():
    # taps 1 and 2 move by 1, 1/2, 1/2 and 1/2, 1/2, 1 units over the three converters
    assert nb.steering_pattern(3) == pytest.approx(np.sqrt((1.5 + 1.5 + 0) / 3))


def test_sampled_noise_over_the_band():
    sigma = 1e-12
    frequency = nb.frequencies(40)
    psd = nb.sampled_psd(sigma, PERIOD, frequency)
    expected = sigma * np.sqrt(2 * PERIOD * (nb.BAND[1] - nb.BAND[0]))
    assert nb.rms(frequency, psd) == pytest.approx(expected, rel=1e-3)


def test_sampled_noise_above_half_the_rate_fails():
    with pytest.raises(ValueError):
        nb.sampled_psd(1e-12, PERIOD, np.array([1e6, 300e6]))


def test_garbled_sampled_noise_fails():
    with pytest.raises(ValueError):
        nb.sampled_psd(float("nan"), PERIOD, np.array([1e6]))
    with pytest.raises(ValueError):
        nb.steering_pattern(1)


# LOOP TRANSFER AT A KNOWN K

def test_loop_gain():
    assert nb.loop_gain(20e-6, -5e-9 / 1.0, 1e-12) == pytest.approx(0.1)


def test_line_noise_is_high_passed():
    low = abs(nb.transfer("line", np.array([1e3]), PERIOD, 0.2)[0])
    # |1 - z^-1| / K near DC
    assert low == pytest.approx(2 * np.pi * 1e3 * PERIOD / 0.2, rel=0.01)
    high = abs(nb.transfer("line", np.array([250e6]), PERIOD, 0.2)[0])
    assert high == pytest.approx(2 / 1.8, rel=1e-6)


def test_control_noise_reaches_the_delay_over_the_pump_current():
    gain, line_gain, capacitance = 0.25, 5e-9, 1e-12
    control = line_gain / capacitance
    low = abs(nb.transfer("control", np.array([1e3]), PERIOD, gain, control)[0])
    assert low == pytest.approx(control / gain, rel=1e-3)       # 1 / Icp, s per coulomb
    assert low == pytest.approx(1 / (gain * capacitance / line_gain), rel=1e-3)


def test_unstable_gain_fails():
    with pytest.raises(ValueError):
        nb.loop_gain(1e-3, 5e-9, 1e-12)


# WORST SHARE, BOTH ORDERS

def test_worst_share_in_both_orders():
    small = nb.Share("a", 1.0, 2.0)
    large = nb.Share("b", 1.2, 1.5)
    assert nb.worst_share([small, large]).block == "b"
    assert nb.worst_share([large, small]).block == "b"


def test_total_is_root_sum_square():
    assert nb.total([3.0, 4.0]) == pytest.approx(5.0)


# MISSING OR GARBLED INPUT

def test_garbled_spectrum_fails():
    with pytest.raises(ValueError):
        load("noise_garbled.txt")


def test_missing_spectrum_file_fails():
    with pytest.raises(OSError):
        load("noise_missing.txt")


def test_negative_density_fails():
    with pytest.raises(ValueError):
        nb.spectrum([1e3, 1e4], [1e-12, -1e-12])


def test_spectra_must_match_phases():
    spec = load("noise_white.txt")
    source = nb.Source("short", "block", "direct", np.array([0.0, 1e-12]), np.ones(2), [spec])
    with pytest.raises(ValueError):
        nb.timing_psd(source, np.array([1e6]), PERIOD)


def test_missing_block_fails():
    with pytest.raises(ValueError):
        nb.shares({"a": 1.0}, {"a": 2.0, "b": 1.0})


def test_unknown_path_fails():
    with pytest.raises(ValueError):
        nb.transfer("sideways", np.array([1e6]), PERIOD, 0.2)
