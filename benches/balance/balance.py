import re
import resource
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from ptap import spice  # noqa: E402

BENCHES = Path(__file__).resolve().parent
NS = 1e-9
PS = 1e-12
FC = 1e-15
PERIOD = 2 * NS
FIRST_EDGE = 0.5 * NS
REF_EDGE = 30 * PS
PUMP_CURRENT = 20e-6
KICK_CYCLES = 30
FIT_CYCLES = (5, 12)       # cycles that the loop bench fits after its step
WARM_CYCLES = 3
SKEWS_PS = (-10.0, 0.0, 10.0)
CYCLES_PER_SKEW = 2
# Stage delay at code 20 and 0.35 V, so tap10 lands near tap0. The fit uses the skew
# that the run measures, and a run that misses the detector's range is repeated once
# with the advance corrected.
STAGE_DELAY = {"tt": 285 * PS, "ss": 345 * PS, "ff": 230 * PS}
LINEAR_RANGE_PS = 30.0
# The feedback edges sit off the whole-picosecond grid of the reference edges. With
# both on it, one real run stopped with a time step too small at a feedback edge.
GRID_OFFSET = 0.37 * PS
# At ff (-40 C) the real run stopped with a time step too small at the first falling
# reference edge with a 2 ps step, so that corner runs at 1 ps.
REAL_STEP = {"ff": "1p"}


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def header_parameter(header, name):
    found = re.search(r"^\s*\.param\s+%s\s*=\s*(%s)" % (name, spice.NUMBER),
                      Path(header).read_text(), re.M | re.I)
    if not found:
        raise spice.SimulationError("no %s in %s" % (name, header))
    return float(found.group(1))


# DECK PREPARATION

def set_parameters(text, values):
    """The deck with each named .param value replaced; every name must be there once."""
    for name, value in values.items():
        pattern = r"^(\.param\b.*?\b%s=)(\S+)" % re.escape(name)
        text, count = re.subn(pattern, lambda m: m.group(1) + value, text, flags=re.M)
        if count != 1:
            raise spice.SimulationError("parameter %s found %d times in the deck" % (name, count))
    return text


def sampler_has_sense_node(netlist):
    body = re.search(r"^\.subckt\s+ptap_sample\s.*?^\.ends", Path(netlist).read_text(), re.M | re.S | re.I)
    if not body:
        raise spice.SimulationError("ptap_sample missing from the cell netlist")
    return re.search(r"\bvsense\b", body.group(0)) is not None


def clock_pwl(name, rising, vdd, stop):
    points = [(0.0, 0.0)]
    for t in rising:
        points += [(t, 0.0), (t + REF_EDGE, vdd), (t + PERIOD / 2, vdd), (t + PERIOD / 2 + REF_EDGE, 0.0)]
    body = " ".join("%.6gp %.6g" % (t / PS, v) for t, v in points if t <= stop)
    return "V%s %s_source 0 PWL(%s)\n" % (name, name, body)


