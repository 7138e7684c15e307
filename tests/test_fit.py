from pathlib import Path

import numpy as np
import pytest

from ptap import fit, spice, window

CASES = Path(__file__).resolve().parent / "cases"


def full_values(codes=(0, 31, 63), temps=(-40.0, 105.0)):
    values = {"vdd_v": 0.7, "temp_corner_c": 25.0, "grid_codes": len(codes), "grid_temps": len(temps)}
    for k, vctl in enumerate(fit.GRID_VCTL):
        values["grid_vctl_%d_v" % k] = vctl
        values["pump_up_ua_v%d" % k] = 10.0 + 7.5 * k
        values["pump_dn_ua_v%d" % k] = 10.1 + 7.4 * k
    for j, code in enumerate(codes):
        values["grid_code_%d" % j] = code
    for i, temp in enumerate(temps):
        values["grid_temp_%d_c" % i] = temp
        for j, code in enumerate(codes):
            for k in range(3):
                values["stage_ps_t%d_c%d_v%d" % (i, j, k)] = 100.0 + 5.0 * code - 40.0 * k + 0.123456789 * i
    values.update({"cap_ff": 1200.0, "pd_offset_ps": -0.628, "pd_gain": 1.083, "vmid_v": 0.35, "vfast_v": 0.46, "vlo_v": 0.27,
                   "vhi_v": 0.43, "preset_ohms": 8016.1, "conv_gain": 0.4635, "conv_dc_gain": 55.1,
                   "conv_trim_ps": 61.3, "window_early_ps": -20.6, "window_late_ps": 20.6})
    return values


# PARAMETER FILE

@pytest.mark.parametrize("codes, temps", [((0, 31, 63), (-40.0, 105.0)), ((20,), (25.0,)), ((0, 63), (105.0,))])
def test_round_trip(tmp_path, codes, temps):
    values = full_values(codes, temps)
    path = tmp_path / "params.txt"
    fit.write_params(values, path)
    assert path.read_text().startswith("# ")
    back = fit.read_params(path)
    assert set(back) == set(values)
    for name, value in values.items():
        assert back[name] == pytest.approx(value, rel=1e-9, abs=1e-12), name


def test_write_takes_only_model_names(tmp_path):
    values = fit.Fit(full_values())
    values.details["fit_loop_gain"] = 0.16
    path = tmp_path / "params.txt"
    fit.write_params(values, path)
    assert "fit_loop_gain" not in path.read_text()


def test_hand_typed_case_reads():
    values = fit.read_params(CASES / "fit_params_short.txt")
    assert values["stage_ps_t0_c1_v0"] == pytest.approx(708.1)
    assert values["preset_ohms"] == pytest.approx(9200.0)
    assert values["grid_codes"] == 2 and values["grid_temps"] == 1
    assert values["fit_note_ps"] == pytest.approx(1.5)   # unknown names are kept, the model ignores them


@pytest.mark.parametrize("case, reason", [("fit_params_missing.txt", "no value for conv_trim_ps$"),
                                          ("fit_params_garbled.txt", "conv_gain 0.12 0.13")])
def test_broken_cases_fail(case, reason):
    with pytest.raises(fit.ParameterError, match=reason):
        fit.read_params(CASES / case)


@pytest.mark.parametrize("line", ["conv_gain", "conv_gain 0.4 0.5", "conv_gain abc", "3conv 0.4", "vdd_v 0.8"])
def test_garbled_or_repeated_line_fails(tmp_path, line):
    path = tmp_path / "params.txt"
    fit.write_params(full_values(), path)
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(fit.ParameterError):
        fit.read_params(path)


def test_value_not_finite_fails(tmp_path):
    path = tmp_path / "params.txt"
    fit.write_params(full_values(), path)
    path.write_text(path.read_text().replace("\nconv_gain 0.4635\n", "\nconv_gain nan\n"))
    assert "conv_gain nan" in path.read_text()
    with pytest.raises(fit.ParameterError):
        fit.read_params(path)


@pytest.mark.parametrize("name", ["conv_trim_ps", "stage_ps_t1_c2_v2", "grid_codes", "pump_dn_ua_v0", "grid_temp_1_c",
                                  "window_early_ps", "window_late_ps", "pd_gain"])
