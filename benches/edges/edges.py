import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from ptap import mismatch, spice  # noqa: E402
from ptap.measure import edges  # noqa: E402

STAGES = 10
CODES = (0, 63)
VCTL = 0.35
LEAD = 200e-12  # bias and latches settle from the initial conditions
SOURCE_EDGE = 20e-12
SOURCE_OHMS = 500
LOAD_FARADS = 20e-15
STAGE_BOUND = 1.2e-9  # limits the first run, which must see the tap3 edge
MEASURED_PERIODS = 1
FORMS = ("ends", "drawn", "taps")
SEEDS = ("alder", "birch", "cedar", "hazel", "rowan")
DRAWN_CODES = (0,)
TAPS_CODES = (0,)
OTHER_STAGES = range(2, STAGES)  # stage 1 takes the source's sharper edge

TAPS = ["tap%d_p" % k for k in range(STAGES + 1)]
TAPS_N = ["tap%d_n" % k for k in range(STAGES + 1)]
SUPPLIES = ["i(vdd)", "i(vdd_edges)"]
PULSES = ["pulse%d" % k for k in range(1, STAGES + 1)]
OUTPUTS = ["comb", "clk_out"]


# DECK

def code_bits(code):
    return [(code >> bit) & 1 for bit in range(6)]


def reference(vdd, toggles):
    """PWL pair for a differential reference that starts low and toggles at the given times."""
    points_p, points_n, level = [(0, 0)], [(0, vdd)], 0
    for time in toggles:
        points_p += [(time, level * vdd), (time + SOURCE_EDGE, (1 - level) * vdd)]
        points_n += [(time, (1 - level) * vdd), (time + SOURCE_EDGE, level * vdd)]
        level = 1 - level

    def pwl(points):
        return "pwl(%s)" % " ".join("%.6g %.6g" % point for point in points)
    return pwl(points_p), pwl(points_n)


