"""Closed-loop bench: calibration, behavioural settling run, transistor run."""

import math
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from ptap import fit as model_fit, loopgain, measure, model_run, spice, window as sampler  # noqa: E402

ROOT = spice.ROOT
BENCHES = Path(__file__).resolve().parent
PERIOD = 2e-9              # 500 MHz reference, 5 GHz output
FIRST_EDGE = 0.5e-9        # after the uic power-up has settled
EDGE = 30e-12              # reference edge, 0 to 100%
SOURCE_OHMS = 500
HALF = 0.5                 # of vdd, for every crossing
START_ERROR = 45e-12       # settling run's preset phase error; its first cycle reads 31 to 33 ps at 40
SETTLE_MIN_CYCLES = 40
SETTLE_TIME_CONSTANTS = 6  # the settling run lasts at least 6/K cycles
STEP = 10e-12              # reference period step of the transistor run
# The converters leave hold at the refresh of cycle RELEASE_EDGE and correct for eight
# whole cycles. The static error and the spur are read over the two cycles after those,
# and the period from edge STEP_CYCLE to the next is the first long one. With four cycles
# the ss converters were still equalizing the wrap interval and the spur read -29.5 dBc.
RELEASE_EDGE = 1
LOCK_CYCLES = (10, 11)
STEP_CYCLE = 12            # error record index that first shows the step
DRIFT_CYCLES = 4           # cycles before the step over which the drift is read
AFTER_STEP = 8             # cycles run after the step cycle
CYCLES = STEP_CYCLE + AFTER_STEP + 1
CAL_VCTL = (0.34, 0.36)    # then a third point at the predicted lock
CAL_CENTRE = 0.35          # held state of the converters for the calibration runs
CODE_BITS = 6
STAGES = 10
WINDOW = (0.27, 0.43)      # vctl range that band search and tracking may use
SETTLED_PS = 0.25
# The behavioural line's fit stops once it is this close at every calibration point. At ff
# two steps left 0.008 ps and a third 0.001 ps, against the 0.5 ps it must meet.
FIT_CLOSE = 0.01e-12
SMALL_SIGNAL = 10e-12
LOCK_WINDOW = 20e-12
WORST_CSCALE = 0.85
DRIVER_OHMS = 1000         # controller outputs, a small kit gate
SPUR_TAIL = PERIOD / 4     # run time after the last reference edge
MAX_STEP = 2e-12           # 100 points a stage interval
# A run that stops on its step goes on at FINE_STEP. The fast process's transistor run starts
# there: at 2 ps its static error, spur, K and first correction moved by 0.19 ps, 4.6 dB,
# 9 and 6 points against 1 ps (benches/loop/runs.rst).
FINE_STEP = 1e-12
FINE_PROCESSES = ("ff",)
# The reference breakpoints sit off the whole-picosecond grid. On it, the ff settling
# run stopped with a time step too small on ref_in just after the second edge.
GRID_OFFSET = 0.37e-12

# TRANSISTOR RECORD
TAP0_COLUMN, TAP10_COLUMN, EARLY_COLUMN, LATE_COLUMN = 0, 1, 21, 22
RECORD_COLUMNS = 24

PROGRESS = os.environ.get("PTAP_PROGRESS")
# Fallback keeps the converters held through the transistor run, so that the step's first
# correction can be read without them (R37). CI runs correction.
MODE = os.environ.get("PTAP_LOOP_MODE", "correction")
END_STATE = "* state prints"  # the line in loop_settle.sp that the bench replaces


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def log(text):
    print(text, flush=True)
    if PROGRESS:
        with open(PROGRESS, "a") as stream:
            stream.write("%s: %s\n" % (spice.corner(), text))


def together(*calls):
    """Two ngspice runs at a time."""
    return spice.side_by_side(calls, 2)


# DECKS

class Decks:
    """Copies the bench decks into the run folder with their parameters set."""

    def __init__(self, env):
        self.work = Path(env["SIGNOFF_DIR"])
        self.work.mkdir(parents=True, exist_ok=True)
        includes = [env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]]
        includes += [ROOT / "spice" / name for name in ("ptap_line.sp", "ptap_top.sp", "ptap_behline.sp")]
        (self.work / "signoff.inc").write_text("".join(".include %s\n" % path for path in includes))

    def run(self, deck, name, params=None, stimulus="", prints=""):
        text = (BENCHES / (deck + ".sp")).read_text()
        if prints:
            if END_STATE not in text:
                raise spice.SimulationError("%s has no line '%s'" % (deck, END_STATE))
            text = text.replace(END_STATE, prints.rstrip("\n"))
        for key, value in (params or {}).items():
            pattern = re.compile(r"^(\.param\s.*?\b%s\s*=\s*)(\S+)" % re.escape(key), re.M)
            text, count = pattern.subn(lambda match: match.group(1) + "%.9g" % value, text)
            if count != 1:
                raise spice.SimulationError("%s: no single .param %s to set" % (deck, key))
        if stimulus:
            (self.work / (name + ".inc")).write_text(stimulus)
            text = text.replace(".include stimulus.inc", ".include %s.inc" % name)
        elif ".include stimulus.inc" in text:
            raise spice.SimulationError("%s needs a stimulus" % deck)
        # each run writes its waveforms under its own name, so runs can share the folder
        text, count = re.subn(r"^(wrdata\s+)\S+\.dat\b", lambda match: match.group(1) + name + ".dat", text,
                              flags=re.M)
        if count > 1:
            raise spice.SimulationError("%s writes %d wrdata files" % (deck, count))
        return spice.run_timed(text, name, self.work)

    def run_fine(self, deck, name, params, stimulus, prints="", step=MAX_STEP):
        """Run at the given step, and once more at FINE_STEP if ngspice stops on its step."""
        if step <= FINE_STEP:
            return self.run(deck, name, dict(params, maxstep=FINE_STEP), stimulus, prints)
        try:
            return self.run(deck, name, dict(params, maxstep=step), stimulus, prints)
        except spice.SimulationError as exc:
            if not spice.stopped_on_step(self.work, name, exc):
                raise
            log("%s: ngspice stopped with a time step too small; run again at a %g ps maximum step"
                % (name, FINE_STEP * 1e12))
            return self.run(deck, name, dict(params, maxstep=FINE_STEP), stimulus, prints)

    def data(self, name):
        """The waveforms of the run of that name."""
        return spice.read_wrdata(self.work / (name + ".dat"))


# STIMULUS FRAGMENTS

