import os
import re
import sys
from pathlib import Path
from time import monotonic

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from ptap import held, mismatch, spice  # noqa: E402
from ptap.measure import edges  # noqa: E402

ROOT = spice.ROOT
DECK = ROOT / "benches" / "held" / "held.sp"
HOLD_DECK = ROOT / "benches" / "held" / "held_hold.sp"
TOPS = ("ptap_refbuf", "ptap_bias", "ptap_line", "ptap_comb", "ptap_outbuf")
FREQUENCIES = (500e6, 400e6)
SETS = {"ci": ((500e6,), ("nominal",)), "full": (FREQUENCIES, ("nominal", "hazel"))}

FIRST_EDGE = 0.5e-9
STAGES = 10
CODE_BITS = 6
WINDOW = (0.27, 0.43)      # vctl that band search and tracking may use
SEARCH_STEP = 0.015        # vctl either side of vmid in the search runs
MEASURED_ROW = 3           # line delay and hold bus still walk here, and the run prints both
LOCK_TOLERANCE = 2e-12     # line delay error of the measured row
MAX_STEP = 2e-12
WORKERS = int(os.environ.get("PTAP_HELD_WORKERS", "1"))

CONVERTERS = range(1, STAGES + 1)
TAPS = ["v(tap%d_p)" % k for k in range(STAGES + 1)]
TAPS_N = ["v(xline.tap%d_n)" % k for k in CONVERTERS]
SWITCHES = ["v(xline.xconv%d.pulse_n)" % k for k in CONVERTERS]
RAMPS = ["v(xline.xconv%d.ramp)" % k for k in CONVERTERS]
INTEGRATORS = ["v(xline.xconv%d.integ)" % k for k in CONVERTERS]
SHARED = ["v(xline.chg)", "v(xline.ctail)", "v(vctl)"]
NEEDED = TAPS + TAPS_N + SWITCHES + RAMPS + INTEGRATORS + SHARED


def log(text):
    print(text, flush=True)


# NETLISTS

def write_drawn(folder, blocks, offset):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "drawn.spice").write_text(mismatch.drawn_copies(blocks, TOPS, offset))


def write_netlist(env, folder, drawn):
    mismatch.write_netlist(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], folder, drawn)


def probes(deck):
    """Vectors that the deck's wrdata line writes, in order."""
    found = re.findall(r"^wrdata waves\.txt (.+)$", deck, re.M)
    if len(found) != 1:
        raise spice.SimulationError("%s has %d wrdata lines, one expected" % (DECK.name, len(found)))
    names = found[0].split()
    missing = [name for name in NEEDED if name not in names]
    if missing:
        raise spice.SimulationError("%s writes no %s" % (DECK.name, ", ".join(missing)))
    return names


# RUNS

def held_run(env, folder, drawn, values):
    """One run of the held deck in a folder of its own; returns time, waves by name and CPU seconds."""
    write_netlist(env, folder, drawn)
    deck = DECK.read_text()
    names = probes(deck)
    output, cpu = spice.run_timed(spice.set_params(deck, values, DECK.name), folder.name, folder)
    for line in output.splitlines():
        lowered = line.lower()
        if "no such vector" in lowered or "not found" in lowered or "warning" in lowered and "vector" in lowered:
            raise spice.SimulationError("%s: %s (see %s)" % (folder.name, line.strip(), folder / (folder.name + ".log")))
    time, columns = spice.read_wrdata(folder / "waves.txt")
    if columns.shape[1] != len(names):
        raise spice.SimulationError("%s: %d columns for %d vectors" % (folder.name, columns.shape[1], len(names)))
    if time[-1] < values["stop_at"] * (1 - 1e-6):
        raise spice.SimulationError("%s: run ended at %.4g s of %.4g" % (folder.name, time[-1], values["stop_at"]))
    return time, dict(zip(names, columns.T)), cpu


