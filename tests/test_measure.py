import numpy as np
import pytest

from ptap.measure import (best_corrections, common_mode_move, cycle_errors, edges, first_correction_excess,
                          fit_corrections, fit_decay, fit_step, drift_before, period_jitter_pp, period_jitter_rms,
                          spur_dbc, step_corrections)

REFERENCE = 2000.0  # ps
OUTPUT = REFERENCE / 10


# EDGES

def test_edges_exact_on_linear_segments():
    time = [0.0, 1.0, 3.0, 4.0, 8.0, 9.0]
    value = [0.0, 1.0, 0.0, -1.0, 1.0, 1.0]
    assert edges(time, value, 0.5) == pytest.approx([0.5, 7.0], abs=1e-12)
    assert edges(time, value, 0.5, rising=False) == pytest.approx([2.0], abs=1e-12)


def test_edges_of_sampled_sine():
    time = np.linspace(0.0, 3.0, 30001)
    value = np.sin(2 * np.pi * time)
    offset = np.arcsin(0.3) / (2 * np.pi)
    assert edges(time, value, 0.3) == pytest.approx(offset + np.arange(3), abs=1e-6)
    assert edges(time, value, 0.3, rising=False) == pytest.approx(
        0.5 - offset + np.arange(3), abs=1e-6)


@pytest.mark.parametrize("time, value", [
    ([], []),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0]),
    ([0.0, np.nan, 2.0], [0.0, 1.0, 0.0]),
])
def test_edges_rejects_bad_waveform(time, value):
    with pytest.raises(ValueError):
        edges(time, value, 0.5)


# PERIOD JITTER

@pytest.mark.parametrize("periods", [[195.0, 200.0, 206.0], [206.0, 200.0, 195.0],
                                     [200.0, 206.0, 195.0, 200.0]])
def test_period_jitter_pp_either_order(periods):
    times = np.concatenate([[1000.0], 1000.0 + np.cumsum(periods)])
    assert period_jitter_pp(times) == pytest.approx(11.0, abs=1e-9)


def test_period_jitter_rms():
    times = 1000.0 + np.cumsum([0.0, 199.0, 201.0, 199.0, 201.0])
    assert period_jitter_rms(times) == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("times", [[], [0.0, 200.0], [0.0, 400.0, 200.0],
                                   [0.0, np.nan, 400.0]])
def test_period_jitter_rejects_bad_edges(times):
    with pytest.raises(ValueError):
        period_jitter_pp(times)
    with pytest.raises(ValueError):
        period_jitter_rms(times)


# LOOP PHASE ERROR

def test_cycle_errors_sign_and_pairing():
    reference = [0.0, 2000.0, 4000.0, 6000.0]
    feedback = [2003.0, 3998.0, 6001.5]
    assert cycle_errors(reference, feedback) == pytest.approx([3.0, -2.0, 1.5])
    assert cycle_errors(reference, feedback[:2]) == pytest.approx([3.0, -2.0])


@pytest.mark.parametrize("reference, feedback", [
    ([0.0], [2003.0]),
    ([0.0, 2000.0], []),
    ([0.0, 2000.0, 4000.0], [3998.0, 6001.0]),
    ([0.0, 2000.0, 4000.0], [-5.0, 2001.0]),
    ([0.0, 2000.0], [2001.0, 4001.0, 6001.0]),
    ([0.0, 4000.0, 2000.0], [2001.0]),
    ([0.0, 2000.0, 4000.0], [2001.0, np.nan]),
])
def test_cycle_errors_rejects_garbled_edges(reference, feedback):
    with pytest.raises(ValueError):
        cycle_errors(reference, feedback)


# DECAY FIT