def deck(env, code, vdd, toggles, stop, stages=STAGES, drawn=None, line_load=False):
    """Deck text and probe names.

    drawn is the file of threshold-drawn copies (see drawn_copies), whose subcircuits each
    detector, the combiner and the buffer then take. With line_load the last tap is loaded as in ptap_line and the
    combiner is left out.
    """
    bits = code_bits(code)
    source_p, source_n = reference(vdd, toggles)
    includes = [env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]]
    if drawn is not None:
        includes.append(drawn)

    def block(name, instance):
        return "%s_%s" % (name, instance) if drawn is not None else name

    lines = ["* edges bench, code %d" % code] + [".include %s" % path for path in includes] + [
        "",
        "* SUPPLIES AND CONTROLS",
        "Vdd vdd 0 {vdd}",
        "Vdd_edges vdd_edges 0 {vdd}",
        "Vss vss 0 0",
        "Vload load 0 {vdd}",
        "Vctl vctl 0 %g" % VCTL,
    ]

    # Band levels come through 1 kOhm, as from a logic output. With ideal sources
    # straight on the code latches, the time step collapsed at code 63.
    for bit in range(6):
        lines += ["Vband%d band_source%d 0 %s" % (bit, bit, "{vdd}" if bits[bit] else "0"),
                  "Rband%d band_source%d band%d 1k" % (bit, bit, bit)]
    lines += [
        "",
        "* BIAS STAND-IN",
        "Nbp_upper bp_mid vp vdd vdd pmos_lvt nfin=4 l=42n",
        "Nbp_lower vp vp bp_mid vdd pmos_lvt nfin=4 l=42n",
        "Nbv vp vctl sb vss nmos_slvt nfin=4",
        "Rbs sb vss {13k*rscale}",
        "",
        "* REFERENCE",
        "Vrefp source_p 0 %s" % source_p,
        "Vrefn source_n 0 %s" % source_n,
        "Rrefp source_p tap0_p %d" % SOURCE_OHMS,
        "Rrefn source_n tap0_n %d" % SOURCE_OHMS,
        "",
        "* LINE",
    ]

    # One stage and one edge detector more than the line has load the last tap as
    # every other tap is loaded, so the wrap interval has the common stage delay.
    # With line_load the last tap keeps the line's own load instead.
    last = stages if line_load else stages + 1
    bands = " ".join("band%d" % bit for bit in range(6))
    for k in range(1, last + 1):
        codes = " ".join("q%d_%d" % (k, bit) for bit in range(6))
        lines.append("Xstage%d tap%d_p tap%d_n tap%d_p tap%d_n vp trim%d load %s %s vdd vss ptap_stage"
                     % (k, k - 1, k - 1, k, k, k, bands, codes))

    # As in ptap_line, the detectors of taps 1 to 9 copy the next stage, detector 10
    # copies stage 10, and tap0 carries a detector with its switches off.
    lines += ["", "* EDGES",
              "Xedge0 tap0_p tap0_n vss %s pulse_dummy trig_dummy vdd_edges vss %s"
              % (" ".join(["vss"] * 6), block("ptap_edge", "xedge0"))]
    for k in range(1, stages + 1):
        copied = min(k + 1, STAGES)
        codes = " ".join("q%d_%d" % (copied, bit) for bit in range(6))
        lines.append("Xedge%d tap%d_p tap%d_n trim%d %s pulse%d trig%d vdd_edges vss %s"
                     % (k, k, k, copied, codes, k, k, block("ptap_edge", "xedge%d" % k)))

    probes = TAPS[:stages + 1]
    if line_load:
        probes += TAPS_N[:stages + 1]
    elif stages == STAGES:
        lines += [
            "",
            "* COMBINER AND BUFFER",
            "Xcomb %s comb vdd_edges vss %s" % (" ".join(PULSES), block("ptap_comb", "drawn")),
            "Xoutbuf comb clk_out vdd vss %s" % block("ptap_outbuf", "drawn"),
            "Cload clk_out vss %g" % LOAD_FARADS,
        ]
        lines += load_gate()
        probes += PULSES + OUTPUTS + SUPPLIES

    # The run starts from initial conditions, because the operating point of the whole
    # deck failed at ff with open band switches, whose bottom plates float at DC. The
    # code latches have no reset and open only inside a cycle.
    lines += ["", "* START"]
    lines += [".ic %s" % " ".join("v(q%d_%d)=%g" % (k, bit, vdd * bits[bit]) for bit in range(6))
              for k in range(1, last + 1)]
    lines.append(".ic %s" % " ".join("v(tap%d_p)=0 v(tap%d_n)=%g" % (k, k, vdd) for k in range(last + 1)))

    vectors = " ".join(name if name.startswith("i(") else "v(%s)" % name for name in probes)
    control = [
        ".control",
        "save %s" % vectors,
        "tran 1p %g 0 1p uic" % stop,
        "wrdata waves.txt %s" % vectors,
        "echo PTAP_END",
        ".endc",
        ".end",
    ]
    lines += ["", ".options method=trap klu", ""] + control
    return "\n".join(lines) + "\n", probes


def drawn_copies(blocks, offset, stages=STAGES):
    """Text of a threshold-drawn copy of each detector, the combiner and the buffer.

    The stages stay nominal, so the taps keep equal intervals and the line's delay stays
    on the reference period. A drawn line runs off its period without the loop, and on
    one seed the wrap interval closed so far that two combiner pulses merged.
    Each device path is the one it has in ptap_line (xedge8.nan) or in the combiner
    and buffer (nd8), so a seed draws the same offsets as in the mismatch bench. The
    copies are named block_instance, and the combiner's and buffer's block_drawn.
    """
    texts = []
    for k in range(stages + 1):
        texts += mismatch.mismatch_copy(blocks, "ptap_edge", "xedge%d" % k, offset, "xedge%d" % k)[1]
    return "\n\n".join(texts) + "\n\n" + mismatch.drawn_copies(blocks, ("ptap_comb", "ptap_outbuf"), offset)


def load_gate():
    # $SIGNOFF_NETLIST carries kit cells only where a listed block instantiates them, so
    # the BUFx12f input is redrawn with the cell's fins: four 3-fin rvt pairs on A
    # driving twelve 3-fin pairs.
    return [
        "Nloadp1 load_mid clk_out vdd vdd pmos_rvt nfin=12",
        "Nloadn1 load_mid clk_out vss vss nmos_rvt nfin=12",
        "Nloadp2 load_out load_mid vdd vdd pmos_rvt nfin=36",
        "Nloadn2 load_out load_mid vss vss nmos_rvt nfin=36",
    ]