def reference(edges_at, stop):
    """PWL reference with rising edges at the given times and 50% duty, behind its source."""
    points = [(0.0, 0.0)]
    for rise in edges_at:
        rise += GRID_OFFSET
        fall = rise + PERIOD / 2
        points += [(rise, 0.0), (rise + EDGE, 1.0), (fall, 1.0), (fall + EDGE, 0.0)]
    points = [(t, level) for t, level in points if t <= stop]
    body = " ".join("%.6gps {%g*vdd}" % (t * 1e12, level) for t, level in points)
    return ("Vref refsrc 0 PWL(%s)\n" % body
            + "Rref refsrc ref_in %d\n" % SOURCE_OHMS
            + "Cref ref_in 0 10f\n")


def level(name, value):
    return ("V%s s%s 0 {%s*vdd}\n" % (name, name, value)
            + "R%s s%s %s %d\n" % (name, name, name, DRIVER_OHMS))


def step_level(name, at):
    return ("V%s s%s 0 PWL(0 0 %.6gps 0 %.6gps {vdd})\n" % (name, name, at * 1e12, at * 1e12 + 20)
            + "R%s s%s %s %d\n" % (name, name, name, DRIVER_OHMS))


def band_sources(code):
    lines = []
    for stage in range(1, STAGES + 1):
        for bit in range(CODE_BITS):
            lines.append("Vb%d_%d sb%d_%d 0 {%d*vdd}" % (stage, bit, stage, bit, (code >> bit) & 1))
            lines.append("Rb%d_%d sb%d_%d b%d_%d %d" % (stage, bit, stage, bit, stage, bit, DRIVER_OHMS))
    return "\n".join(lines) + "\n"


def latch_ic(code):
    """Every code latch starts at its code, since the latches have no reset."""
    return "".join(".ic v(xtop.xline.q%d_%d)={%d*vdd}\n" % (stage, bit, (code >> bit) & 1)
                   for stage in range(1, STAGES + 1) for bit in range(CODE_BITS))


# The detector starts disarmed and quiet, with both pump switches off. Left at zero,
# upb held the up switch on for the first picoseconds and kicked vctl.
PD_HIGH = ("refb", "fbb", "armb", "dummy_armb", "xretime.n3", "xdummy.n3", "upn", "dnn",
           "xout_up.t", "xout_dn.t")
PD_LOW = ("refi", "fbi", "xretime.q", "xdummy.q", "rst", "xout_up.m", "xout_dn.m")


def pd_quiet(prefix):
    lines = [".ic v(%sxpd.%s)={vdd}" % (prefix, node) for node in PD_HIGH]
    lines += [".ic v(%sxpd.%s)=0" % (prefix, node) for node in PD_LOW]
    lines += [".ic v(%s%s)={vdd}" % (prefix, node) for node in ("upb", "dnb")]
    lines += [".ic v(%s%s)=0" % (prefix, node) for node in ("up", "dn")]
    return "\n".join(lines) + "\n"


# CALIBRATION

def held_state(decks, vctl, name):
    """Initial conditions that put every converter in hold at the state the IP keeps there.

    The decks start with uic, because the detector's and divider's dynamic nodes give no
    operating point. The converter array runs in hold on an even tap pattern at this vctl
    until its common-mode loop has settled with the refresh running, and its integrators,
    steering gates and bias nodes start the whole IP.
    """
    bias, cpu = decks.run("loop_bias", name + "_bias", {"vc": vctl})
    text, seconds = decks.run("loop_midscale", name, {"vc": vctl}, spice.operating_guide(bias))
    cpu += seconds
    found = spice.held_nodes(text)
    values = dict(found)
    lines = [".ic v(xtop.xline.%s)=%s" % (node, value) for node, value in found]
    steer = np.mean([float(values["xconv%d.steer" % k]) for k in range(1, STAGES + 1)])
    log("held state at vctl %.4f V: hold bus %.4f V, mean steering gate %.4f V, vcm %.4f V, cpu %.0f s"
        % (vctl, float(values["vhold"]), steer, float(values["xconvbias.vcm"]), cpu))
    return "\n".join(lines) + "\n" + spice.start_clamps({"xtop.xline." + node: value for node, value in found})


BIAS_NODES = re.compile(r"^(ibias|vmid|vfast|vlo|vhi|vp|(?:xbias|xcp|xfilter|xsample)\.\S+)\s*=\s*(%s)\s*$"
                        % spice.NUMBER, re.M)


def bias_start(decks, vctl, prefix):
    """Initial conditions for the bias, pump, filter and samplers at a given vctl.

    Started from zero, the comparators' reset and the followers behind them pulled
    vctl up by about 3 mV (some 20 ps of line delay) in the first 100 ps, so every
    node of the blocks on vctl and vp starts at its operating point instead.
    """
    text, _ = decks.run("loop_bias", "bias_%s" % (prefix.strip(".") or "flat"), {"vc": vctl})
    found = BIAS_NODES.findall(text)
    if len(found) < 20:
        raise spice.SimulationError("bias operating point gave %d nodes" % len(found))
    values = {prefix + node: float(value) for node, value in found}
    return ("".join(".ic v(%s)=%.7g\n" % item for item in values.items()) + spice.start_clamps(values, "b"),
            [n for n, _ in found])


def state_prints(names, at):
    """meas lines that print each node's voltage at one time, as state0, state1, ..."""
    return "".join("meas tran state%d find v(%s) at=%.6gps\n" % (k, name, at * 1e12) for k, name in enumerate(names))


def read_state(text, names):
    """The values that state_prints asked for, by node name."""
    values = {}
    for k, name in enumerate(names):
        found = re.findall(r"^\s*state%d\s*=\s*(%s)" % (k, spice.NUMBER), text, re.M)
        if not found:
            raise spice.SimulationError("settling run gave no value of %s" % name)
        values[name] = float(found[-1])
    return values


