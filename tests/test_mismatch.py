import math
import re
from pathlib import Path

import numpy as np
import pytest

from ptap.mismatch import (aimed_step, clock_edges, gaussian_offsets, intervals, largest, largest_magnitude,
                           largest_step, line_delay_errors, line_gain, mismatch_copy, named, parse_subcircuits,
                           rail_distance, ratios, residual_rms, smallest, step_gain, tap_table, time_constant,
                           vctl_for, window_jitter)

CASES = Path(__file__).parent / "cases"
PERIOD = 2000.0  # ps


# NETLIST COPIES

def test_copy_draws_every_device_with_its_fins():
    blocks = parse_subcircuits((CASES / "mismatch_netlist.sp").read_text())
    calls = []

    def offset(path, fins):
        calls.append((path, fins))
        return 0.001 * fins

    name, texts = mismatch_copy(blocks, "demo_top", "s1", offset)
    assert name == "demo_top_s1"
    assert sorted(calls) == sorted([("nup", 4), ("ndown", 1), ("xleft.nsw", 2), ("xleft.nfixed", 16),
                                    ("xright.nsw", 9), ("xright.nfixed", 16)])
    text = "\n".join(texts)
    assert text.count("delvtrand=") == 6
    assert "Nup mid a vdd vdd pmos_lvt nfin=4 delvtrand=0.004" in text
    assert re.search(r"^Xleft mid y vdd vss demo_leaf_s1_xleft nsw=2$", text, re.M)
    assert re.search(r"^Xright mid y vdd vss demo_leaf_s1_xright$", text, re.M)
    assert "Xkit vss vdd y out KIT_CELL" in text
    assert text.index(".subckt demo_leaf_s1_xleft") < text.index(".subckt demo_top_s1")
    assert len(set(re.findall(r"^\.subckt (\S+)", text, re.M))) == 3


@pytest.mark.parametrize("netlist", [
    ".subckt bad a vss\nNa a a vss vss nmos_lvt\n.ends bad\n",
    ".subckt bad a vss\nNa a a vss vss nmos_lvt nfin={missing}\n.ends bad\n",
    ".subckt bad a vss\nNa a a vss vss nmos_lvt nfin=0\n.ends bad\n",
])
def test_copy_rejects_device_without_fin_count(netlist):
    blocks = parse_subcircuits(netlist)
    with pytest.raises(ValueError):
        mismatch_copy(blocks, "bad", "s1", lambda path, fins: 0.0)


@pytest.mark.parametrize("netlist", [".subckt open a vss\nNa a a vss vss nmos_lvt nfin=1\n",
                                     ".ends stray\n",
                                     ".subckt a x\n.subckt b y\n.ends b\n.ends a\n"])
def test_parse_rejects_broken_structure(netlist):
    with pytest.raises(ValueError):
        parse_subcircuits(netlist)


def test_copy_of_unknown_subcircuit_fails():
    with pytest.raises(KeyError):
        mismatch_copy({}, "nothing", "s1", lambda path, fins: 0.0)


def test_offsets_fixed_by_seed_and_path_with_sigma_over_root_fins():
    draw = gaussian_offsets("alder", 0.012)
    assert draw("xline.xstage1.nmir", 2) == gaussian_offsets("alder", 0.012)("xline.xstage1.nmir", 2)
    assert draw("xline.xstage1.nmir", 2) != gaussian_offsets("birch", 0.012)("xline.xstage1.nmir", 2)
    values = np.array([draw("device%d" % n, 4) for n in range(4000)])
    assert values.std() == pytest.approx(0.006, rel=0.05)
    assert abs(values.mean()) < 0.0005
    with pytest.raises(ValueError):
        gaussian_offsets("alder", float("nan"))


# TAP EDGES

def line_edges(stage_delays, rows, period=PERIOD, start=100.0):
    """Tap edge lists of an open line with fixed stage delays."""
    taps = [start + period * np.arange(rows)]
    for delay in stage_delays:
        taps.append(taps[-1] + delay)
    return taps


