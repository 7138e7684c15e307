import sys
from pathlib import Path
from time import monotonic

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "loop"))
import loop as loop_bench  # noqa: E402
from ptap import mismatch, spice  # noqa: E402
from ptap.measure import edges  # noqa: E402

DECK = Path(__file__).resolve().parent / "ripple.sp"

PERIOD = 2.0e-9            # 500 MHz reference, 5 GHz output
FIRST_EDGE = 0.5e-9
STAGES = 10
CODE_BITS = 6
WINDOW = (0.27, 0.43)      # vctl that band search and tracking may use
LINE_GAIN_GUESS = -7e-9    # s/V, for the first vctl step only
PROBE_STEP = 0.005         # least first vctl step, V
CORRECTED_ROWS = (1, 3, 5)
CORRECT_AFTER = 0.15       # of a period after the tap10 edge
FIRST_MEASURED = 7
MEASURED_ROWS = 10         # one whole ripple period
STOP_AFTER = 0.3           # of a period after the last measured row
FINE_BEFORE = 0.25         # of a period of fine time points before the first measured row
LOCK_STEP = 4e-12
FINE_STEP = 2e-12
RIPPLE = 10e-3             # V amplitude
RIPPLE_FREQUENCY = 50e6
LOCK_TOLERANCE = 3e-12     # line delay error in the clean measured rows
RIPPLE_TOLERANCE = 0.05    # of the amplitude, as seen on vdd in the measured rows
SAME_LOCK = 1e-6           # V between the two runs' vctl

PROBES = ["v(tap%d_p)" % k for k in range(STAGES + 1)] + ["v(clk_out)", "v(vctl)", "v(vdd)"]


def log(text):
    print(text, flush=True)


# DECK AND RUNS

def write_inputs(env, folder, held):
    folder.mkdir(parents=True, exist_ok=True)
    includes = [env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], spice.ROOT / "spice" / "ptap_line.sp"]
    (folder / "netlist.spice").write_text("".join(".include %s\n" % path for path in includes))
    (folder / "held.inc").write_text(held)


def simulate(env, work, name, text, held):
    """One ngspice run in a folder of its own; a failed measure fails the run."""
    folder = work / name
    write_inputs(env, folder, held)
    output, cpu = spice.run_timed(text, name, folder)
    for line in output.splitlines():
        if "failed" in line.lower():
            raise spice.SimulationError("%s: %s (see %s)" % (name, line.strip(), folder / (name + ".log")))
    return output, folder, cpu


def line_run(env, work, name, values, held):
    output, folder, cpu = simulate(env, work, name, spice.set_params(DECK.read_text(), values, DECK.name), held)
    time, columns = spice.read_wrdata(folder / "waves.txt")
    if columns.shape[1] != len(PROBES):
        raise spice.SimulationError("%s: %d columns for %d probes" % (name, columns.shape[1], len(PROBES)))
    return output, time, dict(zip(PROBES, columns.T)), cpu


def held_start(env, vctl):
    """Initial conditions and start clamps of the converters' held state, as the loop bench starts them."""
    decks = loop_bench.Decks(env)
    before = loop_bench.cpu_seconds()
    text = loop_bench.held_state(decks, vctl, "held")
    # The loop decks place the line inside ptap_top, this one at the top level.
    return text.replace("xtop.xline.", "xline."), loop_bench.cpu_seconds() - before


def code_values(code):
    return {"bit%d" % bit: (code >> bit) & 1 for bit in range(CODE_BITS)}


def plan(vdd, code, ripple):
    corrections = [FIRST_EDGE + (row + 1 + CORRECT_AFTER) * PERIOD for row in CORRECTED_ROWS]
    stop = FIRST_EDGE + (FIRST_MEASURED + MEASURED_ROWS + STOP_AFTER) * PERIOD
    values = {"period": PERIOD, "first_edge": FIRST_EDGE, "vctl_start": 0.5 * vdd,
              "line_gain": LINE_GAIN_GUESS, "probe_step": PROBE_STEP,
              "ripple": ripple, "ripple_freq": RIPPLE_FREQUENCY,
              # The ripple starts with the last vctl step, so both runs find the same lock point.
              "ripple_start": corrections[-1],
              "fine_from": FIRST_EDGE + (FIRST_MEASURED - FINE_BEFORE) * PERIOD,
              "max_step": LOCK_STEP, "stop_at": stop}
    values.update({"correct%d" % (k + 1): at for k, at in enumerate(corrections)})
    values.update(code_values(code))
    return values