def calibrate(decks, start):
    """Band code for 500 MHz at vmid, then line delay against vctl, on the whole IP."""
    vdd = spice.parameter("vdd", 0.7)
    controls = (level("load", 1) + level("preset_mid", 0) + level("preset_fast", 0)
                + level("arm", 0) + level("conv_en", 0))
    seconds = []

    def run(code, vctl, stop, name, taps):
        stimulus = controls + band_sources(code) + reference([FIRST_EDGE], stop) + latch_ic(code) + start
        _, cpu = decks.run_fine("loop_calibrate", name, {"vc": vctl, "stop": stop}, stimulus)
        seconds.append(cpu)
        t, columns = decks.data(name)
        times = {}
        for tap in taps:
            found = measure.edges(t, columns[:, (0, 1, 3, 10).index(tap)], HALF * vdd)
            found = found[found > FIRST_EDGE - 50e-12]
            if not found.size:
                raise spice.SimulationError("%s: tap %d never rose" % (name, tap))
            times[tap] = found[0]
        return times

    vmid = 0.5 * vdd
    ends = {}
    ends_at = together(*[(run, code, vmid, FIRST_EDGE + 0.1e-9 + 3 * guess, "cal_code%d" % code, (1, 3))
                         for code, guess in ((0, 0.25e-9), (63, 0.8e-9))])
    for code, times in zip((0, 63), ends_at):
        ends[code] = (times[3] - times[1]) / 2
        log("calibration: code %d, vctl %.3f V, stage delay %.1f ps" % (code, vmid, ends[code] * 1e12))
    code = int(round((PERIOD / STAGES - ends[0]) / ((ends[63] - ends[0]) / 63)))
    code = min(max(code, 0), 63)

    stop = FIRST_EDGE + 1.3 * PERIOD
    points = []

    def measure_line(vctl):
        times = run(code, vctl, stop, "cal_vctl%.0f" % (vctl * 1e4), (0, 10))
        return vctl, times[10] - times[0]

    for vctl, delay in together(*[(measure_line, vctl) for vctl in CAL_VCTL]):
        points.append((vctl, delay))
        log("calibration: code %d, vctl %.4f V, line delay %.1f ps" % (code, vctl, delay * 1e12))
    (v1, d1), (v2, d2) = points
    guess = v1 + (PERIOD - d1) * (v2 - v1) / (d2 - d1)
    if not WINDOW[0] <= guess <= WINDOW[1]:
        raise spice.SimulationError("code %d locks near vctl %.3f V, outside the window" % (code, guess))

    # the line delay is convex in vctl, so a third point near lock sets the curvature
    points.append(measure_line(guess))
    log("calibration: code %d, vctl %.4f V, line delay %.1f ps" % (code, guess, points[-1][1] * 1e12))
    volts = np.array([v for v, _ in points])
    delays = np.array([d for _, d in points])
    curve = np.polyfit(volts - 0.35, delays, 2)
    roots = [r.real + 0.35 for r in np.roots(curve - np.array([0, 0, PERIOD])) if abs(r.imag) < 1e-12]
    lock_vctl = min(roots, key=lambda v: abs(v - guess))
    gain = np.polyval(np.polyder(curve), lock_vctl - 0.35)
    if not WINDOW[0] <= lock_vctl <= WINDOW[1]:
        raise spice.SimulationError("code %d locks at vctl %.3f V, outside the window" % (code, lock_vctl))
    log("calibration: code %d locks at vctl %.4f V, line gain %.2f ns/V, cpu %.0f s"
        % (code, lock_vctl, gain * 1e9, sum(seconds)))
    return {"code": code, "vctl": lock_vctl, "gain": gain, "points": points, "curve": curve, "cpu": sum(seconds)}


def loop_capacitor(env):
    """The filter capacitor as the cell netlist gives it, times the corner's cscale."""
    text = Path(env["SIGNOFF_NETLIST"]).read_text()
    found = re.search(r"^Cloop\s+vctl\s+vss\s+\{([0-9.]+)p\*cscale\}", text, re.M | re.I)
    if not found:
        raise spice.SimulationError("loop capacitor not found in the cell netlist")
    return float(found.group(1)) * 1e-12 * spice.parameter("cscale", 1.0)


def loop_gain(env, decks, cal):
    """K = Icp K_DL / C at the lock point, and at the smallest loop capacitor."""
    text, _ = decks.run("loop_pump", "pump", {"vc": cal["vctl"]})
    currents = spice.measures(text, ["idle", "source", "sink"])
    source = abs(currents["source"] - currents["idle"])
    sink = abs(currents["sink"] - currents["idle"])
    pump = (source + sink) / 2
    capacitor = loop_capacitor(env)
    gain = pump * abs(cal["gain"]) / capacitor
    worst = gain * spice.parameter("cscale", 1.0) / WORST_CSCALE
    log("loop gain: pump %.2f uA up, %.2f uA down, C %.3f pF, K %.3f (%.3f at cscale %.2f)"
        % (source * 1e6, sink * 1e6, capacitor * 1e12, gain, worst, WORST_CSCALE))
    return {"pump": pump, "source": source, "sink": sink, "capacitor": capacitor, "gain": gain, "worst": worst}


# EDGES

def loop_edges(t, ref_column, fb_column):
    """tap0 and tap10 rising edges, leaving out the power-up before the first reference edge."""
    vdd = spice.parameter("vdd", 0.7)
    ref = measure.edges(t, ref_column, HALF * vdd)
    fb = measure.edges(t, fb_column, HALF * vdd)
    return ref[ref > FIRST_EDGE - EDGE], fb[fb > FIRST_EDGE]


# BEHAVIOURAL SETTLING RUN

def behavioural_delays(decks, coefficients, points):
    """Line delay of the behavioural line at three vctl points."""
    a0, a1, a2 = coefficients
    params = {"a0": a0, "a1": a1, "a2": a2}
    params.update({"vc%d" % (k + 1): vctl for k, (vctl, _) in enumerate(points)})
    decks.run("loop_behfit", "behfit", params)
    t, columns = decks.data("behfit")
    vdd = spice.parameter("vdd", 0.7)
    # The first edge sees the ramps' operating point and arrives up to 0.9 ps early.
    # From the second edge on, the delays agree within 0.0001 ps.
    start = measure.edges(t, columns[:, 0], HALF * vdd)[1]
    delays = []
    for column in range(1, 4):
        out = measure.edges(t, columns[:, column], HALF * vdd)
        # the first output edge more than half a period after the third input edge
        later = out[out > start + PERIOD / 2 - 0.35e-9]
        if not later.size:
            raise spice.SimulationError("behavioural line gave no edge at point %d" % column)
        delays.append(later[0] - start)
    return np.array(delays)


def fit_behavioural(decks, cal):
    """Stage polynomial for which the behavioural line matches the transistor line at every point."""
    points = cal["points"]
    targets = np.array([delay for _, delay in points])

    # The behavioural stage adds a fixed delay of its own. Take it out of the first
    # guess, so that every line delay stays inside the measurement window.
    overhead = behavioural_delays(decks, (100e-12, 0.0, 0.0), points)[0] - STAGES * 100e-12
    a2, a1, a0 = cal["curve"] / STAGES
    guess = np.array([a0 - overhead / STAGES, a1, a2])
    steps = np.array([5e-12, 0.05 * a1, 1e-9])
    for _ in range(3):
        residual = behavioural_delays(decks, guess, points) - targets
        if np.all(np.abs(residual) < FIT_CLOSE):
            break
        jacobian = np.empty((3, 3))
        for column in range(3):
            moved = guess.copy()
            moved[column] += steps[column]
            jacobian[:, column] = (behavioural_delays(decks, moved, points) - targets - residual) / steps[column]
        guess = guess - np.linalg.solve(jacobian, residual)
    else:
        residual = behavioural_delays(decks, guess, points) - targets
    log("behavioural line fitted: %s ps from the transistor line at the calibration points"
        % ", ".join("%.3f" % r for r in residual * 1e12))
    if np.any(np.abs(residual) > 0.5e-12):
        raise spice.SimulationError("behavioural line does not fit the transistor line")
    return guess


