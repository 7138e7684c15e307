import math
import os
import random
import re
import subprocess
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from ptap import spice  # noqa: E402

DECK = Path(__file__).with_suffix(".sp")
STAGES = 10
LEAD = 50e-12
HOLD_CYCLES = 4  # the line needs three edges to leave its DC state
SETTLE_EDGES = 2  # edges after release that carry the hold-to-correction step
RAMP_SETTLE = 40e-12  # after a pulse ends, before its held value is read

PERIOD_GUESS = 2.1e-9  # for the line-delay run only
DELAY_CYCLES = 3.4  # the line-delay run, held throughout
PERIOD_OFFSET = 20e-12
ONE_SIGN_OFFSET = 5e-3
SEED = 1
CODE_STEPS = (-2, 2, -1, 1, 0, 0, 2, -2, 1, -1)  # mixed case, codes around the corner's code

# Band code where the loop locks at 500 MHz, and the vctl that puts the held line near 2000 ps
OPERATING_POINT = {"tt": (20, 0.364), "ss": (5, 0.318), "ff": (34, 0.364)}

# At ff ngspice finds no operating point for the array (vctl 0.36 to 0.378 V tried, with
# nodesets, gmin and source steps, and 100 Gohm shunts). With 1 Gohm on every node it finds
# one, but the shunt and Rsteer halve every steering gate and the common-mode loop starts
# railed, so the integrators and steering gates are also held at their level from the
# converters' own operating point while it is solved.
START = {"ff": (1e9, 0.36)}

# STAGE STEPS
# A current step into one stage's diode node moves that stage by about 10 ps. The stages are
# stepped one after another, each once the last answer has settled, and stay stepped.
STEPPED_STAGES = (1, 5, 9, 10)
STEP_FIRST_CYCLE = 8
STEP_SPACING = 8
STAGE_STEPS = (STEPPED_STAGES, STEP_FIRST_CYCLE, STEP_SPACING)
# One stage held stepped for about six converter time constants at ss, for the DC loop gain
HELD_STEPS = ((5,), 6, 40)
STEP_SHARE = 0.028  # of the held trim sum, about 8% of one stage's current
STEP_RISE = 10e-12
STEP_PHASE = 0.4  # of a stage after tap k, so the whole step lands on the next interval

# Each case's reference period is the held line delay of its codes plus an offset, so the
# cases follow the stage as it changes. The two reference-offset cases run by default, and
# CONVARRAY_CASES picks others, for example CONVARRAY_CASES=one_sign,mixed.
CASES = {
    "long_reference": {"offset": PERIOD_OFFSET, "cycles": 20, "offsets": "none", "codes": "equal"},
    "short_reference": {"offset": -PERIOD_OFFSET, "cycles": 20, "offsets": "none", "codes": "equal"},
    "one_sign": {"offset": 0.0, "cycles": 22, "offsets": "one_sign", "codes": "equal"},
    "mixed": {"offset": 0.0, "cycles": 22, "offsets": "mixed", "codes": "mixed"},
    "stage_step": {"offset": 0.0, "cycles": STEP_FIRST_CYCLE + STEP_SPACING * len(STEPPED_STAGES),
                   "offsets": "none", "codes": "equal", "steps": STAGE_STEPS},
    "held_step": {"offset": 0.0, "cycles": HELD_STEPS[1] + HELD_STEPS[2], "offsets": "none", "codes": "equal",
                  "steps": HELD_STEPS},
}
DEFAULT_CASES = ("long_reference", "short_reference")


# NETLIST FRAGMENTS

def subcircuit(text, name):
    found = re.search(r"^\.subckt %s .*?^\.ends[^\n]*$" % re.escape(name), text, re.M | re.S | re.I)
    if not found:
        raise spice.SimulationError("subcircuit %s missing from the cell netlist" % name)
    return found.group(0).splitlines()