def test_fit_decay_recovers_offset_where_average_fails():
    errors = 1.3 + 10.0 * 0.88 ** np.arange(12)
    fit = fit_decay(errors)
    assert fit.offset == pytest.approx(1.3, abs=0.1)
    assert fit.gain == pytest.approx(0.12, abs=0.005)
    assert fit.amplitude == pytest.approx(10.0, abs=0.1)
    assert fit.residual < 1e-6
    assert abs(errors[-4:].mean() - 1.3) > 0.1


def phase_step_record(gain, cycles=12):
    return np.concatenate([[10.0], -(1.0 - gain) ** np.arange(cycles - 1)])


def test_fit_decay_skips_step_cycle():
    slow = fit_decay(phase_step_record(0.1), start=1)
    assert slow.gain == pytest.approx(0.1, abs=0.005)
    assert slow.offset == pytest.approx(0.0, abs=0.01)
    assert slow.amplitude == pytest.approx(-1.0, abs=0.01)
    fast = fit_decay(phase_step_record(0.2), start=1)
    assert fast.gain == pytest.approx(0.2, abs=0.005)

    try:
        whole = fit_decay(phase_step_record(0.1), start=0)
    except ValueError:
        return
    assert abs(whole.gain - 0.1) > 0.02


@pytest.mark.parametrize("errors, start", [
    ([5.0, 4.0, 3.0], 0),
    ([9.0, 5.0, 4.0, 3.0], 1),
    ([5.0, 4.0, np.nan, 3.0, 2.5], 0),
    ([2.0] * 8, 0),
    (1.0 + 1.1 ** np.arange(10), 0),
    ([], 0),
])
def test_fit_decay_rejects_bad_record(errors, start):
    with pytest.raises(ValueError):
        fit_decay(errors, start)


# PERIOD STEP

# A slow 0.05 ps wiggle on ten cycles of a 10 ps period step (tap10 early, so the error
# starts negative), the kind of drift left by converters that are still settling.
WIGGLE = 0.05 * np.array([-1.0, -0.6, -0.2, 0.2, 0.6, 1.0, 0.6, 0.2, -0.2, -0.6])


def period_step_record(gain, offset=-2.0, amplitude=-10.0, wiggle=WIGGLE):
    return offset + amplitude * (1.0 - gain) ** np.arange(wiggle.size) + wiggle


def test_fit_step_offset_given_where_free_offset_fails():
    errors = period_step_record(0.072)
    given = fit_step(errors, -2.0)
    assert given.gain == pytest.approx(0.072, rel=0.03)
    assert given.amplitude == pytest.approx(-10.0, abs=0.1)
    assert given.offset == -2.0
    assert given.residual < 0.05
    free = fit_decay(errors)
    assert abs(free.gain / 0.072 - 1) > 0.10


@pytest.mark.parametrize("gain", [0.072, 0.144])
def test_fit_step_tells_a_factor_of_two(gain):
    fit = fit_step(period_step_record(gain), -2.0)
    assert fit.gain == pytest.approx(gain, rel=0.03)
    assert fit.amplitude < 0


def test_fit_step_sign_of_amplitude():
    late = fit_step(period_step_record(0.1, offset=1.0, amplitude=8.0), 1.0)
    assert late.amplitude == pytest.approx(8.0, abs=0.1)
    assert late.gain == pytest.approx(0.1, rel=0.03)


def test_fit_step_skips_leading_cycles():
    errors = np.concatenate([[-2.0, -2.0], period_step_record(0.12)])
    assert fit_step(errors, -2.0, start=2).gain == pytest.approx(0.12, rel=0.03)


@pytest.mark.parametrize("errors, offset, start", [
    (-2.0 + WIGGLE, -2.0, 0),
    (np.full(10, -2.0), -2.0, 0),
    (period_step_record(0.072)[:3], -2.0, 0),
    (period_step_record(0.072), np.nan, 0),
    (np.where(np.arange(10) == 4, np.nan, period_step_record(0.072)), -2.0, 0),
    (-2.0 - 10.0 * 1.1 ** np.arange(10), -2.0, 0),
    (period_step_record(0.072), -2.0, -1),
    ([], -2.0, 0),
])
def test_fit_step_rejects_bad_record(errors, offset, start):
    with pytest.raises(ValueError):
        fit_step(errors, offset, start)