def test_intervals_with_a_slow_line():
    delays = [200.0] * 10
    delays[3] = 206.0      # line 6 ps slow
    table = tap_table(line_edges(delays, 4))
    assert line_delay_errors(table, PERIOD) == pytest.approx([6.0] * 4)
    spans = intervals(table)
    assert spans.shape == (3, 10)
    # the first interval loses the whole line error, stage 4 carries its own
    assert spans[0] == pytest.approx([194.0, 200, 200, 206, 200, 200, 200, 200, 200, 200])
    assert residual_rms(spans) == pytest.approx(math.sqrt((36 + 36) / 10))


def test_intervals_with_a_fast_line_change_sign():
    delays = [200.0] * 10
    delays[0] = 197.0
    spans = intervals(tap_table(line_edges(delays, 3)))
    assert spans[:, 0] == pytest.approx([200.0, 200.0])
    assert line_delay_errors(tap_table(line_edges(delays, 3)), PERIOD) == pytest.approx([-3.0] * 3)


def test_residual_scales_with_deviation():
    row = 200.0 + np.array([1, -1] * 5, dtype=float)
    assert residual_rms([row]) == pytest.approx(1.0)
    assert residual_rms([200.0 + 2 * (row - 200.0)]) == pytest.approx(2.0)
    assert residual_rms([row + 50.0]) == pytest.approx(1.0)


@pytest.mark.parametrize("taps", [
    line_edges([200.0] * 9, 3),
    line_edges([200.0] * 10, 1),
    [np.array([0.0, np.nan])] + line_edges([200.0] * 10, 2)[1:],
    [np.array([2000.0, 0.0])] + line_edges([200.0] * 10, 2)[1:],
])
def test_tap_table_rejects_bad_edges(taps):
    with pytest.raises(ValueError):
        tap_table(taps)


@pytest.mark.parametrize("rows", [[], [[200.0]], [[200.0, np.nan]]])
def test_residual_rejects_bad_rows(rows):
    with pytest.raises(ValueError):
        residual_rms(rows)


def test_time_constant_of_exponential_decay():
    steps = np.arange(25)
    rows = 200.0 + np.outer(np.exp(-steps / 2.7), np.linspace(-5.0, 5.0, 10))
    assert time_constant(rows, 0, 24) == pytest.approx(2.7, rel=0.02)
    slower = 200.0 + np.outer(np.exp(-steps / 5.4), np.linspace(-5.0, 5.0, 10))
    assert time_constant(slower, 0, 24) == pytest.approx(5.4, rel=0.02)


@pytest.mark.parametrize("rows, first, last", [
    (200.0 + np.outer(np.exp(np.arange(10) / 3.0), np.linspace(-1, 1, 10)), 0, 9),
    (200.0 + np.outer(np.exp(-np.arange(10) / 3.0), np.linspace(-1, 1, 10)), 0, 2),
    (np.full((10, 10), 200.0), 0, 9),
    (np.full((10, 10), 200.0), 5, 2),
])
def test_time_constant_rejects_growth_and_flat_records(rows, first, last):
    with pytest.raises(ValueError):
        time_constant(rows, first, last)


# VCTL STEPS

def walking_errors(rows, walk, step_row=None, change=0.0):
    """Line delay errors in s that walk by a fixed amount a row, with a step's change two rows on."""
    errors = walk * np.arange(rows, dtype=float)
    if step_row is not None:
        errors[step_row + 1] += 0.4 * change
        errors[step_row + 2:] += change
    return errors


def test_step_gain_takes_out_the_walk():
    errors = walking_errors(12, 1.5e-12, step_row=5, change=-32.5e-12)
    assert step_gain(errors, 5, 0.005) == pytest.approx(-6.5e-9)
    assert step_gain(errors, 5, -0.005) == pytest.approx(6.5e-9)
    falling = walking_errors(12, -1.5e-12, step_row=5, change=16.25e-12)
    assert step_gain(falling, 5, -0.0025) == pytest.approx(-6.5e-9)


