"""Closed-loop bench: calibration, behavioural settling run, transistor run."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ptap import measure, spice  # noqa: E402

ROOT = spice.ROOT
PERIOD = 2e-9              # 500 MHz reference, 5 GHz output
FIRST_EDGE = 0.5e-9       # after the uic power-up has settled
EDGE = 30e-12              # reference edge, 0 to 100%
SOURCE_OHMS = 500
HALF = 0.5                 # of vdd, for every crossing
START_ERROR = 40e-12       # settling run's initial phase error
SETTLE_CYCLES = 40
STEP = 10e-12              # phase step of the transistor run
STEP_EDGE = 3              # first reference edge that carries the step
FIT_FROM = STEP_EDGE + 2   # converter 1 answers the step cycle's gap for two cycles
CYCLES = 12
MAX_STEP = "2p"           # 100 points a stage interval
CAL_VCTL = (0.34, 0.36)   # then a third point at the predicted lock
CODE_BITS = 6
STAGES = 10
WINDOW = (0.27, 0.43)      # vctl range that band search and tracking may use
SETTLED_PS = 0.25
CONVERTERS_ON = FIRST_EDGE + PERIOD + 0.1e-9   # after every sampling capacitor holds a real interval
DRIVER_OHMS = 1000         # controller outputs, a small kit gate


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def log(text):
    print(text, flush=True)


# DECK PIECES

def header(env, title, parents=True):
    lines = [title, ".include %s" % env["SIGNOFF_HEADER"], ".include %s" % env["SIGNOFF_NETLIST"]]
    if parents:
        lines += [".include %s/spice/ptap_line.sp" % ROOT, ".include %s/spice/ptap_top.sp" % ROOT]
    return "\n".join(lines) + "\n"


def reference(edges_at, stop):
    """PWL reference with rising edges at the given times and 50% duty."""
    points = [(0.0, 0.0)]
    for rise in edges_at:
        fall = rise + PERIOD / 2
        points += [(rise, 0.0), (rise + EDGE, 1.0), (fall, 1.0), (fall + EDGE, 0.0)]
    points = [(t, level) for t, level in points if t <= stop]
    body = " ".join("%.6gps {%g*vdd}" % (t * 1e12, level) for t, level in points)
    return ("Vref refsrc 0 PWL(%s)\n" % body
            + "Rref refsrc ref_in %d\n" % SOURCE_OHMS
            + "Cref ref_in 0 2f\n")


def band_sources(code):
    lines = []
    for stage in range(1, STAGES + 1):
        for bit in range(CODE_BITS):
            level = (code >> bit) & 1
            lines.append("Vb%d_%d sb%d_%d 0 {%d*vdd}" % (stage, bit, stage, bit, level))
            lines.append("Rb%d_%d sb%d_%d b%d_%d %d" % (stage, bit, stage, bit, stage, bit, DRIVER_OHMS))
    return "\n".join(lines) + "\n"


def band_ports():
    return " ".join("b%d_%d" % (stage, bit) for stage in range(1, STAGES + 1) for bit in range(CODE_BITS))


def latch_ic(code):
    """Start every code latch at its code, since the latches have no reset."""
    values = []
    for stage in range(1, STAGES + 1):
        for bit in range(CODE_BITS):
            values.append("v(xtop.xline.q%d_%d)={%d*vdd}" % (stage, bit, (code >> bit) & 1))
    return "".join(".ic %s\n" % value for value in values)


def top(controls):
    """The IP with its controller-side levels, clk_out load and a separate load supply."""
    return (
        "Vdd vdd 0 {vdd}\n"
        "Vddload vddload 0 {vdd}\n"
        + controls
        + "Xtop ref_in clk_out clk_ctrl vctl %s load preset_mid preset_fast arm conv_en "
          "tq1 tq2 tq3 tq4 tq5 tq6 tq7 tq8 tq9 tq10 early late vc_hi vc_lo vdd 0 ptap_top\n" % band_ports()
        + "Xload 0 vddload clk_out clk_load BUFx12f_ASAP7_75t_R\n"
        + "Cload clk_out 0 20f\n"
    )


def level(name, value):
    return ("V%s s%s 0 {%s*vdd}\n" % (name, name, value)
            + "R%s s%s %s %d\n" % (name, name, name, DRIVER_OHMS))


def step_level(name, at):
    return ("V%s s%s 0 PWL(0 0 %.6gps 0 %.6gps {vdd})\n" % (name, name, at * 1e12, at * 1e12 + 20)
            + "R%s s%s %s %d\n" % (name, name, name, DRIVER_OHMS))


# CALIBRATION

PD_DISARMED = ".ic v(xtop.xpd.xretime.n3)={vdd}\n"   # retiming flop starts disarmed


def mid_scale(env, work):
    """Initial conditions that put every converter at mid-scale and in hold.

    The decks start with uic, because the detector's and divider's dynamic nodes
    give no operating point, so the integrators would otherwise start at 0 V.
    """
    deck = (header(env, "ptap converter mid-scale", parents=False)
            + "Vdd vdd 0 {vdd}\nVctl vctl 0 {0.5*vdd}\nVibias ibias 0 {0.5*vdd}\nVce conv_en 0 0\n"
            + "Xbias vctl vp ibias vmid vfast vlo vhi vdd 0 ptap_bias\n"
            + "Xconvbias vp conv_en chg ctail ttail vload hold vhold vdd 0 ptap_convbias\n"
            + ".control\nop\nprint v(vhold)\necho PTAP_END\n.endc\n.end\n")
    vhold = spice.measures(spice.run(deck, "mid_scale", work), ["v(vhold)"])["v(vhold)"]
    lines = [".ic v(xtop.xline.vhold)=%.6f v(xtop.xline.hold)={vdd}" % vhold]
    lines += [".ic v(xtop.xline.xconv%d.integ)=%.6f" % (k, vhold) for k in range(1, STAGES + 1)]
    return "\n".join(lines) + "\n"


def calibrate(env, work, start):
    """Line delay at the corner: band code for 500 MHz at vmid, then delay against vctl.

    Every run is the whole IP with vctl forced, so the taps carry their real loads.
    """
    controls = (level("load", 1) + level("preset_mid", 0) + level("preset_fast", 0)
                + level("arm", 0) + level("conv_en", 0) + "Vforce vctl 0 {vc}\n")
    vdd = spice.parameter("vdd", 0.7)

    def run(code, vctl, stop, name, taps):
        measures = ["meas tran t%d when v(xtop.tap%d_p)=%g rise=1 td=%gps" % (tap, tap, HALF * vdd, FIRST_EDGE * 1e12 - 50)
                    for tap in taps]
        deck = (header(env, "ptap loop calibration") + ".param vc=%g\n" % vctl
                + top(controls + band_sources(code)) + reference([FIRST_EDGE], stop) + latch_ic(code) + start
                + ".tran %s %gps uic\n.control\nset noaskquit\nrun\n%s\necho PTAP_END\n.endc\n.end\n"
                % (MAX_STEP, stop * 1e12, "\n".join(measures)))
        text = spice.run(deck, name, work)
        return spice.measures(text, ["t%d" % tap for tap in taps])

    vmid = 0.5 * vdd
    stage_target = PERIOD / STAGES
    ends = {}
    for code, guess in ((0, 0.25e-9), (63, 0.8e-9)):
        times = run(code, vmid, FIRST_EDGE + 0.1e-9 + 3 * guess, "cal_code%d" % code, (1, 3))
        ends[code] = (times["t3"] - times["t1"]) / 2
        log("calibration: code %d, vctl %.3f V, stage delay %.1f ps" % (code, vmid, ends[code] * 1e12))
    code = int(round((stage_target - ends[0]) / ((ends[63] - ends[0]) / 63)))
    code = min(max(code, 0), 63)

    stop = FIRST_EDGE + 1.3 * PERIOD
    points = []

    def measure_line(vctl):
        times = run(code, vctl, stop, "cal_vctl%.0f" % (vctl * 1e4), (0, 10))
        points.append((vctl, times["t10"] - times["t0"]))
        log("calibration: code %d, vctl %.4f V, line delay %.1f ps" % (code, vctl, points[-1][1] * 1e12))

    for vctl in CAL_VCTL:
        measure_line(vctl)
    (v1, d1), (v2, d2) = points
    guess = v1 + (PERIOD - d1) * (v2 - v1) / (d2 - d1)
    if not WINDOW[0] <= guess <= WINDOW[1]:
        raise spice.SimulationError("code %d locks near vctl %.3f V, outside the window" % (code, guess))

    # the line delay is convex in vctl, so a third point near lock sets the curvature
    measure_line(guess)
    volts = np.array([v for v, _ in points])
    delays = np.array([d for _, d in points])
    curve = np.polyfit(volts - 0.35, delays, 2)
    roots = [r.real + 0.35 for r in np.roots(curve - np.array([0, 0, PERIOD])) if abs(r.imag) < 1e-12]
    lock_vctl = min(roots, key=lambda v: abs(v - guess))
    gain = np.polyval(np.polyder(curve), lock_vctl - 0.35)
    if not WINDOW[0] <= lock_vctl <= WINDOW[1]:
        raise spice.SimulationError("code %d locks at vctl %.3f V, outside the window" % (code, lock_vctl))
    log("calibration: code %d locks at vctl %.4f V, line gain %.2f ns/V" % (code, lock_vctl, gain * 1e9))
    return {"code": code, "vctl": lock_vctl, "gain": gain, "points": points, "curve": curve}


# EDGES

def loop_edges(t, columns):
    """tap0 and tap10 rising edges, leaving out the power-up transient before the first reference edge."""
    vdd = spice.parameter("vdd", 0.7)
    ref = measure.edges(t, columns[:, 0], HALF * vdd)
    fb = measure.edges(t, columns[:, 1], HALF * vdd)
    return ref[ref > FIRST_EDGE - EDGE], fb[fb > FIRST_EDGE]


# BEHAVIOURAL SETTLING RUN

# The behavioural line drives the detector through two inverters of the stage's
# output size, so tap10 reaches the detector with a real CMOS edge.
TAP_DRIVER = ("Nd1p mid {source} vdd vdd pmos_lvt nfin=2\nNd1n mid {source} 0 0 nmos_lvt nfin=2\n"
              "Nd2p {tap} mid vdd vdd pmos_lvt nfin=2\nNd2n {tap} mid 0 0 nmos_lvt nfin=2\n")


def behavioural_delays(work, a0, a1, a2, points):
    """Line delay of the behavioural line at the calibration points."""
    level = HALF * spice.parameter("vdd", 0.7)
    runs = []
    for vctl, _ in points:
        runs += ["alterparam vc=%g" % vctl, "reset", "run",
                 # the first output edge more than half a period after the third input edge
                 "meas tran d trig v(in) val=%g rise=3 targ v(out) val=%g rise=1 td=5.2n" % (level, level),
                 "echo RESULT %g $&d" % vctl]
    deck = ("ptap behavioural line fit\n.include %s\n.include %s/spice/ptap_behline.sp\n.param vc=0.35\n"
            % (os.environ["SIGNOFF_HEADER"], ROOT)
            + "Vdd vdd 0 {vdd}\nVc vctl 0 {vc}\nVin in 0 PULSE(0 {vdd} 0.2n 20p 20p 0.98n 2n)\n"
            + "X1 in line vctl ptap_behline a0=%g a1=%g a2=%g\n" % (a0, a1, a2)
            + TAP_DRIVER.format(source="line", tap="out")
            + ".tran %s 8n\n.control\n%s\necho PTAP_END\n.endc\n.end\n" % (MAX_STEP, "\n".join(runs)))
    text = spice.run(deck, "behavioural_fit", work)
    return np.array([float(line.split()[2]) for line in text.splitlines() if line.startswith("RESULT")])


def fit_behavioural(work, cal):
    """Stage polynomial for which the behavioural line matches the transistor line at every point."""
    targets = np.array([delay for _, delay in cal["points"]])

    # The behavioural stage adds a fixed delay of its own. Take it out of the first
    # guess, so that every line delay stays inside the measurement window.
    overhead = behavioural_delays(work, 100e-12, 0.0, 0.0, [(0.35, 0.0)])[0] - STAGES * 100e-12
    a2, a1, a0 = cal["curve"] / STAGES
    guess = np.array([a0 - overhead / STAGES, a1, a2])
    steps = np.array([5e-12, 0.05 * a1, 1e-9])
    for _ in range(3):
        residual = behavioural_delays(work, *guess, cal["points"]) - targets
        jacobian = np.empty((3, 3))
        for column in range(3):
            moved = guess.copy()
            moved[column] += steps[column]
            jacobian[:, column] = (behavioural_delays(work, *moved, cal["points"]) - targets
                                   - residual) / steps[column]
        guess = guess - np.linalg.solve(jacobian, residual)
    residual = behavioural_delays(work, *guess, cal["points"]) - targets
    log("behavioural line fitted: %s ps from the transistor line at the calibration points"
        % ", ".join("%.2f" % r for r in residual * 1e12))
    if np.any(np.abs(residual) > 0.5e-12):
        raise spice.SimulationError("behavioural line does not fit the transistor line")
    return guess


def settling_run(env, work, cal):
    """Transistor refbuf, pd, cp, filter and bias around the behavioural line fitted at the corner."""
    a0, a1, a2 = fit_behavioural(work, cal)
    start = cal["vctl"] - START_ERROR / cal["gain"]
    stop = FIRST_EDGE + (SETTLE_CYCLES + 1) * PERIOD
    edges_at = [FIRST_EDGE + n * PERIOD for n in range(SETTLE_CYCLES + 2)]
    deck = (header(env, "ptap loop settling run, behavioural line", parents=False)
            + ".include %s/spice/ptap_behline.sp\n" % ROOT
            + "Vdd vdd 0 {vdd}\n" + reference(edges_at, stop)
            + step_level("arm", FIRST_EDGE - 0.2e-9) + level("preset_mid", 0) + level("preset_fast", 0)
            + "Xrefbuf ref_in tap0_p tap0_n vdd 0 ptap_refbuf\n"
            + "Xline tap0_p line vctl ptap_behline a0=%g a1=%g a2=%g\n" % (a0, a1, a2)
            + TAP_DRIVER.format(source="line", tap="tap10_p")
            + "Xpd tap0_p tap10_p arm up upb dn dnb vdd 0 ptap_pd\n"
            + "Xcp up upb dn dnb vctl ibias vdd 0 ptap_cp\n"
            + "Xfilter vctl vmid vfast preset_mid preset_fast vdd 0 ptap_filter\n"
            + "Xbias vctl vp ibias vmid vfast vlo vhi vdd 0 ptap_bias\n"
            + ".ic v(vctl)=%.6f\n" % start + PD_DISARMED.replace("xtop.", "")
            + ".tran %s %gps uic\n.control\nset noaskquit\nrun\n" % (MAX_STEP, stop * 1e12)
            + "wrdata settle.dat v(tap0_p) v(tap10_p) v(vctl)\necho PTAP_END\n.endc\n.end\n")
    before = cpu_seconds()
    spice.run(deck, "settle", work)
    cpu = cpu_seconds() - before
    t, columns = spice.read_wrdata(Path(work) / "settle.dat")
    ref, fb = loop_edges(t, columns)
    errors = measure.cycle_errors(ref, fb)
    vctl_end = float(columns[-1, 2])
    fit = measure.fit_decay(errors * 1e12)
    settled = (abs(errors[0]) >= 30e-12
               and np.all(np.abs(errors[-3:] * 1e12 - fit.offset) < SETTLED_PS))
    for n, e in enumerate(errors):
        log("settling run (behavioural line): cycle %d, e %.3f ps" % (n, e * 1e12))
    log("settling run: start vctl %.4f V, end vctl %.4f V, e(0) %.1f ps, fitted d %.3f ps, K %.3f, cpu %.0f s"
        % (start, vctl_end, errors[0] * 1e12, fit.offset, fit.gain, cpu))
    return {"vctl": vctl_end, "errors": errors, "fit": fit, "settled": bool(settled), "cpu": cpu}


# TRANSISTOR RUN

TRIMS = ["xtop.xline.xconv%d.integ" % k for k in range(1, STAGES + 1)]


def transistor_run(env, work, cal, settle, start):
    """Whole IP on transistors, started in lock, with a phase step on the reference."""
    edges_at = [FIRST_EDGE + n * PERIOD + (STEP if n >= STEP_EDGE else 0.0) for n in range(CYCLES + 2)]
    stop = edges_at[CYCLES] + 0.15e-9
    controls = (level("load", 1) + level("preset_mid", 0) + level("preset_fast", 0)
                + step_level("arm", FIRST_EDGE - 0.2e-9) + step_level("conv_en", CONVERTERS_ON) + band_sources(cal["code"]))
    probes = ["v(xtop.tap0_p)", "v(xtop.tap10_p)", "v(clk_out)", "v(vctl)", "i(vdd)"]
    probes += ["v(%s)" % name for name in TRIMS]
    deck = (header(env, "ptap loop transistor run")
            + top(controls) + reference(edges_at, stop) + latch_ic(cal["code"]) + start
            + ".ic v(vctl)=%.6f v(xtop.xsample.vsense)=%.6f\n" % (settle["vctl"], settle["vctl"]) + PD_DISARMED
            + ".tran %s %gps uic\n.control\nset noaskquit\nrun\n" % (MAX_STEP, stop * 1e12)
            + "wrdata transistor.dat %s\necho PTAP_END\n.endc\n.end\n" % " ".join(probes))
    before = cpu_seconds()
    spice.run(deck, "transistor", work)
    cpu = cpu_seconds() - before
    t, columns = spice.read_wrdata(Path(work) / "transistor.dat")
    return analyse(t, columns, cpu)


def analyse(t, columns, cpu):
    vdd = spice.parameter("vdd", 0.7)
    ref, fb = loop_edges(t, columns)
    out = measure.edges(t, columns[:, 2], HALF * vdd)
    errors = measure.cycle_errors(ref, fb)
    delay = fb[:len(errors)] - ref[:len(errors)]
    step_cycle = STEP_EDGE - 1
    for n, e in enumerate(errors):
        log("transistor run: cycle %d, e %.3f ps, line delay %.3f ps%s"
            % (n, e * 1e12, delay[n] * 1e12, " (step cycle, not fitted)" if n == step_cycle else ""))
    try:
        fit = measure.fit_decay(errors * 1e12, start=FIT_FROM)
    except ValueError as exc:
        log("transistor run: no decay to fit after the step (%s)" % exc)
        fit = None

    # The step cycle shows tap10 10 ps earlier than before, so the loop must answer with
    # a longer line delay on the next cycle.
    correction = (delay[step_cycle + 1] - delay[step_cycle]) * 1e12

    # output edges per reference cycle
    lag = out[np.searchsorted(out, ref[1])] - ref[1]
    counts = []
    for n in range(1, len(ref) - 1):
        low = ref[n] + lag - PERIOD / 40
        counts.append(int(np.sum((out >= low) & (out < low + ref[n + 1] - ref[n]))))

    # spur from the last whole cycle, decaying part taken out
    last = len(ref) - 2
    low = ref[last] + lag - PERIOD / 40
    cycle = out[(out >= low) & (out < low + PERIOD)]
    spur = None
    if fit is not None and len(cycle) == 10:
        e_last = errors[min(last, len(errors) - 1)]
        scale = (PERIOD + fit.offset * 1e-12) / (PERIOD + e_last)
        spur = measure.spur_dbc(cycle[0] + (cycle - cycle[0]) * scale, PERIOD)

    # supply power over the last four cycles
    window = (t >= ref[last - 4]) & (t <= ref[last])
    power = -np.trapezoid(columns[window, 4], t[window]) / (t[window][-1] - t[window][0]) * vdd

    trims = columns[:, 5:5 + STAGES]
    release = np.searchsorted(t, CONVERTERS_ON)
    return {
        "errors": errors, "fit": fit, "correction_ps": correction, "counts": counts,
        "spur": spur, "power_w": power, "trim_start": trims[release], "trim_end": trims[-1],
        "in_window": bool(np.all(np.abs(errors[STEP_EDGE:]) < 20e-12)),
        "settling": bool(np.all(np.diff(np.abs(np.diff(errors[FIT_FROM:]))) <= 0.1e-12)), "cpu": cpu,
    }


def main():
    env = spice.environment()
    work = Path(env["SIGNOFF_DIR"])
    vdd = spice.parameter("vdd", 0.7)
    began = cpu_seconds()

    start = mid_scale(env, work)
    cal = calibrate(env, work, start)
    settle = settling_run(env, work, cal)
    run = transistor_run(env, work, cal, settle, start)
    fit = run["fit"]

    edges_ok = bool(run["counts"]) and min(run["counts"]) == 10 and max(run["counts"]) == 10
    sign_ok = run["correction_ps"] > 0
    locked = (settle["settled"] and edges_ok and sign_ok and run["in_window"] and run["settling"]
              and fit is not None)
    if fit is not None:
        log("transistor run: fitted d %.3f ps, A %.3f ps, K %.3f, residual %.3f ps; correction %.3f ps"
            " for a %g ps step (K times the step is %.3f ps)"
            % (fit.offset, fit.amplitude, fit.gain, fit.residual, run["correction_ps"], STEP * 1e12,
               fit.gain * STEP * 1e12))
    log("transistor run: fitted from cycle %d, two cycles after the step cycle" % FIT_FROM)
    log("transistor run: output edges per reference cycle %s" % run["counts"])
    log("transistor run: cpu %.0f s; whole bench cpu %.0f s" % (run["cpu"], cpu_seconds() - began))

    figures = [
        ("locked", int(locked), "settling and transistor runs"),
        ("power_mw", run["power_w"] * 1e3, "transistor run, last four cycles"),
        ("band_code", cal["code"], "calibration, transistors"),
        ("lock_vctl_v", cal["vctl"], "calibration, transistors"),
        ("line_gain_ns_per_v", cal["gain"] * 1e9, "calibration, transistors"),
        ("settle_start_error_ps", settle["errors"][0] * 1e12, "settling run, behavioural line"),
        ("settle_phase_error_ps", settle["fit"].offset, "settling run, behavioural line"),
        ("settle_gain", settle["fit"].gain, "settling run, behavioural line"),
        ("edges_per_cycle_min", min(run["counts"]) if run["counts"] else 0, "transistor run"),
        ("edges_per_cycle_max", max(run["counts"]) if run["counts"] else 0, "transistor run"),
        ("cpu_settle_s", settle["cpu"], "settling run"),
        ("cpu_transistor_s", run["cpu"], "transistor run"),
        ("cpu_bench_s", cpu_seconds() - began, "whole bench"),
    ]
    if fit is not None:
        figures += [
            ("phase_error_ps", fit.offset, "transistor run, fit from two cycles after the step cycle"),
            ("loop_gain", fit.gain, "transistor run"),
        ]
    figures.append(("correction_ps", run["correction_ps"], "transistor run, line delay change after the step cycle"))
    if run["spur"] is not None:
        figures.append(("spur_dbc", run["spur"], "transistor run, last cycle, decaying part removed"))
    for k in range(STAGES):
        begin, end = run["trim_start"][k], run["trim_end"][k]
        figures.append(("trim_rail_mv_%d" % (k + 1), min(end, vdd - end) * 1e3, "transistor run, end"))
        figures.append(("trim_move_mv_%d" % (k + 1), (end - begin) * 1e3, "transistor run"))
    for name, value, source in figures:
        log("%s = %.6g" % (name, value))
        log("  (%s from the %s)" % (name, source))
    if not locked:
        log("loop not locked: settling run settled %s, ten edges a cycle %s, correction sign %s, inside 20 ps %s,"
            " error shrinking %s, decay fitted %s"
            % (settle["settled"], edges_ok, sign_ok, run["in_window"], run["settling"], fit is not None))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as exc:
        print("loop bench failed: %s" % exc, file=sys.stderr)
        sys.exit(1)