def hold_level(env, work):
    folder = work / "hold"
    write_netlist(env, folder, work / "nominal")
    output, _ = spice.run_timed(HOLD_DECK.read_text(), "hold", folder)
    return spice.measures(output, ["v(vhold)"])["v(vhold)"]


def code_values(code):
    return {"bit%d" % bit: (code >> bit) & 1 for bit in range(CODE_BITS)}


def base_values(vhold, code, vctl, period, stop):
    values = {"period": period, "first_edge": FIRST_EDGE, "vctl_start": vctl, "stop_at": stop,
              "max_step": MAX_STEP, "vhold_start": vhold}
    values.update(code_values(code))
    return values


def tap_table(time, waves, vdd):
    found = []
    for name in TAPS:
        times = edges(time, waves[name], 0.5 * vdd)
        found.append(times[times > FIRST_EDGE])
    return mismatch.tap_table(found)


def stage_delay(env, work, vhold, vdd, code):
    """Stage delay of the first edge on the nominal line at vmid, from tap1 to tap3."""
    time, waves, cpu = held_run(env, work / "nominal" / ("code%d" % code), work / "nominal",
                                base_values(vhold, code, 0.5 * vdd, 1 / FREQUENCIES[0], FIRST_EDGE + 1.8e-9))
    times = [edges(time, waves["v(tap%d_p)" % k], 0.5 * vdd) for k in (1, 3)]
    times = [found[found > FIRST_EDGE] for found in times]
    if times[0].size == 0 or times[1].size == 0:
        raise spice.SimulationError("code %d: the first edge did not reach tap3" % code)
    return (times[1][0] - times[0][0]) / 2, cpu


def case_folder(work, line, frequency):
    return work / line / ("%dmhz" % round(frequency / 1e6))


def search_point(env, work, line, frequency, vhold, vdd, code, vctl):
    """Line delay of the measured row with the converters held."""
    period = 1 / frequency
    folder = case_folder(work, line, frequency) / ("search_%.0fmv" % (vctl * 1e3))
    time, waves, cpu = held_run(env, folder, work / line,
                                base_values(vhold, code, vctl, period, FIRST_EDGE + (MEASURED_ROW + 1.25) * period))
    table = tap_table(time, waves, vdd)
    if len(table) <= MEASURED_ROW:
        raise spice.SimulationError("%s: %d rows crossed the line" % (folder.name, len(table)))
    return table[MEASURED_ROW, -1] - table[MEASURED_ROW, 0], cpu


def measured_run(env, work, line, frequency, vhold, vdd, code, vctl, name):
    period = 1 / frequency
    folder = case_folder(work, line, frequency) / name
    stop = FIRST_EDGE + (MEASURED_ROW + 2) * period
    time, waves, cpu = held_run(env, folder, work / line, base_values(vhold, code, vctl, period, stop))
    try:
        now = measure(time, waves, vdd, period, MEASURED_ROW)
        before = measure(time, waves, vdd, period, MEASURED_ROW - 1)
        table = tap_table(time, waves, vdd)
    except ValueError as error:
        raise spice.SimulationError("%s at %.0f MHz: %s" % (line, frequency / 1e6, error))
    now["opening_drift"] = float(numpy.abs(now["delays"] - before["delays"]).max())
    now["start_drift"] = float(numpy.abs(now["starts"] - before["starts"]).max())
    now["integ_drift"] = float(now["integ"].mean() - before["integ"].mean())
    now["row_errors"] = mismatch.line_delay_errors(table, period)
    now["cpu"] = cpu
    return now


