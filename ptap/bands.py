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


def overlap_pct(low_ghz, high_ghz, target=TARGET_GHZ):
    """Least overlap of neighbouring codes' ranges, in percent of the narrower range.

    A pair of neighbouring codes counts when either of them reaches into the target
    band. A gap between the two ranges gives a negative overlap.
    """
    low = np.asarray(low_ghz, dtype=float)
    high = np.asarray(high_ghz, dtype=float)
    if low.shape != high.shape or low.ndim != 1 or low.size < 2:
        raise ValueError("ranges need two equal one-dimensional arrays of at least two codes")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))) or np.any(high <= low):
        raise ValueError("every range must be finite with its high end above its low end")

    serves = (high >= target[0]) & (low <= target[1])
    worst = None
    for code in range(low.size - 1):
        if not (serves[code] or serves[code + 1]):
            continue
        shared = min(high[code], high[code + 1]) - max(low[code], low[code + 1])
        narrower = min(high[code] - low[code], high[code + 1] - low[code + 1])
        value = 100.0 * shared / narrower
        worst = value if worst is None else min(worst, value)
    if worst is None:
        raise ValueError("no code reaches into %.1f to %.1f GHz" % target)
    return float(worst)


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


def slot_delays(input_rises, input_falls, output_rises, starts, stops):
    """Delay in each window from the input's rising edge to the output's, or nan.

    A window gives nan when the input did not rise in it, or when the output did not
    rise before the input fell again (the slot was too short for the stage).
    """
    rises = np.asarray(input_rises, dtype=float)
    falls = np.asarray(input_falls, dtype=float)
    outputs = np.asarray(output_rises, dtype=float)
    if len(starts) != len(stops) or len(starts) == 0:
        raise ValueError("windows are empty or unpaired")
    delays = np.full(len(starts), np.nan)
    for index, (start, stop) in enumerate(zip(starts, stops)):
        found = rises[(rises >= start) & (rises < stop)]
        if found.size > 1:
            raise ValueError("%d input edges between %.1f and %.1f ps" % (found.size, start * 1e12, stop * 1e12))
        if found.size == 0:
            continue
        turn = falls[falls > found[0]]
        end = min(stop, turn[0]) if turn.size else stop
        later = outputs[(outputs > found[0]) & (outputs < end)]
        if later.size:
            delays[index] = later[0] - found[0]
    return delays


def largest_step_within(delays, low, high):
    """Largest step between neighbouring codes where either code's delay lies in low to high."""
    array = _delays(delays, "delays")
    inside = (array >= low) & (array <= high)
    pairs = inside[:-1] | inside[1:]
    if not np.any(pairs):
        raise ValueError("no code lies between %.1f and %.1f ps" % (low * 1e12, high * 1e12))
    steps = np.where(pairs, np.abs(np.diff(array)), -1.0)
    code = int(np.argmax(steps))
    return float(steps[code]), code
