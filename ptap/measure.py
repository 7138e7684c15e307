from typing import NamedTuple

import numpy as np

EDGES_PER_PERIOD = 10
GOLDEN = (np.sqrt(5.0) - 1.0) / 2.0


class Decay(NamedTuple):
    offset: float      # d
    amplitude: float   # A
    gain: float        # K
    residual: float    # rms


def _series(values, name, minimum):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < minimum:
        raise ValueError("%s needs at least %d values in one dimension" % (name, minimum))
    if not np.all(np.isfinite(array)):
        raise ValueError("%s is not finite" % name)
    return array


def _increasing(values, name, minimum):
    array = _series(values, name, minimum)
    if np.any(np.diff(array) <= 0):
        raise ValueError("%s is not strictly increasing" % name)
    return array


# EDGES

def edges(time, value, level, rising=True):
    """Linearly interpolated times at which value crosses level."""
    time = _series(time, "time", 2)
    value = _series(value, "value", 2)
    if time.size != value.size:
        raise ValueError("time has %d samples and value %d" % (time.size, value.size))
    if np.any(np.diff(time) < 0):
        raise ValueError("time goes backwards")
    if not np.isfinite(level):
        raise ValueError("level is not finite")

    below = value < level
    if rising:
        index = np.flatnonzero(below[:-1] & ~below[1:])
    else:
        index = np.flatnonzero(~below[:-1] & below[1:])
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


# PERIOD JITTER

def _periods(edge_times):
    return np.diff(_increasing(edge_times, "edge times", 3))


def period_jitter_pp(edge_times):
    periods = _periods(edge_times)
    return float(periods.max() - periods.min())


def period_jitter_rms(edge_times):
    return float(np.std(_periods(edge_times)))


# LOOP PHASE ERROR

def cycle_errors(ref_edges, fb_edges):
    """Per-cycle error e[n] = f[n] - r[n+1], positive when tap10 lags.

    f[n] is the tap10 edge launched by the tap0 edge r[n].
    """
    ref = _increasing(ref_edges, "reference edges", 2)
    fb = _increasing(fb_edges, "feedback edges", 1)
    if fb.size > ref.size:
        raise ValueError("%d feedback edges for %d reference edges" % (fb.size, ref.size))

    count = min(fb.size, ref.size - 1)
    errors = fb[:count] - ref[1:count + 1]
    # A missed or extra edge shifts the pairing by a whole period.
    if np.any(fb[:count] <= ref[:count]) or np.any(
            np.abs(errors) >= np.diff(ref)[:count] / 2):
        raise ValueError("feedback edges do not pair with reference edges")
    return errors


def _best_gain(cost):
    """Gain in (0, 1) that minimizes cost, by a grid scan and golden-section refinement."""
    grid = np.linspace(0.001, 0.999, 999)
    best = int(np.argmin([cost(gain) for gain in grid]))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)]
    while high - low > 1e-9:
        left = high - GOLDEN * (high - low)
        right = low + GOLDEN * (high - low)
        if cost(left) < cost(right):
            high = right
        else:
            low = left
    return (low + high) / 2


def fit_decay(errors, start=0):
    """Least-squares fit of e(n) = offset + amplitude (1 - gain)^n to errors[start:]."""
    if start < 0:
        raise ValueError("start must not be negative")
    record = _series(errors, "error record", start + 4)[start:]
    steps = np.arange(record.size)

    def solve(gain):
        shape = (1.0 - gain) ** steps
        centred = shape - shape.mean()
        amplitude = centred @ (record - record.mean()) / (centred @ centred)
        offset = record.mean() - amplitude * shape.mean()
        residual = record - offset - amplitude * shape
        return offset, amplitude, residual @ residual

    gain = _best_gain(lambda gain: solve(gain)[2])

    if gain < 0.005 or gain > 0.995:
        raise ValueError("error record is not decaying (best gain %.4f)" % gain)
    offset, amplitude, cost = solve(gain)
    return Decay(float(offset), float(amplitude), float(gain), float(np.sqrt(cost / record.size)))


# PERIOD STEP

STEP_SIGNIFICANCE = 10.0   # fitted amplitude over the rms residual below which no step is seen


def _best_exponential(record):
    """amplitude, gain and rms residual of the least-squares record[m] = amplitude (1 - gain)^m, no offset."""
    steps = np.arange(record.size)

    def solve(gain):
        shape = (1.0 - gain) ** steps
        amplitude = shape @ record / (shape @ shape)
        residual = record - amplitude * shape
        return amplitude, residual @ residual

    gain = _best_gain(lambda gain: solve(gain)[1])
    amplitude, cost = solve(gain)
    return float(amplitude), float(gain), float(np.sqrt(cost / record.size))


def _single_decay_fault(what, amplitude, gain, residual):
    """Why the best exponential is not one decay, or None where it is."""
    if gain < 0.005 or gain > 0.995:
        return "%s is not decaying (best gain %.4f)" % (what, gain)
    if abs(amplitude) < STEP_SIGNIFICANCE * residual:
        return ("no single decay in the %s (best gain %.4f, amplitude %.3g, residual %.3g)"
                % (what, gain, amplitude, residual))
    return None


def _fit_exponential(record, what):
    """amplitude, gain and rms residual of record[m] = amplitude (1 - gain)^m, no offset; one decay or an error."""
    amplitude, gain, residual = _best_exponential(record)
    fault = _single_decay_fault(what, amplitude, gain, residual)
    if fault:
        raise ValueError(fault)
    return amplitude, gain, residual