def test_missing_name_fails_on_both_sides(tmp_path, name):
    values = full_values()
    del values[name]
    with pytest.raises(fit.ParameterError):
        fit.write_params(values, tmp_path / "params.txt")
    path = tmp_path / "typed.txt"
    fit.write_params(full_values(), path)
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if line.split()[0] != name))
    with pytest.raises(fit.ParameterError):
        fit.read_params(path)


@pytest.mark.parametrize("change", [{"grid_codes": 2.5}, {"grid_codes": 4}, {"grid_temps": 0}, {"grid_codes": np.nan},
                                    {"grid_code_1": 0}, {"grid_temp_0_c": 200.0}, {"grid_vctl_2_v": 0.3}])
def test_unusable_grid_fails(tmp_path, change):
    values = full_values()
    values.update(change)
    with pytest.raises(fit.ParameterError):
        fit.write_params(values, tmp_path / "params.txt")


@pytest.mark.parametrize("early, late", [(0.0, 20.6), (-20.6, 0.0), (20.6, -20.6), (-60.5, 20.6), (-20.6, 61.0),
                                         (5.0, 30.0), (-30.0, -5.0)])
def test_window_outside_its_range_fails(tmp_path, early, late):
    values = full_values()
    values.update(window_early_ps=early, window_late_ps=late)
    with pytest.raises(fit.ParameterError, match="sampler window"):
        fit.write_params(values, tmp_path / "params.txt")


@pytest.mark.parametrize("gain", [0.49, 2.01, 0.0, -1.083])
def test_detector_gain_outside_its_range_fails(tmp_path, gain):
    values = full_values()
    values["pd_gain"] = gain
    with pytest.raises(fit.ParameterError, match="pd_gain"):
        fit.write_params(values, tmp_path / "params.txt")


def test_window_at_its_limits_reads(tmp_path):
    values = full_values()
    values.update(window_early_ps=-fit.WINDOW_LIMIT_PS, window_late_ps=fit.WINDOW_LIMIT_PS)
    path = tmp_path / "params.txt"
    fit.write_params(values, path)
    assert fit.read_params(path)["window_early_ps"] == -fit.WINDOW_LIMIT_PS


# RUN CHECKS

def test_temperature_in_log():
    text = "Circuit: x\nDoing analysis at TEMP = -40.000000 and TNOM = 27.000000\n"
    fit.check_temperature(text, -40.0, "run")
    with pytest.raises(spice.SimulationError):
        fit.check_temperature(text, 105.0, "run")
    with pytest.raises(spice.SimulationError):
        fit.check_temperature("Circuit: x\n", -40.0, "run")
    with pytest.raises(spice.SimulationError):
        fit.check_temperature(text + text.replace("-40", "25"), -40.0, "run")


def test_converter_stimulus():
    text, windows, drive, stop = fit.conv_edges(0.7)
    rises = {}
    for line in text.splitlines():
        name = line.split()[0]
        if name in ("Vtap4_p", "Vtap5_p", "Vtap6_p"):
            numbers = [float(word.rstrip("p")) for word in line.split("PWL(")[1].rstrip(")").split()]
            times, levels = numbers[0::2], numbers[1::2]
            rises[name] = [times[n] for n in range(1, len(times)) if levels[n] > 0.35 >= levels[n - 1]]
    late = np.array(rises["Vtap5_p"]) - np.array(rises["Vtap4_p"]) - fit.TARGET_STAGE / fit.PS
    assert late[:fit.CONV_STEP_CYCLES] == pytest.approx(fit.CONV_STEP / fit.PS)
    assert late[fit.CONV_STEP_CYCLES:] == pytest.approx(0.0, abs=1e-6)
    assert np.array(rises["Vtap6_p"]) - np.array(rises["Vtap5_p"]) == pytest.approx(
        [fit.TARGET_STAGE / fit.PS - (fit.CONV_STEP / fit.PS if n < fit.CONV_STEP_CYCLES else 0.0)
         for n in range(fit.CONV_CYCLES)])
    # the release step and the step across the end of the long interval are left out
    assert len(windows) == len(drive) + 1
    assert np.isnan(drive[0]) and np.isnan(drive[3])
    assert list(np.array(drive)[[1, 2, 4, 5, 6]]) == [1.0, 1.0, 0.0, 0.0, 0.0]
    assert stop > windows[-1][1]


