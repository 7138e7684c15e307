import math

import pytest

from ptap import loopgain as lg

GRID = (0.27, 0.35, 0.43)


KNEE = 0.15


def starved_params(cold_charge=20.0, hot_charge=11.0, up=20.0, down=25.0, pd_gain=1.0):
    """One stage's delay fixed_code + charge_T / (v - KNEE) in ps, with fixed 100 ps at code 0
    and 310 ps at code 63, so that it is exactly linear in code."""
    values = {"vdd_v": 0.7, "grid_codes": 2, "grid_code_0": 0, "grid_code_1": 63, "grid_temps": 2,
              "grid_temp_0_c": -40, "grid_temp_1_c": 105, "cap_ff": 1000.0, "vlo_v": 0.27, "vhi_v": 0.43,
              "pd_gain": pd_gain}
    for k, v in enumerate(GRID):
        values["grid_vctl_%d_v" % k] = v
        values["pump_up_ua_v%d" % k] = up
        values["pump_dn_ua_v%d" % k] = down
        for i, charge in enumerate((cold_charge, hot_charge)):
            for j, fixed in enumerate((100.0, 310.0)):
                values["stage_ps_t%d_c%d_v%d" % (i, j, k)] = fixed + charge / (v - KNEE)
    return values


def write(tmp_path, values, extra=""):
    path = tmp_path / "params.txt"
    path.write_text("# test set\n" + "".join("%s %r\n" % item for item in values.items()) + extra)
    return path


# SAMPLED LOOP

@pytest.mark.parametrize("gain, expected", [(0.276, 25.9), (0.268, 25.0)])
def test_bandwidth_known_points(gain, expected):
    assert lg.bandwidth(gain, 500e6) / 1e6 == pytest.approx(expected, abs=0.05)


def test_bandwidth_scales_with_reference_and_exceeds_continuous_estimate():
    assert lg.bandwidth(0.268, 400e6) == pytest.approx(0.8 * lg.bandwidth(0.268, 500e6), rel=1e-12)
    assert lg.bandwidth(0.268, 500e6) > 1.1 * 0.268 * 500e6 / (2 * math.pi)


@pytest.mark.parametrize("gain", [0.0, -0.1, 1.0, 1.5, float("nan")])
def test_bandwidth_rejects_gain(gain):
    with pytest.raises(ValueError):
        lg.bandwidth(gain, 500e6)


# TABLES

def test_tables_follow_the_model_equations(tmp_path):
    tables = lg.Tables(lg.read_params(write(tmp_path, starved_params())))
    delay, slope = tables.stage(0, 0.39, -40)
    assert delay == pytest.approx(100.0 + 20.0 / 0.24, rel=1e-9)
    assert slope == pytest.approx(-20.0 / 0.24 ** 2, rel=1e-9)
    # the same equation past the grid, and held at its largest value below the knee
    assert tables.stage(0, 0.45, -40)[0] == pytest.approx(100.0 + 20.0 / 0.30, rel=1e-9)
    assert tables.stage(0, 0.14, -40) == (lg.MAX_DELAY_PS, 0.0)
    # linear in code and in temperature
    assert tables.stage(31.5, 0.35, -40)[0] == pytest.approx(100.0 + 105.0 + 100.0, rel=1e-9)
    assert tables.stage(0, 0.39, 32.5)[1] == pytest.approx(-15.5 / 0.24 ** 2, rel=1e-9)


@pytest.mark.parametrize("points", [(200.0, 150.0, 100.0), (100.0, 150.0, 200.0), (200.0, 170.0, 100.0),
                                    (200.0, 200.0, 100.0)])
def test_starved_curve_refuses_other_shapes(points):
    # straight, rising, curved the wrong way, flat
    with pytest.raises(ValueError):
        lg.starved_curve(GRID, points)


def test_starved_curve_recovers_its_constants():
    points = [40.0 + 12.0 / (v - 0.2) for v in GRID]
    knee, fixed, charge = lg.starved_curve(GRID, points)
    assert (knee, fixed, charge) == pytest.approx((0.2, 40.0, 12.0), rel=1e-9)


# WORST K
# At 400 MHz, code 0 and the larger charge, the line gain is 10 x 150^2 / 20 = 11250 ps/V
# at vctl 0.15 + 20 / 150 V; every other lock point inside the window has less.