def settling_run(decks, cal, gain):
    """Transistor loop blocks around the behavioural line fitted at the corner."""
    a0, a1, a2 = fit_behavioural(decks, cal)
    cycles = max(SETTLE_MIN_CYCLES, int(math.ceil(SETTLE_TIME_CONSTANTS / gain["gain"])))
    start = cal["vctl"] - START_ERROR / cal["gain"]
    stop = FIRST_EDGE + (cycles + 1) * PERIOD
    edges_at = [FIRST_EDGE + n * PERIOD for n in range(cycles + 2)]
    # Every node of the blocks on vctl is read FIRST_EDGE before the last whole cycle's
    # reference edge, the transistor run's starting phase, for the transistor run to start from.
    bias_ic, names = bias_start(decks, start, "")
    names = ["vctl"] + names
    prints = state_prints(names, edges_at[cycles] - FIRST_EDGE)
    stimulus = (reference(edges_at, stop) + step_level("arm", FIRST_EDGE - 0.2e-9)
                + level("preset_mid", 0) + level("preset_fast", 0)
                + ".ic v(vctl)=%.6f\n" % start + bias_ic + spice.start_clamps({"vctl": start}, "v")
                + pd_quiet(""))
    log("settling run: %d cycles (6/K at K %.3f, at least %d)" % (cycles, gain["gain"], SETTLE_MIN_CYCLES))
    text, cpu = decks.run_fine("loop_settle", "settle", {"a0": a0, "a1": a1, "a2": a2, "stop": stop},
                               stimulus, prints)
    state = read_state(text, names)
    t, columns = decks.data("settle")
    ref, fb = loop_edges(t, columns[:, 0], columns[:, 1])
    errors = measure.cycle_errors(ref, fb)
    vctl_end = float(columns[-1, 2])

    # The uic start moves vctl before the first reference edge and the samplers' followers
    # go on settling for several cycles (doc/failures/loop-follower-start-kick.md), so the
    # transistor run starts from this run's state one cycle before its end, not from an
    # operating point.
    kick = float(np.interp(FIRST_EDGE - 0.1e-9, t, columns[:, 2])) - start
    # The pump and detector are not linear over the first tens of picoseconds, so the
    # static error and the settling test come from the record once it is within
    # SMALL_SIGNAL of its end.
    small = int(np.argmax(np.abs(errors - errors[-1]) < SMALL_SIGNAL))
    fit = measure.fit_decay(errors * 1e12, start=small)
    settled = (abs(errors[0]) >= 30e-12
               and bool(np.all(np.abs(errors[-3:] * 1e12 - fit.offset) < SETTLED_PS)))
    for n, e in enumerate(errors):
        log("settling run (behavioural line): cycle %d, e %.3f ps" % (n, e * 1e12))
    log("settling run: start vctl %.4f V, %.2f mV of start kick, end vctl %.4f V, e(0) %.1f ps, fitted from cycle %d"
        " d %.3f ps, K %.3f, residual %.3f ps, settled %s, cpu %.0f s"
        % (start, kick * 1e3, vctl_end, errors[0] * 1e12, small, fit.offset, fit.gain, fit.residual, settled, cpu))
    return {"vctl": vctl_end, "kick": kick, "errors": errors, "fit": fit, "settled": settled, "cpu": cpu,
            "cycles": cycles, "state": state}


# TRANSISTOR RUN

def step_edges():
    """Reference edges of the transistor run: every period after edge STEP_CYCLE is STEP longer."""
    return [FIRST_EDGE + n * PERIOD + max(0, n - STEP_CYCLE) * STEP for n in range(CYCLES + 2)]


def transistor_run(decks, cal, settle, start):
    """Whole IP on transistors, started in lock, with a step of the reference period."""
    edges_at = step_edges()
    # clk_out's last falling edge of the last whole cycle comes after the last reference
    # edge by the output lag and half an output period; at ff a stop 0.15 ns after the
    # edge cut it off, so the run goes on for a quarter of a reference period.
    stop = edges_at[CYCLES] + SPUR_TAIL
    release = FIRST_EDGE + RELEASE_EDGE * PERIOD + 0.1e-9
    state = {name if name == "vctl" else "xtop." + name: value for name, value in settle["state"].items()}
    stimulus = (level("load", 1) + level("preset_mid", 0) + level("preset_fast", 0)
                + step_level("arm", FIRST_EDGE - 0.2e-9)
                + (step_level("conv_en", release) if MODE == "correction" else level("conv_en", 0))
                + band_sources(cal["code"]) + reference(edges_at, stop) + latch_ic(cal["code"]) + start
                + "".join(".ic v(%s)=%.7g\n" % item for item in state.items())
                + spice.start_clamps(state, "v")
                + pd_quiet("xtop."))
    held = "converters released at %.2f ns" % (release * 1e9) if MODE == "correction" else "converters held"
    log("transistor run: %d reference cycles, vctl and the blocks on it start from the settling run's state one cycle"
        " before its end (vctl %.4f V), %s, static error and spur over cycles %d and %d,"
        " reference period %g ps longer from edge %d"
        % (CYCLES, settle["state"]["vctl"], held, LOCK_CYCLES[0], LOCK_CYCLES[1], STEP * 1e12, STEP_CYCLE))
    fine = os.environ.get("SIGNOFF_PROCESS", "") in FINE_PROCESSES
    if fine:
        log("transistor run: %g ps maximum step for the %s process" % (FINE_STEP * 1e12, os.environ["SIGNOFF_PROCESS"]))
    _, cpu = decks.run_fine("loop_transistor", "transistor", {"stop": stop}, stimulus,
                            step=FINE_STEP if fine else MAX_STEP)
    t, columns = decks.data("transistor")
    return analyse(t, columns, cpu)