def converter_copy(lines, k, draw):
    """ptap_conv as ptap_conv_k, with a threshold offset from draw on every device."""
    header, *body = lines
    out = [re.sub(r"^\.subckt ptap_conv ", ".subckt ptap_conv_%d " % k, header, flags=re.I)]
    for line in body[:-1]:
        words = line.split()
        if words and words[0][0].upper() == "N":
            fins = int(re.search(r"nfin=(\d+)", line).group(1))
            out.append("%s delvtrand=%.6g" % (line.split("$")[0].rstrip(), draw(words[0], fins)))
        else:
            out.append(line)
    out.append(".ends ptap_conv_%d" % k)
    return "\n".join(out)


def converters(netlist_text, offsets, sigma):
    lines = subcircuit(netlist_text, "ptap_conv")
    generator = random.Random(SEED)
    draws = {
        "none": lambda device, fins: 0.0,
        "one_sign": lambda device, fins: ONE_SIGN_OFFSET if device.lower() == "ninput" else 0.0,
        "mixed": lambda device, fins: generator.gauss(0.0, sigma / math.sqrt(fins)),
    }
    return "\n\n".join(converter_copy(lines, k, draws[offsets]) for k in range(1, STAGES + 1)) + "\n"


def bits(code):
    return [(code >> bit) & 1 for bit in range(6)]


def code_pattern(codes):
    """Band sources and latch states for stage 0 (no converter) and stages 1 to 10."""
    lines = []
    for k, code in enumerate(codes):
        lines += ["Vband%d_%d band%d_%d 0 {%d*vdd}" % (k, bit, k, bit, value) for bit, value in enumerate(bits(code))]
        # The code latches have no reset.
        lines.append(".ic " + " ".join("v(q%d_%d)={%d*vdd}" % (k, bit, value) for bit, value in enumerate(bits(code))))
    return "\n".join(lines) + "\n"


def set_parameters(text, values):
    for name, value in values.items():
        text, count = re.subn(r"^\.param %s=\S+" % name, ".param %s=%s" % (name, value), text, flags=re.M)
        if count != 1:
            raise spice.SimulationError("%s has no .param line for %s" % (DECK.name, name))
    return text


# RUNS

def operating_point():
    name = spice.corner()
    if name not in OPERATING_POINT:
        raise spice.SimulationError("no band code and vctl for corner %s" % name)
    return OPERATING_POINT[name]


def case_codes(name):
    code = operating_point()[0]
    if CASES[name]["codes"] == "mixed":
        return [code] + [code + step for step in CODE_STEPS]
    return [code] * (STAGES + 1)


def step_times(period, plan=STAGE_STEPS):
    """Start of each stage's current step, just after its own tap edge."""
    stages, first, spacing = plan
    times = {}
    for number, stage in enumerate(stages):
        cycle = first + spacing * number
        # Stage 0 puts tap0 about a stage after the reference edge.
        times[stage] = LEAD + cycle * period + (stage + 1 + STEP_PHASE) * period / STAGES
    return times


def step_sources(period, current, plan=STAGE_STEPS):
    if current is None:
        return "* no stage steps\n"
    lines = []
    for stage, start in step_times(period, plan).items():
        lines.append("Istep%d 0 trim%d pwl(0 0 %.6gp 0 %.6gp %.6gu)"
                     % (stage, stage, 1e12 * start, 1e12 * (start + STEP_RISE), 1e6 * current))
    return "\n".join(lines) + "\n"


def start_options(corner):
    if corner not in START:
        return "* no shunts\n"
    shunt, level = START[corner]
    held = " ".join("v(xconv%d.integ)=%g v(xconv%d.steer)=%g" % (k, level, k, level) for k in range(1, STAGES + 1))
    return ".option rshunt=%g\n.ic %s\n" % (shunt, held)