# RUNS

def simulate(env, name, text, probes, folder=None):
    folder = Path(folder or Path(env["SIGNOFF_DIR"]) / name)
    _, cpu = spice.run_timed(text, name, folder)
    time, columns = spice.read_wrdata(folder / "waves.txt")
    if columns.shape[1] != len(probes):
        raise spice.SimulationError("%s: %d columns for %d probes" % (name, columns.shape[1], len(probes)))
    return time, dict(zip(probes, columns.T)), cpu


def first_after(times, start, name):
    later = times[times > start]
    if later.size == 0:
        raise spice.SimulationError("no %s edge after %.1f ps" % (name, start * 1e12))
    return later[0]


def stage_delays(env, code, vdd):
    """Delay of the first edge after the start and in steady state, from a three-stage line.

    The first edge is slow at low codes, because the bottom plates of open band capacitors
    start at ground and are pumped up only by the first precharge. The second run therefore
    measures a second edge. Stage 1 takes the source edge, stage 3 a tap edge with a tap load
    on both sides, so the line delay is stage 1 once and stage 3 nine times.
    """
    text, probes = deck(env, code, vdd, [LEAD], LEAD + 3 * STAGE_BOUND, stages=3)
    time, waves, first_cpu = simulate(env, "start_code%d" % code, text, probes)
    taps = [first_after(edges(time, waves[name], vdd / 2), LEAD, name) for name in probes]
    start = taps[3] - taps[2]

    period = STAGES * start
    toggles = [LEAD, LEAD + period / 2, LEAD + period]
    text, probes = deck(env, code, vdd, toggles, LEAD + period + 4 * start, stages=3)
    time, waves, cpu = simulate(env, "line_code%d" % code, text, probes)
    taps = [first_after(edges(time, waves[name], vdd / 2), LEAD + period / 2, name) for name in probes]
    line = taps[1] - taps[0] + (STAGES - 1) * (taps[3] - taps[2])
    return start, line, first_cpu + cpu


def schedule(start, period):
    """Reference toggles, the start of the measured period and the stop time.

    The first reference pulse is stretched so that the slow first rising edge
    leaves the line before a falling edge can catch it.
    The measured period is the second whole one, because the first one's wrap interval
    (its tap10 to the next tap1) still holds the slow first edge.
    """
    high = period / 2 + max(0, STAGES * start - period)
    first = LEAD + high + period / 2 + period
    toggles = [LEAD, LEAD + high]
    while toggles[-1] < first + (MEASURED_PERIODS + 1) * period:
        toggles.append(toggles[-1] + period / 2)
    stop = first + MEASURED_PERIODS * period + 2 * period / STAGES
    return toggles, first, stop


# MEASUREMENT

def tap_starts(rise, tap0, stage):
    """Rising edges of taps 0 to 10 that follow the tap0 edge given."""
    return [first_after(rise[TAPS[k]], tap0 + (k - 0.5) * stage, TAPS[k]) for k in range(STAGES + 1)]


def mean_over(time, value, start, stop):
    """Time average of a waveform between start and stop, trapezoidal on the run's own points."""
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError("time and value must be one series of equal length")
    if not numpy.all(numpy.isfinite(time)) or not numpy.all(numpy.isfinite(value)) or numpy.any(numpy.diff(time) < 0):
        raise ValueError("time must rise and values be finite")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError("window %.4g to %.4g is outside the record" % (start, stop))
    inside = (time > start) & (time < stop)
    points = numpy.concatenate(([start], time[inside], [stop]))
    values = numpy.interp(points, time, value)
    return float(numpy.sum(0.5 * (values[1:] + values[:-1]) * numpy.diff(points)) / (stop - start))