def case_run(env, work, line, frequency, vhold, vdd, code):
    """Lock point of one case and the held run there.

    Two runs either side of vmid give a first vctl. A held run that misses the period by
    more than LOCK_TOLERANCE is made again at the secant through it and the nearer point.
    """
    period = 1 / frequency
    name = "%s at %.0f MHz" % (line, frequency / 1e6)
    points, cpu = [], 0.0
    for vctl in (0.5 * vdd + SEARCH_STEP, 0.5 * vdd - SEARCH_STEP):
        delay, cost = search_point(env, work, line, frequency, vhold, vdd, code, vctl)
        points.append((vctl, delay))
        cpu += cost
    vctl = mismatch.vctl_for(points, period)
    log("%s: line delay %.1f ps at %.4f V and %.1f ps at %.4f V in row %d, vctl %.4f V"
        % (name, points[0][1] * 1e12, points[0][0], points[1][1] * 1e12, points[1][0], MEASURED_ROW, vctl))
    for attempt in ("held", "held_secant"):
        if not WINDOW[0] <= vctl <= WINDOW[1]:
            raise spice.SimulationError("%s: vctl %.4f V for one period is outside the window" % (name, vctl))
        result = measured_run(env, work, line, frequency, vhold, vdd, code, vctl, attempt)
        cpu += result["cpu"]
        error = result["line_error"]
        log("%s: line delay error %.2f ps in row %d at %.4f V (%s)" % (name, error * 1e12, MEASURED_ROW, vctl, attempt))
        if abs(error) <= LOCK_TOLERANCE:
            break
        nearer = min(points, key=lambda point: abs(point[0] - vctl))
        vctl = mismatch.vctl_for([(vctl, period + error), nearer], period)
    else:
        raise spice.SimulationError("%s: line delay %.2f ps off the period in the measured row after the secant"
                                    % (name, error * 1e12))
    result["vctl_set"] = vctl
    result["cpu"] = cpu
    return result


# MEASUREMENT

def measure(time, waves, vdd, period, row):
    """Converter levels and window timing over one row of the held line."""
    table = tap_table(time, waves, vdd)
    if len(table) <= row:
        raise ValueError("%d rows crossed the line, row %d needed" % (len(table), row))
    stage = (table[row, -1] - table[row, 0]) / STAGES
    opens = [edges(time, waves[name], 0.5 * vdd, rising=False) for name in SWITCHES]
    closes = [edges(time, waves[name], 0.5 * vdd) for name in SWITCHES]
    window = held.windows(table, row, opens, closes, stage)
    cycle = (table[row - 1, -1], table[row, -1])
    ctail = waves["v(xline.ctail)"]
    result = {
        "line_error": table[row, -1] - table[row, 0] - period,
        "delays": window["opening"] - window["trigger"],
        "starts": numpy.array([held.sample(time, waves[name], at) for name, at in zip(RAMPS, window["opening"])]),
        "helds": numpy.array([held.span_mean(time, waves[name], start, end)
                              for name, start, end in zip(RAMPS, window["closing"], window["reset"])]),
        "vds_least": numpy.array([held.span_least(time, waves[name] - ctail, *cycle) for name in INTEGRATORS]),
        "vds_mean": numpy.array([held.span_mean(time, waves[name] - ctail, *cycle) for name in INTEGRATORS]),
        "integ": numpy.array([held.span_mean(time, waves[name], *cycle) for name in INTEGRATORS]),
        "ctail": [held.span_mean(time, ctail, *cycle), held.span_least(time, ctail, *cycle),
                  held.span_most(time, ctail, *cycle)],
        "chg_peak": held.span_most(time, waves["v(xline.chg)"], *cycle),
        "chg_least": held.span_least(time, waves["v(xline.chg)"], *cycle),
        "vctl": held.span_mean(time, waves["v(vctl)"], *cycle),
    }
    falls = [edges(time, waves[name], 0.5 * vdd, rising=False) for name in TAPS_N]
    result["latch"] = numpy.array([held.first_after(falls[k], table[row, k + 1], stage) - table[row, k + 1]
                                   for k in range(STAGES)])
    result["conv1_lead"] = held.converter1_lead(result["delays"])
    result["opening_rms"] = held.rms_spread(result["delays"])
    result["start_spread"] = held.full_spread(result["starts"])
    return result


