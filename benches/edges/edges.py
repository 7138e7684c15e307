import resource
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from ptap import spice  # noqa: E402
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

TAPS = ["tap%d_p" % k for k in range(STAGES + 1)]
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


def deck(env, code, vdd, toggles, stop, stages=STAGES):
    bits = code_bits(code)
    source_p, source_n = reference(vdd, toggles)
    lines = [
        "* edges bench, code %d" % code,
        ".include %s" % env["SIGNOFF_HEADER"],
        ".include %s" % env["SIGNOFF_NETLIST"],
        "",
        "* SUPPLIES AND CONTROLS",
        "Vdd vdd 0 {vdd}",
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
    bands = " ".join("band%d" % bit for bit in range(6))
    for k in range(1, stages + 2):
        codes = " ".join("q%d_%d" % (k, bit) for bit in range(6))
        lines.append("Xstage%d tap%d_p tap%d_n tap%d_p tap%d_n vp trim%d load %s %s vdd vss ptap_stage"
                     % (k, k - 1, k - 1, k, k, k, bands, codes))
    # As in ptap_line, the detectors of taps 1 to 9 copy the next stage, detector 10
    # copies stage 10, and tap0 carries a detector with its switches off.
    lines += ["", "* EDGES",
              "Xedge0 tap0_p tap0_n vss %s pulse_dummy trig_dummy vdd vss ptap_edge" % " ".join(["vss"] * 6)]
    for k in range(1, stages + 1):
        copied = min(k + 1, STAGES)
        codes = " ".join("q%d_%d" % (copied, bit) for bit in range(6))
        lines.append("Xedge%d tap%d_p tap%d_n trim%d %s pulse%d trig%d vdd vss ptap_edge"
                     % (k, k, k, copied, codes, k, k))

    probes = TAPS[:stages + 1]
    if stages == STAGES:
        lines += [
            "",
            "* COMBINER AND BUFFER",
            "Xcomb %s comb vdd vss ptap_comb" % " ".join(PULSES),
            "Xoutbuf comb clk_out vdd vss ptap_outbuf",
            "Cload clk_out vss %g" % LOAD_FARADS,
        ]
        lines += load_gate()
        probes += PULSES + OUTPUTS

    # The run starts from initial conditions, because the operating point of the whole
    # deck failed at ff with open band switches, whose bottom plates float at DC. The
    # code latches have no reset and open only inside a cycle.
    lines += ["", "* START"]
    lines += [".ic %s" % " ".join("v(q%d_%d)=%g" % (k, bit, vdd * bits[bit]) for bit in range(6))
              for k in range(1, stages + 2)]
    lines.append(".ic %s" % " ".join("v(tap%d_p)=0 v(tap%d_n)=%g" % (k, k, vdd) for k in range(stages + 2)))

    vectors = " ".join("v(%s)" % name for name in probes)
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


# RUNS AND MEASUREMENT

def simulate(env, name, text, probes):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    folder = Path(env["SIGNOFF_DIR"]) / name
    spice.run(text, name, folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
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


def analyse(time, waves, vdd, period, first):
    level = vdd / 2
    rise = {name: edges(time, wave, level) for name, wave in waves.items()}
    fall = {name: edges(time, wave, level, rising=False) for name, wave in waves.items()}
    taps = [rise[name] for name in TAPS]
    stage = period / STAGES

    counts, periods, inner, duties, lows, widths, wraps = [], [], [], [], [], [], []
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

        # Pulse width against the interval that its replica copies
        starts = [first_after(taps[k], tap0 + (k - 0.5) * stage, TAPS[k]) for k in range(STAGES + 1)]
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
    }


def run_code(env, code, vdd):
    start, period, probe_cpu = stage_delays(env, code, vdd)

    # The first reference pulse is stretched so that the slow first rising edge
    # leaves the line before a falling edge can catch it.
    # The measured period is the second whole one, because the first one's wrap interval
    # (its tap10 to the next tap1) still holds the slow first edge.
    high = period / 2 + max(0, STAGES * start - period)
    first = LEAD + high + period / 2 + period
    toggles = [LEAD, LEAD + high]
    while toggles[-1] < first + (MEASURED_PERIODS + 1) * period:
        toggles.append(toggles[-1] + period / 2)
    stop = first + MEASURED_PERIODS * period + 2 * period / STAGES

    text, probes = deck(env, code, vdd, toggles, stop)
    time, waves, cpu = simulate(env, "edges_code%d" % code, text, probes)
    figures = analyse(time, waves, vdd, period, first)
    figures["reference_period_ps"] = 1e12 * period
    figures["cpu_s"] = probe_cpu + cpu
    return figures


def main():
    env = spice.environment()
    vdd = spice.parameter("vdd")
    codes = [int(code) for code in sys.argv[1:]] or CODES
    for code in codes:
        for name, value in run_code(env, code, vdd).items():
            print("%s_code%d = %.6g" % (name, code, value))


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        print("edges: %s" % error, file=sys.stderr)
        sys.exit(1)
