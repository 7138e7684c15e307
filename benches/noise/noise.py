"""Random-jitter estimate: charge kicks, .noise at the cycle's bias points, the sampled loop."""

import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from ptap import measure, noise_budget, spice  # noqa: E402

HERE = Path(__file__).resolve().parent
LOOP = HERE.parent / "loop"  # the held-state decks are the loop bench's
ROOT = spice.ROOT
PERIOD = 2e-9               # 500 MHz reference, 5 GHz output
CARRIER = 5e9
EDGE_AT = 0.3e-9
STAGES = 10
CODE_BITS = 6
# Cycle 0 is the first pass, in which tap10 starts high from the uic start and falls 0.6 ns
# in. Converter 2's held integrator was pulled about 10 mV off the hold bus during its pulse
# in that cycle (tt), and stage 2's delay then moved by 8.6 ps between cycles 1 and 2, so the
# baseline is taken from cycles 3 and 4. Fewer start cycles fail the baseline check at tt
# (schematic): with the clamps opened at 0.25 ns, stages 3 and 4 move by 0.77 ps from cycle 2
# to 3, and with the clamps held through the first pass, stage 2 moves by 3.0 ps from cycle 1
# to 2.
BASELINE = (3, 4)
KICKED = (5, 6)
CHARGE = 40e-18             # a kick, about 4 ps on xp and 1.5 percent of its swing
KICK_WIDTH = 4e-12
CHAIN_VCTL = (0.33, 0.35, 0.37)
WINDOW = (0.27, 0.43)
PUMP_ON = 20e-12            # detector reset pulse, both switches on; from the plan, not measured here
DRIFT_PS = 0.5              # largest baseline drift a cycle that a straight line may remove
STEER_STEP = 0.02           # converter 2's steering gate above vhold
STEER_CAP = 5e-15           # Csteer, before cscale
BOLTZMANN = 1.380649e-23
BUDGETS = {
    "line stages": 2.0,
    "bias, pump and filter": 2.0,
    "converters": 1.0,
    "refbuf, edge, comb and outbuf": 1.5,
}

# STAGE KICK PHASES, AS FRACTIONS OF THE STAGE DELAY AFTER ITS INPUT EDGE
# xn is not kicked. It times only the falling edges of a tap, and clk_out is built from
# the rising edges alone.
STAGE_PHASES = {
    "xp": np.linspace(-0.15, 1.2, 10),
    "trim": np.linspace(-0.8, 1.2, 10),
}
STAGE_NODES = {"xp": "xline.xstage{j}.xp", "trim": "xline.trim{j}"}

# OUTPUT PATH KICKS, PS AFTER THE TAP EDGE THEY TIME, ONE CLK_OUT EDGE EACH
OUTPUT_KICKS = {
    5: [("pb", -4), ("wired", 4), ("s2", 20), ("pb", 6), ("wired", 14), ("s2", 40),
        ("pb", 14), ("wired", 24), ("s2", 60), ("pb", 22)],
    6: [("comb", 8), ("s1", 12), ("s3", 28), ("comb", 18), ("s1", 27), ("s3", 48),
        ("comb", 28), ("s1", 42), ("s3", 68), ("comb", 38)],
}
OUTPUT_NODES = {"pb": "xline.xedge{k}.pb", "wired": "xcomb.wired", "comb": "comb",
                "s1": "xoutbuf.s1", "s2": "xoutbuf.s2", "s3": "xoutbuf.s3"}
REFBUF_KICKS = {5: ("ai", -6), 6: ("bp", 0)}   # ps after the baseline tap0 edge
REFBUF_WINDOW = 10e-12      # assumed width of a refbuf node's sensitivity, one kick each
# The loop bench runs its held-state deck at a 2 ps maximum step. Here the held state only
# starts the chain and kick runs, so the deck runs at 3 ps. Against a 1 ps run the steering
# gates then moved by 0.10 mV at tt. At 4 ps they moved by 0.39 mV, which is added to
# converter 2's step in the steering run and raised the steering gain by 1.6%.
HELD_STEP = "3p"
# At ff, code 0 and 0.3675 V the chain run stopped 0.48 ns in with a time step too small
# (ref_in), where 1.5 and 1 ps both ran to the end, so a chain run that stops is run again
# at half its 3 ps step.
CHAIN_FINE_STEP = "1.5p"


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def log(text):
    print(text, flush=True)