def test_step_corrections_signs():
    errors = [-2.0, -12.0, -10.5, -9.0, -9.5, -7.0]
    moves, right = step_corrections(errors, -2.0, 1)
    assert moves == pytest.approx([1.5, 1.5, -0.5, 2.5])
    assert list(right) == [True, True, False, True]
    # a move is judged against the error of the cycle before it, past the offset too
    moves, right = step_corrections([5.0, 3.0, 0.5, 1.5, 1.8], 1.0, 0)
    assert list(right) == [True, True, True, False]


@pytest.mark.parametrize("errors, offset, start", [
    ([-12.0], -2.0, 0),
    ([-2.0, -12.0], -2.0, 1),
    ([-12.0, np.nan, -9.0], -2.0, 0),
    ([-12.0, -10.0, -9.0], np.inf, 0),
])
def test_step_corrections_rejects_bad_record(errors, offset, start):
    with pytest.raises(ValueError):
        step_corrections(errors, offset, start)


def test_first_correction_excess_known_answer():
    # d -2 ps, a 10 ps step, K 0.12: the loop alone corrects 1.2 ps in the first cycle
    errors = [-2.0, -2.0, 8.0, 8.0 - 1.74, 8.0 - 1.74 - 1.16]
    assert first_correction_excess(errors, -2.0, 2, 0.12) == pytest.approx(0.45)
    # a correction the loop alone gives reads zero, a doubled gain half of it less
    errors[3] = 8.0 - 1.2
    assert first_correction_excess(errors, -2.0, 2, 0.12) == pytest.approx(0.0, abs=1e-12)
    assert first_correction_excess(errors, -2.0, 2, 0.24) == pytest.approx(-0.5)


def test_first_correction_excess_sign():
    # a step of the other sign, and a first move of the wrong sign, which reads below -1
    assert first_correction_excess([0.0, -10.0, -8.5], 0.0, 1, 0.1) == pytest.approx(0.5)
    assert first_correction_excess([0.0, -10.0, -11.0], 0.0, 1, 0.1) == pytest.approx(-2.0)


@pytest.mark.parametrize("errors, offset, start, gain", [
    ([-2.0, 8.0], -2.0, 1, 0.12),
    ([-2.0, 8.0, 7.0], -2.0, 1, 0.0),
    ([-2.0, 8.0, 7.0], -2.0, 1, np.nan),
    ([-2.0, -2.0, -1.0], -2.0, 1, 0.12),
    ([-2.0, np.nan, 7.0], -2.0, 1, 0.12),
])
def test_first_correction_excess_rejects_bad_record(errors, offset, start, gain):
    with pytest.raises(ValueError):
        first_correction_excess(errors, offset, start, gain)


# REFERENCE SPUR

def grid(periods=1):
    return OUTPUT * np.arange(10 * periods)


def square_wave_sidebands(rising, falling, periods=32, step=1.0):
    """Lower and upper first sidebands in dBc from an FFT of a square wave.

    One reference period of edges is repeated. Each sample holds the fraction
    of its step spent high, so edges need not fall on the sample grid.
    """
    count = int(round(periods * REFERENCE / step))
    repeat = REFERENCE * np.arange(periods)[:, None]
    change = np.zeros(count + 2)
    for edges_, sign in ((rising, 1.0), (falling, -1.0)):
        times = (edges_[None, :] + repeat).ravel() + OUTPUT / 4
        index = np.floor(times / step).astype(int)
        fraction = times / step - index
        np.add.at(change, index, sign * (1 - fraction))
        np.add.at(change, index + 1, sign * fraction)
    spectrum = np.abs(np.fft.rfft(np.cumsum(change)[:count]))
    carrier = spectrum[10 * periods]
    return (20 * np.log10(spectrum[9 * periods] / carrier),
            20 * np.log10(spectrum[11 * periods] / carrier))