def prepare(env, deck, values, fragments):
    """Copy the deck into the run folder with its parameters set, beside its include files."""
    work = Path(env["SIGNOFF_DIR"])
    work.mkdir(parents=True, exist_ok=True)
    fragments = dict(fragments)
    fragments["balance_models.inc"] = ".include %s\n.include %s\n" % (
        env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
    vcontrol = values.get("vcontrol", "0.35")
    if sampler_has_sense_node(env["SIGNOFF_NETLIST"]):
        # as the loop bench starts it
        fragments["balance_start.inc"] = ".ic v(xsample.vsense)=%s\n" % vcontrol
    else:
        fragments["balance_start.inc"] = "* no sense node in ptap_sample\n"
    for name, text in fragments.items():
        (work / name).write_text(text)
    return set_parameters((BENCHES / deck).read_text(), values)


def run(env, deck, name, values, fragments=()):
    text = prepare(env, deck, values, dict(fragments))
    before = cpu_seconds()
    spice.run(text, name, env["SIGNOFF_DIR"])
    return cpu_seconds() - before


def read(env, name, count, stop):
    time, columns = spice.read_wrdata(Path(env["SIGNOFF_DIR"]) / name)
    if columns.shape[1] != count:
        raise spice.SimulationError("%s has %d columns, expected %d" % (name, columns.shape[1], count))
    if time[-1] < 0.999 * stop:
        raise spice.SimulationError("%s ends at %.4g s, before %.4g s" % (name, time[-1], stop))
    return time, columns.T


# WAVEFORM READING

def crossings(time, wave, level, rising=True):
    above = wave > level
    index = numpy.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def charge(time, current, start, stop):
    """Charge that the circuit pushes into a held node, read as i(V) of its source."""
    inside = (time >= start) & (time <= stop)
    if numpy.count_nonzero(inside) < 50:
        raise spice.SimulationError("too few points from %.4g to %.4g s" % (start, stop))
    return numpy.trapezoid(current[inside], time[inside])


def edge_time(time, wave, vdd, after):
    """20 to 80% rise time of the first rising edge after a given time."""
    low = crossings(time, wave, 0.2 * vdd)
    high = crossings(time, wave, 0.8 * vdd)
    low = low[low > after]
    if not low.size:
        raise spice.SimulationError("no rising edge after %.4g s" % after)
    high = high[high > low[0]]
    if not high.size:
        raise spice.SimulationError("rising edge after %.4g s never reaches 80%%" % after)
    return high[0] - low[0]


# KICK RUN

def run_kick(env, vdd):
    stop = KICK_CYCLES * PERIOD + PERIOD / 4
    cpu = run(env, "balance_kick.sp", "balance_kick", {"cycles": "%d" % KICK_CYCLES})
    time, (current, high, low) = read(env, "balance_kick.dat", 3, stop)

    # Each window is one reference cycle centred on a tap0 edge.
    charges = []
    for n in range(1, KICK_CYCLES):
        centre = PERIOD / 4 + n * PERIOD
        charges.append(charge(time, current, centre - PERIOD / 2, centre + PERIOD / 2))
    charges = numpy.array(charges)
    for n, value in enumerate(charges, start=1):
        print("kick run: cycle %d, charge into vctl %.4f fC (%.2f ps of phase error)"
              % (n, value / FC, -value / PUMP_CURRENT / PS))

    # vctl sits at 0.35 V, inside the window, so neither comparator may be high.
    last = time > stop - PERIOD
    if high[last].max() > 0.5 * vdd or low[last].max() > 0.5 * vdd:
        raise spice.SimulationError("kick run: a comparator reads 0.35 V outside the window")
    window = charges[FIT_CYCLES[0] - 1:FIT_CYCLES[1]].mean()
    tail = charges[-5:].mean()
    return {
        "kick_start_fc": charges[:FIT_CYCLES[0] - 1].sum() / FC,
        "kick_window_fc": window / FC,
        "kick_window_ps": -window / PUMP_CURRENT / PS,
        "kick_last_fc": tail / FC,
        "kick_last_ps": -tail / PUMP_CURRENT / PS,
        "cpu_kick_s": cpu,
    }


# DETECTOR BALANCE RUNS

def balance_zero(skews, charges):
    """Skew at which a straight line through charge against skew crosses zero, and its slope."""
    skews = numpy.asarray(skews, dtype=float)
    charges = numpy.asarray(charges, dtype=float)
    if skews.ndim != 1 or skews.size < 2 or skews.size != charges.size:
        raise ValueError("need at least two skews, each with one charge")
    if not (numpy.all(numpy.isfinite(skews)) and numpy.all(numpy.isfinite(charges))):
        raise ValueError("skews and charges must be finite")
    if numpy.ptp(skews) <= 0:
        raise ValueError("skews are all equal")
    gain, offset = numpy.polyfit(skews, charges, 1)
    if gain <= 0:
        raise ValueError("charge does not rise as tap10 lags")
    return -offset / gain, gain


def skew_plan():
    skews = [SKEWS_PS[1]] * WARM_CYCLES
    for skew in SKEWS_PS:
        skews += [skew] * CYCLES_PER_SKEW
    return [value * PS for value in skews]


def balance_run(env, vdd, kind, advance, values):
    skews = skew_plan()
    rising = [FIRST_EDGE + n * PERIOD for n in range(len(skews))]
    stop = rising[-1] + PERIOD / 2
    fragment = (clock_pwl("ref", rising, vdd, stop)
                + clock_pwl("fb", [t - advance + s + GRID_OFFSET for t, s in zip(rising, skews)], vdd, stop)
                + ".param stop=%.6gp\n" % (stop / PS))
    name = "balance_%s" % kind
    cpu = run(env, name + ".sp", name, values, {"balance_edges.inc": fragment})
    time, (tap0, tap10, pump, sampler, tap0_n) = read(env, name + ".dat", 5, stop)

    ref = crossings(time, tap0, vdd / 2)
    fb = crossings(time, tap10, vdd / 2)
    measured, pump_charge, sample_charge, repeat = [], [], [], 0.0
    for block in range(len(SKEWS_PS)):
        n = WARM_CYCLES + (block + 1) * CYCLES_PER_SKEW - 1
        for k in (n - 1, n):
            near = ref[numpy.abs(ref - rising[k]) < PERIOD / 4]
            if near.size != 1:
                raise spice.SimulationError("%s: no single tap0 edge in cycle %d" % (name, k))
        centre = ref[numpy.abs(ref - rising[n]) < PERIOD / 4][0]
        after = fb[numpy.abs(fb - centre) < PERIOD / 4]
        if after.size != 1:
            raise spice.SimulationError("%s: no single tap10 edge in cycle %d" % (name, n))
        measured.append(after[0] - centre)
        pump_charge.append(charge(time, pump, centre - PERIOD / 2, centre + PERIOD / 2))
        sample_charge.append(charge(time, sampler, centre - PERIOD / 2, centre + PERIOD / 2))
        previous = charge(time, pump, centre - 1.5 * PERIOD, centre - PERIOD / 2)
        repeat = max(repeat, abs(previous - pump_charge[-1]))
    measured = numpy.array(measured)
    pump_charge = numpy.array(pump_charge)
    sample_charge = numpy.array(sample_charge)
    for skew, q_pump, q_sample in zip(measured, pump_charge, sample_charge):
        print("%s run: skew %.3f ps, pump %.4f fC, sampler %.4f fC"
              % (kind, skew / PS, q_pump / FC, q_sample / FC))
    waves = (time, tap0, tap10, tap0_n, rising)
    return measured, pump_charge, sample_charge, repeat, waves, cpu


def run_balance(env, vdd, kind, advance, values=None):
    """Charge per cycle into vctl against the measured tap10 - tap0 skew, and its zero."""
    name = "balance_%s" % kind
    values = values or {}
    measured, pump_charge, sample_charge, repeat, waves, cpu = balance_run(env, vdd, kind, advance, values)
    if numpy.any(numpy.abs(measured) > LINEAR_RANGE_PS * PS):
        advance += measured.mean() - numpy.mean(SKEWS_PS) * PS
        print("%s run: skews outside the detector's range, advance set to %.1f ps" % (kind, advance / PS))
        measured, pump_charge, sample_charge, repeat, waves, more = balance_run(env, vdd, kind, advance, values)
        cpu += more
    if numpy.any(numpy.abs(measured) > LINEAR_RANGE_PS * PS):
        raise spice.SimulationError("%s: skew %s ps outside the detector's linear range"
                                    % (name, ", ".join("%.1f" % (s / PS) for s in measured)))
    time, tap0, tap10, tap0_n, rising = waves

    zero, gain = balance_zero(measured, pump_charge)
    total_zero, _ = balance_zero(measured, pump_charge + sample_charge)
    last = WARM_CYCLES + CYCLES_PER_SKEW - 1

    # refbuf p/n skew at the rising tap0_p edge of the last warm-up cycle
    start = rising[last] - PERIOD / 4
    rise_p = crossings(time, tap0, vdd / 2, True)
    fall_n = crossings(time, tap0_n, vdd / 2, False)
    rise_p, fall_n = rise_p[rise_p > start], fall_n[fall_n > start]
    if not rise_p.size or not fall_n.size:
        raise spice.SimulationError("%s: no tap0 edge pair after %.4g s" % (name, start))
    figures = {
        "balance_ps": zero / PS,
        "balance_with_sample_ps": total_zero / PS,
        "sample_charge_fc": sample_charge.mean() / FC,
        "sample_ps": -sample_charge.mean() / gain / PS,
        "gain_fc_per_ps": gain / FC * PS,
        "repeat_fc": repeat / FC,
        "tap0_edge_ps": edge_time(time, tap0, vdd, rising[last] - PERIOD / 4) / PS,
        "tap10_edge_ps": edge_time(time, tap10, vdd, rising[last] - PERIOD / 4) / PS,
        "refbuf_skew_ps": (rise_p[0] - fall_n[0]) / PS,
        "cpu_s": cpu,
    }
    return {"%s_%s" % (kind, key): value for key, value in figures.items()}


def run_equal(env, vdd):
    return run_balance(env, vdd, "equal", 0.0)


def run_real(env, vdd):
    values = {"step": REAL_STEP[spice.corner()]} if spice.corner() in REAL_STEP else {}
    return run_balance(env, vdd, "real", STAGE_DELAY[spice.corner()], values)


# MAIN

def main():
    env = spice.environment()
    vdd = header_parameter(env["SIGNOFF_HEADER"], "vdd")
    runners = {"kick": run_kick, "equal": run_equal, "real": run_real}
    parts = sys.argv[1:] or list(runners)
    unknown = [part for part in parts if part not in runners]
    if unknown:
        raise spice.SimulationError("unknown part %s" % ", ".join(unknown))
    figures = {}
    for part in parts:
        figures.update(runners[part](env, vdd))
    if "equal" in parts and "real" in parts:
        figures["edge_shape_ps"] = figures["real_balance_ps"] - figures["equal_balance_ps"]
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as exc:
        print("balance bench failed: %s" % exc, file=sys.stderr)
        sys.exit(1)