def start_run(env, folder, netlist_text, converter_text, codes, parameters, step_current=None, plan=STAGE_STEPS):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(Path(env["SIGNOFF_HEADER"]).read_text())
    (folder / "cells.spice").write_text(netlist_text)
    (folder / "converters.inc").write_text(converter_text)
    (folder / "codes.inc").write_text(code_pattern(codes))
    (folder / "steps.inc").write_text(step_sources(parameters["period"], step_current, plan))
    (folder / "start.inc").write_text(start_options(spice.corner()))
    values = {"period": "%.6gn" % (parameters["period"] * 1e9), "cycles": parameters["cycles"],
              "hold_cycles": parameters["hold_cycles"], "lead": "%gp" % (LEAD * 1e12),
              "vctl": "%.6g" % operating_point()[1]}
    (folder / DECK.name).write_text(set_parameters(DECK.read_text(), values))
    log = open(folder / (folder.name + ".log"), "w")
    process = subprocess.Popen(["ngspice", "-b", DECK.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    return folder, process


def held_line_delays(env, netlist_text, sigma, names, vdd):
    """Line delay of each code pattern in hold, from a short run that never releases."""
    patterns = sorted({CASES[name]["codes"] for name in names})
    running = {}
    for pattern in patterns:
        name = next(name for name in names if CASES[name]["codes"] == pattern)
        folder = Path(env["SIGNOFF_DIR"]) / ("delay_" + pattern)
        running[pattern] = start_run(env, folder, netlist_text, converters(netlist_text, "none", sigma),
                                     case_codes(name), {"period": PERIOD_GUESS, "cycles": DELAY_CYCLES,
                                                        "hold_cycles": DELAY_CYCLES + 1})
    delays, trim_sums = {}, {}
    for pattern, (folder, process) in running.items():
        time, waves, minutes = finish_case(folder.name, folder, process)
        # The first edge leaves the DC state and is slow, and at ss its tap10 edge comes
        # late in the run, so the delay is the last edge that crossed the whole line.
        table = edge_table(time, waves, vdd, rows=2)
        delays[pattern] = table[-1, -1] - table[-1, 0]
        trim_sums[pattern] = sum(cycle_mean(time, waves["trim%d" % k], table[-2, 0], table[-1, 0])
                                 for k in range(1, STAGES + 1))
        print("line_delay_held_%s_ps = %.6g" % (pattern, 1e12 * delays[pattern]))
        print("trim_sum_held_%s_ua = %.6g" % (pattern, 1e6 * trim_sums[pattern]))
        print("line_delay_run_%s_cpu_minutes = %.2f" % (pattern, minutes))
    return delays, trim_sums


def finish_case(name, folder, process):
    # Both cases run at once, so each log is checked here the way spice.run checks it.
    _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    log = folder / (name + ".log")
    output = log.read_text()
    if code != 0:
        raise spice.SimulationError("%s: ngspice exited with %d, see %s" % (name, code, log))
    for line in output.splitlines():
        lowered = line.lower()
        if ("error" in lowered and "model issue" not in lowered) or "timestep too small" in lowered:
            raise spice.SimulationError("%s: %s (see %s)" % (name, line.strip(), log))
        if "aborted" in lowered:
            raise spice.SimulationError("%s: %s (see %s)" % (name, line.strip(), log))
    if "PTAP_END" not in output:
        raise spice.SimulationError("%s: run did not reach its end, see %s" % (name, log))
    time, columns = spice.read_wrdata(folder / "waves.txt")
    if columns.shape[1] != len(PROBES):
        raise spice.SimulationError("%s: %d columns for %d probes" % (name, columns.shape[1], len(PROBES)))
    return time, dict(zip(PROBES, columns.T)), (usage.ru_utime + usage.ru_stime) / 60


PROBES = (["tap%d" % k for k in range(STAGES + 1)]
          + ["trim%d" % k for k in range(1, STAGES + 1)]
          + ["integ%d" % k for k in range(1, STAGES + 1)]
          + ["ramp%d" % k for k in range(1, STAGES + 1)]
          + ["steer%d" % k for k in range(1, STAGES + 1)]
          + ["ttail", "vload", "refresh", "vhold"])


# MEASUREMENT

def crossings(time, wave, level, rising=True):
    above = wave > level
    index = numpy.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def edge_table(time, waves, vdd, rows=HOLD_CYCLES + SETTLE_EDGES + 2):
    """Rising edge times, one row per reference edge, one column per tap."""
    edges = [crossings(time, waves["tap%d" % k], vdd / 2) for k in range(STAGES + 1)]
    table = []
    for start in edges[0]:
        row = [start]
        for k in range(1, STAGES + 1):
            later = edges[k][edges[k] > row[-1]]
            if later.size == 0:
                break
            row.append(later[0])
        if len(row) == STAGES + 1:
            table.append(row)
    if len(table) < rows:
        raise spice.SimulationError("only %d edges crossed the line" % len(table))
    return numpy.array(table)


def tiled_intervals(table):
    """The ten intervals the converters time, from row 1 on: the last tap10 to tap1, then tap k-1 to tap k."""
    intervals = numpy.diff(table, axis=1)[1:]
    intervals[:, 0] = table[1:, 1] - table[:-1, -1]
    return intervals


def cycle_mean(time, wave, begin, end):
    inside = (time >= begin) & (time < end)
    if inside.sum() < 10:
        raise spice.SimulationError("no samples between %.4g and %.4g s" % (begin, end))
    return numpy.trapezoid(wave[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def reading_errors(time, waves, table, rows):
    """Converter 1's reading less the interval from the last tap10 to tap1, against converters 2 to 10.

    Every converter charges from one shared source onto the same capacitor, so the ramp of
    the converter with the longer interval shows what the other one should hold at the
    end of its shorter interval. The difference is turned into time with that ramp's slope.
    """
    def ramp(k, at):
        return numpy.interp(at, time, waves["ramp%d" % k])

    errors = []
    for r in rows:
        pulses = {1: (table[r - 1, -1], table[r, 1])}
        pulses.update({k: (table[r, k - 1], table[r, k]) for k in range(2, STAGES + 1)})
        held = {k: ramp(k, end + RAMP_SETTLE) for k, (begin, end) in pulses.items()}
        row = []
        for k in range(2, STAGES + 1):
            longer, shorter, sign = (k, 1, 1.0) if pulses[k][1] - pulses[k][0] >= pulses[1][1] - pulses[1][0] else (1, k, -1.0)
            begin, end = pulses[longer]
            at = begin + pulses[shorter][1] - pulses[shorter][0]
            expected = ramp(longer, at) + held[longer] - ramp(longer, end)
            slope = (ramp(longer, at + 5e-12) - ramp(longer, at - 5e-12)) / 10e-12
            row.append(sign * (held[shorter] - expected) / slope)
        errors.append(numpy.mean(row))
    return numpy.array(errors)


def ramp_gain(time, waves, table, row):
    """Mean ramp slope of converters 2 to 10 over the middle half of their pulses in one row."""
    slopes = []
    for k in range(2, STAGES + 1):
        begin, end = table[row, k - 1], table[row, k]
        inside = (time > begin + 0.25 * (end - begin)) & (time < end - 0.25 * (end - begin))
        if inside.sum() < 5:
            raise spice.SimulationError("too few samples on ramp %d in row %d" % (k, row))
        slopes.append(numpy.polyfit(time[inside], waves["ramp%d" % k][inside], 1)[0])
    return numpy.mean(slopes)


def refresh_timing(time, waves, vdd, after):
    """Lag from tap9's rising edge to the refresh rise and the refresh width, for tap9 edges after release.

    Edge detector 9 times the refresh, so it falls in the second half of stage 10.
    """
    rises = crossings(time, waves["refresh"], vdd / 2)
    falls = crossings(time, waves["refresh"], vdd / 2, rising=False)
    tap9_rises = crossings(time, waves["tap9"], vdd / 2)
    lags, widths = [], []
    for edge in tap9_rises[tap9_rises > after]:
        up = rises[(rises > edge) & (rises < edge + 300e-12)]
        if up.size == 0:
            if edge > time[-1] - 300e-12:
                continue  # the run ends before this refresh could rise
            raise spice.SimulationError("no refresh pulse after the tap9 edge at %.4g s" % edge)
        down = falls[falls > up[0]]
        if down.size == 0:
            if edge > time[-1] - 300e-12:
                continue
            raise spice.SimulationError("refresh pulse after %.4g s never ends" % edge)
        lags.append(up[0] - edge)
        widths.append(down[0] - up[0])
    if not lags:
        raise spice.SimulationError("no tap9 edge after release")
    return numpy.array(lags), numpy.array(widths)


def analyse(time, waves, vdd, period, release, offset=0.0):
    table = edge_table(time, waves, vdd)
    intervals = tiled_intervals(table)
    delays = table[:, -1] - table[:, 0]
    # Release takes effect as the refresh window after conv_en closes, late in stage 10 of
    # row first, so every stage of that row runs on the held trims.
    first = HOLD_CYCLES - 1
    last = len(table) - 1
    if not table[first - 1, -1] < release < table[first, -1]:
        raise spice.SimulationError("row %d does not end on the first tap10 edge after release" % first)

    result = {}
    # Start figures come from the last cycle wholly in hold, end figures from the last whole cycle.
    windows = {"start": (table[first - 1, 0], table[first, 0]), "end": (table[last - 1, 0], table[last, 0])}
    for moment, (begin, end) in windows.items():
        trims = numpy.array([cycle_mean(time, waves["trim%d" % k], begin, end) for k in range(1, STAGES + 1)])
        integrators = numpy.array([cycle_mean(time, waves["integ%d" % k], begin, end) for k in range(1, STAGES + 1)])
        gates = numpy.array([cycle_mean(time, waves["steer%d" % k], begin, end) for k in range(1, STAGES + 1)])
        result["trim_sum_%s_ua" % moment] = 1e6 * trims.sum()
        result["trim_min_%s_ua" % moment] = 1e6 * trims.min()
        result["trim_max_%s_ua" % moment] = 1e6 * trims.max()
        result["trim_rail_margin_%s_ua" % moment] = 1e6 * min(trims.min(), trims.sum() - trims.max())
        result["integ_avg_%s_v" % moment] = integrators.mean()
        result["steer_avg_%s_v" % moment] = gates.mean()
        result["integ_avg_from_vhold_%s_mv" % moment] = 1e3 * (integrators.mean() - cycle_mean(time, waves["vhold"], begin, end))
    result["trim_sum_change_ua"] = result["trim_sum_end_ua"] - result["trim_sum_start_ua"]

    corrected = first + SETTLE_EDGES
    result["line_delay_start_ps"] = 1e12 * delays[first]
    result["line_delay_end_ps"] = 1e12 * delays[last]
    result["line_delay_step_ps"] = 1e12 * (delays[corrected] - delays[first])
    result["line_delay_move_ps"] = 1e12 * (delays[last] - delays[corrected])
    result["wrap_gap_start_ps"] = 1e12 * (table[first + 1, 0] - table[first, -1])
    result["wrap_gap_end_ps"] = 1e12 * (table[last, 0] - table[last - 1, -1])

    # intervals[n] holds row n+1, so row r of the table is intervals[r - 1]
    for moment, row in (("start", first), ("end", last)):
        values = intervals[row - 1]
        result["interval_spread_%s_ps" % moment] = 1e12 * (values.max() - values.min())
        result["interval_rms_%s_ps" % moment] = 1e12 * values.std()
        result["interval1_%s_ps" % moment] = 1e12 * values[0]
        result["interval_others_%s_ps" % moment] = 1e12 * values[1:].mean()

    # Readings from the last held row on
    errors = 1e12 * reading_errors(time, waves, table, range(first, last + 1))
    result["conv1_reading_error_worst_ps"] = errors[numpy.argmax(numpy.abs(errors))]
    result["conv1_reading_error_held_ps"] = errors[0]
    result["conv1_reading_error_end_ps"] = errors[-1]
    result["ramp_gain_mv_per_ps"] = 1e3 * 1e-12 * ramp_gain(time, waves, table, first)

    # Converter 1 meets the reference offset as a step at release, its interval held off
    # the mean by the gap through the hold cycles.
    if offset:
        deviation = intervals[:, 0] - intervals.mean(axis=1)
        answer, _ = step_response(deviation, first - 1, len(intervals), baseline=0.0)
        for key, value in answer.items():
            result["conv1_%s" % key] = value

    lags, widths = refresh_timing(time, waves, vdd, release)
    result["refresh_lag_ps"] = 1e12 * numpy.median(lags)
    result["refresh_width_min_ps"] = 1e12 * widths.min()
    result["refresh_width_max_ps"] = 1e12 * widths.max()
    result["edges"] = len(table)

    # Time constant from the decay of every interval towards its final value
    distance = numpy.sqrt(((intervals - intervals[-1]) ** 2).mean(axis=1))
    released = first  # intervals index of the first row after release
    usable = [n for n in range(released, len(intervals) - 1)
              if 0.05 * distance[released] < distance[n] <= distance[released]]
    if len(usable) >= 3:
        slope_log = numpy.polyfit(usable, numpy.log(distance[usable]), 1)[0]
        result["tau_cycles"] = -1.0 / slope_log if slope_log < 0 else float("inf")
    return result, intervals, errors


def step_response(record, first_row, end_row, baseline=None):
    """Figures of one converter's answer to a step, from its interval error by row.

    record holds the interval less the mean of the ten, first_row is the first row that
    carries the whole step and end_row the first row of the next step (or the end).
    The error is counted from baseline, or from the row before the step, and the last
    row of the window gives its final value.
    """
    if first_row < 1 or end_row - first_row < 5 or end_row > len(record):
        raise spice.SimulationError("step window rows %d to %d do not fit a record of %d" % (first_row, end_row, len(record)))
    error = record[first_row:end_row] - (record[first_row - 1] if baseline is None else baseline)
    final = error[-1]
    correction = final - error[0]
    if abs(error[0]) < 1e-12 or correction * error[0] >= 0:
        raise spice.SimulationError("the stage's interval moved by %.3g ps and came back by %.3g ps" % (1e12 * error[0], 1e12 * correction))
    removed = -numpy.diff(error) / error[0]
    beyond = (error - final) / correction
    settled = numpy.abs(error - final) <= 0.1 * abs(correction)
    late = numpy.nonzero(~settled)[0]
    return {
        "step_ps": 1e12 * error[0],
        "g_first": removed[0],
        "g_second": removed[1],
        "g": max(removed[0], removed[1]),
        "overshoot_pct": 100 * max(0.0, beyond.max()),
        "cycles_to_10pct": (late[-1] + 1) if late.size else 0,
        "residual_share": final / error[0],
        "window_cycles": end_row - first_row,
    }, error


def step_case(time, waves, table, intervals, period, folder, plan=STAGE_STEPS):
    """Each stepped stage's answer, the line's total delay over it, and the trim sum by row."""
    deviation = intervals - intervals.mean(axis=1, keepdims=True)
    delays = table[:, -1] - table[:, 0]
    trim_sums = numpy.array([sum(cycle_mean(time, waves["trim%d" % k], table[r, 0], table[r + 1, 0])
                                 for k in range(1, STAGES + 1)) for r in range(len(table) - 1)])
    # intervals[n] is row n+1, and interval k of a row starts at tap k-1 of that row (the
    # last row's tap10 for k = 1), so the first whole row of a step is the first that starts after it.
    stages = plan[0]
    starts = {stage: (table[:-1, -1] if stage == 1 else table[1:, stage - 1]) for stage in stages}
    times = step_times(period, plan)
    firsts = {}
    for stage in stages:
        later = numpy.nonzero(starts[stage] > times[stage])[0]
        if later.size == 0:
            raise spice.SimulationError("the run ends before stage %d's step" % stage)
        firsts[stage] = later[0]
    figures = {}
    ends = [firsts[stage] for stage in stages[1:]] + [len(intervals)]
    for stage, end in zip(stages, ends):
        first = firsts[stage]
        # intervals row n is table row n+1, and table row first is the last one the step
        # leaves whole, so the line's total is counted from it.
        total = delays[first + 1:end + 1] - delays[first]
        error = deviation[first:end, stage - 1] - deviation[first - 1, stage - 1]
        if stage == 1:
            # With vctl held the reference fixes tap0, so interval 1 takes the line's total
            # delay as its wrap gap from the next row on and sees stage 1 only as a change
            # from one row to the next. Converter 1's step answer comes from the reference
            # offset cases; here the window gives the total delay and trim sum only.
            figures["conv1_step_ps"] = 1e12 * total[0]
        else:
            answer, error = step_response(deviation[:, stage - 1], first, end)
            for key, value in answer.items():
                figures["conv%d_%s" % (stage, key)] = value
            figures["conv%d_total_share" % stage] = (total[-1] - total[0]) / (error[-1] - error[0])
        figures["conv%d_total_delay_move_ps" % stage] = 1e12 * (total[-1] - total[0])
        figures["conv%d_total_delay_worst_ps" % stage] = 1e12 * (total - total[0])[numpy.argmax(numpy.abs(total - total[0]))]
        sums = trim_sums[first:end]
        figures["conv%d_trim_sum_move_ua" % stage] = 1e6 * (sums[-1] - trim_sums[first - 1])
        rows = numpy.column_stack([numpy.arange(len(error)), 1e12 * error, 1e12 * total, 1e6 * sums])
        numpy.savetxt(folder / ("step_stage%d.txt" % stage), rows, fmt="%.4f",
                      header="cycle, interval error (ps), total delay from the first stepped row (ps), trim sum (uA)")
    figures["trim_sum_min_ua"] = 1e6 * trim_sums.min()
    figures["trim_sum_max_ua"] = 1e6 * trim_sums.max()
    figures["trim_sum_first_ua"] = 1e6 * trim_sums[0]
    figures["trim_sum_last_ua"] = 1e6 * trim_sums[-1]
    numpy.savetxt(folder / "trim_sum_ua.txt", 1e6 * trim_sums, fmt="%.4f")
    numpy.savetxt(folder / "line_delay_ps.txt", 1e12 * delays, fmt="%.3f")
    return figures


def main():
    env = spice.environment()
    vdd = spice.parameter("vdd")
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    sigma = float(re.search(r"sigvt1\s*=\s*(\S+)", header).group(1))
    netlist_text = Path(env["SIGNOFF_NETLIST"]).read_text()

    names = [name.strip() for name in os.environ.get("CONVARRAY_CASES", ",".join(DEFAULT_CASES)).split(",") if name.strip()]
    unknown = [name for name in names if name not in CASES]
    if unknown or not names:
        raise spice.SimulationError("unknown case in CONVARRAY_CASES: %s" % ", ".join(unknown or ["(none)"]))

    code, vctl = operating_point()
    print("band_code = %d" % code)
    print("vctl_v = %.4g" % vctl)
    delays, trim_sums = held_line_delays(env, netlist_text, sigma, names, vdd)
    periods = {name: delays[CASES[name]["codes"]] + CASES[name]["offset"] for name in names}
    running = {}
    for name in names:
        case = CASES[name]
        current = STEP_SHARE * trim_sums[case["codes"]] if case.get("steps") else None
        if current is not None:
            print("%s_current_ua = %.4g" % (name, 1e6 * current))
        running[name] = start_run(env, Path(env["SIGNOFF_DIR"]) / name, netlist_text,
                                  converters(netlist_text, case["offsets"], sigma), case_codes(name),
                                  {"period": periods[name], "cycles": case["cycles"], "hold_cycles": HOLD_CYCLES},
                                  current, case.get("steps", STAGE_STEPS))
    results = {name: finish_case(name, *running[name]) for name in names}

    for name in names:
        time, waves, minutes = results[name]
        period = periods[name]
        release = LEAD + HOLD_CYCLES * period
        figures, intervals, errors = analyse(time, waves, vdd, period, release, CASES[name]["offset"])
        print("%s_period_ps = %.6g" % (name, period * 1e12))
        folder = Path(env["SIGNOFF_DIR"]) / name
        if CASES[name].get("steps"):
            figures.update(step_case(time, waves, edge_table(time, waves, vdd), intervals, period, folder,
                                     CASES[name]["steps"]))
        for key, value in figures.items():
            print("%s_%s = %.6g" % (name, key, value))
        print("%s_cpu_minutes = %.2f" % (name, minutes))
        numpy.savetxt(folder / "intervals_ps.txt", 1e12 * intervals, fmt="%.3f")
        numpy.savetxt(folder / "conv1_reading_error_ps.txt", errors, fmt="%.3f")


if __name__ == "__main__":
    main()
