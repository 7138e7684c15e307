import math
import random
import re

import numpy as np

from ptap.measure import edges, period_jitter_pp

STAGES = 10
PARAMETER = re.compile(r"(\w+)\s*=\s*(\S+)")


# NETLIST COPIES

def parse_subcircuits(text):
    """Subcircuits of a netlist by name, each as its .subckt line and body lines."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    blocks, current = {}, None
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ValueError("subcircuit %s opens inside %s" % (words[1], current))
            current = words[1]
            blocks[current] = [line]
        elif keyword == ".ends":
            if current is None:
                raise ValueError(".ends outside a subcircuit")
            current = None
        elif current is not None:
            blocks[current].append(line)
    if current is not None:
        raise ValueError("subcircuit %s has no .ends" % current)
    return blocks


def _defaults(header):
    return {name.lower(): value for name, value in PARAMETER.findall(header.split(None, 2)[-1])}


def _fins(line, values):
    found = re.search(r"\bnfin\s*=\s*(\{?\s*\w+\s*\}?)", line, re.I)
    if not found:
        raise ValueError("device without nfin: %s" % line.strip())
    text = found.group(1).strip("{} ")
    if not text.isdigit():
        text = values.get(text.lower(), "")
    if not text.isdigit() or int(text) < 1:
        raise ValueError("nfin does not resolve to a fin count: %s" % line.strip())
    return int(text)


def mismatch_copy(blocks, name, suffix, offset, path="", values=None):
    """Copy of a subcircuit and of every project subcircuit below it, with a threshold
    offset on each device. offset(path, fins) gives the offset in volts.

    Returns the copy's name and the texts of all copies, children first.
    """
    if name not in blocks:
        raise KeyError("no subcircuit %s" % name)
    header, *body = blocks[name]
    values = dict(_defaults(header), **(values or {}))
    copy_name = "%s_%s" % (name, suffix)
    words = header.split()
    out = [" ".join([words[0], copy_name] + words[2:])]
    texts = []
    for line in body:
        code = line.split("$")[0].rstrip()
        words = code.split()
        if not words or words[0].startswith("*"):
            out.append(line)
            continue
        kind = words[0][0].upper()
        here = "%s.%s" % (path, words[0].lower()) if path else words[0].lower()
        if kind == "N":
            draw = offset(here, _fins(code, values))
            out.append("%s delvtrand=%.6g" % (code, draw))
        elif kind == "X":
            plain = [word for word in words[1:] if "=" not in word]
            child = plain[-1]
            if child in blocks:
                given = {key.lower(): value for key, value in PARAMETER.findall(code)}
                child_copy, child_texts = mismatch_copy(
                    blocks, child, "%s_%s" % (suffix, words[0].lower()), offset, here, given)
                texts += child_texts
                position = len(words) - 1 - words[::-1].index(child)
                words[position] = child_copy
                out.append(" ".join(words))
            else:
                out.append(line)
        else:
            out.append(line)
    out.append(".ends %s" % copy_name)
    texts.append("\n".join(out))
    return copy_name, texts


def drawn_copies(blocks, tops, offset):
    """Drawn copies of the blocks under each of tops, as one netlist text."""
    texts = []
    for name in tops:
        texts += mismatch_copy(blocks, name, "drawn", offset)[1]
    return "\n\n".join(texts) + "\n"


def write_netlist(header, cells, folder, drawn):
    """netlist.spice in folder: the corner header, the cell netlist and drawn/drawn.spice."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "netlist.spice").write_text(".include %s\n.include %s\n.include %s\n"
                                          % (header, cells, drawn / "drawn.spice"))


def nominal(path, fins):
    """No offset on any device."""
    return 0.0


def gaussian_offsets(seed, sigma_one_fin):
    """Threshold draw of sigma_one_fin / sqrt(nfin) for each device path.

    Each device's draw depends on the seed and its own path only, so a device
    keeps its offset when others are added to the netlist.
    """
    if not sigma_one_fin >= 0:
        raise ValueError("sigma must not be negative")

    def offset(path, fins):
        return random.Random("%s/%s" % (seed, path)).gauss(0.0, sigma_one_fin / math.sqrt(fins))
    return offset


