import numpy as np
import pytest

from ptap import bands


# FREQUENCY RANGES

def test_frequency_ranges_known_answer():
    low, high = bands.frequency_ranges([250e-12, 400e-12], [200e-12, 250e-12])
    assert low == pytest.approx([4.0, 2.5])
    assert high == pytest.approx([5.0, 4.0])


def test_frequency_ranges_swapped_ends_fail():
    with pytest.raises(ValueError):
        bands.frequency_ranges([200e-12, 210e-12], [250e-12, 260e-12])


def test_frequency_ranges_garbled_input_fails():
    with pytest.raises(ValueError):
        bands.frequency_ranges([250e-12, float("nan")], [200e-12, 210e-12])
    with pytest.raises(ValueError):
        bands.frequency_ranges([250e-12], [200e-12])


# OVERLAP

def test_overlap_known_answer():
    # 4.0-5.0 and 4.5-5.5 share 0.5 GHz of a 1.0 GHz band
    assert bands.overlap_pct([4.0, 4.5], [5.0, 5.5]) == pytest.approx(50.0)


def test_overlap_uses_narrower_band():
    # 0.4 GHz shared, narrower band 0.8 GHz wide
    assert bands.overlap_pct([3.8, 4.6], [5.0, 5.4]) == pytest.approx(50.0)


def test_overlap_picks_worst_pair_in_either_order():
    low = [4.0, 4.4, 4.9]
    high = [5.0, 5.2, 5.3]
    forward = bands.overlap_pct(low, high)
    backward = bands.overlap_pct(low[::-1], high[::-1])
    assert forward == pytest.approx(100 * 0.3 / 0.4)
    assert backward == pytest.approx(forward)


def test_overlap_gap_is_negative():
    assert bands.overlap_pct([4.0, 5.2], [5.0, 6.0]) == pytest.approx(-25.0)


def test_overlap_counts_pair_with_one_serving_code():
    # the second code lies above the target band, the gap still counts
    assert bands.overlap_pct([3.0, 5.5], [4.5, 6.5]) < 0


def test_overlap_ignores_pairs_outside_target():
    # the first pair shares 10% but neither code reaches 4.0 to 5.0 GHz
    low = [7.0, 5.5, 4.0]
    high = [8.0, 7.1, 6.0]
    assert bands.overlap_pct(low, high) == pytest.approx(31.25)


def test_overlap_nothing_serves_fails():
    with pytest.raises(ValueError):
        bands.overlap_pct([1.0, 1.5], [2.0, 2.5])


def test_overlap_garbled_range_fails():
    with pytest.raises(ValueError):
        bands.overlap_pct([4.0, 5.5], [5.0, 5.0])


# CODE STEP AND CARRY

def test_largest_step_either_order():
    assert bands.largest_step([100e-12, 104e-12, 113e-12, 115e-12]) == pytest.approx((9e-12, 1))
    step, code = bands.largest_step([115e-12, 113e-12, 104e-12, 100e-12])
    assert step == pytest.approx(9e-12)
    assert code == 1


def test_largest_step_needs_two_codes():
    with pytest.raises(ValueError):
        bands.largest_step([100e-12])


def test_worst_deviation_known_answer():
    records = np.array([[200e-12, 201e-12], [203e-12, 199e-12]])
    assert bands.worst_deviation([200e-12, 200e-12], records) == pytest.approx(3e-12)
    assert bands.worst_deviation([200e-12, 200e-12], records[::-1]) == pytest.approx(3e-12)


def test_worst_deviation_shape_mismatch_fails():
    with pytest.raises(ValueError):
        bands.worst_deviation([200e-12, 200e-12], np.array([[200e-12]]))


# SLOT DELAYS

def test_slot_delays_known_answer_and_short_slot():
    rises = [1.0e-9, 3.0e-9]
    falls = [2.0e-9, 3.3e-9]
    outputs = [1.25e-9, 3.4e-9]
    delays = bands.slot_delays(rises, falls, outputs, [0.9e-9, 2.9e-9], [2.9e-9, 4.9e-9])
    assert delays[0] == pytest.approx(0.25e-9)
    assert np.isnan(delays[1])


def test_slot_delays_missing_input_gives_nan():
    delays = bands.slot_delays([1e-9], [2e-9], [1.2e-9], [0.9e-9, 2.9e-9], [2.9e-9, 4.9e-9])
    assert delays[0] == pytest.approx(0.2e-9)
    assert np.isnan(delays[1])


