import argparse
import math
import os
import random
import re
import subprocess
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ptap import spice  # noqa: E402

STAGES = 10
CODE = 20
VCTL = 0.35
LEAD = 50e-12
SOURCE_EDGE = 20e-12
SOURCE_OHMS = 500
TAP10_LOAD = 0.3e-15  # next-stage input that tap10 would drive
HOLD_CYCLES = 4  # the line needs three edges to leave its DC state
CYCLES = 30  # about nine time constants, under 40 CPU minutes a case
SETTLE_EDGES = 2  # the edges after release that carry the hold-to-correction step
ONE_SIGN_OFFSET = 5e-3
SEED = 1
# Mixed case: stage codes around CODE, up to four codes apart
CODE_STEPS = (-2, 2, -1, 1, 0, 0, 2, -2, 1, -1)

# Converter 1 counts the time from tap10 to the next tap0 into its interval, as it would
# count the locked loop's static error. Each period is the line delay of its case at tt
# under correction, so that gap is near zero once the hold is released.
PERIODS = {"one_sign": 2.0248e-9, "mixed": 2.0116e-9}
RAMP_START = 0.33


# NETLIST COPIES

def parse_subcircuits(text):
    blocks = {}
    lines = text.splitlines()
    index = 0
    while index < len(lines):
        words = lines[index].split()
        if words and words[0].lower() == ".subckt":
            start = index
            while not lines[index].lower().startswith(".ends"):
                index += 1
            blocks[words[1]] = lines[start:index]
        index += 1
    return blocks


def copy_subcircuit(blocks, name, suffix, draw):
    """Copy of a subcircuit with a threshold offset on every device."""
    header, *body = blocks[name]
    new_name = "%s_%s" % (name, suffix)
    out = [header.replace(".subckt %s " % name, ".subckt %s " % new_name, 1)]
    for line in body:
        words = line.split()
        if words and words[0][0].upper() == "N":
            fins = int(re.search(r"nfin=(\d+)", line).group(1))
            out.append("%s delvtrand=%.6g" % (line.split("$")[0].rstrip(), draw(words[0], fins)))
        else:
            out.append(line)
    out.append(".ends %s" % new_name)
    return "\n".join(out)


def one_sign(blocks, sigma):
    def draw(device, fins):
        return ONE_SIGN_OFFSET if device == "Ninput" else 0.0
    texts = []
    for k in range(1, STAGES + 1):
        texts.append(copy_subcircuit(blocks, "ptap_conv", str(k), draw))
    return texts, [CODE] * STAGES


def mixed(blocks, sigma):
    generator = random.Random(SEED)

    def draw(device, fins):
        return generator.gauss(0.0, sigma / math.sqrt(fins))
    texts = []
    for k in range(1, STAGES + 1):
        texts.append(copy_subcircuit(blocks, "ptap_conv", str(k), draw))
    return texts, [CODE + step for step in CODE_STEPS]


# DECK

def bits(code):
    return [(code >> bit) & 1 for bit in range(6)]