def output_cycles(ref, out, lag):
    """clk_out edges of each reference cycle from cycle 1 on, by cycle number.

    lag is the delay from a tap0 edge to the clk_out edge of the tap10 edge before it,
    so a cycle's window opens with that edge, a fortieth of a period early. Cycle 0 is
    left out, because the start gives it no tap10 edge before it.
    """
    cycles = {}
    for n in range(1, len(ref) - 1):
        low = ref[n] + lag - PERIOD / 40
        cycles[n] = out[(out >= low) & (out < low + ref[n + 1] - ref[n])]
    return cycles


def analyse(t, columns, cpu):
    vdd = spice.parameter("vdd", 0.7)
    ref, fb = loop_edges(t, columns[:, 0], columns[:, 1])
    rising = measure.edges(t, columns[:, 2], HALF * vdd)
    falling = measure.edges(t, columns[:, 2], HALF * vdd, rising=False)
    errors = measure.cycle_errors(ref, fb)
    if errors.size < CYCLES:
        raise spice.SimulationError("transistor run gave %d cycles of error, %d expected" % (errors.size, CYCLES))
    delay = fb[:errors.size] - ref[:errors.size]
    for n, e in enumerate(errors):
        note = {STEP_CYCLE: " (step cycle)"}.get(n, " (static error and spur)" if n in LOCK_CYCLES else "")
        log("transistor run: cycle %d, e %.3f ps, line delay %.3f ps%s" % (n, e * 1e12, delay[n] * 1e12, note))

    # The static error is the mean of the two cycles before the step. K comes from the
    # corrections after it, because those cycles are still settling with the same K and a given d would count
    # that drift as part of the step's decay. The fit with d given is logged beside it.
    offset = float(np.mean(errors[list(LOCK_CYCLES)])) * 1e12
    drift = measure.drift_before(errors * 1e12, STEP_CYCLE, DRIFT_CYCLES)
    log("transistor run: drift before the step %+.3f ps a cycle over cycles %d to %d"
        % (drift, STEP_CYCLE - DRIFT_CYCLES, STEP_CYCLE - 1))
    # The best exponential is kept where the corrections are not one decay, so that the step
    # rows print what the transistors give; single_decay says which it is.
    try:
        fit, fault = measure.best_corrections(errors * 1e12, STEP_CYCLE)
    except ValueError as exc:
        log("transistor run: no record of corrections to fit after the step (%s)" % exc)
        fit, fault = None, str(exc)
    if fit is not None and fault:
        log("transistor run: the corrections after the step are not one decay (%s); the best single exponential"
            " stands for K and the residual" % fault)
    try:
        given = measure.fit_step(errors * 1e12, offset, start=STEP_CYCLE)
    except ValueError as exc:
        log("transistor run: no decay to fit with d given (%s)" % exc)
        given = None
    moves, right = measure.step_corrections(errors * 1e12, offset, STEP_CYCLE)
    log("transistor run: corrections after the step cycle (ps) %s, right sign %s"
        % (" ".join("%+.3f" % move for move in moves), " ".join("yes" if ok else "NO" for ok in right)))

    lag = rising[np.searchsorted(rising, ref[1])] - ref[1]
    cycles = output_cycles(ref, rising, lag)
    counts = [len(cycles[n]) for n in sorted(cycles)]

    # spur from both edges over the cycles in lock before the step
    spur = None
    window = [cycles[n] for n in LOCK_CYCLES]
    if all(len(cycle) == STAGES for cycle in window):
        edges = np.concatenate(window)
        after = falling[falling > edges[0]]
        try:
            spur = measure.spur_dbc(edges, after[:edges.size], PERIOD)
        except ValueError as exc:
            log("transistor run: no spur from cycles %d and %d (%s)" % (LOCK_CYCLES + (exc,)))

    # supply power over the four cycles in lock before the step
    first, last = ref[LOCK_CYCLES[1] - 3], ref[LOCK_CYCLES[1] + 1]
    window = (t >= first) & (t <= last)
    power = -np.trapezoid(columns[window, 4], t[window]) / (t[window][-1] - t[window][0]) * vdd

    # window flags: a cycle's decision is made on the tap0 edge that closes it
    if columns.shape[1] != RECORD_COLUMNS:
        raise spice.SimulationError("transistor record has %d columns, %d expected"
                                    % (columns.shape[1], RECORD_COLUMNS))
    held_cycles = list(range(0, RELEASE_EDGE + 1))
    lock_cycles = list(range(RELEASE_EDGE + 1, STEP_CYCLE))
    try:
        share, raised = sampler.flag_share(t, columns[:, EARLY_COLUMN], columns[:, LATE_COLUMN], ref,
                                          [n + 1 for n in lock_cycles], vdd)
        held_share, _ = sampler.flag_share(t, columns[:, EARLY_COLUMN], columns[:, LATE_COLUMN], ref,
                                          [n + 1 for n in held_cycles], vdd)
    except sampler.WindowError as exc:
        raise spice.SimulationError("transistor run: window flags not read (%s)" % exc)
    log("transistor run: early or late high in %d of %d cycles in lock after release (cycles %d to %d; early %d,"
        " late %d), and in %d of the %d held cycles before it"
        % (raised["either"], len(lock_cycles), lock_cycles[0], lock_cycles[-1], raised["early"], raised["late"],
           round(held_share * len(held_cycles)), len(held_cycles)))

    # trims at the reference edges that bound the cycles in lock
    trims = columns[:, 5:5 + STAGES]
    marks = [ref[n] for n in LOCK_CYCLES] + [ref[LOCK_CYCLES[-1] + 1]]
    levels = np.array([[np.interp(mark, t, trims[:, k]) for k in range(STAGES)] for mark in marks])
    trim_moves = np.diff(levels, axis=0) * 1e3
    for k in range(STAGES):
        log("transistor run: converter %d integrator moves %s mV a cycle over cycles %d and %d"
            % ((k + 1, " and ".join("%+.3f" % move for move in trim_moves[:, k])) + LOCK_CYCLES))
    common_mode = measure.common_mode_move(levels) * 1e3
    log("transistor run: integrators' mean moves %+.3f mV a cycle over cycles %d and %d"
        % ((common_mode,) + LOCK_CYCLES))
    return {
        "errors": errors, "offset": offset, "fit": fit, "single": fit is not None and not fault, "given": given,
        "drift": drift, "moves": moves,
        "right": right, "counts": counts,
        "spur": spur, "power_w": power, "trim_end": trims[-1], "trim_moves": trim_moves, "common_mode": common_mode,
        "in_window": bool(np.all(np.abs(errors) < LOCK_WINDOW)), "cpu": cpu,
        "flag_share": share, "flags": raised, "held_flag_share": held_share, "lock_errors": errors[lock_cycles],
        "tap_edges": (ref, fb),
    }