WORST_LINE_GAIN = 11250.0


@pytest.mark.parametrize("cold, hot, worst_temp", [(20.0, 11.0, -40.0), (11.0, 20.0, 105.0)])
@pytest.mark.parametrize("up, down", [(20.0, 25.0), (25.0, 20.0)])
def test_worst_point_either_order(tmp_path, cold, hot, worst_temp, up, down):
    tables = lg.Tables(lg.read_params(write(tmp_path, starved_params(cold, hot, up, down))))
    point = lg.worst(lg.lock_points(tables, cscale=1.0))
    expected = 25.0 * WORST_LINE_GAIN / (1000.0 * 0.85) * 1e-3
    assert point.temp_c == worst_temp
    assert point.reference_hz == 400e6
    assert point.code == 0
    assert point.vctl == pytest.approx(0.15 + 20.0 / 150.0, abs=1e-9)
    assert point.pump_ua == pytest.approx(25.0)
    assert point.gain == pytest.approx(expected, rel=1e-6)
    assert point.bandwidth_hz == pytest.approx(lg.bandwidth(expected, 400e6), rel=1e-6)


def test_capacitor_taken_to_the_worst_cscale(tmp_path):
    tables = lg.Tables(lg.read_params(write(tmp_path, starved_params())))
    point = lg.worst(lg.lock_points(tables, cscale=1.15))
    assert point.gain == pytest.approx(25.0 * WORST_LINE_GAIN / (1000.0 * 0.85 / 1.15) * 1e-3, rel=1e-6)


@pytest.mark.parametrize("pd_gain", [0.8, 1.25])
def test_detector_gain_scales_k_not_the_pump(tmp_path, pd_gain):
    base = lg.worst(lg.lock_points(lg.Tables(lg.read_params(write(tmp_path, starved_params()))), cscale=1.0))
    tables = lg.Tables(lg.read_params(write(tmp_path, starved_params(pd_gain=pd_gain))))
    point = lg.worst(lg.lock_points(tables, cscale=1.0))
    assert point.pump_ua == pytest.approx(base.pump_ua)
    assert point.gain == pytest.approx(pd_gain * base.gain, rel=1e-9)


def test_lock_points_only_inside_the_window(tmp_path):
    tables = lg.Tables(lg.read_params(write(tmp_path, starved_params())))
    points = lg.lock_points(tables, cscale=1.0)
    # at -40 C and 500 MHz code c locks at 0.15 + 20 / (100 - 10 c / 3) V, inside 0.27 to 0.43 V up to code 8
    codes = sorted(p.code for p in points if p.reference_hz == 500e6 and p.temp_c == -40.0)
    assert codes == list(range(0, 9))
    for point in points:
        assert 0.27 <= point.vctl <= 0.43
        assert tables.stage(point.code, point.vctl, point.temp_c)[0] == pytest.approx(
            1e12 / point.reference_hz / 10, abs=1e-6)


def test_no_lock_point_fails(tmp_path):
    values = starved_params()
    for key in list(values):
        if key.startswith("stage_ps_"):
            values[key] += 500.0
    tables = lg.Tables(lg.read_params(write(tmp_path, values)))
    with pytest.raises(ValueError):
        lg.worst(lg.lock_points(tables, cscale=1.0))


# INPUT

@pytest.mark.parametrize("extra", ["cap_ff 1.0 pF\n", "vdd_v\n", "conv_gain abc\n", "conv_gain nan\n",
                                   "vdd_v 0.7\n"])
def test_garbled_file_fails(tmp_path, extra):
    with pytest.raises(ValueError):
        lg.read_params(write(tmp_path, starved_params(), extra))


def test_comments_and_blank_lines(tmp_path):
    path = write(tmp_path, starved_params(), "\n   # note\nconv_gain 0.2  # share a cycle\n")
    assert lg.read_params(path)["conv_gain"] == 0.2


@pytest.mark.parametrize("missing", ["cap_ff", "stage_ps_t1_c1_v2", "pump_dn_ua_v0", "grid_codes", "pd_gain"])
def test_missing_name_fails(tmp_path, missing):
    values = starved_params()
    del values[missing]
    with pytest.raises(ValueError):
        lg.Tables(lg.read_params(write(tmp_path, values)))


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        lg.read_params(tmp_path / "absent.txt")