def move_gate(text, subcircuit, device, source, value):
    """Netlist text in which a series voltage source drives one device's gate in one subcircuit.

    The device's gate moves to a new node, which the source holds value above the old gate node.
    """
    lines = text.splitlines()
    opens = [k for k, line in enumerate(lines) if line.split()[:2] == [".subckt", subcircuit]]
    if len(opens) != 1:
        raise ValueError("%d subcircuits named %s" % (len(opens), subcircuit))
    end = next((k for k in range(opens[0] + 1, len(lines)) if lines[k].split()[:1] == [".ends"]), None)
    if end is None:
        raise ValueError("subcircuit %s has no .ends" % subcircuit)
    found = [k for k in range(opens[0] + 1, end) if lines[k].lower().split()[:1] == [device.lower()]]
    if len(found) != 1:
        raise ValueError("%d devices named %s in %s" % (len(found), device, subcircuit))
    words = lines[found[0]].split()
    if words[0][0].upper() != "N" or len(words) < 6 or "=" in "".join(words[1:5]):
        raise ValueError("%s in %s is not a four-terminal device: %s" % (device, subcircuit, lines[found[0]]))
    gate = words[2]
    moved = "%s_%s" % (gate, source.lower())
    if any(moved in line.split() for line in lines[opens[0]:end]):
        raise ValueError("node %s is already in %s" % (moved, subcircuit))
    words[2] = moved
    lines[found[0]] = " ".join(words)
    lines.insert(found[0] + 1, "%s %s %s %s" % (source, moved, gate, value))
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")


# TAP EDGES

def tap_table(tap_edges):
    """Rising edge times of taps 0 to 10, one row for each tap0 edge that crossed the line."""
    if len(tap_edges) != STAGES + 1:
        raise ValueError("%d taps given, %d needed" % (len(tap_edges), STAGES + 1))
    taps = [np.asarray(times, dtype=float) for times in tap_edges]
    for times in taps:
        if times.ndim != 1 or not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
            raise ValueError("tap edges must be finite and increasing")
    rows = []
    for start in taps[0]:
        row = [start]
        for times in taps[1:]:
            later = times[times > row[-1]]
            if later.size == 0:
                break
            row.append(later[0])
        if len(row) == STAGES + 1:
            rows.append(row)
    if len(rows) < 2:
        raise ValueError("fewer than two edges crossed the line")
    table = np.array(rows)
    if np.any(table[1:, 0] <= table[:-1, -1] - 0.5 * np.diff(table[:, 0])):
        raise ValueError("tap edges do not pair with tap0 edges")
    return table


def line_delay_errors(table, period):
    """Line delay minus the reference period for each row, positive when the line is slow."""
    if not period > 0:
        raise ValueError("period must be positive")
    table = np.asarray(table, dtype=float)
    return table[:, -1] - table[:, 0] - period


def step_gain(errors, row, step, rows=2):
    """Line delay change per volt of a vctl step made just after row, read that many rows later.

    The walk of the row before the step is taken out of the change.
    """
    errors = np.asarray(errors, dtype=float)
    if not 1 <= row < row + rows < len(errors) or rows < 1:
        raise ValueError("rows %d to %d are outside the record" % (row - 1, row + rows))
    if not np.isfinite(step) or step == 0:
        raise ValueError("no vctl step")
    walk = errors[row] - errors[row - 1]
    gain = (errors[row + rows] - errors[row] - rows * walk) / step
    if not np.isfinite(gain) or gain == 0:
        raise ValueError("the line delay did not answer the step")
    return float(gain)


def aimed_step(errors, row, rows_ahead, gain):
    """vctl step that cancels the error expected rows_ahead rows after row, at the walk of that row."""
    errors = np.asarray(errors, dtype=float)
    if not 1 <= row < len(errors):
        raise ValueError("row %d is outside the record" % row)
    if not np.isfinite(gain) or gain == 0 or not rows_ahead >= 0:
        raise ValueError("bad gain or row count")
    walk = errors[row] - errors[row - 1]
    return float(-(errors[row] + rows_ahead * walk) / gain)


