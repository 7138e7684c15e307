import re

import numpy as np
import pytest

from ptap import spice, window

VDD = 0.7
PS = 1e-12


# RECORDED EDGES

def ramp_record():
    time = np.arange(0, 1000) * 1e-12
    wave = np.clip((time - 400e-12) / 50e-12, 0, 1) * VDD
    return time, wave


def test_segment_keeps_the_edge_and_drops_flat_points():
    time, wave = ramp_record()
    times, values = window.edge_segment(time, wave, 425e-12, 100e-12, 200e-12)
    assert times[0] == pytest.approx(-100e-12) and times[-1] == pytest.approx(200e-12)
    assert np.interp(0.0, times, values) == pytest.approx(VDD / 2, abs=1e-3)
    assert np.interp(-20e-12, times, values) == pytest.approx(0.1 * VDD, abs=1e-3)
    assert times.size < 10


def test_segment_outside_the_record_fails():
    time, wave = ramp_record()
    with pytest.raises(window.WindowError):
        window.edge_segment(time, wave, 425e-12, 500e-12, 100e-12)
    with pytest.raises(window.WindowError):
        window.edge_segment(time[:1], wave[:1], 0.0, 0.0, 0.0)


def test_pwl_places_the_crossing():
    segment = (np.array([-10e-12, 0.0, 10e-12]), np.array([0.0, 0.35, 0.7]))
    text = window.pwl_text("a", "n", segment, 300e-12)
    points = [float(value) for value in re.findall(r"([-\d.e]+)ps", text)]
    assert points == pytest.approx([0.0, 290.0, 300.0, 310.0])
    with pytest.raises(window.WindowError):
        window.pwl_text("a", "n", segment, 5e-12)


def test_deck_has_a_sampler_and_a_tap10_source_per_offset():
    segment = (np.array([-10e-12, 0.0, 10e-12]), np.array([0.0, 0.35, 0.7]))
    deck = window.sampler_deck(["h.sp"], segment, segment, [-20e-12, 5e-12], {"vctl": 0.35, "vhi": 0.43,
                                                                               "vlo": 0.27}, 0.3e-9, 0.2e-9)
    assert len(re.findall(r"^X\d+ tap0 .* ptap_sample$", deck, re.M)) == 2
    source = re.search(r"^Vtap10_0 .*$", deck, re.M).group(0)
    assert "280ps 0.35" in source
    source = re.search(r"^Vtap10_1 .*$", deck, re.M).group(0)
    assert "305ps 0.35" in source
    assert "find v(late_1) at=500ps" in deck


# FLAGS FROM A DECK

def flag_log(values):
    return "".join("%s = %.6e\n" % item for item in values.items())


def test_read_flags_gives_levels_and_unsure():
    text = flag_log({"early_0": 0.69, "q10_0": 0.69, "late_0": 0.001,
                     "early_1": 0.001, "q10_1": 0.35, "late_1": 0.69})
    flags = window.read_flags(text, 2, VDD)
    assert flags == {"early": [1, 0], "q10": [1, None], "late": [0, 1]}


def test_read_flags_fails_on_a_missing_measure():
    with pytest.raises(spice.SimulationError):
        window.read_flags(flag_log({"early_0": 0.69, "q10_0": 0.69}), 1, VDD)


# EDGES

def sampler(early, late, q10=-5.0, unsure=0.0):
    """Flags of an ideal sampler with the given edges, in ps, with no valid level within unsure of an edge."""
    calls = []

    def run(offsets):
        calls.append(list(offsets))

        def level(offset, edge, before):
            if abs(offset - edge) < unsure:
                return None
            return before if offset < edge else 1 - before

        return {"early": [level(o, early, 1) for o in offsets],
                "q10": [level(o, q10, 1) for o in offsets],
                "late": [level(o, late, 0) for o in offsets]}

    run.calls = calls
    return run


def test_bisection_finds_unequal_edges_in_both_orders():
    for early, late in ((-23.3, 7.9), (-7.9, 23.3)):
        found, unsure = window.bisect_edges(sampler(early, late), {"early": (-60, 0), "late": (-10, 50)}, 0.5)
        assert found["early"][0] == pytest.approx(early, abs=0.25)
        assert found["late"][0] == pytest.approx(late, abs=0.25)
        assert found["early"][1] <= 0.5 and unsure == 0


def test_bisection_counts_reads_with_no_level():
    found, unsure = window.bisect_edges(sampler(-20.0, 12.0, unsure=2.0), {"early": (-60, 0), "late": (-10, 50)},
                                        0.5)
    # a read with no valid level narrows the window
    assert unsure > 0
    assert found["early"][0] == pytest.approx(-22.0, abs=0.5)
    assert found["late"][0] == pytest.approx(10.0, abs=0.5)