def fit_step(errors, offset, start=0):
    """Fit of e(n) = offset + amplitude (1 - gain)^n to errors[start:] with the offset given.

    offset is the static error read before the step. With it free, a short record
    trades the offset against a slow decay.
    """
    if start < 0:
        raise ValueError("start must not be negative")
    if not np.isfinite(offset):
        raise ValueError("offset is not finite")
    record = _series(errors, "error record", start + 4)[start:] - offset
    amplitude, gain, residual = _fit_exponential(record, "error record")
    return Decay(float(offset), amplitude, gain, residual)


def fit_corrections(errors, start):
    """Fit of the corrections c(m) = e(start+m+1) - e(start+m) to amplitude (1 - gain)^m.

    A transient before the step that decays with the loop's own gain adds to the corrections as
    the same exponential, and a static error drops out of them, so nothing is taken
    as given. offset is returned as nan, because the corrections do not carry it.
    """
    if start < 0:
        raise ValueError("start must not be negative")
    moves = np.diff(_series(errors, "error record", start + 5)[start:])
    amplitude, gain, residual = _fit_exponential(moves, "corrections")
    return Decay(float("nan"), amplitude, gain, residual)


def best_corrections(errors, start):
    """The least-squares exponential of fit_corrections, kept where it is not one decay.

    Returns the Decay (offset nan) and None where the fit is one decay, or the reason
    it is not: a gain outside 0.005 to 0.995, or an amplitude under STEP_SIGNIFICANCE
    times the rms residual. A record that is too short or not finite still raises.
    """
    if start < 0:
        raise ValueError("start must not be negative")
    moves = np.diff(_series(errors, "error record", start + 5)[start:])
    amplitude, gain, residual = _best_exponential(moves)
    return (Decay(float("nan"), amplitude, gain, residual),
            _single_decay_fault("corrections", amplitude, gain, residual))


def drift_before(errors, start, cycles):
    """Mean change of the error a cycle over the cycles errors[start - cycles:start]."""
    if cycles < 2 or start - cycles < 0:
        raise ValueError("%d cycles before record %d give no drift" % (cycles, start))
    record = _series(errors, "error record", start)[start - cycles:start]
    return float(np.mean(np.diff(record)))


def common_mode_move(levels):
    """Mean change a cycle of the mean of several nodes, from their levels at successive
    marks (one row a mark, one column a node)."""
    array = np.asarray(levels, dtype=float)
    if array.ndim != 2 or array.shape[0] < 2 or array.shape[1] < 1:
        raise ValueError("levels need at least two marks of at least one node")
    if not np.all(np.isfinite(array)):
        raise ValueError("levels are not finite")
    return float(np.mean(np.diff(array.mean(axis=1))))


def step_corrections(errors, offset, start):
    """Each cycle's move of the error from errors[start] on, and whether it was toward offset.

    A move is of the right sign when it has the opposite sign to the error, less
    offset, of the cycle before it.
    """
    if start < 0:
        raise ValueError("start must not be negative")
    if not np.isfinite(offset):
        raise ValueError("offset is not finite")
    record = _series(errors, "error record", start + 2)[start:]
    moves = np.diff(record)
    right = moves * (record[:-1] - offset) < 0
    return moves, right


def first_correction_excess(errors, offset, start, gain):
    """First correction after errors[start] over the loop's own, gain times (errors[start] - offset), less one."""
    if not np.isfinite(gain) or gain <= 0:
        raise ValueError("loop gain %r is not a positive number" % gain)
    moves, _ = step_corrections(errors, offset, start)
    step = _series(errors, "error record", start + 2)[start] - offset
    if step == 0:
        raise ValueError("no error left at record %d to correct" % start)
    return float(moves[0] / (-gain * step) - 1)


# REFERENCE SPUR

def _sideband(rising, falling, omega, span):
    """Fourier coefficient of a rail-to-rail square wave at omega, from its edges."""
    phase = np.exp(-1j * omega * rising) - np.exp(-1j * omega * falling)
    return phase.sum() / (1j * omega * span)


def spur_dbc(rising, falling, period):
    """Larger first reference sideband of the combined clock over its carrier, in dBc.

    Both edges count. The record must hold whole reference periods, ten rising
    edges each, and each rising edge is paired with the falling edge after it.
    period must be the run's own reference period.
    """
    rising = _increasing(rising, "rising edges", EDGES_PER_PERIOD)
    falling = _increasing(falling, "falling edges", EDGES_PER_PERIOD)
    if not np.isfinite(period) or period <= 0:
        raise ValueError("period must be positive")
    if rising.size % EDGES_PER_PERIOD:
        raise ValueError("%d rising edges are not whole reference periods" % rising.size)
    if falling.size != rising.size:
        raise ValueError("%d falling edges for %d rising edges" % (falling.size, rising.size))
    following = np.append(rising[1:], rising[0] + period * rising.size / EDGES_PER_PERIOD)
    if np.any(falling <= rising) or np.any(falling >= following):
        raise ValueError("falling edges do not alternate with rising edges")

    output_period = period / EDGES_PER_PERIOD
    index = np.arange(rising.size)
    deviation = rising - rising[0] - index * output_period
    if np.max(np.abs(deviation - deviation.mean())) >= output_period / 4:
        raise ValueError("edges do not follow a grid of %g" % output_period)

    # The record spans whole reference periods, so the carrier and both sidebands
    # fall on exact bins of its Fourier series.
    span = period * rising.size / EDGES_PER_PERIOD
    carrier = 2 * np.pi / output_period
    offset = 2 * np.pi / period
    level = abs(_sideband(rising, falling, carrier, span))
    worst = max(abs(_sideband(rising, falling, carrier + sign * offset, span)) for sign in (-1, 1))
    return 20 * np.log10(worst / level) if worst > 0 else -np.inf