@pytest.mark.parametrize("row, step", [(0, 0.005), (10, 0.005), (5, 0.0), (5, float("nan"))])
def test_step_gain_rejects_bad_rows_and_steps(row, step):
    with pytest.raises(ValueError):
        step_gain(walking_errors(12, 1.5e-12, step_row=5, change=-32.5e-12), row, step)


def test_aimed_step_cancels_the_error_ahead():
    errors = walking_errors(12, 1.2e-12) - 1.2e-12    # 10.8 ps at row 10
    step = aimed_step(errors, 10, 2.5, -6.5e-9)
    assert step == pytest.approx(13.8e-12 / 6.5e-9)
    assert errors[10] + 2.5 * 1.2e-12 - 6.5e-9 * step == pytest.approx(0.0, abs=1e-18)
    assert aimed_step(-errors, 10, 2.5, -6.5e-9) == pytest.approx(-step)
    assert aimed_step(errors, 10, 0.0, -6.5e-9) == pytest.approx(10.8e-12 / 6.5e-9)


@pytest.mark.parametrize("row, ahead, gain", [(0, 2.5, -6.5e-9), (12, 2.5, -6.5e-9), (10, -1.0, -6.5e-9),
                                              (10, 2.5, 0.0), (10, 2.5, float("nan"))])
def test_aimed_step_rejects_bad_input(row, ahead, gain):
    with pytest.raises(ValueError):
        aimed_step(walking_errors(12, 1.2e-12), row, ahead, gain)


def test_largest_magnitude_keeps_its_sign():
    assert largest_magnitude([1.0, -3.0, 2.0]) == -3.0
    assert largest_magnitude(np.array([[0.5, 2.5], [-1.0, 0.0]])) == 2.5
    for values in ([], [1.0, float("nan")]):
        with pytest.raises(ValueError):
            largest_magnitude(values)


# OUTPUT CLOCK

def test_window_jitter_from_start_and_count():
    periods = [200.0] * 30
    periods[5] = 208.0     # before the window
    periods[12] = 196.0
    periods[14] = 203.0
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    assert window_jitter(edges, edges[10], 20) == pytest.approx(7.0)
    assert window_jitter(edges, edges[10] - 1.0, 20) == pytest.approx(7.0)
    assert window_jitter(edges, 0.0, 20) == pytest.approx(12.0)


def test_window_jitter_needs_enough_edges():
    edges = np.arange(0.0, 2100.0, 200.0)
    with pytest.raises(ValueError):
        window_jitter(edges, 0.0, 20)
    with pytest.raises(ValueError):
        window_jitter(edges, 0.0, 1)


def test_largest_step_from_the_step_that_holds_start():
    time = np.concatenate([np.arange(0.0, 100.0, 4.0), np.arange(100.0, 150.0, 2.0), [150.0, 152.5]])
    assert largest_step(time, 100.0) == pytest.approx(2.5)
    assert largest_step(time, 99.0) == pytest.approx(4.0)
    assert largest_step(time, 0.0) == pytest.approx(4.0)


def test_largest_step_takes_repeated_points():
    assert largest_step([0.0, 2.0, 2.0, 3.5, 5.0], 2.0) == pytest.approx(1.5)
    assert largest_step([0.0, 2.0, 2.0, 3.5, 5.0], 1.0) == pytest.approx(2.0)


@pytest.mark.parametrize("time, start", [([0.0, 2.0, 4.0], 4.0), ([0.0, 2.0, 4.0], -1.0), ([0.0, 2.0, 1.0], 0.5),
                                         ([0.0, float("nan"), 4.0], 1.0), ([0.0], 0.0)])
def test_largest_step_rejects_bad_records(time, start):
    with pytest.raises(ValueError):
        largest_step(time, start)