def path_delays(starts, clock):
    """Delay from each tap's rising edge (taps 1 to 10) to the clk_out edge that it makes.

    starts holds taps 0 to 10 of one period. Each path must end before the next tap
    rises, so a pulse that never reached clk_out fails instead of borrowing the next edge.
    """
    starts = numpy.asarray(starts, dtype=float)
    clock = numpy.asarray(clock, dtype=float)
    if starts.ndim != 1 or starts.size != STAGES + 1 or not numpy.all(numpy.isfinite(starts)):
        raise ValueError("need %d finite tap edges" % (STAGES + 1))
    if numpy.any(numpy.diff(starts) <= 0):
        raise ValueError("tap edges must rise in order")
    if clock.ndim != 1 or not numpy.all(numpy.isfinite(clock)) or numpy.any(numpy.diff(clock) <= 0):
        raise ValueError("clk_out edges must be finite and rising")
    bound = numpy.diff(starts).min()
    delays = []
    for k in range(1, STAGES + 1):
        later = clock[clock > starts[k]]
        if later.size == 0 or later[0] - starts[k] >= bound:
            raise ValueError("no clk_out edge within %.4g of tap%d" % (bound, k))
        delays.append(later[0] - starts[k])
    return delays


def path_figures(delays):
    """rms and spread of the ten path delays, and the peak-to-peak of clk_out's periods
    that they give on equal tap intervals (the wrap period from path 10 to path 1 included).
    """
    delays = numpy.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size != STAGES or not numpy.all(numpy.isfinite(delays)) or numpy.any(delays <= 0):
        raise ValueError("need %d positive path delays" % STAGES)
    periods = numpy.roll(delays, -1) - delays
    return {
        "path_mean_ps": 1e12 * delays.mean(),
        "path_rms_ps": 1e12 * float(numpy.sqrt(numpy.mean((delays - delays.mean()) ** 2))),
        "path_spread_ps": 1e12 * float(numpy.ptp(delays)),
        "period_pp_ps": 1e12 * float(numpy.ptp(periods)),
    }


def worst_seed(per_seed, name):
    """Seed and value with the largest figure of that name."""
    if not per_seed:
        raise ValueError("no seeds")
    values = {}
    for seed, figures in per_seed.items():
        if name not in figures or not numpy.isfinite(figures[name]):
            raise ValueError("seed %s has no %s" % (seed, name))
        values[seed] = figures[name]
    return mismatch.largest(values)


def p_to_n_delays(starts, falls):
    """Delay from tap_k_p rising to tap_k_n falling, stages 1 to 10.

    falls holds the falling edges of tap0_n to tap10_n. The latch's fall must come within
    half the stage interval, so a missed edge fails instead of taking the next cycle's.
    """
    starts = numpy.asarray(starts, dtype=float)
    if starts.ndim != 1 or starts.size != STAGES + 1 or not numpy.all(numpy.isfinite(starts)) \
            or numpy.any(numpy.diff(starts) <= 0):
        raise ValueError("need %d rising tap edges in order" % (STAGES + 1))
    if len(falls) != STAGES + 1:
        raise ValueError("need the falls of %d taps" % (STAGES + 1))
    bound = 0.5 * numpy.diff(starts).min()
    delays = []
    for k in range(1, STAGES + 1):
        times = numpy.asarray(falls[k], dtype=float)
        later = times[times > starts[k]]
        if later.size == 0 or later[0] - starts[k] >= bound:
            raise ValueError("no tap%d_n fall within %.4g of tap%d_p" % (k, bound, k))
        delays.append(later[0] - starts[k])
    return delays


def stage_offset(delays, stage, others):
    """A stage's delay minus the mean of the others' (stages counted from 1)."""
    delays = numpy.asarray(delays, dtype=float)
    others = list(others)
    if not others or stage in others or not all(1 <= k <= delays.size for k in others + [stage]):
        raise ValueError("stage %d against %s is outside %d stages" % (stage, others, delays.size))
    if not numpy.all(numpy.isfinite(delays)):
        raise ValueError("delays must be finite")
    return float(delays[stage - 1] - numpy.mean([delays[k - 1] for k in others]))