def test_spur_zero_deviation():
    rising = 5000.0 + grid(3)
    assert spur_dbc(rising, rising + OUTPUT / 2, REFERENCE) < -150


def test_spur_single_edge_hand_figures():
    # One rising edge 2 ps late: pi 2/2000
    rising = grid()
    falling = rising + OUTPUT / 2
    rising[4] += 2.0
    assert spur_dbc(rising, falling, REFERENCE) == pytest.approx(-50.059, abs=0.02)

    # Its falling edge too: 2 cos(pi/20) pi 2/2000
    falling[4] += 2.0
    pulse = spur_dbc(rising, falling, REFERENCE)
    assert pulse == pytest.approx(-44.144, abs=0.02)

    rising[4] += 2.0
    falling[4] += 2.0
    assert spur_dbc(rising, falling, REFERENCE) - pulse == pytest.approx(6.02, abs=0.05)


def test_spur_only_falling_edges_move():
    # 1 ps of sinusoidal shift at the reference rate on the falling edges alone
    # gives pi a / (2 T_out); a rising-edge measurement would see nothing.
    shift = 1.0 * np.sin(2 * np.pi * np.arange(20) / 10)
    rising = 700.0 + grid(2)
    falling = rising + OUTPUT / 2
    half = 20 * np.log10(np.pi / (2 * OUTPUT))
    assert spur_dbc(rising, falling + shift, REFERENCE) == pytest.approx(half, abs=0.05)
    assert spur_dbc(rising + shift, falling, REFERENCE) == pytest.approx(half, abs=0.05)
    # both together: 2 cos(pi/20) times either alone
    both = half + 20 * np.log10(2 * np.cos(np.pi / 20))
    assert spur_dbc(rising + shift, falling + shift, REFERENCE) == pytest.approx(both, abs=0.05)


