import os
import subprocess
import sys
from pathlib import Path
from time import monotonic

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from ptap import mismatch, spice  # noqa: E402
from ptap.measure import edges, spur_dbc  # noqa: E402

ROOT = spice.ROOT
DECK = ROOT / "benches" / "mismatch" / "mismatch.sp"
HOLD_DECK = ROOT / "benches" / "mismatch" / "mismatch_hold.sp"
SEEDS = ("alder", "birch", "cedar", "hazel", "rowan")
MODES = ("correction", "fallback")
TOPS = ("ptap_refbuf", "ptap_bias", "ptap_line", "ptap_comb", "ptap_outbuf")

PERIOD = 2.0e-9            # 500 MHz reference, 5 GHz output
FIRST_EDGE = 0.5e-9
STAGES = 10
CODE_BITS = 6
WINDOW = (0.27, 0.43)      # vctl that band search and tracking may use
SEARCH_STEP = 0.015        # vctl either side of vmid in the search runs
HELD_ROWS = 1              # the first edge is slow, so the converters wait one cycle
RELEASE_AFTER = 0.1e-9     # past the second tap0 edge, as in the loop bench
TIME_CONSTANT = 7.78       # cycles, converter loop at ss (alder, CI form)
SEED_TIME_CONSTANTS = {"hazel": 3.95}   # cycles, the larger of the five-seed run's and the CI form's
SETTLED = 8                # time constants before the first vctl correction
SETTLE_TIME_CONSTANTS = 8.4   # SETTLED, and 5% for a seed slower than the stated time constant
RESETTLE_TIME_CONSTANTS = 1.75  # the converters work off the first correction's own step
RESETTLE_LEAST = 4         # rows the second correction's readings need
HELD_SETTLE_ROWS = 4       # the held line still drifts by about 1 ps a cycle after power-up
MEASURED_ROWS = 2          # whole reference cycles of clk_out periods
CORRECT_AFTER = 0.15       # of a period after the tap10 edge
STOP_AFTER = 0.1           # of a period after the last measured row, whose last edge comes 40 ps in
FINE_BEFORE = 0.25         # of a period of fine time points before the first measured row
FINE_STEP = 2e-12
MAX_STEP = 4e-12           # settling rows of the correction run
READ_TOLERANCE = 0.05e-12  # between the deck's and the waves' line delay errors
RESIDUAL_BUDGET = 0.8e-12
CORRECTION_LIMIT = 3e-12
COUPLING_MOVE = 0.01       # V either way on converter 1's steering gate
COUPLING_ROWS = (1, 2)     # past the slow first edge
COUPLING_SOURCE = "Vmove"
LOOP_GAIN = 0.204          # worst model K with C at cscale 0.85 (ff, 400 MHz, -40 C, code 63)
WORKERS = int(os.environ.get("PTAP_MISMATCH_WORKERS", "10"))

TAPS = ["v(tap%d_p)" % k for k in range(STAGES + 1)]
TRIMS = ["v(xline.xconv%d.integ)" % k for k in range(1, STAGES + 1)]
PROBES = TAPS + ["v(clk_out)", "v(vctl)"] + TRIMS


def log(text):
    print(text, flush=True)


# NETLISTS

def write_drawn(folder, blocks, offset, moved=False):
    """Drawn copies of the IP blocks in the run, with names ending in _drawn.

    With moved, converter 1's steering gate sits steer_move above its held node.
    """
    folder.mkdir(parents=True, exist_ok=True)
    text = mismatch.drawn_copies(blocks, TOPS, offset)
    if moved:
        text = mismatch.move_gate(text, "ptap_conv_drawn_xconv1", "Nsteer", COUPLING_SOURCE, "{steer_move}")
    (folder / "drawn.spice").write_text(text)


def write_netlist(env, folder, drawn):
    mismatch.write_netlist(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], folder, drawn)


# DECK AND RUNS

def code_values(code):
    return {"bit%d" % bit: (code >> bit) & 1 for bit in range(CODE_BITS)}


