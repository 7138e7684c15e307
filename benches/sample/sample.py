import random
import re
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from ptap import spice  # noqa: E402

NS = 1e-9
PS = 1e-12
SOURCE_OHMS = 500
TAP_PERIOD = 2 * NS
TAP_EDGE = 20 * PS
REF_EDGE = 30 * PS
VHI = 0.43
VLO = 0.27
TAP10_OFFSETS_PS = [-25, 10, -40, 25, -10, 40]
VCTL_STEPS = [VHI + 0.01, VHI - 0.01, VLO - 0.01, VLO + 0.01, VHI + 0.01, VLO - 0.01]
REFBUF_DUTIES = [0.5, 0.4, 0.5, 0.6, 0.5]
BISECTION_STEPS = 6
WINDOW_BRACKETS_PS = {"early": (-40.0, -5.0), "q10": (-15.0, 15.0), "late": (5.0, 40.0)}
DIVIDER_EDGES = 8
OFFSET_SEED = 7
OFFSET_DRAWS = 10
OFFSET_SPAN = 0.03
OFFSET_CYCLES = 30
# ngspice finds no operating point for ptap_sample at ss and -40 C (gmin and source stepping
# fail), so a sampler deck that stops on it runs again from a supply ramp, with its first
# tap0 edge after the followers have settled. That run has no DC state at time zero, so it
# gives no vctl DC current.
SUPPLY_RAMP = "PWL(0 0 100p {vdd})"
NO_OPERATING_POINT = "operating point could not be simulated"
FIRST_EDGE = 0.5 * NS
RAMP_FIRST_EDGE = 2.5 * NS


# DECK PIECES

def preamble(env, title, supply="{vdd}"):
    return "\n".join([
        "* " + title,
        ".include %s" % env["SIGNOFF_HEADER"],
        ".include %s" % env["SIGNOFF_NETLIST"],
        "Vdd vdd 0 %s" % supply,
        ""])


def control(stop, outputs, datafile, extra=()):
    lines = [".control", "tran 1p %.6gn" % (stop / NS)]
    lines += list(extra)
    lines.append("wrdata %s %s" % (datafile, " ".join("v(%s)" % name for name in outputs)))
    lines += ["echo PTAP_END", ".endc", ".end", ""]
    return "\n".join(lines)


def pulse_pwl(name, node, intervals, edge, stop):
    """PWL source through the source resistance, high inside each (rise, fall) interval."""
    points = []
    level = 0.0
    for rise, fall in intervals:
        if rise < 0 <= fall:
            level = 1.0
    points.append((0.0, level))
    for rise, fall in sorted(intervals):
        for start, target in ((rise, 1.0), (fall, 0.0)):
            if start <= points[-1][0] or start > stop:
                continue
            points.append((start, 1.0 - target))
            points.append((start + edge, target))
    text = " ".join("%.6gp %s" % (time / PS, "{vdd}" if value else "0") for time, value in points)
    return "V%s %s_source 0 PWL(%s)\nR%s %s_source %s %d\n" % (
        name, node, text, name, node, node, SOURCE_OHMS)


def step_pwl(name, node, levels, times, ramp):
    points = ["0 %.6g" % levels[0]]
    for time, before, after in zip(times, levels, levels[1:]):
        points.append("%.6gp %.6g" % (time / PS, before))
        points.append("%.6gp %.6g" % ((time + ramp) / PS, after))
    return "V%s %s 0 PWL(%s)\n" % (name, node, " ".join(points))


def gate_load(name, node, nfin_n, wire):
    return ("N%s_p %s_out %s vdd vdd pmos_lvt nfin=%d\n"
            "N%s_n %s_out %s 0 0 nmos_lvt nfin=%d\n"
            "C%s_wire %s 0 %g\n") % (
        name, name, node, 2 * nfin_n, name, name, node, nfin_n, name, node, wire)


# WAVEFORM READING

def read(env, name, count):
    time, columns = spice.read_wrdata(Path(env["SIGNOFF_DIR"]) / name)
    if columns.shape[1] != count:
        raise spice.SimulationError(
            "%s has %d columns, expected %d" % (name, columns.shape[1], count))
    return time, [columns[:, i] for i in range(count)]


def crossings(time, wave, level, rising):
    above = wave > level
    index = numpy.nonzero(above[1:] != above[:-1])[0]
    result = []
    for i in index:
        if bool(above[i + 1]) != rising:
            continue
        fraction = (level - wave[i]) / (wave[i + 1] - wave[i])
        result.append(time[i] + fraction * (time[i + 1] - time[i]))
    return numpy.array(result)


def level_at(time, wave, start, stop, vdd):
    """1 or 0 when the node holds a valid level over the whole window, None otherwise."""
    inside = (time >= start) & (time <= stop)
    low, high = wave[inside].min(), wave[inside].max()
    if low > 0.8 * vdd:
        return 1
    if high < 0.2 * vdd:
        return 0
    return None


