import math
from pathlib import Path
from typing import NamedTuple

import numpy as np

STAGES = 10
CODES = range(64)
REFERENCES_HZ = (400e6, 500e6)
TEMPERATURES_C = (-40.0, 105.0)
WINDOW_V = (0.27, 0.43)   # tracking window at 0.7 V; the corner's own ladder levels widen it
WORST_CSCALE = 0.85


class LockPoint(NamedTuple):
    reference_hz: float
    temp_c: float
    code: int
    vctl: float
    line_gain_ps_per_v: float   # magnitude, whole line
    pump_ua: float              # the larger of up and down, DC
    gain: float                 # K, with the detector's charge per ps of lag (pd_gain times pump_ua)
    bandwidth_hz: float


# PARAMETER FILE

def read_params(path):
    """name -> value from a parameter file; every line is blank, a comment, or a name and a number."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise ValueError("%s:%d: not a name and a number: %r" % (path, number, line))
        try:
            value = float(words[1])
        except ValueError:
            raise ValueError("%s:%d: %r is not a number" % (path, number, words[1]))
        if not math.isfinite(value):
            raise ValueError("%s:%d: %s is not finite" % (path, number, words[0]))
        if words[0] in values:
            raise ValueError("%s:%d: %s given twice" % (path, number, words[0]))
        values[words[0]] = value
    return values


# STARVED STAGE IN VCTL

MAX_DELAY_PS = 1.0e5   # below the knee, as the model holds it


def starved_curve(grid_v, points):
    """(knee, fixed, charge) of t = fixed + charge / (v - knee) through three table points."""
    (v0, v1, v2), (y0, y1, y2) = np.asarray(grid_v, dtype=float), np.asarray(points, dtype=float)
    if not (y0 > y1 > y2):
        raise ValueError("stage delays %s do not fall with vctl" % list(points))
    ratio = (y0 - y1) / (y1 - y2) * (v2 - v1) / (v1 - v0)
    if not ratio > 1.0 + 1e-6:
        raise ValueError("stage delays %s do not curve as a starved stage does" % list(points))
    knee = (ratio * v0 - v2) / (ratio - 1.0)
    charge = (y0 - y1) / (1.0 / (v0 - knee) - 1.0 / (v1 - knee))
    return knee, y0 - charge / (v0 - knee), charge


def starved_delay(grid_v, points, v):
    """Delay (ps) and its slope in vctl (ps/V) of the model's stage equation."""
    knee, fixed, charge = starved_curve(grid_v, points)
    if v <= knee or fixed + charge / (v - knee) >= MAX_DELAY_PS:
        return MAX_DELAY_PS, 0.0
    return fixed + charge / (v - knee), -charge / (v - knee) ** 2