def analyse(time, waves, vdd, period, first):
    level = vdd / 2
    rise = {name: edges(time, wave, level) for name, wave in waves.items() if not name.startswith("i(")}
    fall = {name: edges(time, wave, level, rising=False) for name, wave in waves.items() if not name.startswith("i(")}
    taps = [rise[name] for name in TAPS]
    stage = period / STAGES

    counts, periods, inner, duties, lows, widths, wraps, powers, edge_powers = [], [], [], [], [], [], [], [], []
    for n in range(MEASURED_PERIODS):
        tap0 = first_after(taps[0], first + (n - 0.5) * period, "tap0")

        # Output edges of one reference period, between midpoints of the output grid
        lead = first_after(rise["clk_out"], first_after(taps[1], tap0, "tap1"), "clk_out")
        begin, end = lead - stage / 2, lead - stage / 2 + period
        window = rise["clk_out"][(rise["clk_out"] >= begin) & (rise["clk_out"] < end)]
        counts.append(window.size)
        bounds = numpy.append(window, first_after(rise["clk_out"], end, "clk_out"))
        for index, (start, stop) in enumerate(zip(bounds[:-1], bounds[1:])):
            falling = first_after(fall["clk_out"], start, "clk_out falling")
            if falling >= stop:
                raise spice.SimulationError("clk_out does not fall between %.1f and %.1f ps"
                                            % (start * 1e12, stop * 1e12))
            periods.append(stop - start)
            if window.size == STAGES and index < STAGES - 1:
                inner.append(stop - start)
            duties.append((falling - start) / (stop - start))
            lows.append(stop - falling)

        # Supply power over the period, the whole deck and the detectors and combiner alone
        edge_power = -vdd * mean_over(time, waves["i(vdd_edges)"], begin, end)
        powers.append(edge_power - vdd * mean_over(time, waves["i(vdd)"], begin, end))
        edge_powers.append(edge_power)

        # Pulse width against the interval that its replica copies
        starts = tap_starts(rise, tap0, stage)
        for k, pulse in enumerate(PULSES, start=1):
            copied = min(k + 1, STAGES)
            up = first_after(rise[pulse], starts[k], pulse)
            down = first_after(fall[pulse], up, pulse + " falling")
            widths.append((down - up) / (starts[copied] - starts[copied - 1]))
        wraps.append(starts[STAGES] - first_after(taps[0], tap0 + period / 2, "tap0"))

    # The inner periods leave out the wrap period, which holds stage 1, whose input the
    # ideal source drives with a sharper edge than a stage gives.
    if not inner:
        raise spice.SimulationError("no reference period with %d output edges" % STAGES)
    return {
        "edges_per_period": min(counts, key=lambda count: abs(count - STAGES)),
        "duty_min_pct": 100 * min(duties),
        "duty_max_pct": 100 * max(duties),
        "low_min_ps": 1e12 * min(lows),
        "period_spread_ps": 1e12 * (max(periods) - min(periods)),
        "period_spread_inner_ps": 1e12 * (max(inner) - min(inner)),
        "period_mean_ps": 1e12 * numpy.mean(periods),
        "pulse_min_pct": 100 * min(widths),
        "pulse_max_pct": 100 * max(widths),
        "wrap_error_ps": 1e12 * max(wraps, key=abs),
        "power_mw": 1e3 * numpy.mean(powers),
        "edge_power_mw": 1e3 * numpy.mean(edge_powers),
    }


def measured_starts(time, waves, vdd, period, first):
    rise = {name: edges(time, waves[name], vdd / 2) for name in TAPS}
    tap0 = first_after(rise["tap0_p"], first - 0.5 * period, "tap0")
    return tap_starts(rise, tap0, period / STAGES)


# FORMS

def run_code(env, code, vdd):
    start, period, probe_cpu = stage_delays(env, code, vdd)
    toggles, first, stop = schedule(start, period)
    text, probes = deck(env, code, vdd, toggles, stop)
    time, waves, cpu = simulate(env, "edges_code%d" % code, text, probes)
    figures = analyse(time, waves, vdd, period, first)
    figures["reference_period_ps"] = 1e12 * period
    figures["cpu_s"] = probe_cpu + cpu
    return figures