@pytest.mark.parametrize("error, lower_larger", [(0.35, True), (-0.35, False)])
def test_spur_static_loop_error_either_sideband(error, lower_larger):
    # Line 3.5 ps slow (or fast): tap intervals 200.35 ps and a wrap interval 3.15 ps
    # short. The sidebands differ by about 0.29 dB, the slow line's lower one larger.
    index = np.arange(20)
    rising = REFERENCE * (index // 10) + (OUTPUT + error) * (index % 10)
    falling = rising + OUTPUT / 2
    lower, upper = square_wave_sidebands(rising[:10], falling[:10])
    assert (lower > upper + 0.2) == lower_larger
    assert (upper > lower + 0.2) != lower_larger
    assert spur_dbc(rising, falling, REFERENCE) == pytest.approx(max(lower, upper), abs=0.02)
    assert spur_dbc(rising[:10], falling[:10], REFERENCE) == pytest.approx(max(lower, upper), abs=0.02)
    assert max(lower, upper) == pytest.approx(-34.96, abs=0.03)


@pytest.mark.parametrize("rising_shift, falling_shift", [
    ([0.8, -0.5, 0.3, 1.1, -0.9, 0.2, -0.4, 0.6, -1.0, 0.0], [0.0] * 10),
    ([0.0] * 10, [0.8, -0.5, 0.3, 1.1, -0.9, 0.2, -0.4, 0.6, -1.0, 0.0]),
    (0.35 * np.arange(10), 0.35 * np.arange(10)),
])
def test_spur_agrees_with_square_wave_fft(rising_shift, falling_shift):
    rising = grid() + np.asarray(rising_shift)
    falling = grid() + OUTPUT / 2 + np.asarray(falling_shift)
    lower, upper = square_wave_sidebands(rising, falling)
    assert spur_dbc(rising, falling, REFERENCE) == pytest.approx(max(lower, upper), abs=0.2)


@pytest.mark.parametrize("rising, falling, period", [
    (grid()[:9], grid()[:9] + 100.0, REFERENCE),
    (grid(), grid() + 100.0, 0.0),
    (grid()[::-1], grid() + 100.0, REFERENCE),
    (np.where(np.arange(10) == 3, np.nan, grid()), grid() + 100.0, REFERENCE),
    (OUTPUT * np.delete(np.arange(21), 4), OUTPUT * np.delete(np.arange(21), 4) + 100.0, REFERENCE),
    (grid(), grid()[:9] + 100.0, REFERENCE),
    (grid(), grid() - 100.0, REFERENCE),
    (grid(), grid() + 250.0, REFERENCE),
])
def test_spur_rejects_bad_edges(rising, falling, period):
    with pytest.raises(ValueError):
        spur_dbc(rising, falling, period)


# CORRECTIONS AFTER THE STEP

def settling_record(gain, left, step=12, cycles=21, offset=-2.0, amplitude=-10.0):
    """A period step at record `step` on top of a transient still `left` ps off its level at the step."""
    n = np.arange(cycles)
    settling = left * (1.0 - gain) ** (n - step)
    stepped = np.where(n >= step, amplitude * (1.0 - gain) ** np.clip(n - step, 0, None), 0.0)
    return offset + settling + stepped


def test_fit_corrections_where_the_lead_biases_a_given_offset():
    # The record still 1 ps below its level at the step and rising by about 0.15 ps a cycle,
    # near the tt transistor record; the offset read from the two cycles before it biases K.
    errors = settling_record(0.13, -1.0)
    assert drift_before(errors, 12, 2) == pytest.approx(1 / 0.87 ** 2 - 1 / 0.87, rel=1e-6)
    fit = fit_corrections(errors, 12)
    assert fit.gain == pytest.approx(0.13, rel=0.03)
    assert fit.amplitude == pytest.approx(0.13 * 11.0, rel=0.03)
    assert np.isnan(fit.offset)
    given = fit_step(errors, float(np.mean(errors[10:12])), start=12)
    assert abs(given.gain / 0.13 - 1) > 0.10


@pytest.mark.parametrize("gain", [0.072, 0.144])
def test_fit_corrections_tells_a_factor_of_two(gain):
    fit = fit_corrections(settling_record(gain, 0.0), 12)
    assert fit.gain == pytest.approx(gain, rel=0.03)
    assert fit.amplitude == pytest.approx(10.0 * gain, rel=0.03)
    assert fit.residual < 1e-6


def test_fit_corrections_sign_follows_the_step():
    late = fit_corrections(settling_record(0.1, 0.0, amplitude=8.0), 12)
    early = fit_corrections(settling_record(0.1, 0.0, amplitude=-8.0), 12)
    assert late.amplitude == pytest.approx(-0.8, rel=0.03)
    assert early.amplitude == pytest.approx(0.8, rel=0.03)


def test_drift_before_sign_and_size():
    rising = -3.0 + 0.1 * np.arange(6)
    assert drift_before(rising, 5, 4) == pytest.approx(0.1)
    assert drift_before(rising[::-1], 5, 4) == pytest.approx(-0.1)


@pytest.mark.parametrize("errors, start, cycles", [
    (np.arange(6.0), 5, 1),
    (np.arange(6.0), 2, 4),
    (np.arange(3.0), 5, 2),
    (np.where(np.arange(6) == 3, np.nan, 0.0), 5, 4),
])
def test_drift_before_rejects_bad_record(errors, start, cycles):
    with pytest.raises(ValueError):
        drift_before(errors, start, cycles)


@pytest.mark.parametrize("errors, start", [
    (np.full(21, -2.0), 12),
    (-2.0 + 0.05 * np.sin(np.arange(21.0)), 12),
    (settling_record(0.1, 0.0)[:15], 12),
    (np.where(np.arange(21) == 14, np.nan, settling_record(0.1, 0.0)), 12),
    (-2.0 - 10.0 * 1.1 ** np.arange(21), 0),
    (settling_record(0.1, 0.0), -1),
    ([], 0),
])
def test_fit_corrections_rejects_bad_record(errors, start):
    with pytest.raises(ValueError):
        fit_corrections(errors, start)


def first_correction_large(gain, extra, step=12, cycles=21, amplitude=-10.0):
    """A period step whose first correction is `extra` ps larger than the loop's, the rest one decay."""
    errors = settling_record(gain, 0.0, step=step, cycles=cycles, amplitude=amplitude)
    errors[step + 1:] -= np.sign(amplitude) * extra
    return errors


def test_best_corrections_matches_fit_where_one_decay():
    errors = settling_record(0.13, -1.0)
    fit, fault = best_corrections(errors, 12)
    strict = fit_corrections(errors, 12)
    assert fault is None
    assert (fit.gain, fit.amplitude, fit.residual) == pytest.approx((strict.gain, strict.amplitude, strict.residual))


@pytest.mark.parametrize("amplitude", [-10.0, 10.0])
def test_best_corrections_keeps_a_first_correction_too_large(amplitude):
    # corrections 2.3 (1.0 + 1.3 extra), 0.87, 0.76, ... with K 0.13: not one decay
    errors = first_correction_large(0.13, 1.3, amplitude=amplitude)
    with pytest.raises(ValueError):
        fit_corrections(errors, 12)
    fit, fault = best_corrections(errors, 12)
    assert fault is not None and "no single decay" in fault
    # the larger first correction pulls the best gain up, well off 0.13, and leaves a residual
    assert fit.gain > 0.2
    assert fit.residual > 0.05
    assert np.sign(fit.amplitude) == -np.sign(amplitude)
    smaller, _ = best_corrections(first_correction_large(0.13, 0.4, amplitude=amplitude), 12)
    assert smaller.residual < fit.residual and smaller.gain < fit.gain


def test_best_corrections_reports_no_decay():
    fit, fault = best_corrections(np.full(21, -2.0) + 0.01 * (np.arange(21) % 2), 12)
    assert fault is not None


@pytest.mark.parametrize("errors, start", [
    (settling_record(0.1, 0.0)[:15], 12),
    (np.where(np.arange(21) == 14, np.nan, settling_record(0.1, 0.0)), 12),
    (settling_record(0.1, 0.0), -1),
    ([], 0),
])
def test_best_corrections_rejects_bad_record(errors, start):
    with pytest.raises(ValueError):
        best_corrections(errors, start)


def test_common_mode_move_known_answer():
    # ten nodes spread by 20 mV, all rising 0.8 mV a cycle, one also moving on its own
    levels = 0.30 + np.linspace(0, 0.02, 10)[None, :] + 0.8e-3 * np.arange(3)[:, None]
    levels[:, 4] += np.array([0.0, 1e-3, 0.0])
    assert common_mode_move(levels) == pytest.approx(0.8e-3, rel=1e-9)
    assert common_mode_move(levels[::-1]) == pytest.approx(-0.8e-3, rel=1e-9)
    assert common_mode_move(2 * levels) == pytest.approx(1.6e-3, rel=1e-9)


def test_common_mode_move_mean_over_cycles():
    levels = np.array([[0.0, 0.0], [1.0, 3.0], [1.0, 3.0]])
    assert common_mode_move(levels) == pytest.approx(1.0)


@pytest.mark.parametrize("levels", [
    np.zeros((1, 10)),
    np.zeros(10),
    np.zeros((3, 0)),
    np.where(np.arange(20).reshape(2, 10) == 7, np.nan, 0.0),
])
def test_common_mode_move_rejects_bad_levels(levels):
    with pytest.raises(ValueError):
        common_mode_move(levels)
