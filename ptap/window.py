"""The sampler's early/late window and its flags, read on the IP's own tap edges."""

import numpy as np

from ptap import spice

# A flag is a valid level only above HIGH or below LOW times vdd.
HIGH = 0.8
LOW = 0.2

# REPLAY
# A recorded edge is kept from SPAN[0] before its crossing to SPAN[1] after it. The tap0
# crossing is replayed at FIRST and the flags read READ_AFTER it. The brackets hold both
# edges of the window before and after the input inverters took their low threshold.
TAP0_SPAN = (0.15e-9, 0.3e-9)
TAP10_SPAN = (0.12e-9, 0.3e-9)
FIRST = 0.2e-9
READ_AFTER = 0.25e-9
MAX_STEP = 2e-12
BRACKETS_PS = {"early": (-60.0, 0.0), "late": (-10.0, 50.0)}
RESOLUTION_PS = 0.5


class WindowError(ValueError):
    pass


# RECORDED EDGES

def edge_segment(time, wave, crossing, before, after, tolerance=0.5e-3):
    """A recorded tap from `before` ahead of a crossing to `after` past it, times relative to the crossing.

    Points that a straight line between their neighbours already gives within tolerance
    (V) are dropped, so that many copies fit in one deck.
    """
    time = np.asarray(time, float)
    wave = np.asarray(wave, float)
    if time.size != wave.size or time.size < 2:
        raise WindowError("record of %d times and %d values" % (time.size, wave.size))
    start, stop = crossing - before, crossing + after
    if start < time[0] or stop > time[-1]:
        raise WindowError("the record from %.4g to %.4g s does not hold %.4g to %.4g s"
                          % (time[0], time[-1], start, stop))
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(times, time, wave)
    kept = [0]
    for k in range(1, times.size - 1):
        anchor = kept[-1]
        span = slice(anchor + 1, k + 2)
        line = np.interp(times[span], [times[anchor], times[k + 1]], [values[anchor], values[k + 1]])
        if np.max(np.abs(line - values[span])) > tolerance:
            kept.append(k)
    kept.append(times.size - 1)
    return times[kept] - crossing, values[kept]


def pwl_text(name, node, segment, at):
    """A PWL source that holds the segment's first value until the segment, placed with its crossing at `at`."""
    times, values = segment
    if at + times[0] <= 0:
        raise WindowError("segment placed at %.4g s starts before time zero" % at)
    points = [(0.0, values[0])] + [(at + t, v) for t, v in zip(times, values)]
    return "V%s %s 0 PWL(%s)\n" % (name, node, " ".join("%.6gps %.6g" % (t * 1e12, v) for t, v in points))


# DECK

def sampler_deck(includes, tap0, tap10, offsets, levels, first, read_after, maxstep=1e-12):
    """A deck of one ptap_sample for each offset, all on the same tap0 edge and each on the tap10 edge
    moved to the tap0 crossing plus its offset. levels holds vctl, vhi and vlo. The flags are
    printed read_after the tap0 crossing."""
    lines = ["* ptap_sample on recorded tap0 and tap10 edges"]
    lines += [".include %s" % path for path in includes]
    lines += ["Vdd vdd 0 {vdd}"]
    lines += ["V%s %s 0 %.6g" % (name, name, levels[name]) for name in ("vctl", "vhi", "vlo")]
    text = "\n".join(lines) + "\n" + pwl_text("tap0", "tap0", tap0, first)
    for k, offset in enumerate(offsets):
        text += pwl_text("tap10_%d" % k, "t10_%d" % k, tap10, first + offset)
        text += ("X%d tap0 0 0 0 0 0 0 0 0 0 t10_%d vctl vhi vlo" % (k, k)
                 + "".join(" q%d_%d" % (tap, k) for tap in range(1, 11))
                 + " early_%d late_%d vc_hi_%d vc_lo_%d vdd 0 ptap_sample\n" % (k, k, k, k))
    at = first + read_after
    control = [".control", "set noaskquit", "tran %.6gp %.6gp" % (maxstep * 1e12, at * 1e12 + 5)]
    for k in range(len(offsets)):
        for flag in FLAGS:
            node = "q10_%d" % k if flag == "q10" else "%s_%d" % (flag, k)
            control.append("meas tran %s_%d find v(%s) at=%.6gps" % (flag, k, node, at * 1e12))
    control += ["echo PTAP_END", ".endc", ".end", ""]
    return text + "\n".join(control)


FLAGS = ("early", "q10", "late")