# DECKS

class Decks:
    def __init__(self, env):
        self.work = Path(env["SIGNOFF_DIR"])
        self.work.mkdir(parents=True, exist_ok=True)
        (self.work / "header.sp").write_text(".include %s\n" % env["SIGNOFF_HEADER"])
        (self.work / "netlist.sp").write_text(
            ".include %s\n.include %s/spice/ptap_line.sp\n" % (env["SIGNOFF_NETLIST"], ROOT))
        # the held-state deck is the loop bench's, which includes signoff.inc
        (self.work / "signoff.inc").write_text(".include header.sp\n.include netlist.sp\n")

    def run(self, deck, name, params, step=None):
        folder = LOOP if deck.startswith("loop_") else HERE
        text = (folder / (deck + ".sp")).read_text()
        for key, value in params.items():
            text, count = re.subn(r"^(\.param\s+%s\s*=\s*)\S+" % key, lambda m: m.group(1) + "%.6g" % value,
                                  text, flags=re.M)
            if count != 1:
                raise spice.SimulationError("%s.sp has no single .param %s" % (deck, key))
        if step is not None:
            text, count = re.subn(r"^(\.tran\s+)\S+", lambda m: m.group(1) + step, text, flags=re.M)
            if count != 1:
                raise spice.SimulationError("%s.sp has no single .tran line" % deck)
        before = cpu_seconds()
        output = spice.run(text, name, self.work)
        return output, cpu_seconds() - before

    def run_fine(self, deck, name, params, fine):
        """Run at the deck's own step, and once more at fine if ngspice stops on its step.

        The CPU of both runs is counted.
        """
        before = cpu_seconds()
        try:
            output, _ = self.run(deck, name, params)
        except spice.SimulationError as exc:
            if not spice.stopped_on_step(self.work, name, exc):
                raise
            log("%s: ngspice stopped with a time step too small; run again at a %s maximum step" % (name, fine))
            output, _ = self.run(deck, name, params, step=fine)
        return output, cpu_seconds() - before

    def include(self, name, text):
        (self.work / name).write_text(text)

    def data(self, name):
        return spice.read_wrdata(self.work / name)


# CALIBRATION

def held_state(decks):
    """The converter array's held state at mid-scale vctl, from a run with the refresh running.

    The common-mode loop sets the hold bus, so an operating point of the bias alone no
    longer gives it, and the decks start with uic.
    """
    bias, seconds = decks.run("loop_bias", "noise_held_bias", {"vc": VDD / 2})
    decks.include("stimulus.inc", spice.operating_guide(bias))
    text, more = decks.run("loop_midscale", "noise_held", {"vc": VDD / 2}, step=HELD_STEP)
    held = dict(spice.held_nodes(text))
    log("held state: vhold %.4f V (cpu %.0f s)" % (float(held["vhold"]), seconds + more))
    return held, seconds + more


def mid_scale(held, prefix, bias, converters):
    """Initial conditions for converters in hold at the held state, named as in a deck.

    prefix is the line's instance path, bias the converters' bias instance and converters
    the ten converter instances.
    """
    lines = []
    stored = {}
    for node, value in held.items():
        head, _, rest = node.partition(".")
        if not rest:
            name = prefix + node
        elif head == "xconvbias":
            name = prefix + bias + "." + rest
        else:
            name = prefix + converters[int(head[len("xconv"):]) - 1] + "." + rest
        lines.append(".ic v(%s)=%s" % (name, value))
        if spice.STORED_NODES.match(node):
            stored[name] = value
    return "\n".join(lines) + "\n" + spice.start_clamps(stored), float(held["vhold"])