def test_clock_edges_are_rising_at_half_supply():
    time = [0.0, 90.0, 110.0, 190.0, 210.0, 290.0, 300.0]
    value = [0.0, 0.0, 0.7, 0.7, 0.0, 0.0, 0.7]
    assert clock_edges(time, value, 0.7) == pytest.approx([100.0, 295.0])


# LINE GAIN

def test_line_gain_and_vctl_for_one_period():
    points = [(0.34, 2030e-12), (0.32, 2190e-12)]
    assert line_gain(points) == pytest.approx(-8e-9)
    assert line_gain(points[::-1]) == pytest.approx(-8e-9)
    assert vctl_for(points, 2000e-12) == pytest.approx(0.34375)
    assert vctl_for(points[::-1], 2000e-12) == pytest.approx(0.34375)


@pytest.mark.parametrize("points", [[(0.33, 2e-9)], [(0.33, 2e-9), (0.33, 2.1e-9)],
                                    [(0.33, float("nan")), (0.34, 2e-9)]])
def test_line_gain_rejects_bad_points(points):
    with pytest.raises(ValueError):
        line_gain(points)


def test_vctl_for_flat_line_fails():
    with pytest.raises(ValueError):
        vctl_for([(0.33, 2e-9), (0.34, 2e-9)], 2.1e-9)


# SEEDS

SEEDS = ("alder", "birch", "cedar", "hazel", "rowan")


def test_named_seeds_keep_the_order_of_the_set():
    assert named("alder", SEEDS) == ("alder",)
    assert named("hazel, birch", SEEDS) == ("birch", "hazel")
    assert named("rowan,hazel,cedar,birch,alder", SEEDS) == SEEDS
    assert named("correction,fallback", ("correction", "fallback")) == ("correction", "fallback")
    assert named("fallback", ("correction", "fallback")) == ("fallback",)


@pytest.mark.parametrize("text", ["", " ", "5", "alder,", "alder,,birch", "alder,alder", "Alder", "alder birch",
                                  None])
def test_named_seeds_refuse_garbled_lists(text):
    with pytest.raises(ValueError):
        named(text, SEEDS)


@pytest.mark.parametrize("values", [{"alder": 6.0, "birch": 9.5, "cedar": 7.0},
                                    {"cedar": 7.0, "birch": 9.5, "alder": 6.0}])
def test_worst_seed_in_either_order(values):
    assert largest(values) == ("birch", 9.5)
    assert smallest(values) == ("alder", 6.0)


def test_smallest_ratio_names_its_seed():
    fallback = {"alder": 20.0, "birch": 12.0}
    correction = {"alder": 5.0, "birch": 8.0}
    assert smallest(ratios(fallback, correction)) == ("birch", 1.5)
    assert smallest(ratios(correction, fallback)) == ("alder", 0.25)


@pytest.mark.parametrize("numerators, denominators", [
    ({}, {}), ({"alder": 1.0}, {"birch": 1.0}), ({"alder": 1.0}, {"alder": 0.0})])
def test_ratios_reject_bad_input(numerators, denominators):
    with pytest.raises(ValueError):
        ratios(numerators, denominators)


def test_empty_seed_set_fails():
    with pytest.raises(ValueError):
        largest({})
    with pytest.raises(ValueError):
        smallest({})


@pytest.mark.parametrize("values", [{"alder": float("nan"), "birch": 1.0}, {"alder": 1.0, "birch": float("nan")},
                                    {"alder": 1.0, "birch": float("inf")}])
def test_seed_pick_rejects_a_value_that_is_not_finite(values):
    with pytest.raises(ValueError):
        largest(values)
    with pytest.raises(ValueError):
        smallest(values)


def test_rail_distance_from_either_rail():
    assert rail_distance(0.2, 0.7) == pytest.approx(0.2)
    assert rail_distance(0.6, 0.7) == pytest.approx(0.1)
    with pytest.raises(ValueError):
        rail_distance(float("nan"), 0.7)