def sampler_window(env, decks, run, vctl):
    """Early and late edges of the sampler on the transistor run's tap0_p and tap10_p edges, in ps."""
    vdd = spice.parameter("vdd", 0.7)
    t, columns = decks.data("transistor")
    ref, fb = run["tap_edges"]
    last = LOCK_CYCLES[-1]
    rounds = []

    def run_deck(deck, name):
        text, cpu = spice.run_timed(deck, name, decks.work)
        rounds.append(cpu)
        return text

    try:
        tap0 = sampler.edge_segment(t, columns[:, TAP0_COLUMN], ref[last + 1], *sampler.TAP0_SPAN)
        tap10 = sampler.edge_segment(t, columns[:, TAP10_COLUMN], fb[last], *sampler.TAP10_SPAN)
        edges, unsure, _ = sampler.read_window(run_deck, [env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]], tap0, tap10,
                                              {"vctl": vctl, "vlo": WINDOW[0], "vhi": WINDOW[1]}, vdd)
    except sampler.WindowError as exc:
        raise spice.SimulationError("sampler window: %s" % exc)
    errors = run["lock_errors"] * 1e12
    early_margin, late_margin = sampler.margins(edges, errors)
    log("sampler window on the transistor run's edges of cycle %d: early edge %+.2f ps, late edge %+.2f ps"
        " (each within %.2f ps), %d reads with no valid level; error in lock %+.3f to %+.3f ps, static error %+.3f"
        " ps; margins %.2f ps early and %.2f ps late, %d runs, cpu %.0f s"
        % (last, edges["early"][0], edges["late"][0], max(width for _, width in edges.values()), unsure,
           min(errors), max(errors), run["offset"], early_margin, late_margin, len(rounds), sum(rounds)))
    return {"early": edges["early"][0], "late": edges["late"][0], "early_margin": early_margin,
            "late_margin": late_margin, "unsure": unsure, "cpu": sum(rounds)}


def calibration(env, decks):
    cal = calibrate(decks, held_state(decks, CAL_CENTRE, "held_cal"))
    return cal, loop_gain(env, decks, cal)


# MODEL ON THE SAME STEP

MODEL_TOP = "ptap_model_tb"
MODEL_AFTER = 40           # model cycles after the step cycle for its own fit; the comparison uses AFTER_STEP
MODEL_PROBE_V = 1e-3       # start off lock of the model run that gives the drift's slope
MODEL_START_MAX = 20e-3     # largest start off lock the comparison accepts


def model_parameters(env, decks):
    """Block fits at the corner, the same that the model bench makes, and the model built.

    The sampler window is left out of the fits, because the parameter file takes the
    window that sampler_window reads on the transistor run's own edges (model_window).
    """
    folder = decks.work / "model"
    values = model_fit.measure(env, folder / "fit", window_edges=False)
    params = (folder / "model_params.txt").resolve()
    binary, build_cpu = model_run.build(MODEL_TOP, folder, jobs=1, short=True)
    cpu = sum(values.cpu.values()) + build_cpu
    log("model: block fits and build, cpu %.0f s" % cpu)
    return {"values": values, "params": params, "binary": binary, "folder": folder, "cpu": cpu}


def model_window(model, sampled):
    """The parameter file, with the window read on the transistor run's edges."""
    values = model["values"]
    values["window_early_ps"] = sampled["early"]
    values["window_late_ps"] = sampled["late"]
    model_fit.write_params(values, model["params"])


def model_step(model, vctl, code, name):
    """e(n) in ps of the model on the period step, started at vctl and code; and its CPU seconds."""
    errors, _, cpu = model_run.period_step(model["binary"], model["params"], model["folder"], vctl, code,
                                           STEP_CYCLE + MODEL_AFTER + 1, STEP_CYCLE, step_ps=STEP * 1e12,
                                           period_ps=PERIOD * 1e12, name=name)
    return errors, cpu


def model_start(model, vctl, code, drift):
    """The model's start off its lock vctl that gives its error the transistor run's drift
    before the step, found from a run in lock and a run MODEL_PROBE_V off it: the model's
    vctl is one integrator, so the drift is linear in the start. Returns the offset in V,
    the run in lock and the CPU seconds."""
    in_lock, cpu_lock = model_step(model, vctl, code, "model_step_lock")
    probe, cpu_probe = model_step(model, vctl + MODEL_PROBE_V, code, "model_step_probe")
    base = measure.drift_before(in_lock, STEP_CYCLE, DRIFT_CYCLES)
    slope = (measure.drift_before(probe, STEP_CYCLE, DRIFT_CYCLES) - base) / MODEL_PROBE_V
    if not np.isfinite(slope) or abs(slope) < 1e-3 / MODEL_START_MAX:
        raise spice.SimulationError("the model's drift before the step does not follow its start (%.4g ps a cycle"
                                    " per V)" % slope)
    offset = (drift - base) / slope
    log("model on the period step: drift before the step %+.4f ps a cycle in lock, %+.4f ps a cycle per mV of"
        " start; the transistors' %+.4f ps a cycle asks a start %+.3f mV off lock"
        % (base, slope * 1e-3, drift, offset * 1e3))
    if abs(offset) > MODEL_START_MAX:
        raise spice.SimulationError("the model would start %.1f mV off lock to drift as the transistors do, over"
                                    " the %.0f mV allowed" % (offset * 1e3, MODEL_START_MAX * 1e3))
    return offset, in_lock, cpu_lock + cpu_probe


def compare_step(errors, transistor, transistor_gain):
    """K of the model's corrections against the transistors' K, and the change of the error
    over the cycles after the step against the transistors' change; each a share of the
    transistors' figure, signed."""
    fitted, fault = measure.best_corrections(errors, STEP_CYCLE)
    change = errors[CYCLES - 1] - errors[STEP_CYCLE]
    transistor_change = transistor[CYCLES - 1] - transistor[STEP_CYCLE]
    return fitted, fault, fitted.gain / transistor_gain - 1, change, change / transistor_change - 1