def chain_taps(decks, cal, code, vctl, guess, steer=None):
    stop = EDGE_AT + 0.15e-9 + 3.5 * guess
    text = "".join(".ic v(q%d_%d)=%g\n" % (stage, bit, ((code >> bit) & 1) * VDD)
                   for stage in range(1, 5) for bit in range(CODE_BITS))
    if steer is None:
        start = cal["chain_start"]
    else:
        # converter 2's steering gate starts, and is clamped, at the stepped value
        start, _ = mid_scale(dict(cal["held"], **{"xconv2.steer": "%.6f" % steer}), "", "xcb",
                             ["xc%d" % k for k in range(1, STAGES + 1)])
    decks.include("chain_code.inc", text + start)
    if steer is None:
        refresh = "Rrefresh2 refresh2 refresh 1\nRrefresh2_n refresh2_n refresh_n 1\n"
        name = "chain_c%d_v%.0f" % (code, vctl * 1e4)
    else:
        # converter 2 keeps its steering gate where the .ic puts it
        refresh = ("Vrefresh2 srefresh2 0 0\nRrefresh2 srefresh2 refresh2 1k\n"
                   "Vrefresh2_n srefresh2_n 0 {vdd}\nRrefresh2_n srefresh2_n refresh2_n 1k\n")
        name = "chain_c%d_v%.0f_steer" % (code, vctl * 1e4)
    decks.include("chain_refresh.inc", refresh)
    _, seconds = decks.run_fine("noise_chain", name, {"code": code, "vc": vctl, "edge_at": EDGE_AT, "stop": stop},
                                CHAIN_FINE_STEP)
    cal["cpu"] += seconds
    t, columns = decks.data("chain.dat")
    taps = []
    for k in range(3):
        found = measure.edges(t, columns[:, k], VDD / 2)
        found = found[found > EDGE_AT]
        if not found.size:
            raise spice.SimulationError("%s: no edge reached tap%d" % (name, k + 1))
        taps.append(found[0])
    log("calibration: code %d, vctl %.4f V%s, stage 2 %.2f ps, stage 3 %.2f ps (cpu %.0f s)"
        % (code, vctl, "" if steer is None else ", converter 2 steering %.4f V" % steer,
           (taps[1] - taps[0]) * 1e12, (taps[2] - taps[1]) * 1e12, seconds))
    return np.array(taps)


def calibrate(decks):
    """Band code for 200 ps at vmid, then lock vctl, line gain and steering gain, on a short line."""
    held, seconds = held_state(decks)
    start, vhold = mid_scale(held, "", "xcb", ["xc%d" % k for k in range(1, STAGES + 1)])
    cal = {"chain_start": start, "vhold": vhold, "held": held, "cpu": seconds}
    vmid = VDD / 2
    target = PERIOD / STAGES
    ends = {}
    # The stop time allows for the stage at ss with twice the wire load (184 ps at code 0).
    # The run itself ends at tap3's edge.
    for code, guess in ((0, 200e-12), (63, 560e-12)):
        taps = chain_taps(decks, cal, code, vmid, guess)
        ends[code] = (taps[2] - taps[0]) / 2
    code = int(np.clip(round((target - ends[0]) / ((ends[63] - ends[0]) / 63)), 0, 63))
    points = [(v, chain_taps(decks, cal, code, v, target)) for v in CHAIN_VCTL]
    volts = np.array([v for v, _ in points])
    delays = np.array([(taps[2] - taps[0]) / 2 for _, taps in points])
    curve = np.polyfit(volts - vmid, delays - target, 2)
    roots = [r.real + vmid for r in np.roots(curve) if abs(r.imag) < 1e-12]
    if not roots:
        raise spice.SimulationError("code %d never gives %.0f ps a stage" % (code, target * 1e12))
    lock = min(roots, key=lambda v: abs(v - vmid))
    if not WINDOW[0] <= lock <= WINDOW[1]:
        raise spice.SimulationError("code %d locks at vctl %.3f V, outside the window" % (code, lock))
    gain = STAGES * np.polyval(np.polyder(curve), lock - vmid)
    log("calibration: code %d locks at vctl %.4f V, line gain %.3f ns/V, vhold %.4f V"
        % (code, lock, gain * 1e9, vhold))

    # steering gain of one converter on its own stage
    second = np.polyfit(volts - vmid, [taps[1] - taps[0] for _, taps in points], 2)
    third = np.polyfit(volts - vmid, [taps[2] - taps[1] for _, taps in points], 2)
    taps = chain_taps(decks, cal, code, lock, target, steer=vhold + STEER_STEP)
    own = (taps[1] - taps[0] - np.polyval(second, lock - vmid)) / STEER_STEP
    neighbour = (taps[2] - taps[1] - np.polyval(third, lock - vmid)) / STEER_STEP
    log("calibration: steering gain %.1f ps/V on its own stage, %.1f ps/V on the next (cpu %.0f s in all)"
        % (own * 1e12, neighbour * 1e12, cal["cpu"]))
    cal.update({"code": code, "vctl": lock, "line_gain": gain, "stage_delay": target, "steer_gain": own})
    return cal