def transition(time, wave, vdd, after, rising):
    """20-80% transition time of the first edge of one direction after a given time."""
    low = crossings(time, wave, 0.2 * vdd, rising)
    high = crossings(time, wave, 0.8 * vdd, rising)
    first, second = (low, high) if rising else (high, low)
    first = first[first > after]
    if not len(first):
        raise spice.SimulationError("no edge after %g s" % after)
    second = second[second > first[0]]
    return second[0] - first[0]


# REFBUF

def run_refbuf(env):
    edges = []
    start = 0.5 * NS
    for duty in REFBUF_DUTIES:
        edges.append((start, start + duty * TAP_PERIOD))
        start += TAP_PERIOD
    stop = start + 0.2 * NS

    deck = preamble(env, "refbuf edges and skew")
    deck += pulse_pwl("ref", "ref_in", edges, REF_EDGE, stop)
    deck += "Xbuf ref_in tap0_p tap0_n vdd 0 ptap_refbuf\n"
    deck += gate_load("loadp", "tap0_p", 4, 5e-15)
    deck += gate_load("loadn", "tap0_n", 2, 5e-15)
    deck += control(stop, ["vdd", "tap0_p", "tap0_n"], "refbuf.txt")
    spice.run(deck, "refbuf", env["SIGNOFF_DIR"])

    time, (vdd, tap_p, tap_n) = read(env, "refbuf.txt", 3)
    vdd = vdd[-1]
    worst_edge = 0.0
    worst_skew = 0.0
    for rise, fall in edges[1:]:
        for when, rising in ((rise, True), (fall, False)):
            edge_p = transition(time, tap_p, vdd, when, rising)
            edge_n = transition(time, tap_n, vdd, when, not rising)
            cross_p = crossings(time, tap_p, 0.5 * vdd, rising)
            cross_n = crossings(time, tap_n, 0.5 * vdd, not rising)
            skew = cross_p[cross_p > when][0] - cross_n[cross_n > when][0]
            worst_edge = max(worst_edge, edge_p, edge_n)
            worst_skew = max(worst_skew, abs(skew))
    delay = crossings(time, tap_p, 0.5 * vdd, True)
    delay = delay[delay > edges[1][0]][0] - edges[1][0]
    return {"refbuf_edge_ps": worst_edge / PS, "refbuf_skew_ps": worst_skew / PS,
            "refbuf_delay_ps": delay / PS}


# SAMPLE

def sample_deck(env, title, offsets_ps, vctl_levels, period, ramp=False):
    first = RAMP_FIRST_EDGE if ramp else FIRST_EDGE
    edges = [first + n * period for n in range(len(offsets_ps))]
    stop = edges[-1] + 0.95 * period
    high = period / 2

    deck = preamble(env, title, SUPPLY_RAMP if ramp else "{vdd}")
    deck += pulse_pwl("tap0", "tap0", [(t, t + high) for t in edges], TAP_EDGE, stop)
    for k in range(1, 10):
        rises = [first - period + 0.1 * k * period + n * period for n in range(len(edges) + 1)]
        deck += pulse_pwl("tap%d" % k, "tap%d" % k, [(t, t + high) for t in rises], TAP_EDGE, stop)
    tap10 = [(t + d * PS, t + d * PS + high) for t, d in zip(edges, offsets_ps)]
    deck += pulse_pwl("tap10", "tap10", tap10, TAP_EDGE, stop)
    deck += step_pwl("vctl", "vctl", vctl_levels, [t + high for t in edges[:-1]], 50 * PS)
    deck += "Vvhi vhi 0 %g\nVvlo vlo 0 %g\n" % (VHI, VLO)
    outputs = ["q%d" % k for k in range(1, 11)] + ["early", "late", "vc_hi", "vc_lo"]
    deck += "Xsample tap0 %s vctl vhi vlo %s vdd 0 ptap_sample\n" % (
        " ".join("tap%d" % k for k in range(1, 11)), " ".join(outputs))
    for name in outputs:
        deck += "Cload_%s %s 0 1f\n" % (name, name)
    return deck, edges, stop, outputs


def run_sampler(env, name, title, offsets_ps, vctl_levels, period, probes, extra=()):
    """Log, tap0 edges and outputs of a sampler deck, from a supply ramp where it has no operating point."""
    for ramp in (False, True):
        deck, edges, stop, outputs = sample_deck(env, title, offsets_ps, vctl_levels, period, ramp)
        wanted = probes(outputs)
        try:
            text = spice.run(deck + control(stop, wanted, name + ".txt", () if ramp else extra),
                             name, env["SIGNOFF_DIR"])
            return text, edges, outputs, ramp
        except spice.SimulationError:
            log = Path(env["SIGNOFF_DIR"]) / (name + ".log")
            if ramp or not log.exists() or NO_OPERATING_POINT not in log.read_text():
                raise
            print("%s: no operating point, run again from a supply ramp" % name, file=sys.stderr)