def largest_magnitude(values):
    """The entry of a sequence that lies farthest from zero, with its sign."""
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values")
    return float(values[np.argmax(np.abs(values))])


def intervals(table):
    """The ten intervals that the converters compare, from the second row on.

    The first runs from tap10 of the row before to tap1, the others from tap k-1 to tap k.
    """
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != STAGES + 1 or table.shape[0] < 2:
        raise ValueError("need at least two rows of %d tap edges" % (STAGES + 1))
    spans = np.diff(table, axis=1)
    spans[1:, 0] = table[1:, 1] - table[:-1, -1]
    return spans[1:]


def residual_rms(rows):
    """rms deviation of each row's intervals from that row's mean, pooled over the rows."""
    rows = np.atleast_2d(np.asarray(rows, dtype=float))
    if rows.size == 0 or rows.shape[1] < 2 or not np.all(np.isfinite(rows)):
        raise ValueError("no intervals to compare")
    deviation = rows - rows.mean(axis=1, keepdims=True)
    return float(np.sqrt(np.mean(deviation ** 2)))


def time_constant(rows, first, last):
    """Trim time constant in rows, from the decay of the row-to-row change of the intervals.

    The change decays like the intervals themselves but needs no settled final row.
    """
    rows = np.asarray(rows, dtype=float)
    if not 0 <= first < last < len(rows) or last - first < 3:
        raise ValueError("rows %d to %d are outside the record or too few" % (first, last))
    change = np.sqrt((np.diff(rows[first:last + 1], axis=0) ** 2).mean(axis=1))
    if not np.all(np.isfinite(change)) or change[0] <= 0:
        raise ValueError("the intervals do not move")
    steps = np.flatnonzero(change > 0.05 * change[0])
    steps = steps[steps == np.arange(steps.size)]
    if steps.size < 3:
        raise ValueError("too few decaying rows to fit a time constant")
    slope = np.polyfit(steps, np.log(change[steps]), 1)[0]
    if slope >= 0:
        raise ValueError("the intervals do not decay")
    return -1.0 / slope


# COUPLING

def coupling(more, less, rows):
    """Line delay change over stage 1's delay change between two tap tables, on the rows given.

    more and less are the runs with converter 1 steering more and less current, with every
    other input alike, so the power-up drift and the even-order part of the answer cancel.
    """
    more = np.asarray(more, dtype=float)
    less = np.asarray(less, dtype=float)
    if more.ndim != 2 or less.ndim != 2 or more.shape[1] != STAGES + 1 or less.shape[1] != STAGES + 1:
        raise ValueError("need tap tables of %d columns" % (STAGES + 1))
    rows = list(rows)
    if not rows or any(not 0 <= row < min(len(more), len(less)) for row in rows):
        raise ValueError("rows %s are outside the records" % rows)
    launch = more[rows, 0] - less[rows, 0]
    stage_delay = (less[rows, -1] - less[rows, 0]).mean() / STAGES
    if not np.all(np.isfinite(launch)) or np.any(np.abs(launch) > 0.1 * abs(stage_delay)):
        raise ValueError("the two runs do not launch the same rows")
    stage = (more[rows, 1] - more[rows, 0]) - (less[rows, 1] - less[rows, 0])
    total = (more[rows, -1] - more[rows, 0]) - (less[rows, -1] - less[rows, 0])
    if not np.all(np.isfinite(total)) or not np.all(np.isfinite(stage)):
        raise ValueError("tap edges must be finite")
    if np.any(stage == 0) or np.any(np.sign(stage) != np.sign(stage[0])):
        raise ValueError("stage 1 did not answer the move")
    return float(total.sum() / stage.sum())


def coupled_gain(gain, coupling, share=0.9):
    """Loop gain with converter 1's second path, gain / (1 - share coupling)."""
    if not np.isfinite(gain) or gain <= 0 or not np.isfinite(coupling):
        raise ValueError("bad loop gain or coupling")
    rest = 1 - share * coupling
    if rest <= 0:
        raise ValueError("a coupling of %.3f leaves no loop" % coupling)
    return float(gain / rest)


# SETTLE SCHEDULE

