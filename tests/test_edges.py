import importlib.util
import math
import re
from pathlib import Path

import numpy as np
import pytest

from ptap.mismatch import parse_subcircuits

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("edges_bench", ROOT / "benches" / "edges" / "edges.py")
edges = importlib.util.module_from_spec(spec)
spec.loader.exec_module(edges)

STAGE = 200e-12
ENV = {"SIGNOFF_HEADER": "header.sp", "SIGNOFF_NETLIST": "netlist.sp", "SIGNOFF_DIR": "run"}


def taps(first=1e-9):
    return [first + k * STAGE for k in range(11)]


# SUPPLY AVERAGE

def test_mean_over_a_ramp_is_its_midpoint():
    time = np.linspace(0, 10e-12, 11)
    assert edges.mean_over(time, 2 * time / 10e-12, 2.5e-12, 7.5e-12) == pytest.approx(1.0)


def test_mean_over_a_pulse_counts_its_share_of_the_window():
    time = np.array([0, 1, 1.001, 3, 3.001, 10]) * 1e-12
    value = np.array([0, 0, -4, -4, 0, 0])
    assert edges.mean_over(time, value, 0, 10e-12) == pytest.approx(-0.8, rel=2e-3)


def test_mean_over_fails_outside_the_record_or_on_garbled_input():
    time = np.linspace(0, 10e-12, 11)
    with pytest.raises(ValueError):
        edges.mean_over(time, time, 5e-12, 11e-12)
    with pytest.raises(ValueError):
        edges.mean_over(time, time[:-1], 0, 5e-12)
    with pytest.raises(ValueError):
        edges.mean_over(time, np.full(11, np.nan), 0, 5e-12)


# PATHS

def test_path_delays_read_each_tap_to_its_own_clock_edge():
    starts = taps()
    delays = [65e-12 + 0.1e-12 * k for k in range(10)]
    clock = [start + delay for start, delay in zip(starts[1:], delays)]
    assert edges.path_delays(starts, clock) == pytest.approx(delays, abs=1e-18)


def test_path_delays_fail_on_a_missing_clock_edge():
    starts = taps()
    clock = [start + 65e-12 for start in starts[1:]]
    del clock[4]
    with pytest.raises(ValueError, match="tap5"):
        edges.path_delays(starts, clock)


def test_path_delays_fail_on_taps_out_of_order_or_short():
    starts = taps()
    clock = [start + 65e-12 for start in starts[1:]]
    swapped = list(starts)
    swapped[3], swapped[4] = swapped[4], swapped[3]
    with pytest.raises(ValueError):
        edges.path_delays(swapped, clock)
    with pytest.raises(ValueError):
        edges.path_delays(starts[:-1], clock)
    with pytest.raises(ValueError):
        edges.path_delays(starts, [])


def test_path_figures_of_one_early_path():
    delays = [66e-12] * 10
    delays[7] = 64e-12
    figures = edges.path_figures(delays)
    assert figures["path_mean_ps"] == pytest.approx(65.8)
    assert figures["path_rms_ps"] == pytest.approx(math.sqrt(0.9 * 0.2 ** 2 + 0.1 * 1.8 ** 2))
    assert figures["path_spread_ps"] == pytest.approx(2.0)
    # the period into path 8 is 2 ps short and the one out of it 2 ps long
    assert figures["period_pp_ps"] == pytest.approx(4.0)


def test_path_figures_count_the_wrap_period():
    delays = [65e-12 + 0.5e-12 * k for k in range(10)]
    figures = edges.path_figures(delays)
    # nine periods 0.5 ps long, the wrap 4.5 ps short
    assert figures["period_pp_ps"] == pytest.approx(5.0)
    assert figures["path_spread_ps"] == pytest.approx(4.5)


def test_path_figures_fail_on_garbled_delays():
    with pytest.raises(ValueError):
        edges.path_figures([65e-12] * 9)
    with pytest.raises(ValueError):
        edges.path_figures([65e-12] * 9 + [np.nan])
    with pytest.raises(ValueError):
        edges.path_figures([65e-12] * 9 + [-1e-12])


def test_worst_seed_takes_the_largest_in_either_order():
    assert edges.worst_seed({"alder": {"path_rms_ps": 0.4}, "hazel": {"path_rms_ps": 0.9}}, "path_rms_ps") \
        == ("hazel", 0.9)
    assert edges.worst_seed({"alder": {"path_rms_ps": 0.9}, "hazel": {"path_rms_ps": 0.4}}, "path_rms_ps") \
        == ("alder", 0.9)