def run_seed(env, blocks, seed, code, vdd, period, schedule_times):
    """Path delays of one seed's drawn detectors, combiner and buffer on the nominal line."""
    toggles, first, stop = schedule_times
    folder = Path(env["SIGNOFF_DIR"]) / seed
    folder.mkdir(parents=True, exist_ok=True)
    drawn = folder / "drawn.spice"
    drawn.write_text(drawn_copies(blocks, mismatch.gaussian_offsets(seed, spice.parameter("sigvt1"))))
    text, probes = deck(env, code, vdd, toggles, stop, drawn=drawn)
    time, waves, cpu = simulate(env, "edges_code%d" % code, text, probes, folder / ("edges_code%d" % code))
    starts = measured_starts(time, waves, vdd, period, first)
    try:
        delays = path_delays(starts, edges(time, waves["clk_out"], vdd / 2))
    except ValueError as error:
        raise spice.SimulationError("%s: %s" % (seed, error))
    return delays, cpu


def run_drawn(env, code, vdd, seeds, workers):
    start, period, probe_cpu = stage_delays(env, code, vdd)
    times = schedule(start, period)
    blocks = mismatch.parse_subcircuits(Path(env["SIGNOFF_NETLIST"]).read_text())
    done = spice.side_by_side([(run_seed, env, blocks, seed, code, vdd, period, times) for seed in seeds], workers)
    per_seed, cpu = {}, probe_cpu
    for seed, (delays, seed_cpu) in zip(seeds, done):
        per_seed[seed] = path_figures(delays)
        cpu += seed_cpu
        print("%s code %d path delays (ps): %s" % (seed, code, " ".join("%.2f" % (1e12 * d) for d in delays)),
              file=sys.stderr)
    figures = {}
    for seed in seeds:
        for name, value in per_seed[seed].items():
            figures["%s_%s" % (name, seed)] = value
    for name in ("path_rms_ps", "path_spread_ps", "period_pp_ps"):
        seed, value = worst_seed(per_seed, name)
        figures[name.replace("_ps", "_worst_ps")] = value
        print("worst %s at code %d: %s" % (name, code, seed), file=sys.stderr)
    figures["reference_period_ps"] = 1e12 * period
    figures["cpu_s"] = cpu
    return figures


def run_taps(env, code, vdd):
    """Each stage's p-to-n delay, with tap10 loaded as in ptap_line."""
    start, period, probe_cpu = stage_delays(env, code, vdd)
    toggles, first, stop = schedule(start, period)
    text, probes = deck(env, code, vdd, toggles, stop, line_load=True)
    time, waves, cpu = simulate(env, "taps_code%d" % code, text, probes)
    starts = measured_starts(time, waves, vdd, period, first)
    falls = [edges(time, waves[name], vdd / 2, rising=False) for name in TAPS_N]
    try:
        delays = p_to_n_delays(starts, falls)
    except ValueError as error:
        raise spice.SimulationError(str(error))
    figures = {"p_to_n_stage%d_ps" % k: 1e12 * delay for k, delay in enumerate(delays, start=1)}
    others = [delays[k - 1] for k in OTHER_STAGES]
    figures["p_to_n_others_mean_ps"] = 1e12 * numpy.mean(others)
    figures["p_to_n_others_spread_ps"] = 1e12 * numpy.ptp(others)
    figures["p_to_n_stage10_offset_ps"] = 1e12 * stage_offset(delays, STAGES, OTHER_STAGES)
    figures["reference_period_ps"] = 1e12 * period
    figures["cpu_s"] = probe_cpu + cpu
    return figures


def main():
    env = spice.environment()
    vdd = spice.parameter("vdd")
    form = os.environ.get("PTAP_EDGES_FORM", "ends")
    if form not in FORMS:
        raise spice.SimulationError("PTAP_EDGES_FORM %r is not one of %s" % (form, ", ".join(FORMS)))
    defaults = {"ends": CODES, "drawn": DRAWN_CODES, "taps": TAPS_CODES}[form]
    codes = [int(code) for code in sys.argv[1:]] or defaults
    for code in codes:
        if form == "drawn":
            seeds = mismatch.named(os.environ.get("PTAP_EDGES_SEEDS", ",".join(SEEDS)), SEEDS)
            figures = run_drawn(env, code, vdd, seeds, int(os.environ.get("PTAP_EDGES_WORKERS", "1")))
        elif form == "taps":
            figures = run_taps(env, code, vdd)
        else:
            figures = run_code(env, code, vdd)
        for name, value in figures.items():
            print("%s_code%d = %.6g" % (name, code, value))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print("edges: %s" % error, file=sys.stderr)
        sys.exit(1)