def tap_edges(time, waves, vdd, name):
    found = edges(time, waves[name], 0.5 * vdd)
    return found[found > FIRST_EDGE]


# BAND CODE

def stage_delay(env, work, held, vdd, code):
    """Stage delay of the first edge at vmid, from tap1 to tap3, with no vctl step."""
    values = plan(vdd, code, 0.0)
    stop = FIRST_EDGE + 1.8e-9
    values.update({"stop_at": stop, "correct1": stop + 1e-9, "fine_from": stop + 1e-9, "max_step": FINE_STEP})
    _, time, waves, cpu = line_run(env, work, "code%d" % code, values, held)
    first, third = (tap_edges(time, waves, vdd, "v(tap%d_p)" % k) for k in (1, 3))
    if first.size == 0 or third.size == 0:
        raise spice.SimulationError("code %d: the first edge did not reach tap3" % code)
    return (third[0] - first[0]) / 2, cpu


# LOCKED RUNS

def locked_run(env, work, held, vdd, code, ripple):
    name = "ripple" if ripple else "clean"
    values = plan(vdd, code, ripple)
    # At ff ngspice stopped on its step just after the first reference edge, so a run that
    # stops there is made again with the fine step throughout.
    try:
        output, time, waves, cpu = line_run(env, work, name, values, held)
    except spice.SimulationError as error:
        if not spice.stopped_on_step(work / name, name, error):
            raise
        log("%s: ngspice stopped with a time step too small; run again at a %.0f ps maximum step"
            % (name, FINE_STEP * 1e12))
        values["max_step"] = FINE_STEP
        output, time, waves, cpu = line_run(env, work, name, values, held)
    found = spice.measures(output, ["first_delay_s", "first_step_v", "second_delay_s", "found_gain_s_per_v",
                                    "third_delay_s", "vctl_offset_v"])

    table = mismatch.tap_table([tap_edges(time, waves, vdd, name) for name in PROBES[:STAGES + 1]])
    if len(table) < FIRST_MEASURED + MEASURED_ROWS:
        raise spice.SimulationError("%s: %d rows, %d needed" % (name, len(table), FIRST_MEASURED + MEASURED_ROWS))
    errors = mismatch.line_delay_errors(table, PERIOD)
    for row, key in zip(CORRECTED_ROWS, ("first_delay_s", "second_delay_s", "third_delay_s")):
        if abs(errors[row] - found[key]) > 0.05e-12:
            raise spice.SimulationError("%s: deck read %.3f ps of line delay error in row %d, waves %.3f ps"
                                        % (name, found[key] * 1e12, row, errors[row] * 1e12))

    start = table[FIRST_MEASURED, 0]
    coarsest = mismatch.largest_step(time, values["fine_from"])
    if coarsest > FINE_STEP * (1 + 1e-6):
        raise spice.SimulationError("%s: a %.3f ps time step in the measured rows" % (name, coarsest * 1e12))
    clock = mismatch.clock_edges(time, waves["v(clk_out)"], vdd)
    periods = STAGES * MEASURED_ROWS
    in_window = clock[(clock >= start) & (clock < start + MEASURED_ROWS * PERIOD)]
    if in_window.size != periods:
        raise spice.SimulationError("%s: %d clk_out edges in %d reference cycles" % (name, in_window.size, MEASURED_ROWS))
    jitter = mismatch.window_jitter(clock, start, periods)
    measured = numpy.diff(clock[clock >= start][:periods + 1])

    inside = (time >= start) & (time <= start + MEASURED_ROWS * PERIOD)
    supply = waves["v(vdd)"][inside]
    swing = (supply.max() - supply.min()) / 2
    if abs(swing - ripple) > RIPPLE_TOLERANCE * max(ripple, 0.1 * RIPPLE):
        raise spice.SimulationError("%s: vdd swings %.2f mV about its level, %.2f mV asked"
                                    % (name, swing * 1e3, ripple * 1e3))

    window = errors[FIRST_MEASURED:FIRST_MEASURED + MEASURED_ROWS]
    result = {"name": name, "cpu": cpu, "jitter": jitter, "periods": measured, "errors": window,
              "vctl": values["vctl_start"] + found["vctl_offset_v"], "gain": found["found_gain_s_per_v"],
              "steps": [found["first_delay_s"], found["second_delay_s"], found["third_delay_s"]],
              "swing": swing}
    numpy.savetxt(work / name / "periods_ps.txt", 1e12 * measured, fmt="%.3f")
    numpy.savetxt(work / name / "line_errors_ps.txt", 1e12 * errors, fmt="%.3f")
    log("%s: line delay error %s ps in the lock rows, %.3f to %.3f ps in the measured rows, vctl %.4f V"
        % (name, ", ".join("%.2f" % (error * 1e12) for error in result["steps"]),
           window.min() * 1e12, window.max() * 1e12, result["vctl"]))
    log("%s: clk_out periods %.2f to %.2f ps, period jitter %.3f ps pp, vdd swing %.2f mV, cpu %.0f s"
        % (name, measured.min() * 1e12, measured.max() * 1e12, jitter * 1e12, swing * 1e3, cpu))
    return result