def deck(header, netlist, codes, period, vdd, stop):
    codes = [CODE] + list(codes)
    release = LEAD + HOLD_CYCLES * period
    high = period / 2 - SOURCE_EDGE
    lines = [
        "* convarray bench",
        ".include %s" % header,
        ".include %s" % netlist,
        "",
        "* SUPPLIES AND CONTROLS",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "Vload load 0 {vdd}",
        "Vctl vctl 0 %g" % VCTL,
        "Vpump ibias 0 %g" % VCTL,
        "Ven conv_en 0 pwl(0 0 %g 0 %g %g)" % (release, release + SOURCE_EDGE, vdd),
    ]
    for k, code in enumerate(codes):
        lines += ["Vband%d_%d band%d_%d 0 %g" % (k, bit, k, bit, vdd * value) for bit, value in enumerate(bits(code))]
    lines += [
        "Xbias vctl vp ibias vmid vfast vlo vhi vdd vss ptap_bias",
        "",
        "* REFERENCE",
        "Vrefp source_p 0 pulse(0 %g %g %g %g %g %g)" % (vdd, LEAD, SOURCE_EDGE, SOURCE_EDGE, high, period),
        "Vrefn source_n 0 pulse(%g 0 %g %g %g %g %g)" % (vdd, LEAD, SOURCE_EDGE, SOURCE_EDGE, high, period),
        "Rrefp source_p reference_p %d" % SOURCE_OHMS,
        "Rrefn source_n reference_n %d" % SOURCE_OHMS,
        "",
        "* LINE AND CONVERTERS",
    ]
    # A stage without a converter drives tap0, so stage 1 sees the same edges as the others.
    def band_ports(k):
        return " ".join("band%d_%d" % (k, bit) for bit in range(6)) + " " + " ".join("q%d_%d" % (k, bit) for bit in range(6))
    lines.append("Xstage0 reference_p reference_n tap0_p tap0_n vp trim0 load %s vdd vss ptap_stage" % band_ports(0))
    for k in range(1, STAGES + 1):
        reset = "pulse%d" % (k - 1 if k > 1 else STAGES)
        lines += [
            "Xstage%d tap%d_p tap%d_n tap%d_p tap%d_n vp trim%d load %s vdd vss ptap_stage"
            % (k, k - 1, k - 1, k, k, k, band_ports(k)),
            "Vtrim%d trim_conv%d trim%d 0" % (k, k, k),
            "Xconv%d tap%d_n tap%d_p %s pulse%d chg ctail ttail vload hold vhold trim_conv%d vdd vss ptap_conv_%d"
            % (k, k - 1, k, reset, k, k, k),
        ]
    lines += [
        "Xconvbias vp conv_en chg ctail ttail vload hold vhold vdd vss ptap_convbias",
        "Cend_p tap%d_p vss %g" % (STAGES, TAP10_LOAD),
        "Cend_n tap%d_n vss %g" % (STAGES, TAP10_LOAD),
        "",
        "* INITIAL STATE",
    ]
    # The code latches have no reset.
    lines += [".ic %s" % " ".join("v(q%d_%d)=%g" % (k, bit, vdd * value) for bit, value in enumerate(bits(code)))
              for k, code in enumerate(codes)]
    # The capacitors start at their held value, except the first, which sees no reset before its pulse.
    lines.append(".ic v(xconv1.ramp)=0 %s" % " ".join("v(xconv%d.ramp)=%g" % (k, RAMP_START)
                                                     for k in range(2, STAGES + 1)))

    taps = ["v(tap%d_p)" % k for k in range(STAGES + 1)]
    trims = ["i(vtrim%d)" % k for k in range(1, STAGES + 1)]
    integrators = ["v(xconv%d.integ)" % k for k in range(1, STAGES + 1)]
    probes = taps + trims + integrators + ["v(ttail)", "v(ctail)", "v(vload)", "v(chg)"]
    lines += [
        "",
        ".options method=trap",
        ".control",
        "save %s" % " ".join(probes),
        "tran 1p %g 0 1p" % stop,
        "wrdata waves.txt %s" % " ".join(probes),
        "echo PTAP_END",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", probes


# MEASUREMENT

def rising(time, wave, level):
    above = wave > level
    index = numpy.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def edge_table(time, waves, vdd):
    """Rising edge times, one row per reference edge, one column per tap."""
    crossings = [rising(time, waves["v(tap%d_p)" % k], vdd / 2) for k in range(STAGES + 1)]
    rows = []
    for start in crossings[0]:
        row = [start]
        for k in range(1, STAGES + 1):
            later = crossings[k][crossings[k] > row[-1]]
            if later.size == 0:
                break
            row.append(later[0])
        if len(row) == STAGES + 1:
            rows.append(row)
    if len(rows) < 3:
        raise spice.SimulationError("fewer than three edges crossed the line")
    return numpy.array(rows)


def cycle_mean(time, wave, begin, end):
    inside = (time >= begin) & (time < end)
    if inside.sum() < 10:
        raise spice.SimulationError("no samples between %.3g and %.3g s" % (begin, end))
    return numpy.trapezoid(wave[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def analyse(time, waves, vdd, period):
    table = edge_table(time, waves, vdd)
    intervals = numpy.diff(table, axis=1)
    delays = table[:, -1] - table[:, 0]
    first, last = HOLD_CYCLES - 1, len(table) - 1

    # Start figures come from the last held cycle, end figures from the last whole cycle.
    windows = {"start": (LEAD + first * period, LEAD + HOLD_CYCLES * period),
               "end": (table[last, 0] - period, table[last, 0])}
    result = {}
    for moment, (begin, end) in windows.items():
        trims = numpy.array([cycle_mean(time, waves["i(vtrim%d)" % k], begin, end)
                             for k in range(1, STAGES + 1)])
        integrators = numpy.array([cycle_mean(time, waves["v(xconv%d.integ)" % k], begin, end)
                                   for k in range(1, STAGES + 1)])
        result["trim_sum_%s_ua" % moment] = 1e6 * trims.sum()
        result["integ_avg_%s_v" % moment] = integrators.mean()
        result["integ_min_%s_v" % moment] = integrators.min()
        result["integ_max_%s_v" % moment] = integrators.max()
        result["trim_max_%s_ua" % moment] = 1e6 * trims.max()
        result["trim_min_%s_ua" % moment] = 1e6 * trims.min()
        result["trim_rail_margin_%s_ua" % moment] = 1e6 * min(trims.min(), trims.sum() - trims.max())

    result["trim_sum_change_ua"] = result["trim_sum_end_ua"] - result["trim_sum_start_ua"]
    result["integ_avg_to_vss_v"] = result["integ_avg_end_v"]
    result["integ_avg_to_vdd_v"] = vdd - result["integ_avg_end_v"]
    # Releasing the hold steps every stage alike, so the drift under correction is
    # measured from the edge after that step.
    corrected = HOLD_CYCLES + SETTLE_EDGES
    result["line_delay_start_ps"] = 1e12 * delays[first]
    result["line_delay_end_ps"] = 1e12 * delays[last]
    result["line_delay_step_ps"] = 1e12 * (delays[corrected] - delays[first])
    result["line_delay_move_ps"] = 1e12 * (delays[last] - delays[corrected])
    result["wrap_gap_start_ps"] = 1e12 * (table[first + 1, 0] - table[first, -1])
    result["wrap_gap_end_ps"] = 1e12 * (table[last, 0] - table[last - 1, -1])
    # What the converters compare: the first interval runs from the previous tap10
    measured = intervals.copy()
    measured[1:, 0] = table[1:, 1] - table[:-1, -1]
    for moment, row in (("start", first), ("end", last)):
        result["interval_spread_%s_ps" % moment] = 1e12 * (intervals[row].max() - intervals[row].min())
        result["interval_rms_%s_ps" % moment] = 1e12 * intervals[row].std()
        result["measured_spread_%s_ps" % moment] = 1e12 * (measured[row].max() - measured[row].min())
        result["measured_rms_%s_ps" % moment] = 1e12 * measured[row].std()
    result["edges"] = len(table)

    # Time constant from the decay of every interval towards its final value
    distance = numpy.sqrt(((intervals - intervals[last]) ** 2).mean(axis=1))
    usable = [n for n in range(HOLD_CYCLES, last)
              if 0.05 * distance[HOLD_CYCLES] < distance[n] <= distance[HOLD_CYCLES]]
    if len(usable) < 3:
        raise spice.SimulationError("too few cycles to fit the trim time constant")
    slope = numpy.polyfit(usable, numpy.log(distance[usable]), 1)[0]
    result["tau_cycles"] = -1.0 / slope if slope < 0 else float("inf")
    result["run_time_constants"] = (last - HOLD_CYCLES + 1) / result["tau_cycles"]
    return result, intervals


# RUNS

def start_case(env, name, texts, codes, cycles, vdd):
    folder = Path(env["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text(Path(env["SIGNOFF_NETLIST"]).read_text() + "\n" + "\n\n".join(texts) + "\n")
    period = PERIODS[name]
    text, probes = deck(env["SIGNOFF_HEADER"], netlist, codes, period, vdd, LEAD + cycles * period)
    (folder / (name + ".sp")).write_text(text)
    log = folder / (name + ".log")
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", name + ".sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    return folder, probes, process


def finish_case(name, folder, probes, process):
    # Both cases run at once, so each log is checked here the way spice.run checks it.
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    log = folder / (name + ".log")
    output = log.read_text()
    if process.returncode != 0:
        raise spice.SimulationError("%s: ngspice exited with %d, see %s" % (name, process.returncode, log))
    for line in output.splitlines():
        lowered = line.lower()
        if ("error" in lowered and "model issue" not in lowered) or "timestep too small" in lowered:
            raise spice.SimulationError("%s: %s (see %s)" % (name, line.strip(), log))
    if "PTAP_END" not in output:
        raise spice.SimulationError("%s: run did not reach its end, see %s" % (name, log))
    time, columns = spice.read_wrdata(folder / "waves.txt")
    if columns.shape[1] != len(probes):
        raise spice.SimulationError("%s: %d columns for %d probes" % (name, columns.shape[1], len(probes)))
    return time, dict(zip(probes, columns.T)), (usage.ru_utime + usage.ru_stime) / 60


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--case", choices=["one_sign", "mixed", "both"], default="both")
    arguments = parser.parse_args()

    env = spice.environment()
    vdd = spice.parameter("vdd")
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    sigma = float(re.search(r"sigvt1\s*=\s*(\S+)", header).group(1))
    blocks = parse_subcircuits(Path(env["SIGNOFF_NETLIST"]).read_text())

    cases = ["one_sign", "mixed"] if arguments.case == "both" else [arguments.case]
    builders = {"one_sign": one_sign, "mixed": mixed}
    running = {}
    for name in cases:
        texts, codes = builders[name](blocks, sigma)
        running[name] = start_case(env, name, texts, codes, arguments.cycles, vdd)
    results = {name: finish_case(name, *running[name]) for name in cases}

    for name in cases:
        time, waves, minutes = results[name]
        figures, intervals = analyse(time, waves, vdd, PERIODS[name])
        for key, value in figures.items():
            print("%s_%s = %.6g" % (name, key, value))
        print("%s_cpu_minutes = %.2f" % (name, minutes))
        numpy.savetxt(Path(env["SIGNOFF_DIR"]) / name / "intervals_ps.txt", 1e12 * intervals, fmt="%.3f")
        if name == "one_sign":
            print("trim_sum_ua = %.6g" % figures["trim_sum_end_ua"])
            print("line_delay_move_ps = %.6g" % figures["line_delay_move_ps"])


if __name__ == "__main__":
    main()