# MAIN

def chosen_set():
    name = os.environ.get("PTAP_HELD_SET", "ci")
    if name not in SETS:
        raise spice.SimulationError("PTAP_HELD_SET=%r, expected one of %s" % (name, ", ".join(SETS)))
    return SETS[name]


def main():
    env = spice.environment()
    work = Path(env["SIGNOFF_DIR"])
    vdd = spice.parameter("vdd")
    sigma = spice.parameter("sigvt1")
    corner = spice.corner()
    started = monotonic()
    frequencies, lines = chosen_set()
    workers = max(1, min(WORKERS, 4))
    cases = [(frequency, line) for frequency in frequencies for line in lines]
    log("corner %s, cases %s, %d parallel runs" % (corner, ", ".join("%s at %.0f MHz" % (line, frequency / 1e6)
                                                                      for frequency, line in cases), workers))

    blocks = mismatch.parse_subcircuits(Path(env["SIGNOFF_NETLIST"]).read_text())
    blocks.update(mismatch.parse_subcircuits((ROOT / "spice" / "ptap_line.sp").read_text()))
    for line in lines:
        write_drawn(work / line, blocks, mismatch.nominal if line == "nominal" else mismatch.gaussian_offsets(line, sigma))
    if "nominal" not in lines:
        write_drawn(work / "nominal", blocks, mismatch.nominal)
    vhold = hold_level(env, work)
    log("mid-scale hold level %.4f V" % vhold)
    cpu = {}

    # Band code on the nominal line
    (d0, c0), (d63, c63) = spice.side_by_side([(stage_delay, env, work, vhold, vdd, 0),
                                               (stage_delay, env, work, vhold, vdd, 63)], workers)
    cpu["code"] = c0 + c63
    codes = {}
    for frequency in frequencies:
        code = int(round((1 / frequency / STAGES - d0) / ((d63 - d0) / 63)))
        codes[frequency] = min(max(code, 0), 63)
        log("%.0f MHz: band code %d from stage delays of %.1f ps (code 0) and %.1f ps (code 63) at vmid"
            % (frequency / 1e6, codes[frequency], d0 * 1e12, d63 * 1e12))

    # Lock point and held run of each case
    jobs = [(case_run, env, work, line, frequency, vhold, vdd, codes[frequency]) for frequency, line in cases]
    results = dict(zip(cases, spice.side_by_side(jobs, workers)))
    locks = {case: result["vctl_set"] for case, result in results.items()}
    for (frequency, line), result in results.items():
        cpu["case_%s_%.0f" % (line, frequency / 1e6)] = result["cpu"]
    report(corner, cases, codes, locks, results, cpu, monotonic() - started)


def tag(frequency, line):
    return "%dmhz_%s" % (round(frequency / 1e6), line)