# DEVICE NOISE

def read_spectrum(decks, name):
    t, columns = decks.data(name)
    return noise_budget.spectrum(t, columns[:, 0])


def device_noise(decks, cal):
    text, seconds = decks.run("noise_op", "noise_op", {"vc": cal["vctl"]})
    op = spice.measures(text, ["v(vp)", "v(trim)"])
    log("bias at lock: vp %.4f V, trim %.4f V (cpu %.0f s)" % (op["v(vp)"], op["v(trim)"], seconds))
    text, seconds = decks.run("noise_loop", "noise_loop", {"vc": cal["vctl"]})
    _, more = decks.run("noise_line", "noise_line", {"vc": cal["vctl"], "vpop": op["v(vp)"]})
    seconds += more
    _, more = decks.run("noise_path", "noise_path", {"trimop": op["v(trim)"]})
    seconds += more
    values = spice.measures(text, ["i(vup)", "i(vdn)", "cvctl"])
    pump = (abs(values["i(vup)"]) + abs(values["i(vdn)"])) / 2
    if values["cvctl"] <= 0:
        raise spice.SimulationError("vctl capacitance %g F is not a capacitance" % values["cvctl"])
    log("pump up %.2f uA, down %.2f uA; vctl capacitance %.4f pF (cpu %.0f s)"
        % (abs(values["i(vup)"]) * 1e6, abs(values["i(vdn)"]) * 1e6, values["cvctl"] * 1e12, seconds))
    spectra = {name: read_spectrum(decks, "noise_%s.dat" % name)
               for name in ("trim", "trim_bias", "vctl_on", "vctl_off")}
    for node in ("ai", "bp", "xp", "pb", "wired", "comb", "s1", "s2", "s3"):
        spectra[node] = read_spectrum(decks, "noise_%s.dat" % node)
    own, both = spectra["trim"], spectra["trim_bias"]
    if not np.array_equal(own.frequency, both.frequency):
        raise spice.SimulationError("trim spectra on different frequencies")
    spectra["bias"] = noise_budget.Spectrum(own.frequency, np.maximum(both.density - own.density, 0.0))
    return {"pump_current": pump, "capacitance": values["cvctl"], "spectra": spectra, "cpu": seconds,
            "vp": op["v(vp)"]}


# KICKS

def kick_source(name, node, at):
    # The kicks are behavioural sources, which set no breakpoints. The three corners of a PWL
    # kick each cut the time step to a tenth, about 500 time points in the run. On a uniform
    # 2 ps step the triangle's samples still add up to its charge.
    peak = 2 * CHARGE / KICK_WIDTH
    return "B%s 0 %s I=%.6g*max(0, 1-abs(time-%.6gp)/%.6gp)\n" % (
        name, node, peak, (at + KICK_WIDTH / 2) * 1e12, KICK_WIDTH / 2 * 1e12)


def plan_kicks(cal):
    """Kick times from the expected edges; the measured baseline gives the true phases."""
    delay = cal["stage_delay"]
    refbuf = 40e-12
    kicks = []
    for index, cycle in enumerate(KICKED):
        kind = ("xp", "trim")[index]
        start = EDGE_AT + cycle * PERIOD + refbuf
        for j in range(1, STAGES + 1):
            phase = STAGE_PHASES[kind][(j - 1 + 3 * index) % STAGES]
            kicks.append({"kind": kind, "stage": j, "cycle": cycle,
                          "at": start + (j - 1) * delay + phase * delay})
        for k, (kind_out, offset) in enumerate(OUTPUT_KICKS[cycle], start=1):
            kicks.append({"kind": kind_out, "edge": k, "cycle": cycle,
                          "at": start + k * delay + offset * 1e-12})
        kind_ref, offset = REFBUF_KICKS[cycle]
        kicks.append({"kind": kind_ref, "cycle": cycle, "at": start + offset * 1e-12})
    return kicks