def test_slot_delays_guard_known_answer():
    # outputs 100 ps and 20 ps ahead of the input falls, against a 50 ps guard
    rises = [1.0e-9, 3.0e-9]
    falls = [2.0e-9, 4.0e-9]
    outputs = [1.9e-9, 3.98e-9]
    delays = bands.slot_delays(rises, falls, outputs, [0.9e-9, 2.9e-9], [2.9e-9, 4.9e-9], guard=50e-12)
    assert delays[0] == pytest.approx(0.9e-9)
    assert np.isnan(delays[1])
    assert bands.slot_delays(rises, falls, outputs, [0.9e-9, 2.9e-9], [2.9e-9, 4.9e-9])[1] == pytest.approx(0.98e-9)


def test_slot_delays_falling_edges_with_swapped_inputs():
    # the same windows read from each input fall to the output fall
    rises = [1.0e-9, 3.0e-9]
    falls = [2.0e-9, 4.0e-9]
    output_falls = [2.3e-9, 4.2e-9]
    delays = bands.slot_delays(falls, rises, output_falls, [1.5e-9, 3.5e-9], [3.5e-9, 5.5e-9], guard=50e-12)
    assert delays == pytest.approx([0.3e-9, 0.2e-9])
    # an output fall 40 ps ahead of the next input rise is too late
    late = bands.slot_delays(falls, rises, [2.96e-9, 4.2e-9], [1.5e-9, 3.5e-9], [3.5e-9, 5.5e-9], guard=50e-12)
    assert np.isnan(late[0])


def test_slot_delays_garbled_guard_fails():
    for guard in (-1e-12, float("nan")):
        with pytest.raises(ValueError):
            bands.slot_delays([1e-9], [2e-9], [1.2e-9], [0.9e-9], [2.9e-9], guard=guard)


def test_slot_delays_two_inputs_fail():
    with pytest.raises(ValueError):
        bands.slot_delays([1e-9, 1.5e-9], [1.2e-9, 2e-9], [1.1e-9], [0.9e-9], [2.9e-9])


def test_largest_step_within_window_either_order():
    delays = [190e-12, 198e-12, 212e-12, 260e-12, 300e-12]
    # 212 to 260 ps counts because 212 ps lies in the window, 260 to 300 ps does not
    assert bands.largest_step_within(delays, 200e-12, 250e-12) == pytest.approx((48e-12, 2))
    step, code = bands.largest_step_within(delays[::-1], 200e-12, 250e-12)
    assert step == pytest.approx(48e-12)
    assert code == 1


def test_largest_step_within_empty_window_fails():
    with pytest.raises(ValueError):
        bands.largest_step_within([100e-12, 110e-12], 200e-12, 250e-12)


# MEASURED SUBSET OF CODES

def test_overlap_over_codes_matches_full_grid():
    low = [2.5, 3.0, 3.5, 4.2, 4.6, 5.5, 6.0]
    high = [3.2, 3.8, 4.4, 5.1, 5.8, 6.5, 7.0]
    full = bands.overlap_pct(low, high)
    # codes 1 to 5 hold every code that serves and its neighbours
    part = bands.overlap_pct(low[1:6], high[1:6], codes=[1, 2, 3, 4, 5], count=7)
    assert part == pytest.approx(full)
    assert part == pytest.approx(100 * 0.2 / 0.9)


def test_overlap_over_codes_needs_neighbours():
    # code 2 serves, but code 1 was not measured
    with pytest.raises(ValueError):
        bands.overlap_pct([4.2, 4.6, 5.6], [5.1, 5.8, 6.5], codes=[2, 3, 4], count=6)


def test_overlap_over_codes_skips_gap_between_runs():
    # codes 0 and 2 are not neighbours, so their 100% overlap is never counted
    low = [4.0, 4.1, 4.45]
    high = [5.0, 4.5, 5.5]
    assert bands.overlap_pct(low, high, codes=[0, 1, 2], count=3) == pytest.approx(100 * 0.05 / 0.4)
    assert bands.overlap_pct([4.0, 4.45], [5.0, 5.5], codes=[0, 1], count=2) == pytest.approx(55.0)


def test_overlap_over_codes_garbled_codes_fail():
    low, high = [4.0, 4.5], [5.0, 5.5]
    with pytest.raises(ValueError):
        bands.overlap_pct(low, high, codes=[1, 0], count=2)
    with pytest.raises(ValueError):
        bands.overlap_pct(low, high, codes=[0, 1])
    with pytest.raises(ValueError):
        bands.overlap_pct(low, high, codes=[0, 2], count=2)
    with pytest.raises(ValueError):
        bands.overlap_pct(low, high, codes=[0.0, 1.0], count=2)


def test_step_within_over_codes_names_the_code():
    delays = [190e-12, 212e-12, 260e-12]
    assert bands.largest_step_within(delays, 200e-12, 250e-12, codes=[20, 21, 22], count=64) == \
        pytest.approx((48e-12, 21))
    step, code = bands.largest_step_within(delays[::-1], 200e-12, 250e-12, codes=[20, 21, 22], count=64)
    assert step == pytest.approx(48e-12)
    assert code == 20