def rows_for(time_constant, count, least=1):
    """Whole cycles that span count time constants of the given length in cycles."""
    if not np.isfinite(time_constant) or time_constant <= 0 or not np.isfinite(count) or count <= 0:
        raise ValueError("time constant and count must be positive")
    return max(int(math.ceil(count * time_constant - 1e-9)), least)


# OUTPUT CLOCK

def window_jitter(clock_edges, start, periods):
    """Peak-to-peak period jitter of the first periods + 1 rising edges from start on."""
    times = np.asarray(clock_edges, dtype=float)
    if periods < 2:
        raise ValueError("need at least two periods")
    after = times[times >= start]
    if after.size < periods + 1:
        raise ValueError("%d clock edges after %.4g, %d needed" % (after.size, start, periods + 1))
    return period_jitter_pp(after[:periods + 1])


def largest_step(time, start):
    """Largest time step of a record from the step that holds start to the end.

    wrdata prints ten digits, so the points that ngspice takes just after a breakpoint can print equal.
    """
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise ValueError("time must be finite and rising")
    if not time[0] <= start < time[-1]:
        raise ValueError("start %.4g is outside the record" % start)
    first = np.searchsorted(time, start, side="right") - 1
    return float(np.diff(time[first:]).max())


def clock_edges(time, value, vdd):
    return edges(time, value, 0.5 * vdd)


# LINE GAIN

def line_gain(points):
    """Slope of line delay against vctl from two (vctl, delay) points, in s/V."""
    if len(points) != 2:
        raise ValueError("two points needed")
    (v1, d1), (v2, d2) = points
    if not all(np.isfinite([v1, d1, v2, d2])) or v1 == v2:
        raise ValueError("points must be finite at two distinct vctl")
    return (d2 - d1) / (v2 - v1)


def vctl_for(points, period):
    """vctl at which the line delay equals the period, by the line through the two points."""
    gain = line_gain(points)
    if gain == 0:
        raise ValueError("the line delay does not move with vctl")
    v1, d1 = points[0]
    return v1 + (period - d1) / gain


# SEEDS

def named(text, known):
    """Names from a comma-separated list, each one of known, returned in the order of known."""
    if not isinstance(text, str):
        raise ValueError("names must be given as text")
    names = [word.strip() for word in text.split(",")]
    if not names or any(not name for name in names):
        raise ValueError("empty name in %r" % text)
    unknown = [name for name in names if name not in known]
    if unknown:
        raise ValueError("unknown %s in %r, expected some of %s" % (", ".join(unknown), text, ", ".join(known)))
    if len(set(names)) != len(names):
        raise ValueError("a name repeats in %r" % text)
    return tuple(name for name in known if name in names)


def largest(values):
    """Name and value of the largest entry of a mapping."""
    if not values:
        raise ValueError("no values")
    if not all(np.isfinite(value) for value in values.values()):
        raise ValueError("values must be finite")
    name = max(values, key=lambda key: values[key])
    return name, values[name]


def smallest(values):
    if not values:
        raise ValueError("no values")
    if not all(np.isfinite(value) for value in values.values()):
        raise ValueError("values must be finite")
    name = min(values, key=lambda key: values[key])
    return name, values[name]


def largest_magnitude_of(values):
    """Name and signed value of the entry of a mapping that lies farthest from zero."""
    if not values:
        raise ValueError("no values")
    if not all(np.isfinite(value) for value in values.values()):
        raise ValueError("values must be finite")
    name = max(values, key=lambda key: abs(values[key]))
    return name, values[name]


def ratios(numerators, denominators):
    """Per-seed ratio of two mappings with the same seeds."""
    if set(numerators) != set(denominators) or not numerators:
        raise ValueError("seeds do not match")
    out = {}
    for name in numerators:
        if not denominators[name] > 0:
            raise ValueError("seed %s has no positive denominator" % name)
        out[name] = numerators[name] / denominators[name]
    return out


def rail_distance(voltage, vdd):
    """Distance of a trim voltage to the nearer supply rail."""
    if not 0 < vdd or not np.isfinite(voltage):
        raise ValueError("bad trim voltage or supply")
    return min(voltage, vdd - voltage)