def kick_deck(cal, kicks, start, vp):
    lines = []
    for stage in range(1, STAGES + 1):
        for bit in range(CODE_BITS):
            level = (cal["code"] >> bit) & 1
            lines.append("Vb%d_%d sb%d_%d 0 %g" % (stage, bit, stage, bit, level * VDD))
            lines.append("Rb%d_%d sb%d_%d b%d_%d 1k" % (stage, bit, stage, bit, stage, bit))
    text = "\n".join(lines) + "\n"
    text += "".join(".ic v(xline.q%d_%d)=%g\n" % (stage, bit, ((cal["code"] >> bit) & 1) * VDD)
                    for stage in range(1, STAGES + 1) for bit in range(CODE_BITS))
    text += ".ic v(xpd.xretime.n3)=%g v(vp)=%.6f\n" % (VDD, vp)
    text += start
    for n, kick in enumerate(kicks):
        if kick["kind"] in STAGE_NODES:
            node = STAGE_NODES[kick["kind"]].format(j=kick["stage"])
        elif kick["kind"] in OUTPUT_NODES:
            node = OUTPUT_NODES[kick["kind"]].format(k=kick["edge"])
        else:
            node = "xrefbuf.%s" % kick["kind"]
        text += kick_source("kick%d" % n, node, kick["at"])
    return text


def cycle_edges(values, count, name):
    if values.size < count:
        raise spice.SimulationError("%s: %d edges, %d expected" % (name, values.size, count))
    return values[:count]


def run_kicks(decks, cal, vp):
    kicks = plan_kicks(cal)
    start, _ = mid_scale(cal["held"], "xline.", "xconvbias", ["xconv%d" % k for k in range(1, STAGES + 1)])
    decks.include("kicks.inc", kick_deck(cal, kicks, start, vp))
    stop = EDGE_AT + (max(KICKED) + 1) * PERIOD + 0.25e-9
    _, seconds = decks.run("noise_kick", "noise_kick", {"vc": cal["vctl"], "period": PERIOD,
                                                        "edge_at": EDGE_AT, "stop": stop})
    t, columns = decks.data("kick.dat")
    return read_kicks(t, columns, cal, kicks, seconds)


def linear_shift(values, cycle):
    """Change in cycle from the baseline's straight line, and the baseline's drift a cycle."""
    first, last = BASELINE
    slope = values[..., last] - values[..., first]
    return values[..., cycle] - values[..., last] - (cycle - last) * slope, slope


def read_kicks(t, columns, cal, kicks, seconds):
    cycles = max(KICKED) + 1
    taps = np.array([cycle_edges(measure.edges(t, columns[:, k], VDD / 2)[
        measure.edges(t, columns[:, k], VDD / 2) > EDGE_AT], cycles, "tap%d" % k) for k in range(STAGES + 1)])
    clock = measure.edges(t, columns[:, STAGES + 1], VDD / 2)
    outputs = np.empty((STAGES, cycles))
    for n in range(cycles):
        for k in range(1, STAGES + 1):
            near = clock[(clock > taps[k, n]) & (clock < taps[k, n] + 0.5 * cal["stage_delay"])]
            if not near.size:
                raise spice.SimulationError("no clk_out edge after tap%d in cycle %d" % (k, n))
            outputs[k - 1, n] = near[0]

    # Each stage, output path and tap0 is read against the straight line through its two
    # baseline cycles, because vhold and the integrators still settle slowly. One that
    # moves more than DRIFT_PS between them is not read.
    delays = np.diff(taps, axis=0)
    paths = outputs - taps[1:]
    offsets = taps[0] - np.arange(cycles) * PERIOD
    _, stage_drift = linear_shift(delays, 0)
    _, path_drift = linear_shift(paths, 0)
    _, tap0_drift = linear_shift(offsets, 0)
    line_delay = taps[STAGES, BASELINE[1]] - taps[0, BASELINE[1]]
    log("kick run: line delay %.2f ps, vhold %.4f V to %.4f V (cpu %.0f s)"
        % (line_delay * 1e12, columns[0, STAGES + 2], columns[-1, STAGES + 2], seconds))
    log("baseline drift a cycle: stages %s ps, output paths up to %.3f ps, tap0 %.3f ps"
        % (" ".join("%.2f" % (d * 1e12) for d in stage_drift), np.max(np.abs(path_drift)) * 1e12,
           tap0_drift * 1e12))
    limit = DRIFT_PS * 1e-12
    readable = int(np.sum(np.abs(stage_drift) <= limit))
    if readable < STAGES // 2:
        raise spice.SimulationError("only %d stages hold still between the baseline cycles" % readable)

    samples = {}
    skipped = []
    for kick in kicks:
        n = kick["cycle"]
        base = (n - BASELINE[1]) * PERIOD
        if kick["kind"] in STAGE_NODES:
            j = kick["stage"]
            shift, drift = linear_shift(delays[j - 1], n)
            phase = kick["at"] - base - taps[j - 1, BASELINE[1]]
        elif kick["kind"] in OUTPUT_NODES:
            k = kick["edge"]
            shift, drift = linear_shift(paths[k - 1], n)
            phase = kick["at"] - base - taps[k, BASELINE[1]]
        else:
            shift, drift = linear_shift(offsets, n)
            phase = kick["at"] - base - taps[0, BASELINE[1]]
        if abs(drift) > limit:
            skipped.append("%s %s" % (kick["kind"], kick.get("stage", kick.get("edge", ""))))
            continue
        samples.setdefault(kick["kind"], []).append((phase, shift / CHARGE))
    if skipped:
        log("not read, baseline drifts: %s" % ", ".join(skipped))
    for kind, points in samples.items():
        points.sort()
        log("sensitivity %s: %s" % (kind, ", ".join("%.0f ps %.3g ps/fC" % (p * 1e12, v * 1e-3) for p, v in points)))
    return {"samples": samples, "line_delay": line_delay, "cpu": seconds}