def read_flags(text, count, vdd):
    """Each flag's level over the deck's offsets: 1, 0, or None where it holds no valid level."""
    flags = {}
    for flag in FLAGS:
        names = ["%s_%d" % (flag, k) for k in range(count)]
        values = spice.measures(text, names)
        flags[flag] = [1 if values[name] > HIGH * vdd else 0 if values[name] < LOW * vdd else None
                       for name in names]
    return flags


# EDGES

# Level of each flag at the far negative offsets (tap10 well ahead of tap0).
BEFORE = {"early": 1, "q10": 1, "late": 0}


def bisect_edges(run, brackets, resolution):
    """Edges of the flags named in brackets, each as (offset, bracket width), by bisection.

    run(offsets) returns the flags at each offset, as read_flags gives them. brackets
    gives each flag a (low, high) range of offsets, whose ends must read the flag's level
    before and after its edge. An offset with no valid level counts as past the edge.
    Returns the edges and the number of reads with no valid level.
    """
    names = [flag for flag in FLAGS if flag in brackets]
    if not names or len(names) != len(brackets):
        raise WindowError("brackets must name early, q10 or late: %s" % sorted(brackets))
    bounds = {flag: [float(bound) for bound in brackets[flag]] for flag in names}
    for flag in names:
        low, high = bounds[flag]
        if not low < high:
            raise WindowError("%s bracket %s does not rise" % (flag, brackets[flag]))
    ends = run([bound for flag in names for bound in bounds[flag]])
    for k, flag in enumerate(names):
        low, high = ends[flag][2 * k], ends[flag][2 * k + 1]
        if low != BEFORE[flag] or high != 1 - BEFORE[flag]:
            raise WindowError("%s reads %s and %s at the ends of its bracket %.1f to %.1f"
                              % (flag, low, high, bounds[flag][0], bounds[flag][1]))
    unsure = 0
    while max(high - low for low, high in bounds.values()) > resolution:
        middles = [sum(bounds[flag]) / 2 for flag in names]
        flags = run(middles)
        for k, flag in enumerate(names):
            level = flags[flag][k]
            unsure += level is None
            bounds[flag][0 if level == BEFORE[flag] else 1] = middles[k]
    return {flag: ((low + high) / 2, high - low) for flag, (low, high) in bounds.items()}, unsure


def read_window(run_deck, includes, tap0, tap10, levels, vdd):
    """Early and late edges of ptap_sample on recorded tap0 and tap10 segments, by bisection.

    run_deck(text, name) runs a deck and returns its log. Returns the edges as
    bisect_edges gives them, the reads with no valid level and the number of runs.
    """
    runs = []

    def flags(offsets):
        deck = sampler_deck(includes, tap0, tap10, [offset * 1e-12 for offset in offsets], levels, FIRST,
                            READ_AFTER, MAX_STEP)
        runs.append(offsets)
        return read_flags(run_deck(deck, "window%d" % len(runs)), len(offsets), vdd)

    edges, unsure = bisect_edges(flags, BRACKETS_PS, RESOLUTION_PS)
    return edges, unsure, len(runs)


def margins(edges, errors):
    """How far the errors lie inside the early and the late edge; negative where one lies outside."""
    return min(errors) - edges["early"][0], edges["late"][0] - max(errors)


# FLAGS IN LOCK

def flag_share(time, early, late, ref, cycles, vdd):
    """Share of the given reference cycles with early or late high, and the count of each.

    A cycle's flags are read just before the next tap0 edge, where the window flops hold
    their decision on that cycle's tap0 edge.
    """
    time = np.asarray(time, float)
    if not cycles:
        raise WindowError("no cycles to read")
    raised = {"early": 0, "late": 0, "either": 0}
    for n in cycles:
        if n + 1 >= len(ref):
            raise WindowError("cycle %d has no next tap0 edge" % n)
        at = ref[n + 1] - 0.05 * (ref[n + 1] - ref[n])
        if not time[0] <= at <= time[-1]:
            raise WindowError("cycle %d is read outside the record" % n)
        high = {}
        for name, wave in (("early", early), ("late", late)):
            value = float(np.interp(at, time, wave))
            if LOW * vdd <= value <= HIGH * vdd:
                raise WindowError("%s holds no valid level (%.3f V) at the end of cycle %d" % (name, value, n))
            high[name] = value > HIGH * vdd
            raised[name] += int(high[name])
        raised["either"] += int(high["early"] or high["late"])
    return raised["either"] / len(cycles), raised