def test_refresh_samples_one_per_window():
    time = np.linspace(0.0, 10e-9, 100001)
    closes = [2.24e-9, 4.26e-9, 6.25e-9]
    refresh = np.zeros_like(time)
    for close in closes:
        refresh[(time > close - 60e-12) & (time < close)] = 0.7
    windows = [(1.9e-9, 2.3e-9), (3.9e-9, 4.3e-9), (5.9e-9, 6.3e-9)]
    samples = fit.refresh_samples(time, refresh, 0.35, windows)
    assert samples == pytest.approx(np.array(closes) + fit.CONV_SAMPLE_AFTER, abs=0.2e-12)
    with pytest.raises(spice.SimulationError):
        fit.refresh_samples(time, refresh, 0.35, windows + [(7.9e-9, 8.3e-9)])


# REDUCTIONS

def test_pump_currents_known_and_signs():
    up, down = fit.pump_currents([1e-12, 0.0], [10e-6, 20e-6], [-9e-6, -21e-6])
    assert up == pytest.approx([10e-6, 20e-6], rel=1e-6)
    assert down == pytest.approx([9e-6, 21e-6], rel=1e-6)
    with pytest.raises(ValueError):
        fit.pump_currents([0.0], [-10e-6], [9e-6])   # source and sink swapped


def test_source_resistance_known_and_order():
    resistance = 8000.0
    above = (0.36, 0.01 / resistance)
    below = (0.34, -0.01 / resistance)
    assert fit.source_resistance(above, below) == pytest.approx(resistance)
    with pytest.raises(ValueError):
        fit.source_resistance(below, above)
    with pytest.raises(ValueError):
        fit.source_resistance((0.36, -1e-6), (0.34, 1e-6))


def test_trim_slope_of_a_quadratic():
    share = 3.0e-6
    slope, bend = -14e-12 / 1e-6, 0.8e-12 / 1e-12

    def delay(current):
        return 200e-12 + slope * (current - share) + bend * (current - share) ** 2

    found = fit.trim_slope(share, delay(share), delay(0.0), delay(2 * share))
    assert found == pytest.approx(slope, rel=1e-9)
    with pytest.raises(ValueError):
        fit.trim_slope(share, delay(share), delay(2 * share), delay(0.0))   # none and twice swapped


@pytest.mark.parametrize("retention, drive_gain", [(0.99, -9e-3), (0.9, 4e-3), (0.98, -2e-3)])
def test_leak_fit_known(retention, drive_gain):
    drive = [np.nan, 1.0, 1.0, np.nan, 0.0, 0.0, 0.0]
    levels = [-1e-3]
    for step in drive:
        # the unused steps move the level in a way the fit must not see
        move = 0.5 * drive_gain if np.isnan(step) else drive_gain * step
        levels.append(retention * levels[-1] + move)
    found_retention, found_gain = fit.leak_fit(levels, drive)
    assert found_retention == pytest.approx(retention, abs=1e-9)
    assert found_gain == pytest.approx(drive_gain, rel=1e-6)


def test_leak_fit_needs_both_kinds_of_step():
    with pytest.raises(ValueError):
        fit.leak_fit([0.0, 1.0, 2.0, 3.0], [1.0, 1.0, 1.0])
    with pytest.raises(ValueError):
        fit.leak_fit([0.0, 1.0, 2.0], [1.0, 0.0, 0.0])


def converter_record(gain, dc_gain, slope, step, strong):
    """Sampled steering gates and trims of the long (column 0) and short (column 1) converters.

    The long one answers strong times the mean move and the short one 2 - strong times it,
    as the shared tail makes the two unequal.
    """
    transconductance = -0.07e-6 / 1e-3
    retention = 1 - gain / dc_gain
    per_cycle = -gain * 2 * step / (slope * transconductance)
    drive = [np.nan, 1.0, 1.0, np.nan, 0.0, 0.0, 0.0]
    difference = [-1e-3]
    for step_drive in drive:
        move = 0.5 * per_cycle if np.isnan(step_drive) else per_cycle * step_drive
        difference.append(retention * difference[-1] + move)
    difference = np.array(difference)
    steer = np.column_stack([0.33 + strong / 2 * difference, 0.33 - (2 - strong) / 2 * difference])
    current = np.column_stack([3e-6 + strong / 2 * transconductance * difference,
                               3e-6 - (2 - strong) / 2 * transconductance * difference])
    return steer, current, drive