# BUDGET

def sources(kick, noise, period):
    """The node set. Left out: xn and the edge replicas (falling edges only), the converters'
    continuous steering and tail noise into trim, the samplers, divider and detector's own
    timing, and noise correlated between nodes of one device."""
    spectra = noise["spectra"]
    samples = kick["samples"]
    weights = np.array([(STAGES + 1 - j) / STAGES for j in range(1, STAGES + 1)])   # taps 1 to 10 feed the output

    def series(kind):
        points = samples[kind]
        phases = np.array([p for p, _ in points])
        values = np.array([v for _, v in points])
        keep = np.concatenate([[True], np.diff(phases) > 0])
        return phases[keep], values[keep]

    result = []
    for kind in ("xp", "trim"):
        phases, values = series(kind)
        spec = spectra["trim"] if kind == "trim" else spectra["xp"]
        result.append(noise_budget.Source("stage %s" % kind, "line stages", "line", phases, values,
                                          [spec] * len(phases), scale=float(np.sum(weights ** 2))))

    # one vp for every stage, so its share adds coherently at low frequency
    phases, values = series("trim")
    result.append(noise_budget.Source("bias vp", "bias, pump and filter", "line", phases, values,
                                      [spectra["bias"]] * len(phases), scale=float(np.sum(weights)) ** 2))
    on, off = spectra["vctl_on"], spectra["vctl_off"]
    pump_phases = np.array([0.0, PUMP_ON / 2, PUMP_ON, PUMP_ON + 1e-12, period / 2, period - 1e-12])
    result.append(noise_budget.Source("pump and filter on vctl", "bias, pump and filter", "control", pump_phases,
                                      np.ones(pump_phases.size), [on, on, on, off, off, off]))

    # one kick on each refbuf node, spread over an assumed window
    for kind in ("ai", "bp"):
        phase, value = samples[kind][0]
        phases = phase + np.array([-0.5, 0.5]) * REFBUF_WINDOW
        values = np.full(2, value)
        result.append(noise_budget.Source("refbuf %s" % kind, "refbuf, edge, comb and outbuf", "direct", phases,
                                          values, [spectra[kind]] * len(phases)))
    phases, values = series("pb")
    result.append(noise_budget.Source("edge pb", "refbuf, edge, comb and outbuf", "direct", phases, values,
                                      [spectra["pb"]] * len(phases), scale=1.0 / STAGES))
    for kind in ("wired", "comb", "s1", "s2", "s3"):
        phases, values = series(kind)
        result.append(noise_budget.Source("%s %s" % ("comb" if kind in ("wired", "comb") else "outbuf", kind),
                                          "refbuf, edge, comb and outbuf", "direct", phases, values / STAGES,
                                          [spectra[kind]] * len(phases), copies=STAGES))
    return result