def test_bisection_runs_every_named_flag():
    run = sampler(-20.0, 12.0, q10=-3.0)
    found, _ = window.bisect_edges(run, {"early": (-60, 0), "q10": (-30, 30), "late": (-10, 50)}, 0.5)
    assert found["q10"][0] == pytest.approx(-3.0, abs=0.25)
    assert all(len(offsets) == 3 for offsets in run.calls[1:])


def test_bisection_fails_on_a_bracket_that_misses_the_edge():
    with pytest.raises(window.WindowError):
        window.bisect_edges(sampler(-70.0, 12.0), {"early": (-60, 0), "late": (-10, 50)}, 0.5)
    # a swapped flag (late read as early) reads the wrong level at both ends
    swapped = sampler(-20.0, 12.0)

    def crossed(offsets):
        flags = swapped(offsets)
        return {"early": flags["late"], "q10": flags["q10"], "late": flags["early"]}

    with pytest.raises(window.WindowError):
        window.bisect_edges(crossed, {"early": (-60, 0), "late": (-10, 50)}, 0.5)
    with pytest.raises(window.WindowError):
        window.bisect_edges(sampler(-20.0, 12.0), {"early": (0, -60)}, 0.5)
    with pytest.raises(window.WindowError):
        window.bisect_edges(sampler(-20.0, 12.0), {"middle": (0, 10)}, 0.5)


def test_margins_take_the_worst_error_on_each_side():
    edges = {"early": (-20.0, 0.5), "late": (8.0, 0.5)}
    assert window.margins(edges, [3.0, -1.0, 5.0]) == pytest.approx((19.0, 3.0))
    assert window.margins(edges, [5.0, -1.0, 3.0]) == pytest.approx((19.0, 3.0))
    assert window.margins(edges, [10.0]) == pytest.approx((30.0, -2.0))


# FLAGS IN LOCK

def flag_record(early_cycles, late_cycles, ref):
    """Flags that go high 20 ps after the tap0 edge that decides them and stay to the next decision."""
    time = np.arange(0, ref[-1] + 1e-9, 5e-12)
    early = np.zeros_like(time)
    late = np.zeros_like(time)
    for n in range(len(ref) - 1):
        span = (time >= ref[n] + 20e-12) & (time < ref[n + 1] + 20e-12)
        early[span] = VDD * (n in early_cycles)
        late[span] = VDD * (n in late_cycles)
    return time, early, late


def test_flag_share_counts_the_cycles_decided_on_each_edge():
    ref = 0.5e-9 + 2e-9 * np.arange(8)
    time, early, late = flag_record({2}, {4, 5}, ref)
    share, raised = window.flag_share(time, early, late, ref, [1, 2, 3, 4, 5], VDD)
    assert raised == {"early": 1, "late": 2, "either": 3}
    assert share == pytest.approx(0.6)
    share, raised = window.flag_share(time, early, late, ref, [3], VDD)
    assert share == 0.0 and raised["either"] == 0


def test_flag_share_fails_on_a_flag_with_no_level_or_no_cycle():
    ref = 0.5e-9 + 2e-9 * np.arange(5)
    time, early, late = flag_record(set(), set(), ref)
    late[(time > ref[2]) & (time < ref[3])] = VDD / 2
    with pytest.raises(window.WindowError):
        window.flag_share(time, early, late, ref, [2], VDD)
    with pytest.raises(window.WindowError):
        window.flag_share(time, early, late, ref, [], VDD)
    with pytest.raises(window.WindowError):
        window.flag_share(time, early, late, ref, [4], VDD)


def test_read_window_places_each_offset_and_reads_its_flags():
    segment = (np.array([-10e-12, 0.0, 10e-12]), np.array([0.0, 0.35, 0.7]))
    early, late = -17.2, 23.9
    names = []

    def run_deck(deck, name):
        names.append(name)
        values = {}
        for k, crossing in re.findall(r"^Vtap10_(\d+) t10_\d+ 0 PWL\(\S+ \S+ \S+ \S+ ([-\d.e+]+)ps 0.35", deck, re.M):
            offset = float(crossing) - window.FIRST * 1e12
            values["early_%s" % k] = VDD if offset < early else 0.0
            values["q10_%s" % k] = VDD if offset < 0 else 0.0
            values["late_%s" % k] = VDD if offset > late else 0.0
        return flag_log(values)

    found, unsure, runs = window.read_window(run_deck, ["h.sp"], segment, segment,
                                             {"vctl": 0.35, "vhi": 0.43, "vlo": 0.27}, VDD)
    assert found["early"][0] == pytest.approx(early, abs=window.RESOLUTION_PS / 2)
    assert found["late"][0] == pytest.approx(late, abs=window.RESOLUTION_PS / 2)
    assert unsure == 0 and runs == len(names) and len(set(names)) == runs