@pytest.mark.parametrize("strong", [1.3, 0.7])
@pytest.mark.parametrize("gain, dc_gain", [(0.46, 55.0), (0.12, 11.0)])
def test_converter_figures_known(gain, dc_gain, strong):
    slope, step = -14e-12 / 1e-6, 10e-12
    steer, current, drive = converter_record(gain, dc_gain, slope, step, strong)
    figures = fit.converter_figures(steer, current, drive, step, slope)
    assert figures["gain"] == pytest.approx(gain, rel=1e-6)
    assert figures["dc_gain"] == pytest.approx(dc_gain, rel=1e-5)


def test_converter_figures_wrong_way_fails():
    slope, step = -14e-12 / 1e-6, 10e-12
    steer, current, drive = converter_record(0.46, 55.0, slope, step, 1.0)
    with pytest.raises(ValueError):
        fit.converter_figures(steer[:, ::-1], current[:, ::-1], drive, step, slope)


# TABLE

def test_code_for_delay():
    assert fit.code_for_delay([0, 31, 63], [140e-12, 290e-12, 430e-12], 200e-12) == 12
    assert fit.code_for_delay([0, 31, 63], [140e-12, 290e-12, 430e-12], 100e-12) == 0
    assert fit.code_for_delay([0, 31, 63], [140e-12, 290e-12, 430e-12], 500e-12) == 63
    with pytest.raises(ValueError):
        fit.code_for_delay([0, 31, 63], [430e-12, 290e-12, 140e-12], 200e-12)


def test_interpolate_temperature():
    tables = [np.full((3, 3), 300e-12), np.full((3, 3), 200e-12)]
    assert fit.interpolate_temperature(tables, (-40.0, 105.0), 32.5)[0, 0] == pytest.approx(250e-12)
    assert fit.interpolate_temperature(tables, (-40.0, 105.0), -60.0)[0, 0] == pytest.approx(300e-12)
    assert fit.interpolate_temperature(tables, (-40.0, 105.0), 125.0)[0, 0] == pytest.approx(200e-12)


def test_lock_point_of_a_known_table():
    # delay = (1 + code / 31) (fixed + charge / (v - knee)), the model's starved stage
    fixed, charge, knee = 50e-12, 20e-12, 0.15
    codes = (0, 31, 63)
    table = np.array([[(1 + code / 31) * (fixed + charge / (v - knee)) for v in fit.GRID_VCTL] for code in codes])
    code, vctl, gain = fit.lock_point(table, codes, 0.35)
    # code 10 is the nearest to 200 ps at vmid; its vctl then gives exactly 200 ps
    assert code == 10
    scale = 1 + code / 31
    assert scale * (fixed + charge / (vctl - knee)) == pytest.approx(200e-12, rel=1e-9)
    assert gain == pytest.approx(-fit.STAGES * scale * charge / (vctl - knee) ** 2, rel=1e-6)
    assert gain < 0


def test_loop_gain():
    assert fit.loop_gain(18e-6, -8.22e-9, 1.2e-12) == pytest.approx(0.1233, rel=1e-3)


# DETECTOR RECORD

def detector_record(lags, charges, drop=None):
    """tap0, tap10 and the current into vctl of the detector run, with a triangular current pulse
    of the given charge after each tap0 edge; drop leaves out tap10's edge in one cycle."""
    step = 0.5e-12
    rises = [fit.PD_FIRST + n * fit.PERIOD for n in range(len(lags))]
    time = np.arange(0.0, rises[-1] + fit.PERIOD / 2, step)
    vdd = 0.7

    def clock(edges):
        wave = np.zeros_like(time)
        for rise in edges:
            wave += np.clip((time - rise) / 20e-12, 0.0, 1.0) - np.clip((time - rise - fit.PERIOD / 2) / 20e-12, 0.0, 1.0)
        return vdd * wave

    feedback = [rise + lag for n, (rise, lag) in enumerate(zip(rises, lags)) if n != drop]
    current = np.zeros_like(time)
    for rise, charge in zip(rises, charges):
        start = rise + 50e-12
        current += charge / 20e-12 * np.clip(1 - np.abs(time - start - 20e-12) / 20e-12, 0.0, None)
    return time, np.column_stack([clock(rises), clock(feedback), current]), rises, vdd