def run_sample(env):
    extra = ["meas tran vctl_current find i(Vvctl) at=0"]
    text, edges, outputs, ramp = run_sampler(
        env, "sample", "sampler outputs", TAP10_OFFSETS_PS, VCTL_STEPS, TAP_PERIOD,
        lambda outputs: ["vdd"] + outputs, extra)
    current = None if ramp else spice.measures(text, ["vctl_current"])["vctl_current"]

    time, columns = read(env, "sample.txt", len(outputs) + 1)
    vdd = columns[0][-1]
    waves = dict(zip(outputs, columns[1:]))
    sample_errors = 0
    comparator_errors = 0
    for edge, offset, vctl in zip(edges, TAP10_OFFSETS_PS, VCTL_STEPS):
        expected = {"q%d" % k: int(k > 5) for k in range(1, 10) if k != 5}
        expected.update(q10=int(offset < 0), early=int(offset < -20), late=int(offset > 20))
        wanted = {"vc_hi": int(vctl > VHI), "vc_lo": int(vctl < VLO)}
        window = (edge + 0.15 * NS, edge + TAP_PERIOD - 0.05 * NS)
        for name, value in expected.items():
            if level_at(time, waves[name], *window, vdd) != value:
                sample_errors += 1
        for name, value in wanted.items():
            if level_at(time, waves[name], *window, vdd) != value:
                comparator_errors += 1
    figures = {"sample_errors": sample_errors, "comparator_errors": comparator_errors}
    if current is not None:
        figures["vctl_dc_current_na"] = abs(current) / 1e-9
    return figures


def run_windows(env):
    """Bisect the tap10 offset at which early, q10 and late change, all three in each run."""
    brackets = dict(WINDOW_BRACKETS_PS)
    names = list(brackets)
    period = 1 * NS
    for step in range(BISECTION_STEPS):
        middles = [sum(brackets[name]) / 2 for name in names]
        label = "window%d" % step
        _, edges, _, _ = run_sampler(env, label, "window bisection", middles, [VHI] * len(names), period,
                                     lambda outputs: ["vdd", "early", "q10", "late"])
        time, (vdd, early, q10, late) = read(env, label + ".txt", 4)
        waves = {"early": early, "q10": q10, "late": late}
        for name, edge, middle in zip(names, edges, middles):
            value = int(numpy.interp(edge + 0.9 * period, time, waves[name]) > vdd[-1] / 2)
            before = 1 - value if name == "late" else value
            low, high = brackets[name]
            brackets[name] = (middle, high) if before else (low, middle)
    result = {}
    for name in names:
        low, high = brackets[name]
        if low == WINDOW_BRACKETS_PS[name][0] or high == WINDOW_BRACKETS_PS[name][1]:
            raise spice.SimulationError("%s threshold outside its bracket" % name)
        result[name] = (low + high) / 2
    return {"early_window_ps": result["early"], "late_window_ps": result["late"],
            "q10_threshold_ps": result["q10"]}


# COMPARATOR OFFSET

def mismatched_comparator(env, name, generator, sigma):
    text = Path(env["SIGNOFF_NETLIST"]).read_text()
    body = re.search(r"^\.subckt ptap_sample_compare (.*?)^\.ends", text, re.M | re.S).group(1)
    lines = [".subckt %s %s" % (name, body.splitlines()[0])]
    for line in body.splitlines()[1:]:
        if line[:1].upper() == "N":
            fins = int(re.search(r"nfin=(\d+)", line).group(1))
            draw = generator.gauss(0, sigma / fins ** 0.5)
            line = "%s delvtrand=%.6g" % (line.split("$")[0].rstrip(), draw)
        lines.append(line)
    return "\n".join(lines + [".ends %s" % name, ""])