def report(corner, cases, codes, locks, results, cpu, wall):
    figures = []
    for frequency, line in cases:
        result = results[(frequency, line)]
        name = tag(frequency, line)
        log("")
        log("%s, %.0f MHz, %s line: code %d, vctl %.4f V, line delay error %.2f ps, cpu %.0f s"
            % (corner, frequency / 1e6, line, codes[frequency], locks[(frequency, line)],
               result["line_error"] * 1e12, result["cpu"]))
        log("ctail %.4f V (%.4f to %.4f V), chg %.4f to %.4f V over the cycle"
            % (tuple(result["ctail"]) + (result["chg_least"], result["chg_peak"])))
        log("line delay error by row: %s ps" % ", ".join("%.2f" % (error * 1e12) for error in result["row_errors"]))
        log("row to row: openings moved %.3f ps, starting levels %.2f mV at most, integrators %+.2f mV on average"
            % (result["opening_drift"] * 1e12, result["start_drift"] * 1e3, result["integ_drift"] * 1e3))
        log("conv  start mV  held V  integ V  vds least V  vds mean V  opening ps  latch ps")
        for k in range(STAGES):
            log("%4d  %8.2f  %6.4f  %7.4f  %11.4f  %10.4f  %10.3f  %8.3f"
                % (k + 1, result["starts"][k] * 1e3, result["helds"][k], result["integ"][k],
                   result["vds_least"][k], result["vds_mean"][k], result["delays"][k] * 1e12,
                   result["latch"][k] * 1e12))
        for k in range(STAGES):
            figures += [("ramp_start_%d_%s_mv" % (k + 1, name), result["starts"][k] * 1e3),
                        ("ramp_held_%d_%s_v" % (k + 1, name), result["helds"][k]),
                        ("input_vds_%d_%s_v" % (k + 1, name), result["vds_least"][k]),
                        ("opening_%d_%s_ps" % (k + 1, name), result["delays"][k] * 1e12)]
        figures += [("input_vds_min_%s_v" % name, result["vds_least"].min()),
                    ("chg_peak_%s_v" % name, result["chg_peak"]),
                    ("conv1_opening_%s_ps" % name, result["conv1_lead"] * 1e12),
                    ("opening_rms_%s_ps" % name, result["opening_rms"] * 1e12),
                    ("ramp_held_max_%s_v" % name, result["helds"].max()),
                    ("ramp_held_min_%s_v" % name, result["helds"].min()),
                    ("ramp_start_max_%s_mv" % name, result["starts"].max() * 1e3),
                    ("ramp_start_spread_%s_mv" % name, result["start_spread"] * 1e3),
                    ("integ_drift_%s_mv" % name, result["integ_drift"] * 1e3),
                    ("ctail_mean_%s_v" % name, result["ctail"][0]),
                    ("ctail_max_%s_v" % name, result["ctail"][2]),
                    ("vctl_%s_v" % name, locks[(frequency, line)]),
                    ("band_code_%s" % name, codes[frequency]),
                    ("line_error_%s_ps" % name, result["line_error"] * 1e12)]

    # WORST OVER THE CASES
    def over(key):
        return {tag(*case): result[key] for case, result in results.items()}

    least_vds = mismatch.smallest({name: values.min() for name, values in over("vds_least").items()})
    chg = mismatch.largest(over("chg_peak"))
    lead = mismatch.largest_magnitude_of(over("conv1_lead"))
    ramp = mismatch.largest({name: values.max() for name, values in over("helds").items()})
    spread = mismatch.largest(over("start_spread"))
    rms = mismatch.largest(over("opening_rms"))
    log("")
    log("worst over the cases: input vds %.4f V (%s), chg %.4f V (%s), converter 1 opening %+.3f ps (%s),"
        " held ramp %.4f V (%s), starting spread %.2f mV (%s), opening spread %.3f ps rms (%s)"
        % (least_vds[1], least_vds[0], chg[1], chg[0], lead[1] * 1e12, lead[0], ramp[1], ramp[0],
           spread[1] * 1e3, spread[0], rms[1] * 1e12, rms[0]))
    figures += [("input_vds_min_v", least_vds[1]), ("chg_peak_v", chg[1]), ("conv1_opening_ps", lead[1] * 1e12),
                ("ramp_held_max_v", ramp[1]), ("ramp_start_spread_mv", spread[1] * 1e3),
                ("opening_rms_ps", rms[1] * 1e12)]
    figures += [("cpu_%s_s" % name, value) for name, value in cpu.items()]
    log("wall time %.0f s, cpu %.0f s" % (wall, sum(cpu.values())))
    for name, value in figures:
        log("%s = %.6g" % (name, value))


if __name__ == "__main__":
    try:
        main()
        print("held bench: cpu %.1f s" % spice.bench_cpu(), file=sys.stderr)
    except (spice.SimulationError, ValueError, KeyError) as error:
        print("held bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
