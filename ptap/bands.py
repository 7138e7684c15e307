import numpy as np

TARGET_GHZ = (4.0, 5.0)


def _delays(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 2:
        raise ValueError("%s needs at least two codes" % name)
    if not np.all(np.isfinite(array)) or np.any(array <= 0):
        raise ValueError("%s must be positive and finite" % name)
    return array


def frequency_ranges(slow_delays, fast_delays):
    """Output frequency range of each code in GHz, one output edge per stage delay.

    slow_delays are taken at the low end of vctl and fast_delays at the high end.
    """
    slow = _delays(slow_delays, "slow delays")
    fast = _delays(fast_delays, "fast delays")
    if slow.size != fast.size:
        raise ValueError("%d slow and %d fast delays" % (slow.size, fast.size))
    if np.any(fast >= slow):
        raise ValueError("raising vctl must shorten the delay at every code")
    return 1e-9 / slow, 1e-9 / fast


def overlap_pct(low_ghz, high_ghz, target=TARGET_GHZ, codes=None, count=None):
    """Least overlap of neighbouring codes' ranges, in percent of the narrower range.

    A pair of neighbouring codes counts when either of them reaches into the target
    band. A gap between the two ranges gives a negative overlap. With codes, the ranges
    belong to those codes out of count, and every code that reaches into the target
    must have its neighbours among them.
    """
    pairs = pair_overlaps(low_ghz, high_ghz, target, codes, count)
    return float(min(value for value, _ in pairs))


def pair_overlaps(low_ghz, high_ghz, target=TARGET_GHZ, codes=None, count=None):
    """Overlap in percent and the lower index of every counted pair, as overlap_pct counts them."""
    low = np.asarray(low_ghz, dtype=float)
    high = np.asarray(high_ghz, dtype=float)
    if low.shape != high.shape or low.ndim != 1 or low.size < 2:
        raise ValueError("ranges need two equal one-dimensional arrays of at least two codes")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))) or np.any(high <= low):
        raise ValueError("every range must be finite with its high end above its low end")

    serves = (high >= target[0]) & (low <= target[1])
    pairs = []
    for first, second in neighbours(codes, count, low.size, serves, "reaches into %.1f to %.1f GHz" % target):
        if not (serves[first] or serves[second]):
            continue
        shared = min(high[first], high[second]) - max(low[first], low[second])
        narrower = min(high[first] - low[first], high[second] - low[second])
        pairs.append((100.0 * shared / narrower, first))
    if not pairs:
        raise ValueError("no code reaches into %.1f to %.1f GHz" % target)
    return pairs


def superposed(base, weights, count=64):
    """Delay of every code as the code-0 delay plus the weight of each bit that is set.

    weights[bit] is the delay that bit adds alone (bit 0 first), so a stage whose band
    capacitors add their loads independently is described at one vctl.
    """
    values = np.asarray(weights, dtype=float)
    if values.ndim != 1 or count != 1 << values.size:
        raise ValueError("%d codes need %d bit weights" % (count, max(count, 1).bit_length() - 1))
    if not (np.isfinite(base) and base > 0 and np.all(np.isfinite(values))):
        raise ValueError("base and weights must be finite, with a positive base")
    codes = np.arange(count)
    set_bits = (codes[:, None] >> np.arange(values.size)[None, :]) & 1
    return base + set_bits @ values


def largest_departure_pct(measured, expected):
    """Largest magnitude of measured over expected minus one, in percent, and its index."""
    found = np.asarray(measured, dtype=float)
    wanted = np.asarray(expected, dtype=float)
    if found.ndim != 1 or found.shape != wanted.shape or found.size == 0:
        raise ValueError("measured and expected need one equal non-empty row")
    if not (np.all(np.isfinite(found)) and np.all(np.isfinite(wanted))) or np.any(wanted <= 0):
        raise ValueError("values must be finite, with positive expected values")
    departures = 100.0 * (found / wanted - 1.0)
    index = int(np.argmax(np.abs(departures)))
    return float(departures[index]), index


def neighbours(codes, count, size, needed, reason):
    """Index pairs of neighbouring codes.

    Without codes the entries are codes 0 to size - 1. With codes, a code marked in
    needed whose neighbour inside 0 to count - 1 is missing raises.
    """
    if codes is None:
        return [(index, index + 1) for index in range(size - 1)]
    numbers = np.asarray(codes)
    if numbers.shape != (size,) or count is None or not np.issubdtype(numbers.dtype, np.integer):
        raise ValueError("codes must be %d integers with a code count" % size)
    if np.any(np.diff(numbers) <= 0) or numbers[0] < 0 or numbers[-1] >= count:
        raise ValueError("codes must rise and lie in 0 to %d" % (count - 1))
    present = set(int(code) for code in numbers)
    for code, flag in zip(numbers, needed):
        missing = [other for other in (code - 1, code + 1) if 0 <= other < count and other not in present]
        if flag and missing:
            raise ValueError("code %d %s but code %d was not measured" % (code, reason, missing[0]))
    return [(index, index + 1) for index in range(size - 1) if numbers[index + 1] == numbers[index] + 1]