def run_offset(env):
    """Trip points of mismatched comparator copies under a slow input ramp, at both references."""
    generator = random.Random(OFFSET_SEED)
    sigma = spice.parameter("sigvt1", 0.012)
    period = 0.5 * NS
    first = 0.3 * NS
    edges = [first + n * period for n in range(OFFSET_CYCLES)]
    stop = edges[-1] + 0.4 * period

    deck = preamble(env, "comparator offset")
    deck += pulse_pwl("clock", "clock", [(t, t + period / 2) for t in edges], TAP_EDGE, stop)
    copies = 0
    for reference in (VHI, VLO):
        node = "ramp%d" % copies
        deck += "V%s %s 0 PWL(0 %g %gn %g)\nVref%s ref%s 0 %g\n" % (
            node, node, reference - OFFSET_SPAN, edges[-1] / NS, reference + OFFSET_SPAN,
            node, node, reference)
        for _ in range(OFFSET_DRAWS):
            name = "compare%d" % copies
            deck += mismatched_comparator(env, name, generator, sigma)
            deck += "X%s %s ref%s clock out%d vdd 0 %s\n" % (name, node, node, copies, name)
            copies += 1
    outputs = ["vdd"] + ["out%d" % index for index in range(copies)]
    spice.run(deck + control(stop, outputs, "offset.txt"), "offset", env["SIGNOFF_DIR"])

    time, columns = read(env, "offset.txt", len(outputs))
    vdd = columns[0][-1]
    ramp_at = numpy.array(edges) / edges[-1]
    offsets = []
    for wave in columns[1:]:
        decided = numpy.array([numpy.interp(t + 0.4 * period, time, wave) > vdd / 2 for t in edges])
        if decided.all() or not decided.any() or not decided[numpy.argmax(decided):].all():
            raise spice.SimulationError("comparator copy did not trip once inside the ramp")
        first_high = numpy.argmax(decided)
        trip = (ramp_at[first_high] + ramp_at[first_high - 1]) / 2
        offsets.append((2 * trip - 1) * OFFSET_SPAN)
    offsets = numpy.array(offsets)
    return {"comparator_offset_rms_mv": 1e3 * numpy.sqrt(numpy.mean(offsets ** 2)),
            "comparator_offset_max_mv": 1e3 * abs(offsets).max()}


# REFDIV

def run_refdiv(env):
    first = 0.5 * NS
    edges = [first + n * TAP_PERIOD for n in range(DIVIDER_EDGES)]
    stop = edges[-1] + TAP_PERIOD / 2 + 0.2 * NS

    # The kit flop has no DC operating point at ff (-40 C), so the supply ramps up from 0,
    # which also starts the counter from whatever state power-up leaves.
    deck = preamble(env, "divide by four", SUPPLY_RAMP)
    deck += pulse_pwl("tap0", "tap0", [(t, t + TAP_PERIOD / 2) for t in edges], TAP_EDGE, stop)
    deck += "Xdiv tap0 clk_ctrl vdd 0 ptap_refdiv\nCload clk_ctrl 0 2f\n"
    spice.run(deck + control(stop, ["vdd", "clk_ctrl"], "refdiv.txt"), "refdiv", env["SIGNOFF_DIR"])

    time, (vdd, clock) = read(env, "refdiv.txt", 2)
    rises = crossings(time, clock, 0.5 * vdd[-1], True)
    falls = crossings(time, clock, 0.5 * vdd[-1], False)
    rises, falls = rises[rises > edges[0]], falls[falls > edges[0]]
    halves = numpy.diff(numpy.sort(numpy.concatenate([rises, falls])))
    errors = int(numpy.sum(abs(halves - 2 * TAP_PERIOD) > 0.05 * TAP_PERIOD))
    if len(halves) < 3:
        errors += 3 - len(halves)
    period = 2 * halves.mean() if len(halves) else 0.0
    highs = [falls[falls > rise][0] - rise for rise in rises if numpy.any(falls > rise)]
    duty = 100 * numpy.mean(highs) / period if highs and period else 0.0
    return {"refdiv_errors": errors, "refdiv_period_ns": period / NS, "refdiv_duty_pct": duty}


# MAIN

def count_devices(env, block):
    text = Path(env["SIGNOFF_NETLIST"]).read_text()
    bodies = dict(re.findall(r"^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", text, re.M | re.S | re.I))

    def devices(name):
        total = 0
        for line in bodies[name].splitlines():
            first = line[:1].upper()
            if first == "N":
                total += 1
            elif first == "X":
                total += devices(line.split("$")[0].split()[-1])
        return total
    return devices(block)


def main():
    env = spice.environment()
    netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
    if not re.search(r"^\.subckt\s+DFFHQNx1_ASAP7_75t_R\b", netlist, re.M | re.I):
        raise spice.SimulationError("kit flop DFFHQNx1_ASAP7_75t_R missing from the cell netlist")
    parts = sys.argv[1:] or ["refbuf", "sample", "windows", "offset", "refdiv"]
    runners = {"refbuf": run_refbuf, "sample": run_sample, "windows": run_windows,
               "offset": run_offset, "refdiv": run_refdiv}
    figures = {"devices_sample": count_devices(env, "ptap_sample"),
               "devices_refbuf": count_devices(env, "ptap_refbuf"),
               "devices_refdiv": count_devices(env, "ptap_refdiv")}
    for part in parts:
        figures.update(runners[part](env))
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))


if __name__ == "__main__":
    main()