# MAIN

def main():
    env = spice.environment()
    work = Path(env["SIGNOFF_DIR"])
    vdd = spice.parameter("vdd")
    started = monotonic()
    cpu = {}

    held, cpu["held"] = held_start(env, 0.5 * vdd)

    # Band code at vmid
    (d0, c0), (d63, c63) = [stage_delay(env, work, held, vdd, code) for code in (0, 63)]
    cpu["code"] = c0 + c63
    code = min(max(int(round((PERIOD / STAGES - d0) / ((d63 - d0) / 63))), 0), 63)
    log("band code %d from stage delays of %.1f ps (code 0) and %.1f ps (code 63) at vmid"
        % (code, d0 * 1e12, d63 * 1e12))

    # Clean and rippled runs, alike up to the ripple's start
    clean = locked_run(env, work, held, vdd, code, 0.0)
    rippled = locked_run(env, work, held, vdd, code, RIPPLE)
    cpu["clean"], cpu["ripple"] = clean["cpu"], rippled["cpu"]
    if abs(clean["vctl"] - rippled["vctl"]) > SAME_LOCK:
        raise spice.SimulationError("the runs locked at %.6f V and %.6f V" % (clean["vctl"], rippled["vctl"]))
    if not WINDOW[0] <= clean["vctl"] <= WINDOW[1]:
        raise spice.SimulationError("code %d locks at vctl %.4f V, outside the window" % (code, clean["vctl"]))
    lock_error = mismatch.largest_magnitude(clean["errors"])
    if abs(lock_error) > LOCK_TOLERANCE:
        raise spice.SimulationError("the clean run's line delay is %.3f ps off one period in the measured rows"
                                    % (lock_error * 1e12))

    wall = monotonic() - started
    total = sum(cpu.values())
    log("wall time %.0f s, cpu %.0f s (%s)" % (wall, total, ", ".join("%s %.0f" % item for item in cpu.items())))
    figures = [
        ("band_code", code),
        ("vctl_v", clean["vctl"]),
        ("line_gain_ns_per_v", clean["gain"] * 1e9),
        ("lock_error_ps", lock_error * 1e12),
        ("line_swing_ps", (rippled["errors"].max() - rippled["errors"].min()) * 1e12),
        ("ripple_mv", rippled["swing"] * 1e3),
        ("jitter_pp_clean_ps", clean["jitter"] * 1e12),
        ("jitter_pp_ps", rippled["jitter"] * 1e12),
        ("cpu_s", total),
        ("wall_s", wall),
    ]
    for name, value in figures:
        log("%s = %.6g" % (name, value))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError) as error:
        print("ripple bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