@pytest.mark.parametrize("balance_lag", [1.0e-12, -2.5e-12])
def test_detector_charges_known(balance_lag):
    balance = fit.bench_module("balance", "balance")
    lags = np.array(fit.PD_SKEWS) + 3e-12
    slope = 0.019e-15 / 1e-12
    charges = slope * (lags - balance_lag)
    time, columns, rises, vdd = detector_record(lags, charges)
    skews, found, repeat = fit.detector_charges(time, columns, rises, vdd, balance)
    assert skews == pytest.approx(lags[list(fit.PD_MEASURED)], abs=1e-15)
    assert found == pytest.approx(charges[list(fit.PD_MEASURED)], rel=1e-6, abs=1e-22)
    assert repeat == pytest.approx(0.0, abs=1e-21)
    zero, gain = balance.balance_zero(skews, found)
    assert zero == pytest.approx(balance_lag, abs=1e-15)
    assert gain == pytest.approx(slope, rel=1e-6)


def test_detector_charges_missing_edge_fails():
    balance = fit.bench_module("balance", "balance")
    lags = np.array(fit.PD_SKEWS) + 3e-12
    time, columns, rises, vdd = detector_record(lags, 0.019e-3 * lags, drop=fit.PD_MEASURED[1])
    with pytest.raises(spice.SimulationError):
        fit.detector_charges(time, columns, rises, vdd, balance)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_slots_cover_the_earlier_tables(corner):
    line = fit.bench_module("line", "line")
    values = fit.read_params(CASES / ("model_params_%s.txt" % corner))
    for i, temp in enumerate(fit.GRID_TEMPS):
        for j, code in enumerate(fit.GRID_CODES):
            for k, vctl in enumerate(fit.GRID_VCTL):
                delay = values["stage_ps_t%d_c%d_v%d" % (i, j, k)] * fit.PS
                slot = line.tight(code, vctl, fit.slot_estimate(code, vctl, temp, corner))
                assert delay + line.GUARD < slot.high


def test_slot_estimate_order():
    cold = fit.slot_estimate(31, 0.35, -40.0, "ss")
    assert fit.slot_estimate(31, 0.35, -40.0, "nokit") == cold
    assert fit.slot_estimate(31, 0.35, 105.0, "ss") < cold
    assert fit.slot_estimate(31, 0.35, -40.0, "ff") < fit.slot_estimate(31, 0.35, -40.0, "tt") < cold
    assert fit.slot_estimate(63, 0.27, -40.0, "ss") > fit.slot_estimate(0, 0.43, -40.0, "ss")


# SAMPLER WINDOW EDGES

def test_window_segments_from_the_second_zero_lag_cycle():
    balance = fit.bench_module("balance", "balance")
    lags = np.array(fit.PD_SKEWS) + 3e-12
    lags[fit.PD_MEASURED[0]] = 4.5e-12
    time, columns, rises, vdd = detector_record(lags, 0.019e-3 * lags)
    edges = fit.window_segments(time, columns, rises, vdd, balance)
    assert edges["lag"] == pytest.approx(4.5e-12, abs=1e-15)
    for name, (before, after) in (("tap0", window.TAP0_SPAN), ("tap10", window.TAP10_SPAN)):
        times, values = edges[name]
        assert times[0] == pytest.approx(-before) and times[-1] == pytest.approx(after)
        assert np.interp(0.0, times, values) == pytest.approx(vdd / 2, abs=1e-3)


def test_window_segments_without_tap10_fail():
    balance = fit.bench_module("balance", "balance")
    lags = np.array(fit.PD_SKEWS) + 3e-12
    time, columns, rises, vdd = detector_record(lags, 0.019e-3 * lags, drop=fit.PD_MEASURED[0])
    with pytest.raises(spice.SimulationError):
        fit.window_segments(time, columns, rises, vdd, balance)