def model_comparison(model, cal, run):
    """The model on the transistor run's period step, at the same code, with the same drift before the step.

    The transistor record is still settling with the loop's own K when the step comes
    (R36), so the model is started off its lock vctl by as much as gives its error the
    transistor run's drift over the DRIFT_CYCLES before the step. The answers are then
    compared by the corrections after the step cycle: the fitted K, and the change of the
    error over the AFTER_STEP cycles that the transistor run has, each taken against the
    transistors' own. The run started in lock is logged beside it.
    """
    tables = loopgain.Tables(loopgain.read_params(model["params"]))
    temp = spice.parameter("temp", 25.0)
    vctl = loopgain.lock_vctl(tables, cal["code"], temp, PERIOD / STAGES * 1e12)
    if vctl is None:
        raise spice.SimulationError("the model's tables give code %d no lock point inside the window" % cal["code"])
    offset, in_lock, probe_cpu = model_start(model, vctl, cal["code"], run["drift"])
    errors, cpu = model_step(model, vctl + offset, cal["code"], "model_step")
    cpu += probe_cpu
    drift = measure.drift_before(errors, STEP_CYCLE, DRIFT_CYCLES)
    transistor = run["errors"] * 1e12
    model_fitted, model_fault, gain_signed, model_change, change_signed = compare_step(errors, transistor,
                                                                                       run["fit"].gain)
    if model_fault:
        log("model on the period step: the model's corrections are not one decay (%s); its best single"
            " exponential stands" % model_fault)
    if not run["single"]:
        log("model on the period step: the transistors' K is their best single exponential, not one decay")
    for n in range(STEP_CYCLE - DRIFT_CYCLES, CYCLES - 1):
        log("model on the period step: correction after cycle %d, model %+.3f ps (in lock %+.3f ps), transistors"
            " %+.3f ps" % (n, errors[n + 1] - errors[n], in_lock[n + 1] - in_lock[n],
                           transistor[n + 1] - transistor[n]))
    # R37's converter path shows in the first correction alone, so the K of both records
    # from the second correction on is logged beside the row's figure
    try:
        later = abs(measure.fit_corrections(errors, STEP_CYCLE + 1).gain
                    / measure.fit_corrections(transistor, STEP_CYCLE + 1).gain - 1)
    except ValueError as exc:
        log("model on the period step: no fit from the second correction (%s)" % exc)
        later = float("nan")
    _, _, lock_gain_signed, lock_change, lock_change_signed = compare_step(in_lock, transistor, run["fit"].gain)
    lock_error = max(abs(lock_gain_signed), abs(lock_change_signed))
    log("model on the period step: lock vctl %.4f V at code %d, started %+.3f mV off it, drift before the step"
        " %+.4f ps a cycle (transistors %+.4f); K %.4f (transistors %.4f, %+.1f%%), change over cycles %d to %d"
        " %.3f ps (transistors %.3f ps, %+.1f%%), cpu %.1f s"
        % (vctl, cal["code"], offset * 1e3, drift, run["drift"], model_fitted.gain, run["fit"].gain,
           gain_signed * 100, STEP_CYCLE, CYCLES - 1, model_change, transistor[CYCLES - 1] - transistor[STEP_CYCLE],
           change_signed * 100, cpu))
    log("model on the period step: started in lock instead, change %.3f ps (%+.1f%%), K %+.1f%%, the larger %.1f%%"
        % (lock_change, lock_change_signed * 100, lock_gain_signed * 100, lock_error * 100))
    log("model on the period step: K from the second correction on, model against transistors %.1f%%" % (later * 100))
    return {"gain": model_fitted.gain, "single": not model_fault, "gain_error": abs(gain_signed),
            "later_error": later, "change_error": abs(change_signed),
            "error": max(abs(gain_signed), abs(change_signed)), "lock_error": lock_error, "offset": offset,
            "drift": drift, "vctl": vctl, "cpu": cpu}