def test_worst_seed_fails_on_a_missing_figure():
    with pytest.raises(ValueError):
        edges.worst_seed({}, "path_rms_ps")
    with pytest.raises(ValueError):
        edges.worst_seed({"alder": {"path_rms_ps": 0.4}, "hazel": {}}, "path_rms_ps")
    with pytest.raises(ValueError):
        edges.worst_seed({"alder": {"path_rms_ps": np.nan}}, "path_rms_ps")


# P-TO-N DELAYS

def test_p_to_n_delays_and_the_last_stage_offset():
    starts = taps()
    delays = [23.4e-12] * 10
    delays[9] = 20.8e-12
    falls = [[start + delay] for start, delay in zip(starts, [20e-12] + delays)]
    found = edges.p_to_n_delays(starts, falls)
    assert found == pytest.approx(delays, abs=1e-18)
    assert edges.stage_offset(found, 10, range(2, 10)) == pytest.approx(-2.6e-12)


def test_stage_offset_signs_a_slow_or_fast_stage():
    delays = [20e-12] * 10
    delays[9] = 21e-12
    assert edges.stage_offset(delays, 10, range(2, 10)) == pytest.approx(1e-12)
    delays[9] = 19e-12
    assert edges.stage_offset(delays, 10, range(2, 10)) == pytest.approx(-1e-12)
    with pytest.raises(ValueError):
        edges.stage_offset(delays, 10, range(2, 11))
    with pytest.raises(ValueError):
        edges.stage_offset(delays, 11, range(2, 10))


def test_p_to_n_delays_fail_on_a_missing_or_late_fall():
    starts = taps()
    falls = [[start + 20e-12] for start in starts]
    falls[6] = []
    with pytest.raises(ValueError, match="tap6_n"):
        edges.p_to_n_delays(starts, falls)
    falls[6] = [starts[6] + 0.6 * STAGE]
    with pytest.raises(ValueError, match="tap6_n"):
        edges.p_to_n_delays(starts, falls)
    with pytest.raises(ValueError):
        edges.p_to_n_delays(starts, falls[:-1])


# DECKS

def test_line_load_deck_leaves_out_the_extra_stage_and_the_combiner():
    text, probes = edges.deck(ENV, 0, 0.7, [1e-10], 1e-9, line_load=True)
    assert re.search(r"^Xstage10 tap9_p tap9_n tap10_p tap10_n ", text, re.M)
    assert "Xstage11" not in text and "Xcomb" not in text
    assert "v(tap10_n)" in text and "tap10_n" in probes


def test_ends_deck_loads_the_last_tap_with_an_extra_stage_and_probes_the_supplies():
    text, probes = edges.deck(ENV, 63, 0.7, [1e-10], 1e-9)
    assert re.search(r"^Xstage11 tap10_p tap10_n tap11_p tap11_n .* ptap_stage$", text, re.M)
    assert re.search(r"^Xcomb pulse1 .* pulse10 comb vdd_edges vss ptap_comb$", text, re.M)
    assert probes[-2:] == ["i(vdd)", "i(vdd_edges)"]
    assert "i(vdd_edges)" in text and "v(i(" not in text


def test_drawn_deck_takes_each_instance_copy():
    text, _ = edges.deck(ENV, 0, 0.7, [1e-10], 1e-9, drawn="drawn.spice")
    assert ".include drawn.spice" in text
    assert re.search(r"^Xstage4 .* ptap_stage$", text, re.M)
    assert re.search(r"^Xedge8 tap8_p .* ptap_edge_xedge8$", text, re.M)
    assert re.search(r"^Xcomb .* ptap_comb_drawn$", text, re.M)
    assert re.search(r"^Xoutbuf comb clk_out vdd vss ptap_outbuf_drawn$", text, re.M)


def test_drawn_copies_use_the_line_device_paths():
    blocks = parse_subcircuits("\n".join((ROOT / "spice" / name).read_text() for name in
                                         ("ptap_stage.sp", "ptap_edge.sp", "ptap_comb.sp", "ptap_outbuf.sp")))
    drawn = []

    def offset(path, fins):
        drawn.append(path)
        return 0.0

    text = edges.drawn_copies(blocks, offset)
    assert "xedge8.nan" in drawn and "xedge8.xb5.nsw" in drawn and "nd8" in drawn and "nn4" in drawn
    assert "xedge0.nan" in drawn and not any(path.startswith("xstage") for path in drawn)
    names = re.findall(r"^\.subckt (\S+)", text, re.M)
    assert len(names) == len(set(names))
    assert {"ptap_edge_xedge0", "ptap_edge_xedge10", "ptap_comb_drawn", "ptap_outbuf_drawn"} <= set(names)
    assert not any(name.startswith("ptap_stage") for name in names)