class Tables:
    """The model's line and pump tables (model/ptap_params.sv), with the same equations."""

    def __init__(self, values):
        def get(name):
            if name not in values:
                raise ValueError("parameter %s missing" % name)
            return float(values[name])

        def count(name, low, high):
            value = get(name)
            if value != int(value) or not low <= value <= high:
                raise ValueError("%s = %g is not a whole number from %d to %d" % (name, value, low, high))
            return int(value)

        self.vdd = get("vdd_v")
        self.grid_v = np.array([get("grid_vctl_%d_v" % k) for k in range(3)])
        self.codes = np.array([get("grid_code_%d" % j) for j in range(count("grid_codes", 1, 3))])
        self.temps = np.array([get("grid_temp_%d_c" % i) for i in range(count("grid_temps", 1, 2))])
        self.stage_ps = np.array([[[get("stage_ps_t%d_c%d_v%d" % (i, j, k)) for k in range(3)]
                                   for j in range(self.codes.size)] for i in range(self.temps.size)])
        self.pump_up = np.array([get("pump_up_ua_v%d" % k) for k in range(3)])
        self.pump_dn = np.array([get("pump_dn_ua_v%d" % k) for k in range(3)])
        self.cap_ff = get("cap_ff")
        self.pd_gain = get("pd_gain")
        self.window = (min(WINDOW_V[0], get("vlo_v")), max(WINDOW_V[1], get("vhi_v")))
        if np.any(np.diff(self.grid_v) <= 0) or np.any(np.diff(self.codes) <= 0) or np.any(np.diff(self.temps) <= 0):
            raise ValueError("table grid is not ascending")
        if (np.any(self.stage_ps <= 0) or np.any(self.pump_up <= 0) or np.any(self.pump_dn <= 0) or self.cap_ff <= 0
                or self.pd_gain <= 0):
            raise ValueError("table delays, currents, the detector gain and the capacitor must be positive")

    # QUADRATIC IN VCTL (PUMP)
    def _weights(self, v):
        v0, v1, v2 = self.grid_v
        return np.array([(v - v1) * (v - v2) / ((v0 - v1) * (v0 - v2)),
                         (v - v0) * (v - v2) / ((v1 - v0) * (v1 - v2)),
                         (v - v0) * (v - v1) / ((v2 - v0) * (v2 - v1))])

    def _in_vctl(self, points, v):
        return starved_delay(self.grid_v, points, v)

    def _at_temp(self, i, code, v):
        if self.codes.size == 1:
            return self._in_vctl(self.stage_ps[i][0], v)
        j = 0
        while j < self.codes.size - 2 and code > self.codes[j + 1]:
            j += 1
        low = self._in_vctl(self.stage_ps[i][j], v)
        high = self._in_vctl(self.stage_ps[i][j + 1], v)
        share = (code - self.codes[j]) / (self.codes[j + 1] - self.codes[j])
        return low[0] + (high[0] - low[0]) * share, low[1] + (high[1] - low[1]) * share

    def stage(self, code, v, temp_c):
        """One stage's delay (ps) and its slope in vctl (ps/V)."""
        cold = self._at_temp(0, code, v)
        if self.temps.size == 1:
            return cold
        hot = self._at_temp(1, code, v)
        share = (temp_c - self.temps[0]) / (self.temps[1] - self.temps[0])
        return cold[0] + (hot[0] - cold[0]) * share, cold[1] + (hot[1] - cold[1]) * share

    def pump_ua(self, v):
        """The larger of the up and down currents at vctl, held past the grid's ends, where
        each falls linearly to zero at its own rail."""
        v0, v2 = self.grid_v[0], self.grid_v[2]
        if v < v0:
            up, down = self.pump_up[0], self.pump_dn[0] * max(v, 0.0) / v0
        elif v > v2:
            up, down = self.pump_up[2] * max(self.vdd - v, 0.0) / (self.vdd - v2), self.pump_dn[2]
        else:
            value = self._weights(v)
            up, down = self.pump_up @ value, self.pump_dn @ value
        return max(up, down)


# SAMPLED LOOP

def bandwidth(gain, reference_hz):
    """-3 dB frequency of H(z) = K z^-1 / (1 - (1 - K) z^-1) sampled at reference_hz."""
    if not 0 < gain < 1:
        raise ValueError("loop gain %g outside (0, 1)" % gain)
    if not reference_hz > 0:
        raise ValueError("reference frequency must be positive")
    keep = 1 - gain
    cosine = (1 + keep * keep - 2 * gain * gain) / (2 * keep)
    return math.acos(max(-1.0, min(1.0, cosine))) / (2 * math.pi) * reference_hz


def lock_vctl(tables, code, temp_c, target_ps):
    """vctl inside the window where one stage gives target_ps at this code, or None."""
    low, high = tables.window
    above, below = tables.stage(code, low, temp_c)[0] - target_ps, tables.stage(code, high, temp_c)[0] - target_ps
    if above * below > 0:
        return None
    for _ in range(60):
        middle = (low + high) / 2
        value = tables.stage(code, middle, temp_c)[0] - target_ps
        if (value > 0) == (above > 0):
            low, above = middle, value
        else:
            high = middle
    return (low + high) / 2


def lock_points(tables, cscale):
    """Every lock point the tables allow, with K at C scaled from cscale to WORST_CSCALE."""
    if not cscale > 0:
        raise ValueError("cscale must be positive")
    capacitor = tables.cap_ff * WORST_CSCALE / cscale
    points = []
    for reference in REFERENCES_HZ:
        target = 1e12 / reference / STAGES
        for temp in TEMPERATURES_C:
            for code in CODES:
                v = lock_vctl(tables, code, temp, target)
                if v is None:
                    continue
                slope = tables.stage(code, v, temp)[1]
                if slope >= 0:
                    raise ValueError("line delay does not fall with vctl at code %d, %.3f V, %g C" % (code, v, temp))
                line_gain = -STAGES * slope
                pump = tables.pump_ua(v)
                gain = tables.pd_gain * pump * line_gain / capacitor * 1e-3   # uA ps/V / fF
                points.append(LockPoint(reference, temp, code, v, line_gain, pump, gain,
                                        bandwidth(gain, reference)))
    return points


def worst(points):
    """The lock point with the widest bandwidth."""
    if not points:
        raise ValueError("no lock point inside the window")
    return max(points, key=lambda point: point.bandwidth_hz)