def steering(cal, frequency):
    """kT/C of the steering gate, sampled once a cycle, through one converter's steering gain.

    A first estimate. It takes 5 fF alone for the gate, and it leaves out the converters'
    own correction, which would shape it further.
    """
    temperature = spice.parameter("temp", 25.0) + 273.15
    capacitance = STEER_CAP * spice.parameter("cscale", 1.0) + spice.parameter("cwire", 0.15e-15)
    volts = np.sqrt(BOLTZMANN * temperature / capacitance)
    sigma = abs(cal["steer_gain"]) * volts * noise_budget.steering_pattern(STAGES)
    log("converter steering: %.3f mV rms on %.2f fF, %.3f ps rms a cycle over the output edges"
        % (volts * 1e3, capacitance * 1e15, sigma * 1e12))
    return noise_budget.sampled_psd(sigma, PERIOD, frequency)


def main():
    global VDD
    env = spice.environment()
    VDD = spice.parameter("vdd", 0.7)
    began = cpu_seconds()
    decks = Decks(env)

    cal = calibrate(decks)
    noise = device_noise(decks, cal)
    kick = run_kicks(decks, cal, noise["vp"])
    report(cal, noise, kick, Path(env["SIGNOFF_DIR"]), began)


def report(cal, noise, kick, work, began):
    gain = noise_budget.loop_gain(noise["pump_current"], cal["line_gain"], noise["capacitance"])
    control_gain = abs(cal["line_gain"]) / noise["capacitance"]
    log("loop: Icp %.2f uA, K_DL %.3f ns/V, C %.4f pF, K %.3f" % (noise["pump_current"] * 1e6,
        cal["line_gain"] * 1e9, noise["capacitance"] * 1e12, gain))

    frequency, curves, per_source, blocks = noise_budget.combine(sources(kick, noise, PERIOD), PERIOD, gain,
                                                                 control_gain)
    curves["converter steering"] = steering(cal, frequency)
    per_source["converter steering"] = noise_budget.rms(frequency, curves["converter steering"])
    blocks["converters"] = per_source["converter steering"]
    np.savetxt(work / "phase_noise.dat",
               np.column_stack([frequency] + [noise_budget.phase_noise_dbc(curves[name], CARRIER)
                                              for name in curves]),
               header="frequency " + " | ".join(curves))
    log("estimate from simulated sensitivities and device noise (BSIM-CMG default flicker), 10 kHz to 100 MHz:")
    for name, value in per_source.items():
        log("  %s: %.3f ps rms" % (name, value * 1e12))
    entries = noise_budget.shares(blocks, {block: budget * 1e-12 for block, budget in BUDGETS.items()})
    for entry in entries:
        log("  block %s: %.3f ps of %.1f ps" % (entry.block, entry.rms * 1e12, entry.budget * 1e12))
    worst = noise_budget.worst_share(entries)
    rj = noise_budget.total(entry.rms for entry in entries)
    log("  largest share of its budget: %s" % worst.block)
    log("whole bench cpu %.0f s" % (cpu_seconds() - began))

    figures = [("rj_rms_ps", rj * 1e12), ("loop_gain", gain), ("line_gain_ns_per_v", cal["line_gain"] * 1e9),
               ("pump_ua", noise["pump_current"] * 1e6), ("vctl_pf", noise["capacitance"] * 1e12),
               ("band_code", cal["code"]), ("lock_vctl_v", cal["vctl"]),
               ("steer_gain_ps_per_v", cal["steer_gain"] * 1e12),
               ("line_delay_ps", kick["line_delay"] * 1e12), ("cpu_bench_s", cpu_seconds() - began)]
    for entry in entries:
        figures.append(("rj_%s_ps" % re.sub(r"\W+", "_", entry.block).strip("_"), entry.rms * 1e12))
    for name, value in figures:
        log("%s = %.6g" % (name, value))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as exc:
        print("noise bench failed: %s" % exc, file=sys.stderr)
        sys.exit(1)