def largest_step(delays):
    """Largest delay change between neighbouring codes, and the lower code of that pair."""
    array = _delays(delays, "delays")
    steps = np.abs(np.diff(array))
    code = int(np.argmax(steps))
    return float(steps[code]), code


def worst_deviation(reference, records):
    """Largest move of any interval against the reference set, over every record."""
    base = np.asarray(reference, dtype=float)
    rows = np.asarray(records, dtype=float)
    if base.ndim != 1 or base.size == 0 or rows.ndim != 2 or rows.shape[1] != base.size or rows.shape[0] == 0:
        raise ValueError("records must be rows of the reference's length")
    if not (np.all(np.isfinite(base)) and np.all(np.isfinite(rows))):
        raise ValueError("intervals are not finite")
    return float(np.max(np.abs(rows - base)))


def slot_delays(input_rises, input_falls, output_rises, starts, stops, guard=0.0):
    """Delay in each window from the input's rising edge to the output's, or nan.

    A window gives nan when the input did not rise in it, or when the output did not
    rise at least guard before the input fell again (the slot was too short for the
    stage). Swapping rises and falls gives the falling delays the same way.
    """
    rises = np.asarray(input_rises, dtype=float)
    falls = np.asarray(input_falls, dtype=float)
    outputs = np.asarray(output_rises, dtype=float)
    if len(starts) != len(stops) or len(starts) == 0:
        raise ValueError("windows are empty or unpaired")
    if not np.isfinite(guard) or guard < 0:
        raise ValueError("guard must be finite and not negative")
    delays = np.full(len(starts), np.nan)
    for index, (start, stop) in enumerate(zip(starts, stops)):
        found = rises[(rises >= start) & (rises < stop)]
        if found.size > 1:
            raise ValueError("%d input edges between %.1f and %.1f ps" % (found.size, start * 1e12, stop * 1e12))
        if found.size == 0:
            continue
        turn = falls[falls > found[0]]
        end = min(stop, turn[0]) if turn.size else stop
        later = outputs[(outputs > found[0]) & (outputs < end - guard)]
        if later.size:
            delays[index] = later[0] - found[0]
    return delays


def largest_step_within(delays, low, high, codes=None, count=None):
    """Largest step between neighbouring codes where either code's delay lies in low to high.

    Returns the step and the lower code of its pair. With codes, the delays belong to
    those codes out of count, and a code inside the window must have its neighbours.
    """
    array = _delays(delays, "delays")
    inside = (array >= low) & (array <= high)
    pairs = [(first, second) for first, second in neighbours(codes, count, array.size, inside, "lies in the window")
             if inside[first] or inside[second]]
    if not pairs:
        raise ValueError("no code lies between %.1f and %.1f ps" % (low * 1e12, high * 1e12))
    first, second = max(pairs, key=lambda pair: abs(array[pair[1]] - array[pair[0]]))
    step = abs(array[second] - array[first])
    return float(step), int(first if codes is None else codes[first])


def held_codes(time, bits, rises, starts, stops, level):
    """Code on the bit columns (bit 0 first) at the one rising edge in each window, or -1.

    A window without exactly one edge gives -1.
    """
    times = np.asarray(time, dtype=float)
    levels = np.asarray(bits, dtype=float)
    edges = np.asarray(rises, dtype=float)
    if times.ndim != 1 or levels.ndim != 2 or levels.shape[0] != times.size or times.size < 2:
        raise ValueError("bits must be one column a bit over the time points")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(levels))) or np.any(np.diff(times) <= 0):
        raise ValueError("time must rise and every level be finite")
    if len(starts) != len(stops) or len(starts) == 0:
        raise ValueError("windows are empty or unpaired")
    codes = np.full(len(starts), -1)
    for index, (start, stop) in enumerate(zip(starts, stops)):
        found = edges[(edges >= start) & (edges < stop)]
        if found.size == 1:
            held = [np.interp(found[0], times, levels[:, bit]) > level for bit in range(levels.shape[1])]
            codes[index] = sum(1 << bit for bit, value in enumerate(held) if value)
    return codes
