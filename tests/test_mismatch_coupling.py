import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from ptap.mismatch import (coupled_gain, coupling, largest_magnitude_of, mismatch_copy, move_gate,
                           parse_subcircuits, rows_for, tap_table)
from ptap.spice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
PERIOD = 2000.0  # ps


def load_bench():
    spec = importlib.util.spec_from_file_location("mismatch_bench", ROOT / "benches" / "mismatch" / "mismatch.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


# MOVED GATE

def test_move_gate_puts_a_series_source_on_the_gate():
    text = (CASES / "mismatch_netlist.sp").read_text()
    moved = move_gate(text, "demo_top", "Nup", "Vmove", "{steer_move}")
    assert "Nup mid a_vmove vdd vdd pmos_lvt nfin=4 $ pull-up" in moved
    assert "\nVmove a_vmove a {steer_move}\n" in moved
    assert moved.index("Nup mid a_vmove") < moved.index("Vmove a_vmove") < moved.index("Ndown mid a vss")
    assert "Nsw out in vss vss" in moved
    assert moved.count("_vmove") == 2


def test_move_gate_reaches_one_copy_only():
    blocks = parse_subcircuits((CASES / "mismatch_netlist.sp").read_text())
    text = "\n".join(mismatch_copy(blocks, "demo_top", "s1", lambda path, fins: 0.0)[1])
    moved = move_gate(text, "demo_leaf_s1_xright", "nsw", "Vmove", "0.01")
    right = moved[moved.index(".subckt demo_leaf_s1_xright"):]
    left = moved[moved.index(".subckt demo_leaf_s1_xleft"):moved.index(".subckt demo_leaf_s1_xright")]
    assert "Nsw out in_vmove vss vss nmos_lvt nfin={nsw} delvtrand=0" in right
    assert "Vmove in_vmove in 0.01" in right
    assert "Nsw out in vss vss" in left and "Vmove" not in left


@pytest.mark.parametrize("subcircuit, device", [("demo_middle", "Nup"), ("demo_top", "Nmissing"),
                                                ("demo_top", "Xkit"), ("demo_top", "Cw_mid")])
def test_move_gate_fails_without_its_device(subcircuit, device):
    text = (CASES / "mismatch_netlist.sp").read_text()
    with pytest.raises(ValueError):
        move_gate(text, subcircuit, device, "Vmove", "{steer_move}")


def test_move_gate_fails_on_a_repeated_subcircuit_or_a_used_node():
    text = (CASES / "mismatch_netlist.sp").read_text()
    with pytest.raises(ValueError):
        move_gate(text + text, "demo_top", "Nup", "Vmove", "0")
    with pytest.raises(ValueError):
        move_gate(move_gate(text, "demo_top", "Nup", "Vmove", "0"), "demo_top", "Ndown", "Vmove", "0")
    with pytest.raises(ValueError):
        move_gate(text.replace(".ends demo_leaf", ""), "demo_leaf", "Nsw", "Vmove", "0")


def test_bench_moves_converter_one_steering_gate_in_the_project_netlists():
    blocks = {}
    for name in ("ptap_line", "ptap_stage", "ptap_conv", "ptap_convbias", "ptap_edge"):
        blocks.update(parse_subcircuits((ROOT / "spice" / (name + ".sp")).read_text()))
    text = "\n".join(mismatch_copy(blocks, "ptap_line", "drawn", lambda path, fins: 0.0)[1])
    moved = move_gate(text, "ptap_conv_drawn_xconv1", "Nsteer", "Vmove", "{steer_move}")
    one = moved[moved.index(".subckt ptap_conv_drawn_xconv1 "):]
    one = one[:one.index(".ends")]
    assert "Vmove steer_vmove steer {steer_move}" in one
    assert moved.count("steer_vmove") == 2


# COUPLING

def tap_rows(stage_delays, rows=4, start=100.0):
    """Tap table of a line with fixed stage delays, launched once a period."""
    taps = [start + PERIOD * np.arange(rows)]
    for delay in stage_delays:
        taps.append(taps[-1] + delay)
    return tap_table(taps)


def moved_pair(c, stage_change=-20.0):
    """Runs with stage 1 faster and slower by stage_change/2, the others sharing the rest of c."""
    rest = (c - 1) * stage_change / 9
    more = [200.0 + stage_change / 2] + [200.0 + rest / 2] * 9
    less = [200.0 - stage_change / 2] + [200.0 - rest / 2] * 9
    return tap_rows(more), tap_rows(less)


@pytest.mark.parametrize("c", [0.05, -0.1, 0.0, 0.15])
def test_coupling_known_answer(c):
    more, less = moved_pair(c)
    assert coupling(more, less, [1, 2]) == pytest.approx(c, abs=1e-9)


def test_coupling_either_order_and_step_size():
    more, less = moved_pair(0.068)
    assert coupling(less, more, [1, 2]) == pytest.approx(0.068, abs=1e-9)
    small = moved_pair(0.068, stage_change=-5.0)
    assert coupling(*small, [1]) == pytest.approx(0.068, abs=1e-9)


def test_coupling_reads_the_line_not_one_stage():
    # stage 10 alone answers, so a reading that stopped at tap9 would give 1
    more = tap_rows([190.0] + [200.0] * 8 + [209.5])
    less = tap_rows([210.0] + [200.0] * 8 + [190.5])
    assert coupling(more, less, [0, 1]) == pytest.approx(0.05)


def test_coupling_of_drifting_runs_takes_the_drift_out():
    more, less = moved_pair(0.05)
    drift = np.linspace(0.0, 3.0, 11)
    for row in range(len(more)):
        more[row] += row * drift
        less[row] += row * drift
    assert coupling(more, less, [1, 2, 3]) == pytest.approx(0.05, abs=1e-9)


@pytest.mark.parametrize("rows", [[], [4], [-1]])
def test_coupling_fails_outside_the_records(rows):
    with pytest.raises(ValueError):
        coupling(*moved_pair(0.05), rows)


def test_coupling_fails_on_runs_that_do_not_pair_or_answer():
    more, less = moved_pair(0.05)
    with pytest.raises(ValueError):
        coupling(more[1:], less[:-1], [0, 1])
    with pytest.raises(ValueError):
        coupling(less, less, [1, 2])
    with pytest.raises(ValueError):
        coupling(more[:, :10], less[:, :10], [1])
    broken = more.copy()
    broken[1, -1] = np.nan
    with pytest.raises(ValueError):
        coupling(broken, less, [1])


def test_coupled_gain():
    assert coupled_gain(0.257, 0.0) == pytest.approx(0.257)
    assert coupled_gain(0.25, 0.15) == pytest.approx(0.25 / 0.865)
    assert coupled_gain(0.257, 0.068) == pytest.approx(0.257 / (1 - 0.0612))
    assert coupled_gain(0.257, -0.1) < 0.257


@pytest.mark.parametrize("gain, c", [(0.0, 0.05), (-0.2, 0.05), (float("nan"), 0.05), (0.25, float("nan")),
                                     (0.25, 1 / 0.9), (0.25, 2.0)])
def test_coupled_gain_rejects_bad_input(gain, c):
    with pytest.raises(ValueError):
        coupled_gain(gain, c)


@pytest.mark.parametrize("values", [{"alder": 0.03, "birch": -0.07, "cedar": 0.05},
                                    {"cedar": 0.05, "birch": -0.07, "alder": 0.03}])
def test_largest_coupling_by_magnitude_in_either_order(values):
    assert largest_magnitude_of(values) == ("birch", -0.07)


def test_largest_coupling_needs_finite_values():
    with pytest.raises(ValueError):
        largest_magnitude_of({})
    with pytest.raises(ValueError):
        largest_magnitude_of({"alder": 0.03, "birch": float("nan")})


# SETTLE SCHEDULE

def test_rows_for_time_constants():
    assert rows_for(7.77, 8) == 63
    assert rows_for(3.0, 8) == 24
    assert rows_for(2.7, 8) == 22
    assert rows_for(7.78, 8.4) == 66
    assert rows_for(1.0, 1.75, 4) == 4
    assert rows_for(7.78, 1.75, 4) == 14


@pytest.mark.parametrize("tau, count", [(0.0, 8), (-3.0, 8), (float("nan"), 8), (float("inf"), 8), (3.0, 0)])
def test_rows_for_rejects_bad_time_constants(tau, count):
    with pytest.raises(ValueError):
        rows_for(tau, count)


@pytest.mark.parametrize("tau", ["7.78", "3", "1.5"])
def test_schedule_settles_eight_stated_time_constants(monkeypatch, tau):
    monkeypatch.setenv("PTAP_MISMATCH_TIME_CONSTANT", tau)
    bench = load_bench()
    plan = bench.schedule("correction")
    release_row = bench.HELD_ROWS + 1
    assert (plan["correct_row"] + 1 - release_row) / float(tau) >= 8
    assert plan["recorrect_row"] - plan["correct_row"] - 2 >= bench.RESETTLE_LEAST
    assert plan["first_measured"] == plan["recorrect_row"] + 2


def test_schedule_follows_a_faster_converter(monkeypatch):
    bench = load_bench()
    monkeypatch.setenv("PTAP_MISMATCH_TIME_CONSTANT", "7.78")
    slow = bench.schedule("correction")
    monkeypatch.setenv("PTAP_MISMATCH_TIME_CONSTANT", "3.0")
    fast = bench.schedule("correction")
    assert fast["correct_row"] < slow["correct_row"] and fast["stop"] < slow["stop"]
    monkeypatch.delenv("PTAP_MISMATCH_TIME_CONSTANT")
    assert bench.schedule("correction")["correct_row"] == bench.HELD_ROWS + math.ceil(8.4 * bench.TIME_CONSTANT)


@pytest.mark.parametrize("text", ["fast", "0", "-3", "nan", "1e9"])
def test_schedule_refuses_a_garbled_time_constant(monkeypatch, text):
    monkeypatch.setenv("PTAP_MISMATCH_TIME_CONSTANT", text)
    with pytest.raises(SimulationError):
        load_bench().schedule("correction")


def test_a_seed_settles_on_its_own_time_constant(monkeypatch):
    monkeypatch.delenv("PTAP_MISMATCH_TIME_CONSTANT", raising=False)
    bench = load_bench()
    own = bench.schedule("correction", "hazel")
    common = bench.schedule("correction", "alder")
    assert own["correct_row"] == bench.HELD_ROWS + 34
    assert (own["correct_row"] + 1 - (bench.HELD_ROWS + 1)) / bench.SEED_TIME_CONSTANTS["hazel"] >= 8
    assert common["correct_row"] == bench.HELD_ROWS + 66
    assert own["recorrect_row"] - own["correct_row"] == common["recorrect_row"] - common["correct_row"]
    assert own["stop"] < common["stop"]


def test_a_stated_time_constant_holds_for_every_seed(monkeypatch):
    monkeypatch.setenv("PTAP_MISMATCH_TIME_CONSTANT", "7.78")
    bench = load_bench()
    assert bench.schedule("correction", "hazel") == bench.schedule("correction", "alder")
