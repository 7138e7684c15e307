"""Random jitter from impulse sensitivities, device noise and the sampled loop."""

from typing import NamedTuple, Sequence

import numpy as np

BAND = (10e3, 100e6)
PATHS = ("direct", "line", "control")
ALIASES = 200          # images of the reference rate folded into the band
GRID_STEP = 1e-12      # sensitivity resampled to this step before the transform


class Spectrum(NamedTuple):
    """One-sided noise current density, A^2/Hz, against frequency."""
    frequency: np.ndarray
    density: np.ndarray


class Source(NamedTuple):
    name: str
    block: str
    path: str                 # direct, line or control
    phases: np.ndarray        # s, kick times within the cycle
    sensitivity: np.ndarray   # s/C for direct and line, C/C for control
    spectra: Sequence[Spectrum]   # one per phase, the bias point of that instant
    scale: float = 1.0        # power factor for identical independent copies
    copies: int = 1           # coherent repeats of the window within one cycle


def spectrum(frequency, amplitude):
    """Spectrum from ngspice's noise density in A/sqrt(Hz)."""
    frequency = np.asarray(frequency, dtype=float)
    amplitude = np.asarray(amplitude, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or frequency.shape != amplitude.shape:
        raise ValueError("a spectrum needs two matching columns of at least two points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(amplitude))):
        raise ValueError("spectrum is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("spectrum frequencies must be positive and increasing")
    if np.any(amplitude < 0):
        raise ValueError("noise density is negative")
    return Spectrum(frequency, amplitude ** 2)


def density_at(spec, frequency):
    """Log-log interpolation. Flat above the last point, first slope below the first."""
    f = np.abs(np.asarray(frequency, dtype=float))
    logf = np.log(spec.frequency)
    logd = np.log(np.maximum(spec.density, 1e-300))
    result = np.exp(np.interp(np.log(np.maximum(f, 1e-3)), logf, logd))
    slope = (logd[1] - logd[0]) / (logf[1] - logf[0])
    below = f < spec.frequency[0]
    result[below] = spec.density[0] * (np.maximum(f[below], 1e-3) / spec.frequency[0]) ** slope
    return result


# LOOP

def loop_gain(pump_current, line_gain, capacitance):
    """K = Icp K_DL / C, the phase error removed per reference cycle."""
    values = np.array([pump_current, line_gain, capacitance], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values[[0, 2]] <= 0) or values[1] == 0:
        raise ValueError("loop gain needs a positive current and capacitance and a line gain")
    gain = pump_current * abs(line_gain) / capacitance
    if not 0 < gain < 2:
        raise ValueError("K = %g gives no stable first-order sampled loop" % gain)
    return gain


def transfer(path, frequency, period, gain, control_gain=0.0):
    """Per-cycle transfer from a source's timing to the output's timing."""
    if path not in PATHS:
        raise ValueError("unknown path %r" % path)
    z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float) * period)
    if path == "direct":
        return np.ones_like(z)
    if path == "line":
        # the loop removes the line's total delay error a cycle later
        return (1 - 1 / z) / (1 - (1 - gain) / z)
    return control_gain * (1 / z) / (1 - (1 - gain) / z)


# SOURCES

def _check(source, period):
    if source.path not in PATHS:
        raise ValueError("%s: unknown path %r" % (source.name, source.path))
    phases = np.asarray(source.phases, dtype=float)
    values = np.asarray(source.sensitivity, dtype=float)
    if phases.ndim != 1 or phases.size < 2 or phases.shape != values.shape:
        raise ValueError("%s: needs at least two phases with one sensitivity each" % source.name)
    if len(source.spectra) != phases.size:
        raise ValueError("%s: %d spectra for %d phases" % (source.name, len(source.spectra), phases.size))
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise ValueError("%s: sensitivity is not finite" % source.name)
    if np.any(np.diff(phases) <= 0):
        raise ValueError("%s: phases must increase" % source.name)
    if phases[-1] - phases[0] > period:
        raise ValueError("%s: phases span more than one cycle" % source.name)
    if source.scale < 0 or source.copies < 1:
        raise ValueError("%s: bad scale or copies" % source.name)
    return phases, values


def timing_psd(source, frequency, period):
    """One-sided PSD of the source's timing, s^2/Hz, before the loop.

    The sensitivity is linear between kicks and zero outside them. Each instant's noise
    is the spectrum of its bias point, treated as one modulated process, and every image
    of the reference rate up to ALIASES folds into the band.
    """
    phases, values = _check(source, period)
    grid = np.arange(phases[0], phases[-1] + GRID_STEP / 2, GRID_STEP)
    gamma = np.interp(grid, phases, values)
    nearest = np.abs(grid[:, None] - phases[None, :]).argmin(axis=1)
    order = np.arange(-ALIASES, ALIASES + 1)
    result = np.zeros(len(frequency))
    for i, f in enumerate(frequency):
        images = f + order / period
        roots = np.empty((len(phases), images.size))
        for k, spec in enumerate(source.spectra):
            roots[k] = np.sqrt(density_at(spec, images))
        weight = gamma[:, None] * roots[nearest] * GRID_STEP
        kernel = np.exp(-2j * np.pi * grid[:, None] * images[None, :])
        transform = np.sum(weight * kernel, axis=0)
        if source.copies > 1:
            shifts = np.arange(source.copies) * period / source.copies
            transform *= np.mean(np.exp(-2j * np.pi * shifts[:, None] * images[None, :]), axis=0)
        # images on both sides, each carrying half of the one-sided density, and a one-sided result
        result[i] = np.sum(np.abs(transform) ** 2)
    return result * source.scale


def frequencies(points=60):
    return np.logspace(np.log10(BAND[0]), np.log10(BAND[1]), points)


def output_psd(source, frequency, period, gain, control_gain):
    raw = timing_psd(source, frequency, period)
    return raw * np.abs(transfer(source.path, frequency, period, gain, control_gain)) ** 2


def rms(frequency, psd):
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.size < 2 or frequency.shape != psd.shape or np.any(psd < 0):
        raise ValueError("rms needs a PSD on at least two frequencies")
    return float(np.sqrt(np.trapezoid(psd, frequency)))


def phase_noise_dbc(psd, carrier):
    """L(f) of the output carrier from its one-sided timing PSD."""
    return 10 * np.log10((2 * np.pi * carrier) ** 2 * np.asarray(psd) / 2)


# SAMPLED SOURCES

def steering_pattern(stages):
    """rms tap shift over the output edges for one unit of stage delay on each converter.

    The converters share one trim tail, so current steered away from one stage goes to
    the other nine in equal parts and the line's total delay does not move.
    """
    if int(stages) != stages or stages < 2:
        raise ValueError("a steering pattern needs at least two stages")
    stages = int(stages)
    share = np.full((stages, stages), -1.0 / (stages - 1))
    np.fill_diagonal(share, 1.0)
    taps = np.cumsum(share, axis=0)      # tap k shift for converter m
    return float(np.sqrt(np.mean(np.sum(taps ** 2, axis=1))))


def sampled_psd(sigma, period, frequency):
    """One-sided PSD of a timing error drawn afresh every cycle and held for it."""
    frequency = np.asarray(frequency, dtype=float)
    if not (np.isfinite(sigma) and sigma >= 0 and period > 0):
        raise ValueError("sampled noise needs a finite sigma and a positive period")
    if np.any(frequency <= 0) or np.any(frequency > 0.5 / period):
        raise ValueError("sampled noise is white only from 0 to half the sample rate")
    return np.full(frequency.shape, 2 * sigma ** 2 * period)


# BUDGET

class Share(NamedTuple):
    block: str
    rms: float
    budget: float


def combine(sources, period, gain, control_gain, points=60):
    """rms jitter of every source and the root sum square of each block."""
    frequency = frequencies(points)
    per_source = {}
    curves = {}
    for source in sources:
        psd = output_psd(source, frequency, period, gain, control_gain)
        per_source[source.name] = rms(frequency, psd)
        curves[source.name] = psd
    blocks = {}
    for source in sources:
        blocks[source.block] = blocks.get(source.block, 0.0) + per_source[source.name] ** 2
    return frequency, curves, per_source, {block: float(np.sqrt(power)) for block, power in blocks.items()}


def shares(blocks, budgets):
    missing = sorted(set(budgets) - set(blocks))
    if missing:
        raise ValueError("no estimate for %s" % ", ".join(missing))
    extra = sorted(set(blocks) - set(budgets))
    if extra:
        raise ValueError("no budget for %s" % ", ".join(extra))
    return [Share(block, blocks[block], budgets[block]) for block in budgets]


def total(values):
    return float(np.sqrt(np.sum(np.square(list(values)))))


def worst_share(entries):
    """The block that uses the largest part of its own budget."""
    if not entries:
        raise ValueError("no shares")
    return max(entries, key=lambda share: share.rms / share.budget)