def main():
    if MODE not in ("correction", "fallback"):
        raise ValueError("PTAP_LOOP_MODE must be correction or fallback, not %r" % MODE)
    env = spice.environment()
    decks = Decks(env)
    vdd = spice.parameter("vdd", 0.7)
    began, wall = cpu_seconds(), time.time()

    # the model's block fits need nothing from the calibration, so they run beside it
    model, (cal, gain) = together((model_parameters, env, decks), (calibration, env, decks))
    # the converters' held state at the lock vctl needs nothing from the settling run
    settle, held = together((settling_run, decks, cal, gain), (held_state, decks, cal["vctl"], "held_lock"))
    run = transistor_run(decks, cal, settle, held)
    fit = run["fit"]
    sampled = sampler_window(env, decks, run, settle["state"]["vctl"])
    model_window(model, sampled)
    compared = model_comparison(model, cal, run) if fit is not None else None

    edges_ok = bool(run["counts"]) and min(run["counts"]) == STAGES and max(run["counts"]) == STAGES
    sign_ok = bool(np.all(run["right"]))
    locked = settle["settled"] and edges_ok and sign_ok and run["in_window"]
    agreement = (fit.gain / settle["fit"].gain - 1) if fit is not None else float("nan")

    # The converters must not answer the step through the line's total delay (R37), so the first
    # correction is compared with the settling run's K times the step.
    excess = measure.first_correction_excess(run["errors"] * 1e12, run["offset"], STEP_CYCLE, settle["fit"].gain)
    log("transistor run: first correction after the step %+.3f ps, %+.1f%% over the settling run's K times the"
        " step" % (run["moves"][0], excess * 100))
    log("transistor run: static error d %.3f ps (signed), mean of cycles %d and %d" % ((run["offset"],) + LOCK_CYCLES))
    if fit is not None:
        log("transistor run: %s of the corrections from the step cycle: first correction %.3f ps, K %.4f,"
            " residual %.3f ps; K %+.1f%% from the settling run's %.4f"
            % ("fit" if run["single"] else "best single exponential (not one decay)", fit.amplitude, fit.gain,
               fit.residual, agreement * 100, settle["fit"].gain))
    if run["given"] is not None:
        log("transistor run: fit with d given from the step cycle: A %.3f ps, K %.4f, residual %.3f ps"
            % (run["given"].amplitude, run["given"].gain, run["given"].residual))
    log("transistor run: output edges per reference cycle from cycle 1 %s" % run["counts"])
    log("transistor run: cpu %.0f s; whole bench cpu %.0f s, wall %.0f s"
        % (run["cpu"], cpu_seconds() - began, time.time() - wall))

    largest_move = float(np.max(np.abs(run["trim_moves"])))
    figures = [
        ("locked", int(locked), "settling and transistor runs"),
        ("phase_error_ps", abs(run["offset"]), "transistor run, magnitude of the mean error over the cycles in lock"
         " before the step"),
        ("phase_error_signed_ps", run["offset"], "transistor run, mean error over the cycles in lock before the step"),
        ("power_mw", run["power_w"] * 1e3, "transistor run, four cycles in lock before the step"),
        ("band_code", cal["code"], "calibration, transistors"),
        ("lock_vctl_v", cal["vctl"], "calibration, transistors"),
        ("line_gain_ns_per_v", cal["gain"] * 1e9, "calibration, transistors"),
        ("pump_ua", gain["pump"] * 1e6, "pump operating point at the lock vctl, transistors"),
        ("loop_gain_calibrated", gain["gain"], "calibration: pump current, line gain and loop capacitor"),
        ("loop_gain_cscale_085", gain["worst"], "calibration, loop capacitor at cscale 0.85"),
        ("settle_cycles", settle["cycles"], "settling run"),
        ("settle_start_error_ps", settle["errors"][0] * 1e12, "settling run, behavioural line"),
        ("settle_phase_error_ps", settle["fit"].offset, "settling run, behavioural line, signed"),
        ("settle_gain", settle["fit"].gain, "settling run, behavioural line"),
        ("edges_per_cycle_min", min(run["counts"]) if run["counts"] else 0, "transistor run"),
        ("edges_per_cycle_max", max(run["counts"]) if run["counts"] else 0, "transistor run"),
        ("first_correction_ps", run["moves"][0], "transistor run, error change in the cycle after the step cycle"),
        ("first_correction_excess_pct", excess * 100, "transistor run, first correction over the settling run's K"
         " times the step cycle's error less d, signed"),
        ("trim_move_largest_mv", largest_move, "transistor run, largest integrator move a cycle over the cycles in"
         " lock before the step"),
        ("integrator_cm_move_mv", run["common_mode"], "transistor run, mean move a cycle of the ten integrators' mean"
         " over the cycles in lock before the step, signed"),
        ("window_flag_share", run["flag_share"], "transistor run, share of the cycles in lock after release and"
         " before the step with early or late high"),
        ("window_flag_share_held", run["held_flag_share"], "transistor run, share of the cycles before release,"
         " converters held, with early or late high"),
        ("window_early_ps", sampled["early"], "ptap_sample on the transistor run's tap0_p and tap10_p edges in"
         " lock, tap10 lag at which early falls"),
        ("window_late_ps", sampled["late"], "ptap_sample on the transistor run's tap0_p and tap10_p edges in"
         " lock, tap10 lag at which late rises"),
        ("window_early_margin_ps", sampled["early_margin"], "least error over the cycles in lock after release"
         " less the early edge"),
        ("window_late_margin_ps", sampled["late_margin"], "late edge less the largest error over the cycles in"
         " lock after release"),
        ("window_margin_ps", min(sampled["early_margin"], sampled["late_margin"]), "the smaller of the two"
         " margins"),
        ("cpu_window_s", sampled["cpu"], "sampler window runs"),
        ("cpu_calibration_s", cal["cpu"], "calibration"),
        ("cpu_settle_s", settle["cpu"], "settling run"),
        ("cpu_transistor_s", run["cpu"], "transistor run"),
        ("cpu_bench_s", cpu_seconds() - began, "whole bench"),
        ("wall_bench_s", time.time() - wall, "whole bench"),
    ]
    if fit is not None:
        kind = ("fit of the corrections from the step cycle" if run["single"] else
                "best single exponential of the corrections from the step cycle, which are not one decay")
        figures += [
            ("single_decay", int(run["single"]), "transistor run, corrections from the step cycle: 1 where one"
             " exponential fits them, 0 where its amplitude is under %g times its residual or it does not decay"
             % measure.STEP_SIGNIFICANCE),
            ("loop_gain", fit.gain, "transistor run, " + kind),
            ("step_first_correction_fit_ps", fit.amplitude, "transistor run, " + kind),
            ("fit_residual_ps", fit.residual, "transistor run, %s, rms" % kind),
            ("gain_agreement_pct", abs(agreement) * 100, "transistor run K (%s) against the settling run's,"
             " magnitude" % kind),
            ("gain_agreement_signed_pct", agreement * 100, "transistor run K (%s) against the settling run's" % kind),
        ]
    if compared is not None:
        figures += [
            ("model_error_pct", compared["error"] * 100, "model, started with the transistor run's drift before"
             " the step, against transistors on the period step, the larger of the K and correction errors, as a"
             " share of the transistors'%s"
             % ("" if run["single"] else " (the transistors' K is their best single exponential, not one decay)")),
            ("model_loop_gain", compared["gain"], "model on the period step, %s of the corrections from the step"
             " cycle" % ("fit" if compared["single"] else "best single exponential (not one decay)")),
            ("model_gain_error_pct", compared["gain_error"] * 100, "model K against the transistors' K"),
            ("model_correction_error_pct", compared["change_error"] * 100, "model's change of error over the"
             " cycles after the step against the transistors'"),
            ("model_gain_error_second_on_pct", compared["later_error"] * 100, "model K against the transistors'"
             " K, both fitted from the second correction after the step"),
            ("model_lock_vctl_v", compared["vctl"], "model tables at the corner temperature and the band code"),
            ("model_start_off_lock_mv", compared["offset"] * 1e3, "model on the period step, start off the lock vctl"
             " that gives the transistor run's drift before the step"),
            ("model_drift_before_step_ps_per_cycle", compared["drift"], "model on the period step, mean error change"
             " a cycle over the cycles before the step"),
            ("model_error_in_lock_pct", compared["lock_error"] * 100, "model started in lock against transistors on"
             " the period step, the larger of the K and correction errors"),
            ("cpu_model_s", model["cpu"] + compared["cpu"], "model block fits, build and step run"),
        ]
    if run["given"] is not None:
        figures += [
            ("loop_gain_d_given", run["given"].gain, "transistor run, fit with d given from the step cycle"),
            ("fit_residual_d_given_ps", run["given"].residual, "transistor run, fit with d given from the step"
             " cycle"),
        ]
    figures.append(("drift_before_step_ps_per_cycle", run["drift"], "transistor run, mean error change a cycle over"
                    " the cycles before the step"))
    if run["spur"] is not None:
        figures.append(("spur_dbc", run["spur"], "transistor run, both edges of clk_out, the cycles in lock before"
                        " the step"))
    for k in range(STAGES):
        end = run["trim_end"][k]
        figures.append(("trim_rail_mv_%d" % (k + 1), min(end, vdd - end) * 1e3, "transistor run, end"))
    for name, value, source in figures:
        log("%s = %.6g" % (name, value))
        log("  (%s from the %s)" % (name, source))
    if not locked:
        log("loop not locked: settling run settled %s, ten edges a cycle %s, every correction after the step of the"
            " right sign %s, inside 20 ps %s" % (settle["settled"], edges_ok, sign_ok, run["in_window"]))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, model_run.ModelError, ValueError) as exc:
        log("loop bench failed: %s" % exc)
        print("loop bench failed: %s" % exc, file=sys.stderr)
        sys.exit(1)