def test_step_within_over_codes_needs_neighbours():
    # code 20 lies in the window, code 19 was not measured
    with pytest.raises(ValueError):
        bands.largest_step_within([212e-12, 260e-12], 200e-12, 250e-12, codes=[20, 21], count=64)


# HELD CODES

def held_levels():
    # bits 0 and 2 high until 2 ns, then bit 1 alone
    time = np.array([0.0, 1.0e-9, 2.0e-9, 2.1e-9, 4.0e-9])
    bits = np.array([[0.7, 0.0, 0.7], [0.7, 0.0, 0.7], [0.7, 0.0, 0.7], [0.0, 0.7, 0.0], [0.0, 0.7, 0.0]])
    return time, bits


def test_held_codes_known_answer():
    time, bits = held_levels()
    codes = bands.held_codes(time, bits, [1.5e-9, 3.0e-9], [1.0e-9, 2.5e-9], [2.5e-9, 4.0e-9], 0.35)
    assert list(codes) == [5, 2]


def test_held_codes_bit_order_matters():
    # bits 0 and 1 swapped read 6 and 1
    time, bits = held_levels()
    swapped = bits[:, [1, 0, 2]]
    assert list(bands.held_codes(time, swapped, [1.5e-9, 3.0e-9], [1.0e-9, 2.5e-9], [2.5e-9, 4.0e-9], 0.35)) == [6, 1]


def test_held_codes_window_without_one_edge():
    time, bits = held_levels()
    codes = bands.held_codes(time, bits, [1.5e-9, 1.6e-9], [1.0e-9, 2.5e-9], [2.5e-9, 4.0e-9], 0.35)
    assert list(codes) == [-1, -1]


def test_held_codes_garbled_input_fails():
    time, bits = held_levels()
    with pytest.raises(ValueError):
        bands.held_codes(time[:-1], bits, [1.5e-9], [1.0e-9], [2.5e-9], 0.35)
    garbled = bits.copy()
    garbled[1, 0] = float("nan")
    with pytest.raises(ValueError):
        bands.held_codes(time, garbled, [1.5e-9], [1.0e-9], [2.5e-9], 0.35)
    with pytest.raises(ValueError):
        bands.held_codes(time, bits, [1.5e-9], [1.0e-9], [], 0.35)


# SUPERPOSED CODES

def test_superposed_known_answer():
    table = bands.superposed(100e-12, [1e-12, 2e-12, 4e-12, 8e-12, 16e-12, 32e-12])
    assert table.shape == (64,)
    assert table[0] == pytest.approx(100e-12)
    assert table[5] == pytest.approx(105e-12)   # bits 0 and 2
    assert table[63] == pytest.approx(163e-12)


def test_superposed_bit_order_matters():
    weights = [1e-12, 2e-12, 4e-12, 8e-12, 16e-12, 40e-12]
    table = bands.superposed(100e-12, weights)
    swapped = bands.superposed(100e-12, weights[::-1])
    assert table[1] == pytest.approx(101e-12)
    assert swapped[1] == pytest.approx(140e-12)
    assert table[32] - table[31] == pytest.approx(9e-12)


def test_superposed_garbled_input_fails():
    with pytest.raises(ValueError):
        bands.superposed(100e-12, [1e-12] * 5)
    with pytest.raises(ValueError):
        bands.superposed(100e-12, [1e-12, 2e-12, float("nan"), 8e-12, 16e-12, 32e-12])
    with pytest.raises(ValueError):
        bands.superposed(0.0, [1e-12] * 6)


def test_largest_departure_either_order():
    assert bands.largest_departure_pct([101.0, 97.0], [100.0, 100.0]) == (pytest.approx(-3.0), 1)
    assert bands.largest_departure_pct([97.0, 101.0], [100.0, 100.0]) == (pytest.approx(-3.0), 0)
    assert bands.largest_departure_pct([204.0], [200.0])[0] == pytest.approx(2.0)


def test_largest_departure_garbled_input_fails():
    with pytest.raises(ValueError):
        bands.largest_departure_pct([1.0, 2.0], [1.0])
    with pytest.raises(ValueError):
        bands.largest_departure_pct([1.0, float("nan")], [1.0, 2.0])
    with pytest.raises(ValueError):
        bands.largest_departure_pct([], [])


def test_pair_overlaps_match_least_overlap():
    low = np.array([4.0, 4.5, 4.2])
    high = np.array([5.0, 5.5, 5.1])
    pairs = bands.pair_overlaps(low, high)
    assert [first for _, first in pairs] == [0, 1]
    assert min(value for value, _ in pairs) == pytest.approx(bands.overlap_pct(low, high))
    assert pairs[0][0] == pytest.approx(50.0)