def simulate(folder, name, text):
    """Run one deck in its own ngspice process and return the log, waves and CPU seconds."""
    path = folder / (name + ".sp")
    path.write_text(text)
    log_path = folder / (name + ".log")
    with open(log_path, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder,
                                   stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    output = log_path.read_text()
    if code != 0:
        raise spice.SimulationError("%s: ngspice exited with %d, see %s" % (name, code, log_path))
    for line in output.splitlines():
        lowered = line.lower()
        if ("error" in lowered and "model issue" not in lowered) or "timestep too small" in lowered \
                or "aborted" in lowered or "failed" in lowered:
            raise spice.SimulationError("%s: %s (see %s)" % (name, line.strip(), log_path))
    if "PTAP_END" not in output:
        raise spice.SimulationError("%s: run did not reach its end, see %s" % (name, log_path))
    return output, usage.ru_utime + usage.ru_stime


def line_run(env, drawn, name, values):
    """One run of the line deck in a folder of its own beside the drawn copies."""
    folder = drawn / name
    write_netlist(env, folder, drawn)
    output, cpu = simulate(folder, name, spice.set_params(DECK.read_text(), values, DECK.name))
    time, columns = spice.read_wrdata(folder / "waves.txt")
    if columns.shape[1] != len(PROBES):
        raise spice.SimulationError("%s: %d columns for %d probes" % (name, columns.shape[1], len(PROBES)))
    return output, time, dict(zip(PROBES, columns.T)), cpu


def tap_edges(time, waves, vdd, name):
    """Rising edges of a tap after the first reference edge, leaving out the power-up settling."""
    found = edges(time, waves[name], 0.5 * vdd)
    return found[found > FIRST_EDGE]


def tap_table(time, waves, vdd):
    return mismatch.tap_table([tap_edges(time, waves, vdd, name) for name in TAPS])


def hold_level(env, work):
    folder = work / "nominal" / "hold"
    write_netlist(env, folder, work / "nominal")
    output, _ = simulate(folder, "hold", HOLD_DECK.read_text())
    return spice.measures(output, ["v(vhold)"])["v(vhold)"]


# PHASES

def base_values(vhold, code, vctl, stop):
    values = {"period": PERIOD, "first_edge": FIRST_EDGE, "vctl_start": vctl, "line_gain": -8e-9,
              "release": stop + 1e-9, "correct_at": stop + 1e-9, "recorrect_at": stop + 1e-9, "walk_rows": 0,
              "fine_from": stop + 1e-9, "max_step": 2e-12, "stop_at": stop, "vhold_start": vhold}
    values.update(code_values(code))
    return values


def stage_delay(env, work, vhold, vdd, code):
    """Stage delay of the first edge on the nominal line at vmid, from tap1 to tap3."""
    name = "code%d" % code
    _, time, waves, cpu = line_run(env, work / "nominal", name, base_values(vhold, code, 0.5 * vdd, FIRST_EDGE + 1.8e-9))
    times = [tap_edges(time, waves, vdd, "v(tap%d_p)" % k) for k in (1, 3)]
    if times[0].size == 0 or times[1].size == 0:
        raise spice.SimulationError("%s: the first edge did not reach tap3" % name)
    return (times[1][0] - times[0][0]) / 2, cpu


def search_point(env, work, seed, vhold, vdd, code, vctl):
    """Line delay of the second edge with the converters held."""
    name = "search_%.0fmv" % (vctl * 1e3)
    stop = FIRST_EDGE + 2.25 * PERIOD
    _, time, waves, cpu = line_run(env, work / seed, name, base_values(vhold, code, vctl, stop))
    table = tap_table(time, waves, vdd)
    return table[1, -1] - table[1, 0], cpu


def stated_time_constant(seed=None):
    """Converter time constant in cycles that the schedule follows, PTAP_MISMATCH_TIME_CONSTANT if set.

    A seed with a time constant of its own settles on it, the others on TIME_CONSTANT.
    """
    text = os.environ.get("PTAP_MISMATCH_TIME_CONSTANT", "")
    if not text:
        return SEED_TIME_CONSTANTS.get(seed, TIME_CONSTANT)
    try:
        value = float(text)
    except ValueError:
        raise spice.SimulationError("PTAP_MISMATCH_TIME_CONSTANT=%r is not a number" % text)
    if not 0 < value < 100:
        raise spice.SimulationError("PTAP_MISMATCH_TIME_CONSTANT=%r is outside 0 to 100 cycles" % text)
    return value


def coupling_run(env, work, seed, vhold, vdd, code, vctl, move):
    """Held run with converter 1's steering gate moved by move, at the seed's vctl."""
    name = "steer_%+.0fmv" % (move * 1e3)
    stop = FIRST_EDGE + (max(COUPLING_ROWS) + 1 + STOP_AFTER) * PERIOD
    values = base_values(vhold, code, vctl, stop)
    values["steer_move"] = move
    _, time, waves, cpu = line_run(env, work / seed / "moved", name, values)
    return tap_table(time, waves, vdd), cpu


def coupling(seed, runs):
    """c of one seed from its two moved runs, the lower gate (more current) first."""
    (more, cpu_more), (less, cpu_less) = runs
    for row in COUPLING_ROWS:
        stage = (more[row, 1] - more[row, 0]) - (less[row, 1] - less[row, 0])
        total = (more[row, -1] - more[row, 0]) - (less[row, -1] - less[row, 0])
        log("%s coupling row %d: stage 1 moved %.3f ps, line %.3f ps" % (seed, row, stage * 1e12, total * 1e12))
    return mismatch.coupling(more, less, COUPLING_ROWS), cpu_more + cpu_less


def schedule(mode, seed=None):
    """Rows of the corrections and of the measurement, and the run's timing.

    Correction mode steps vctl twice, after the settling rows and again just before the
    measured rows, and runs its settling rows at MAX_STEP. Fallback mode holds the
    converters, steps vctl once and runs at FINE_STEP throughout.
    """
    if mode == "correction":
        # The settling rows follow the seed's own time constant. The resettling rows stay on
        # the common one, so every seed is measured as far from its first correction.
        correct_row = HELD_ROWS + mismatch.rows_for(stated_time_constant(seed), SETTLE_TIME_CONSTANTS)
        recorrect_row = correct_row + 2 + mismatch.rows_for(stated_time_constant(), RESETTLE_TIME_CONSTANTS,
                                                            RESETTLE_LEAST)
        first_measured = recorrect_row + 2
    else:
        correct_row = HELD_ROWS + HELD_SETTLE_ROWS
        recorrect_row = None
        first_measured = correct_row + 2
    stop = FIRST_EDGE + (first_measured + MEASURED_ROWS + STOP_AFTER) * PERIOD
    return {
        "correct_row": correct_row,
        "recorrect_row": recorrect_row,
        "first_measured": first_measured,
        "correct_at": FIRST_EDGE + (correct_row + 1 + CORRECT_AFTER) * PERIOD,
        "recorrect_at": (FIRST_EDGE + (recorrect_row + 1 + CORRECT_AFTER) * PERIOD if recorrect_row
                         else stop + 1e-9),
        "walk_rows": first_measured - recorrect_row + (MEASURED_ROWS - 1) / 2 if recorrect_row else 0,
        "fine_from": FIRST_EDGE + (first_measured - FINE_BEFORE) * PERIOD,
        "max_step": MAX_STEP if mode == "correction" else FINE_STEP,
        "release": FIRST_EDGE + HELD_ROWS * PERIOD + RELEASE_AFTER if mode == "correction" else stop + 1e-9,
        "stop": stop,
    }


def main_run(env, work, seed, mode, vhold, vdd, code, vctl, gain):
    plan = schedule(mode, seed)
    values = base_values(vhold, code, vctl, plan["stop"])
    values.update({name: plan[name] for name in ("release", "correct_at", "recorrect_at", "walk_rows", "max_step")})
    values["line_gain"] = gain
    if plan["max_step"] > FINE_STEP:
        values["fine_from"] = plan["fine_from"]
    output, time, waves, cpu = line_run(env, work / seed, mode, values)
    return analyse(work, seed, mode, vdd, output, time, waves, cpu)


def check_reading(seed, mode, name, deck, waves):
    """The deck's own reading of a line delay error must be the one taken from the waves."""
    if abs(deck - waves) > READ_TOLERANCE:
        raise spice.SimulationError("%s %s: deck read %.3f ps, waves %.3f ps (%s)"
                                    % (seed, mode, deck * 1e12, waves * 1e12, name))


def analyse(work, seed, mode, vdd, output, time, waves, cpu):
    plan = schedule(mode, seed)
    table = tap_table(time, waves, vdd)
    errors = mismatch.line_delay_errors(table, PERIOD)
    spans = mismatch.intervals(table)
    first, rows = plan["first_measured"], MEASURED_ROWS
    if len(table) < first + rows:
        raise spice.SimulationError("%s %s: %d rows, %d needed" % (seed, mode, len(table), first + rows))
    clock = mismatch.clock_edges(time, waves["v(clk_out)"], vdd)
    start = table[first, 0]
    coarsest = mismatch.largest_step(time, plan["fine_from"])
    if coarsest > FINE_STEP * (1 + 1e-6):
        raise spice.SimulationError("%s %s: a %.3f ps time step in the measured rows" % (seed, mode, coarsest * 1e12))
    jitter = mismatch.window_jitter(clock, start, STAGES * rows)
    in_window = clock[(clock >= start) & (clock < start + rows * PERIOD)]
    if in_window.size != STAGES * rows:
        raise spice.SimulationError("%s %s: %d clk_out edges in %d reference cycles"
                                    % (seed, mode, in_window.size, rows))

    # spur from both edges of clk_out over the measured rows
    falling = edges(time, waves["v(clk_out)"], 0.5 * vdd, rising=False)
    after = falling[falling > in_window[0]][:in_window.size]
    try:
        spur = spur_dbc(in_window, after, PERIOD)
    except ValueError as error:
        raise spice.SimulationError("%s %s: no spur from the measured rows (%s)" % (seed, mode, error))

    # Deck readings
    correct_row = plan["correct_row"]
    step = spice.measures(output, ["correction_step_v", "correction_delay_s"])
    check_reading(seed, mode, "first correction", step["correction_delay_s"], errors[correct_row])
    result = {
        "seed": seed, "mode": mode, "cpu": cpu, "rows": len(table),
        "jitter": jitter, "spur": spur,
        "error_before": errors[correct_row],
        "error_after": mismatch.largest_magnitude(errors[first:first + rows]),
        "step": step["correction_step_v"],
        "residual": mismatch.residual_rms(spans[first - 1:first - 1 + rows]),
        "measured": spans[first - 1:first - 1 + rows],
        "spans": spans, "errors": errors,
    }
    recorrect_row = plan["recorrect_row"]
    if recorrect_row:
        again = spice.measures(output, ["earlier_delay_s", "answer_delay_s", "previous_delay_s",
                                        "recorrection_delay_s", "step_gain_s_per_v", "recorrection_step_v"])
        for name, row in (("earlier_delay_s", correct_row - 1), ("answer_delay_s", correct_row + 2),
                          ("previous_delay_s", recorrect_row - 1), ("recorrection_delay_s", recorrect_row)):
            check_reading(seed, mode, name, again[name], errors[row])
        gain = mismatch.step_gain(errors, correct_row, result["step"])
        aimed = mismatch.aimed_step(errors, recorrect_row, plan["walk_rows"], gain)
        # Each figure rests on up to six readings, so it may differ by six tolerances of delay.
        if abs((again["step_gain_s_per_v"] - gain) * result["step"]) > 6 * READ_TOLERANCE or \
                abs((again["recorrection_step_v"] - aimed) * gain) > 6 * READ_TOLERANCE:
            raise spice.SimulationError("%s %s: deck stepped %.3f mV at %.3f ns/V, waves give %.3f mV at %.3f ns/V"
                                        % (seed, mode, again["recorrection_step_v"] * 1e3,
                                           again["step_gain_s_per_v"] * 1e9, aimed * 1e3, gain * 1e9))
        result.update({"error_resettled": errors[recorrect_row], "step_gain": gain,
                       "walk": errors[recorrect_row] - errors[recorrect_row - 1],
                       "restep": again["recorrection_step_v"]})

    end = time >= time[-1] - PERIOD
    result["rails"] = [mismatch.rail_distance(float(waves[name][end].mean()), vdd) for name in TRIMS]
    if mode == "correction":
        release_row = HELD_ROWS + 1
        # A record that does not decay leaves the time constant unknown, which fails the bench.
        try:
            result["tau"] = mismatch.time_constant(spans, release_row - 1, correct_row - 1)
            result["time_constants"] = (correct_row + 1 - release_row) / result["tau"]
        except ValueError as error:
            result["failure"] = "%s correction: no converter time constant (%s)" % (seed, error)
            log(result["failure"])
    numpy.savetxt(work / seed / (mode + "_intervals_ps.txt"), 1e12 * spans, fmt="%.3f")
    numpy.savetxt(work / seed / (mode + "_errors_ps.txt"), 1e12 * errors, fmt="%.3f")
    log("%s %s finished: period jitter %.3f ps, spur %.1f dBc, line delay error %.3f ps, cpu %.0f s"
        % (seed, mode, jitter * 1e12, spur, result["error_after"] * 1e12, cpu))
    return result


def run_all(jobs):
    return spice.side_by_side([(function, *arguments) for function, arguments in jobs], max(1, min(WORKERS, 10)))


# MAIN

def main():
    env = spice.environment()
    work = Path(env["SIGNOFF_DIR"])
    vdd = spice.parameter("vdd")
    sigma = spice.parameter("sigvt1")
    started = monotonic()
    seeds = mismatch.named(os.environ.get("PTAP_MISMATCH_SEEDS", ",".join(SEEDS)), SEEDS)
    modes = mismatch.named(os.environ.get("PTAP_MISMATCH_MODES", ",".join(MODES)), MODES)
    log("seeds %s, modes %s" % (", ".join(seeds), ", ".join(modes)))
    blocks = mismatch.parse_subcircuits(Path(env["SIGNOFF_NETLIST"]).read_text())
    blocks.update(mismatch.parse_subcircuits((ROOT / "spice" / "ptap_line.sp").read_text()))
    write_drawn(work / "nominal", blocks, mismatch.nominal)
    vhold = hold_level(env, work)
    log("mid-scale hold level %.4f V, %d parallel workers" % (vhold, max(1, min(WORKERS, 10))))
    for seed in seeds:
        if "correction" in modes:
            plan = schedule("correction", seed)
            resettle = plan["recorrect_row"] - plan["correct_row"] - 2
            log("%s: converter time constant taken as %.2f cycles: %d settle rows, %d resettle rows"
                % (seed, stated_time_constant(seed), plan["correct_row"] - HELD_ROWS, resettle))
        for mode in modes:
            log("%s %s run simulates %.1f ns" % (seed, mode, schedule(mode, seed)["stop"] * 1e9))
    cpu = {}

    # Band code on the nominal line
    (d0, c0), (d63, c63) = run_all([(stage_delay, (env, work, vhold, vdd, 0)),
                                     (stage_delay, (env, work, vhold, vdd, 63))])
    cpu["code"] = c0 + c63
    code = int(round((PERIOD / STAGES - d0) / ((d63 - d0) / 63)))
    code = min(max(code, 0), 63)
    log("band code %d from stage delays of %.1f ps (code 0) and %.1f ps (code 63) at vmid"
        % (code, d0 * 1e12, d63 * 1e12))

    # Draws, then vctl for one period with the converters held
    for seed in seeds:
        write_drawn(work / seed, blocks, mismatch.gaussian_offsets(seed, sigma))
        write_drawn(work / seed / "moved", blocks, mismatch.gaussian_offsets(seed, sigma), moved=True)
    levels = (0.5 * vdd + SEARCH_STEP, 0.5 * vdd - SEARCH_STEP)
    jobs = [(search_point, (env, work, seed, vhold, vdd, code, vctl)) for seed in seeds for vctl in levels]
    found = iter(run_all(jobs))
    search = {}
    for seed in seeds:
        points = [(vctl, next(found)) for vctl in levels]
        cpu["search_" + seed] = sum(cost for _, (_, cost) in points)
        points = [(vctl, delay) for vctl, (delay, _) in points]
        gain = mismatch.line_gain(points)
        vctl = mismatch.vctl_for(points, PERIOD)
        log("%s: line delay %.1f ps at %.4f V and %.1f ps at %.4f V, K_DL %.3f ns/V, vctl %.4f V"
            % (seed, points[0][1] * 1e12, points[0][0], points[1][1] * 1e12, points[1][0], gain * 1e9, vctl))
        if not WINDOW[0] <= vctl <= WINDOW[1]:
            raise spice.SimulationError("%s: vctl %.4f V for one period is outside the window" % (seed, vctl))
        search[seed] = (vctl, gain)

    # Correction and fallback runs, the long ones first, then the coupling runs
    jobs = [(main_run, (env, work, seed, mode, vhold, vdd, code) + search[seed]) for mode in modes for seed in seeds]
    jobs += [(coupling_run, (env, work, seed, vhold, vdd, code, search[seed][0], move))
             for seed in seeds for move in (-COUPLING_MOVE, COUPLING_MOVE)]
    done = run_all(jobs)
    results = {(result["seed"], result["mode"]): result for result in done[:len(done) - 2 * len(seeds)]}
    moved = done[len(done) - 2 * len(seeds):]
    couplings = {}
    for k, seed in enumerate(seeds):
        couplings[seed], cpu["coupling_" + seed] = coupling(seed, moved[2 * k:2 * k + 2])
    report(results, search, couplings, seeds, modes, code, cpu, monotonic() - started)


def entry(values, key, scale, width, digits):
    """A table entry, or a dash where the run was not made."""
    if key not in values:
        return "%*s" % (width, "-")
    return "%*.*f" % (width, digits, values[key] * scale)


def report(results, search, couplings, seeds, modes, code, cpu, wall):
    for (seed, mode), result in sorted(results.items()):
        log("%s %s: line delay error %.3f ps before the correction, %.3f ps in the measured rows (vctl step %.3f mV),"
            " period jitter %.3f ps, interval residual %.3f ps rms, cpu %.0f s"
            % (seed, mode, result["error_before"] * 1e12, result["error_after"] * 1e12, result["step"] * 1e3,
               result["jitter"] * 1e12, result["residual"] * 1e12, result["cpu"]))
        if "error_resettled" in result:
            log("%s %s: %.3f ps after resettling, walk %.3f ps a row, second step %.3f mV at a step gain of %.3f ns/V"
                % (seed, mode, result["error_resettled"] * 1e12, result["walk"] * 1e12, result["restep"] * 1e3,
                   result["step_gain"] * 1e9))
        if "time_constants" in result:
            log("%s correction: converter time constant %.2f cycles, %.2f time constants before the vctl correction"
                % (seed, result["tau"], result["time_constants"]))
            if result["time_constants"] < SETTLED:
                log("%s correction: settled too briefly, so state the time constant as at least %.2f cycles"
                    " (TIME_CONSTANT, or PTAP_MISMATCH_TIME_CONSTANT for a trial)" % (seed, result["tau"]))
    for seed in seeds:
        log("%s: coupling c %.4f (cpu %.0f s)" % (seed, couplings[seed], cpu["coupling_" + seed]))

    # PER SEED
    figures = [("band_code", code)]
    ratios = {}
    if "correction" in modes and "fallback" in modes:
        ratios = mismatch.ratios({seed: results[(seed, "fallback")]["jitter"] for seed in seeds},
                                 {seed: results[(seed, "correction")]["jitter"] for seed in seeds})
    for seed in seeds:
        vctl, gain = search[seed]
        figures += [("vctl_%s_v" % seed, vctl), ("line_gain_%s_ns_per_v" % seed, gain * 1e9)]
        for mode in modes:
            result = results[(seed, mode)]
            figures += [("jitter_%s_%s_ps" % (mode, seed), result["jitter"] * 1e12),
                        ("spur_%s_%s_dbc" % (mode, seed), result["spur"]),
                        ("interval_rms_%s_%s_ps" % (mode, seed), result["residual"] * 1e12),
                        ("delay_error_%s_%s_ps" % (mode, seed), result["error_after"] * 1e12),
                        ("cpu_%s_%s_s" % (mode, seed), result["cpu"])]
        if "correction" in modes:
            result = results[(seed, "correction")]
            figures += [("residual_%s_ps" % seed, result["residual"] * 1e12),
                        ("resettled_error_%s_ps" % seed, result["error_resettled"] * 1e12),
                        ("walk_%s_ps_per_row" % seed, result["walk"] * 1e12),
                        ("step_gain_%s_ns_per_v" % seed, result["step_gain"] * 1e9)]
            if "tau" in result:
                figures.append(("time_constant_%s_cycles" % seed, result["tau"]))
            figures += [("trim_rail_%s_%d_mv" % (seed, k + 1), rail * 1e3) for k, rail in enumerate(result["rails"])]
            figures.append(("trim_rail_min_%s_mv" % seed, min(result["rails"]) * 1e3))
        if ratios:
            figures.append(("fallback_ratio_%s" % seed, ratios[seed]))
        figures.append(("coupling_%s" % seed, couplings[seed]))
    figures += [("cpu_%s_s" % name, value) for name, value in cpu.items()]

    # OVER THE SEEDS
    failures = [result["failure"] for result in results.values() if "failure" in result]
    if "correction" in modes:
        corrected = {seed: results[(seed, "correction")]["jitter"] for seed in seeds}
        worst_seed, worst = mismatch.largest(corrected)
        pooled = numpy.concatenate([results[(seed, "correction")]["measured"] for seed in seeds])
        pooled_residual = mismatch.residual_rms(pooled)
        residual_seed, residual = mismatch.largest({seed: results[(seed, "correction")]["residual"]
                                                    for seed in seeds})
        log("worst seed in correction: %s, %.3f ps" % (worst_seed, worst * 1e12))
        log("converter residual, worst seed %s %.3f ps rms, pooled over %s %.3f ps rms, budget %.1f ps"
            % (residual_seed, residual * 1e12, ", ".join(seeds), pooled_residual * 1e12,
               RESIDUAL_BUDGET * 1e12))
        figures += [("jitter_pp_ps", worst * 1e12), ("converter_residual_ps", residual * 1e12),
                    ("converter_residual_pooled_ps", pooled_residual * 1e12)]
        rails = [min(results[(seed, "correction")]["rails"]) for seed in seeds]
        figures.append(("trim_rail_min_mv", min(rails) * 1e3))
        if not failures:
            figures.append(("settle_time_constants",
                            min(results[(seed, "correction")]["time_constants"] for seed in seeds)))
        if ratios:
            fallen = {seed: results[(seed, "fallback")]["jitter"] for seed in seeds}
            # The worst seed for the ratio is the one with the smallest ratio.
            ratio_seed, ratio = mismatch.smallest(ratios)
            log("smallest fallback ratio: %s" % ratio_seed)
            figures += [("fallback_ratio", ratio),
                        ("fallback_worst_over_correction_worst", mismatch.largest(fallen)[1] / worst)]
    for mode in modes:
        spur_seed, spur = mismatch.largest({seed: results[(seed, mode)]["spur"] for seed in seeds})
        log("largest reference spur in %s: %s, %.1f dBc" % (mode, spur_seed, spur))
        figures.append(("spur_%s_dbc" % mode, spur))
    after = mismatch.largest_magnitude([result["error_after"] for result in results.values()])
    figures.append(("correction_error_ps", abs(after) * 1e12))

    # The worst seed's c is taken as a magnitude, so the bar holds for either sign.
    coupled_seed, coupled = mismatch.largest_magnitude_of(couplings)
    raised = mismatch.coupled_gain(LOOP_GAIN, abs(coupled))
    log("largest coupling: %s, c %.4f; K/(1 - 0.9 |c|) %.4f with K %.3f (worst model K at cscale 0.85)"
        % (coupled_seed, coupled, raised, LOOP_GAIN))
    figures += [("coupling_worst", abs(coupled)), ("coupling_loop_gain", LOOP_GAIN), ("coupled_loop_gain", raised)]

    # RECORD
    titles = [("jitter corr", "ps", 11), ("jitter fall", "ps", 11), ("ratio", "", 5), ("residual", "ps", 8),
              ("rail", "mV", 6), ("vctl err", "ps", 8), ("tau", "cycles", 6), ("c", "", 7)]
    log("%-7s  %s" % ("seed", "  ".join("%*s" % (width, title) for title, _, width in titles)))
    log("%-7s  %s" % ("", "  ".join("%*s" % (width, unit) for _, unit, width in titles)))
    for seed in seeds:
        corrected = results.get((seed, "correction"), {})
        fallen = results.get((seed, "fallback"), {})
        rail = {"rail": min(corrected["rails"])} if corrected else {}
        entries = [entry(corrected, "jitter", 1e12, 11, 3), entry(fallen, "jitter", 1e12, 11, 3),
                   entry(ratios, seed, 1, 5, 2), entry(corrected, "residual", 1e12, 8, 3),
                   entry(rail, "rail", 1e3, 6, 0),
                   entry(corrected, "error_after", 1e12, 8, 3), entry(corrected, "tau", 1, 6, 2),
                   entry(couplings, seed, 1, 7, 4)]
        log("%-7s  %s" % (seed, "  ".join(entries)))
    log("bars: residual %.1f ps rms, vctl correction error %.0f ps after %d time constants, K/(1 - 0.9 |c|) 0.25"
        % (RESIDUAL_BUDGET * 1e12, CORRECTION_LIMIT * 1e12, SETTLED))

    total = sum(cpu.values()) + sum(result["cpu"] for result in results.values())
    log("seeds run: %s, modes %s, wall time %.0f s, cpu %.0f s" % (", ".join(seeds), ", ".join(modes), wall, total))
    for name, value in figures:
        log("%s = %.6g" % (name, value))
    if failures:
        raise spice.SimulationError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
        print("mismatch bench: cpu %.1f s" % spice.bench_cpu(), file=sys.stderr)
    except (spice.SimulationError, ValueError, KeyError) as error:
        print("mismatch bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
