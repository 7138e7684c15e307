import importlib.util
import math
import re
import sys
from pathlib import Path

import numpy as np

from ptap import loopgain, spice, window
from ptap.measure import edges

ROOT = spice.ROOT
DECKS = ROOT / "benches" / "model"
PS = 1e-12
UA = 1e-6

PERIOD = 2e-9              # 500 MHz reference, as in the loop bench
STAGES = 10
TARGET_STAGE = PERIOD / STAGES
GRID_VCTL = (0.27, 0.35, 0.43)
GRID_CODES = (0, 31, 63)
GRID_TEMPS = (-40.0, 105.0)
WORKERS = 2

# CONVERTER RUN
# The converters leave hold at the refresh that ends cycle RELEASE and the first cycle
# after it carries the release step, so the integrators are read from the next
# refresh on. Tap5 is late by CONV_STEP in cycles 0 to CONV_STEP_CYCLES - 1, which makes
# interval 5 long and interval 6 short.
CONV_FIRST = 0.2e-9
CONV_CYCLES = 9
CONV_RELEASE = 1
CONV_STEP = 5e-12          # at 10 ps the comparator's curvature raised g by 7% at tt and 9% at ff
CONV_STEP_CYCLES = 5
CONV_EDGE = 30e-12
CONV_SAMPLE_AFTER = 20e-12  # after the refresh window closes, 42 ps after tap10 at ss
CONV_TAIL = 0.2e-9
CONV_MAX_STEP = "2p"       # integrator moves within 2% of a 1 ps run, at 60% of its CPU
TRIG_DELAY = 10e-12        # detector 9's pulse after tap9, half a stage long

# DETECTOR RUN
PD_FIRST = 0.5e-9
# The pump and bias start from zero with the detector's uic start, so three cycles at
# zero lag come first (doc/failures/fit-pd-warmup.md).
PD_WARM = 3
PD_SKEW = 10e-12
PD_SKEWS = (0.0,) * PD_WARM + (0.0, 0.0, PD_SKEW, PD_SKEW, -PD_SKEW, -PD_SKEW)
PD_MEASURED = (PD_WARM + 1, PD_WARM + 3, PD_WARM + 5)   # the second cycle at each lag
PD_RANGE = 30e-12          # the detector's linear range
PD_EDGE = 30e-12
GRID_OFFSET = 0.37e-12     # feedback edges off the reference edges' picosecond grid
PD_MAX_STEP = "2p"         # at 5 ps the run stopped on its step at the first reference edge
FINE_STEP = "1p"           # after a stop on the step (the detector run at ff, as in the balance bench)
SHARE_SPREAD = 0.05        # largest difference of the held trim share between the stage runs

WINDOW_LIMIT_PS = 60.0     # widest sampler window edge the model takes
PD_GAIN_RANGE = (0.5, 2.0)  # detector charge per ps of lag over the DC pump current that the model takes

# SLOT LENGTHS
# The table runs' slots follow the slowest table, ss at -40 C, as (340 + 12.8 code) ps
# times a factor in vctl, scaled down for a faster corner and for 105 C. Every point of
# the earlier fits lies below it, and a point whose slot still comes out short is run
# again with longer slots.
SLOT_BASE = 340e-12
SLOT_PER_CODE = 12.8e-12
SLOT_VCTL = (1.0, 0.56, 0.42)        # at GRID_VCTL
SLOT_HOT = (0.68, 0.85, 0.97)        # 105 C against -40 C, at GRID_VCTL
SLOT_CORNER = {"tt": 0.75, "ff": 0.6}   # any other corner takes the ss slots
TRIM_ZERO_SLOT = 1.4       # the stage without trim current is slower by the converter's range

HEAD = ("vdd_v", "temp_corner_c")
SCALARS = ("cap_ff", "pd_offset_ps", "pd_gain", "vmid_v", "vfast_v", "vlo_v", "vhi_v", "preset_ohms",
           "conv_gain", "conv_dc_gain", "conv_trim_ps", "window_early_ps", "window_late_ps")
NAME = re.compile(r"^[A-Za-z_]\w*$")


class ParameterError(ValueError):
    pass


class Fit(dict):
    """Parameters by name, with the CPU of each run and the figures behind them."""

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.cpu = {}
        self.details = {}


def bench_module(folder, name):
    """A bench script of the project, imported for its functions."""
    path = ROOT / "benches" / folder / (name + ".py")
    spec = importlib.util.spec_from_file_location("ptap_bench_" + name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def log(text):
    print(text, file=sys.stderr, flush=True)


# PARAMETER FILE

def parameter_names(codes, temps):
    """Every name the model needs for a table of that many codes and temperatures."""
    names = list(HEAD)
    names += ["grid_vctl_%d_v" % k for k in range(len(GRID_VCTL))]
    names.append("grid_codes")
    names += ["grid_code_%d" % j for j in range(codes)]
    names.append("grid_temps")
    names += ["grid_temp_%d_c" % i for i in range(temps)]
    names += ["stage_ps_t%d_c%d_v%d" % (i, j, k) for i in range(temps) for j in range(codes)
              for k in range(len(GRID_VCTL))]
    names += ["pump_up_ua_v%d" % k for k in range(len(GRID_VCTL))]
    names += ["pump_dn_ua_v%d" % k for k in range(len(GRID_VCTL))]
    names += list(SCALARS)
    return names


def check_params(values):
    """The names the model needs, in file order; raises on a missing or unusable value."""
    def count(name, low, high):
        if name not in values:
            raise ParameterError("no value for %s" % name)
        number = values[name]
        if not math.isfinite(number) or number != math.floor(number) or not low <= number <= high:
            raise ParameterError("%s = %g is not a whole number from %d to %d" % (name, number, low, high))
        return int(number)

    codes = count("grid_codes", 1, 3)
    temps = count("grid_temps", 1, 2)
    names = parameter_names(codes, temps)
    missing = [name for name in names if name not in values]
    if missing:
        raise ParameterError("no value for %s" % ", ".join(missing))
    for name in names:
        if not math.isfinite(values[name]):
            raise ParameterError("%s is not finite" % name)
    for kind, size in (("grid_code_%d", codes), ("grid_temp_%d_c", temps), ("grid_vctl_%d_v", len(GRID_VCTL))):
        series = [values[kind % index] for index in range(size)]
        if any(later <= earlier for earlier, later in zip(series, series[1:])):
            raise ParameterError("%s is not ascending" % (kind.replace("%d", "N")))
    if not PD_GAIN_RANGE[0] <= values["pd_gain"] <= PD_GAIN_RANGE[1]:
        raise ParameterError("pd_gain = %g is outside %g to %g" % ((values["pd_gain"],) + PD_GAIN_RANGE))
    early, late = values["window_early_ps"], values["window_late_ps"]
    if not -WINDOW_LIMIT_PS <= early < 0 < late <= WINDOW_LIMIT_PS:
        raise ParameterError("sampler window %g to %g ps does not hold tap0's edge or is wider than %g ps"
                             % (early, late, WINDOW_LIMIT_PS))
    return names


def write_params(values, path):
    """The parameter file, one 'name value' pair a line."""
    names = check_params(values)
    lines = ["# Model parameters of ptap_model, written by ptap/fit.py"]
    lines += ["%s %.10g" % (name, values[name]) for name in names]
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """Every 'name value' pair of a parameter file; a garbled line or a missing name fails."""
    try:
        values = loopgain.read_params(path)
    except ValueError as exc:
        raise ParameterError(str(exc)) from None
    bad = [name for name in values if not NAME.match(name)]
    if bad:
        raise ParameterError("%s: %s is not a parameter name" % (path, bad[0]))
    check_params(values)
    return values


# REDUCTIONS

def temperatures(log_text):
    return [float(value) for value in re.findall(r"Doing analysis at TEMP = (%s)" % spice.NUMBER, log_text)]


def check_temperature(log_text, expected, name):
    found = temperatures(log_text)
    if not found:
        raise spice.SimulationError("%s: the log shows no analysis temperature" % name)
    wrong = [value for value in found if abs(value - expected) > 0.01]
    if wrong:
        raise spice.SimulationError("%s ran at %g C, not %g C" % (name, wrong[0], expected))


def interpolate_temperature(tables, temps, temp):
    """Stage table at a temperature, linear between the table temperatures and constant past them."""
    tables = np.asarray(tables, dtype=float)
    if len(temps) == 1:
        return tables[0]
    low, high = temps
    weight = min(max((temp - low) / (high - low), 0.0), 1.0)
    return tables[0] + weight * (tables[1] - tables[0])


def code_for_delay(codes, delays, target):
    """Nearest whole code at which delays, piecewise linear between codes, reach target."""
    codes = np.asarray(codes, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if codes.size != delays.size or codes.size < 2:
        raise ValueError("need at least two codes, each with one delay")
    if np.any(np.diff(codes) <= 0) or np.any(np.diff(delays) <= 0):
        raise ValueError("the delay must rise with the code")
    if target <= delays[0]:
        return int(codes[0])
    if target >= delays[-1]:
        return int(codes[-1])
    return int(round(float(np.interp(target, delays, codes))))


def stage_delay(table, codes, code, vctl):
    """Delay and its slope against vctl of a stage table (codes by GRID_VCTL, seconds) at a
    code and vctl, by the model's starved-stage equation, linear between table codes."""
    table = np.asarray(table, dtype=float)
    at_code = [np.interp(code, codes, table[:, k]) for k in range(len(GRID_VCTL))]
    delay, slope = loopgain.starved_delay(GRID_VCTL, np.asarray(at_code) / PS, vctl)
    return delay * PS, slope * PS


def lock_point(table, codes, vmid, period=PERIOD):
    """Band code picked at vmid, the vctl at which that code gives a tenth of the period, and
    the line gain there, from a stage table at one temperature, as the loop bench calibrates."""
    target = period / STAGES
    vmid_delays = [stage_delay(table, codes, code, vmid)[0] for code in codes]
    code = code_for_delay(codes, vmid_delays, target)
    low, high = 0.1, 0.69
    if not stage_delay(table, codes, code, low)[0] > target > stage_delay(table, codes, code, high)[0]:
        raise ValueError("code %d never gives %.1f ps" % (code, target / PS))
    for _ in range(60):
        middle = (low + high) / 2
        if stage_delay(table, codes, code, middle)[0] > target:
            low = middle
        else:
            high = middle
    vctl = (low + high) / 2
    return code, vctl, STAGES * stage_delay(table, codes, code, vctl)[1]


def pump_currents(idle, source, sink):
    """Source and sink currents from the forced-vctl currents with the pump idle, up on and dn on.

    The current is read into the source that holds vctl, so sourcing raises it.
    """
    up = np.asarray(source, dtype=float) - np.asarray(idle, dtype=float)
    down = np.asarray(idle, dtype=float) - np.asarray(sink, dtype=float)
    if np.any(up <= 0) or np.any(down <= 0):
        raise ValueError("pump current of the wrong sign: up %s, dn %s" % (up, down))
    return up, down


def source_resistance(above, below):
    """Small-signal resistance from (voltage, current into the path) with vctl above and below the tap."""
    (v_high, i_high), (v_low, i_low) = above, below
    if v_high <= v_low:
        raise ValueError("the upper point is not above the lower one")
    if i_high <= i_low:
        raise ValueError("the current does not rise with vctl")
    return (v_high - v_low) / (i_high - i_low)


def trim_slope(share, held, zero, twice):
    """Stage delay change per unit of trim current at the held share, from the delays with the
    held share, none and twice it (a quadratic through three points, so the centred difference)."""
    if share <= 0:
        raise ValueError("held trim share %g is not positive" % share)
    if not zero > held > twice:
        raise ValueError("delays with no, the held and twice the held trim current are not in order")
    return (twice - zero) / (2 * share)


def leak_fit(levels, drive):
    """Per-cycle retention a and drive b of an integrator sampled once a cycle, v(n+1) = a v(n) + b u(n).

    levels are the samples v(0)..v(N), drive the input u(n) of each step, with nan for a
    step that is not used.
    """
    levels = np.asarray(levels, dtype=float)
    drive = np.asarray(drive, dtype=float)
    if levels.size != drive.size + 1:
        raise ValueError("%d samples need %d steps, not %d" % (levels.size, levels.size - 1, drive.size))
    used = ~np.isnan(drive)
    if np.count_nonzero(used & (drive != 0)) < 1 or np.count_nonzero(used & (drive == 0)) < 1:
        raise ValueError("need at least one driven and one undriven step")
    matrix = np.column_stack([levels[:-1][used], drive[used]])
    (retention, gain), *_ = np.linalg.lstsq(matrix, levels[1:][used], rcond=None)
    return float(retention), float(gain)


def converter_figures(steer, current, drive, step, slope):
    """g, DC loop gain and retention from the open-loop converter run.

    steer and current hold, at each sample, (converter with the long interval, converter
    with the short one); drive marks each step between samples as driven (1), undriven
    (0) or unused (nan); step is the interval error; slope is the stage delay change per
    unit of trim current (negative: more current, a faster stage).
    """
    steer = np.asarray(steer, dtype=float)
    current = np.asarray(current, dtype=float)
    difference = steer[:, 0] - steer[:, 1]
    retention, per_cycle = leak_fit(difference, drive)
    if not 0 < retention < 1:
        raise ValueError("integrator retention %g a cycle is not between 0 and 1" % retention)
    # trim current against steering gate, both as differences of the two converters
    transconductance = np.polyfit(difference, current[:, 0] - current[:, 1], 1)[0]
    gain = -slope * transconductance * per_cycle / (2 * step)
    if gain <= 0:
        raise ValueError("the converters move the trims the wrong way (g %g)" % gain)
    return {"gain": gain, "dc_gain": gain / (1 - retention), "retention": retention,
            "steer_per_cycle": per_cycle, "transconductance": transconductance}


def loop_gain(pump, line_gain, capacitor):
    return pump * abs(line_gain) / capacitor


# STIMULUS

def slot_estimate(code, vctl, temp, corner):
    """Expected stage delay of a table point, for its slot length."""
    delay = (SLOT_BASE + SLOT_PER_CODE * code) * np.interp(vctl, GRID_VCTL, SLOT_VCTL)
    if temp > GRID_TEMPS[0]:
        delay *= np.interp(vctl, GRID_VCTL, SLOT_HOT)
    return delay * SLOT_CORNER.get(corner, 1.0)


def clock_points(rises, high, low, edge, period):
    points = [(0.0, low)]
    for rise in rises:
        points += [(rise, low), (rise + edge, high), (rise + period / 2, high), (rise + period / 2 + edge, low)]
    return " ".join("%.6gp %.6g" % (t / PS, value) for t, value in points)


def conv_edges(vdd):
    """Tap, trigger and conv_en sources of the converter run, and the sample times and drive."""
    lines = []
    for k in range(1, STAGES + 1):
        rises = [CONV_FIRST + n * PERIOD + k * TARGET_STAGE + (CONV_STEP if k == 5 and n < CONV_STEP_CYCLES else 0.0)
                 for n in range(CONV_CYCLES)]
        lines.append("Vtap%d_p tap%d_src_p 0 PWL(%s)" % (k, k, clock_points(rises, vdd, 0.0, CONV_EDGE, PERIOD)))
        lines.append("Vtap%d_n tap%d_src_n 0 PWL(%s)" % (k, k, clock_points(rises, 0.0, vdd, CONV_EDGE, PERIOD)))
    points = [(0.0, 0.0)]
    for n in range(CONV_CYCLES):
        rise = CONV_FIRST + n * PERIOD + 9 * TARGET_STAGE + TRIG_DELAY
        points += [(rise, 0.0), (rise + CONV_EDGE, vdd), (rise + TARGET_STAGE / 2, vdd),
                   (rise + TARGET_STAGE / 2 + CONV_EDGE, 0.0)]
    lines.append("Vtrig trig_src 0 PWL(%s)" % " ".join("%.6gp %.6g" % (t / PS, value) for t, value in points))
    enable = CONV_FIRST + CONV_RELEASE * PERIOD + 0.1e-9
    lines.append("Vconv_en conv_en_src 0 PWL(0 0 %.6gp 0 %.6gp %g)" % (enable / PS, enable / PS + 20, vdd))

    # each refresh closes between tap9 and the middle of the next cycle's stage 1
    windows = [(CONV_FIRST + n * PERIOD + 9 * TARGET_STAGE, CONV_FIRST + (n + 1) * PERIOD + TARGET_STAGE / 2)
               for n in range(CONV_RELEASE, CONV_CYCLES)]
    drive = []
    for n in range(CONV_RELEASE, CONV_CYCLES - 1):
        # the step to the refresh that ends cycle n + 1 integrates readings of cycles n and n + 1
        on = [cycle < CONV_STEP_CYCLES for cycle in (n, n + 1)]
        drive.append(np.nan if n == CONV_RELEASE or on[0] != on[1] else float(on[0]))
    stop = CONV_FIRST + CONV_CYCLES * PERIOD + CONV_TAIL
    return "\n".join(lines) + "\n", windows, drive, stop


def refresh_samples(time, refresh, level, windows):
    """A time just after the refresh window closes, in each window."""
    falls = edges(time, refresh, level, rising=False)
    samples = []
    for begin, end in windows:
        inside = falls[(falls > begin) & (falls < end)]
        if inside.size != 1:
            raise spice.SimulationError("conv: %d refresh windows close between %.4g and %.4g s" % (inside.size, begin, end))
        samples.append(inside[0] + CONV_SAMPLE_AFTER)
    return np.array(samples)


def pd_edges(vdd, advance):
    rises = [PD_FIRST + n * PERIOD for n in range(len(PD_SKEWS))]
    stop = rises[-1] + PERIOD / 2
    feedback = [rise - advance + skew + GRID_OFFSET for rise, skew in zip(rises, PD_SKEWS)]
    text = ("Vref ref_source 0 PWL(%s)\n" % clock_points(rises, vdd, 0.0, PD_EDGE, PERIOD)
            + "Vfb fb_source 0 PWL(%s)\n" % clock_points(feedback, vdd, 0.0, PD_EDGE, PERIOD))
    return text, rises, stop


# RUNS

class Runs:
    """The fit's ngspice runs in one folder, each under its own name."""

    def __init__(self, env, workdir):
        self.env = env
        self.work = Path(workdir)
        self.work.mkdir(parents=True, exist_ok=True)
        self.vdd = spice.parameter("vdd")
        self.temp = spice.parameter("temp")
        self.cpu = {}
        self.line = bench_module("line", "line")
        self.balance = bench_module("balance", "balance")
        (self.work / "fit_models.inc").write_text(".include %s\n.include %s\n"
                                                  % (env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]))

    def deck(self, name, params, fragments=()):
        text = (DECKS / (name + ".sp")).read_text()
        for key, value in params.items():
            text, count = re.subn(r"^(\.param\b.*?\b%s=)(\S+)" % re.escape(key),
                                  lambda match: match.group(1) + str(value), text, flags=re.M)
            if count != 1:
                raise spice.SimulationError("%s has no single .param %s" % (name, key))
        for file_name, fragment in dict(fragments).items():
            (self.work / file_name).write_text(fragment)
        return text

    def run(self, deck, name, params, fragments=()):
        text = self.deck(deck, params, fragments)
        log_text, cpu = spice.run_timed(text, name, self.work)
        self.cpu[name] = cpu
        check_temperature(log_text, self.temp, name)
        log("%s: cpu %.0f s" % (name, cpu))
        return log_text

    def run_fine(self, deck, name, params, fragments=()):
        """Run, and once more at a 1 ps step if ngspice stops on its step, as the loop bench does."""
        try:
            return self.run(deck, name, params, fragments)
        except spice.SimulationError as exc:
            if not spice.stopped_on_step(self.work, name, exc):
                raise
            # run_timed gives no CPU for a run that fails, so the stopped run is left out of the count
            log("%s: ngspice stopped with a time step too small (CPU not counted); run again at %s"
                % (name, FINE_STEP))
            return self.run(deck, name + "_fine", dict(params, maxstep=FINE_STEP), fragments)

    # LINE

    def stage_bench(self, folder, temp=None):
        """The line bench's stage deck in a folder of its own, at a temperature of the fit's choice."""
        bench = self.line.Bench()
        bench.env = self.env
        bench.work = self.work / folder
        bench.includes = "".join(".include %s\n" % path for path in (
            self.env["SIGNOFF_HEADER"], self.env["SIGNOFF_NETLIST"], ROOT / "spice" / "ptap_line.sp"))
        if temp is not None:
            # the later .temp card wins over the header's
            bench.includes += ".temp %g\n" % temp
        return bench

    def estimate(self, code, vctl, temp=GRID_TEMPS[0]):
        return slot_estimate(code, vctl, temp, spice.corner())

    def bench_runs(self, bench, prefix, temp):
        for name, seconds in bench.run_cpu.items():
            self.cpu["%s_%s" % (prefix, name)] = seconds
            check_temperature((bench.work / name / (name + ".log")).read_text(), temp, "%s %s" % (prefix, name))

    def line_table(self, temp):
        """Stage delays at every table code and vctl, one checked run at a temperature."""
        prefix = "line_%s" % ("m%d" % -temp if temp < 0 else "%d" % temp)
        bench = self.stage_bench(prefix, temp)
        points = ([(code, GRID_VCTL[0]) for code in GRID_CODES]
                  + [(code, GRID_VCTL[1]) for code in reversed(GRID_CODES)]
                  + [(code, GRID_VCTL[2]) for code in GRID_CODES])
        # each vctl step keeps the code, and the first slot is never measured
        def estimate(code, vctl):
            return self.estimate(code, vctl, temp)

        slots = [self.line.tight(code, vctl, estimate(code, vctl)) for code, vctl in points[:1] + points]
        delays = bench.stage_run("points", slots, checked=True)[1:]
        measured = dict(zip(points, delays))
        measured.update(self.line.retry_short(bench, measured, estimate, checked=True))
        self.bench_runs(bench, prefix, temp)
        table = np.array([[measured[(code, vctl)] for vctl in GRID_VCTL] for code in GRID_CODES])
        if np.any(np.isnan(table)):
            raise spice.SimulationError("%s: a stage delay is missing" % prefix)
        log("%s: stage delays (ps) %s" % (prefix, " ".join("%.2f" % value for value in table.ravel() / PS)))
        return table

    def trim_delay(self, trim_end, code, vctl, length, name):
        """Stage delay at a code and vctl with the trim held, none or twice the held share, and
        that share's current, at the corner temperature; length is the expected delay."""
        bench = self.stage_bench("trim")
        slots = [self.line.tight(code, vctl, length), self.line.tight(code, vctl, length)]
        run = name
        delay = bench.stage_run(run, slots, trim_end=trim_end, checked=True)[1]
        if np.isnan(delay):
            run = name + "_long"
            slots = [self.line.tight(code, vctl, 2 * length), self.line.tight(code, vctl, 2 * length)]
            delay = bench.stage_run(run, slots, trim_end=trim_end, checked=True)[1]
        if np.isnan(delay):
            raise spice.SimulationError("%s: the stage edge is missing" % name)
        time, values = spice.read_wrdata(bench.work / run / "line_stage.dat")
        share = float(np.mean(values[time > slots[-1].rise, 5]))
        self.bench_runs(bench, "stage", self.temp)
        log("%s: code %d at %.4f V, stage delay %.2f ps, converter share %.3f uA"
            % (name, code, vctl, delay / PS, share / UA))
        return delay, share

    # CONVERTERS

    def converters(self, vctl):
        text, windows, drive, stop = conv_edges(self.vdd)
        self.run_fine("fit_conv", "conv", {"vc": vctl, "stop": "%.6gn" % (stop * 1e9), "maxstep": CONV_MAX_STEP},
                      {"fit_conv_edges.inc": text})
        time, columns = spice.read_wrdata(self.work / "fit_conv.dat")
        if columns.shape[1] != 3 * STAGES + 2 or time[-1] < 0.999 * stop:
            raise spice.SimulationError("conv: the record is short or has %d columns" % columns.shape[1])
        samples = refresh_samples(time, columns[:, 3 * STAGES], self.vdd / 2, windows)
        hold = np.interp(samples, time, columns[:, 3 * STAGES + 1])
        if np.any(hold > self.vdd / 2):
            raise spice.SimulationError("conv: the converters are still in hold after the release")

        def at(column):
            return np.array([np.interp(t, time, columns[:, column]) for t in samples])

        steer = np.column_stack([at(2 * STAGES + 4), at(2 * STAGES + 5)])    # converters 5 and 6
        current = np.column_stack([at(4), at(5)])
        held = float(np.mean([np.interp(samples[0], time, columns[:, k]) for k in range(STAGES)]))
        for n, t in enumerate(samples):
            log("conv: refresh %d, steering gates 5 and 6 %.2f and %.2f mV, trims %.3f and %.3f uA"
                % (n + CONV_RELEASE, steer[n, 0] * 1e3, steer[n, 1] * 1e3, current[n, 0] / UA, current[n, 1] / UA))
        return {"steer": steer, "current": current, "drive": drive, "held_share": held}

    # OPERATING POINTS

    def operating_points(self):
        params = {"vc%d" % k: vctl for k, vctl in enumerate(GRID_VCTL)}
        text = self.run("fit_ops", "ops", params)
        names = ["idle%d" % k for k in range(3)] + ["source%d" % k for k in range(3)] + ["sink%d" % k for k in range(3)]
        names += ["vmid_level", "vfast_level", "vlo_level", "vhi_level", "mid_up", "mid_dn", "fast_up", "fast_dn",
                  "mid_up_current", "mid_dn_current", "fast_up_current", "fast_dn_current"]
        values = spice.measures(text, names)
        levels = [values[name + "_level"] for name in ("vlo", "vmid", "vhi", "vfast")]
        if not 0 < levels[0] < levels[1] < levels[2] < levels[3] < self.vdd:
            raise spice.SimulationError("ops: ladder levels %s out of order" % levels)
        return values

    # DETECTOR

    def detector(self, code, vctl, advance, share):
        """Charge into vctl per cycle against the measured tap10 lag, the lag of no net charge, and
        the kept run's tap0_p and tap10_p edges for the sampler window."""
        for attempt in range(2):
            text, rises, stop = pd_edges(self.vdd, advance)
            name = "pd" if attempt == 0 else "pd_again"
            params = {"vc": vctl, "code": code, "itrim": "%.6gu" % (share / UA), "stop": "%.6gn" % (stop * 1e9),
                      "maxstep": PD_MAX_STEP}
            self.run_fine("fit_pd", name, params, {"fit_pd_edges.inc": text})
            time, columns = spice.read_wrdata(self.work / "fit_pd.dat")
            if time[-1] < 0.999 * stop:
                raise spice.SimulationError("%s: the record ends at %.4g s" % (name, time[-1]))
            skews, charges, repeat = detector_charges(time, columns, rises, self.vdd, self.balance)
            for skew, charge in zip(skews, charges):
                log("%s: tap10 lag %.3f ps, charge into vctl %.4f fC" % (name, skew / PS, charge * 1e15))
            log("%s: largest change of charge from the cycle before at the same lag %.4f fC" % (name, repeat * 1e15))
            if np.all(np.abs(skews) < PD_RANGE):
                zero, slope = self.balance.balance_zero(skews, charges)
                return zero, slope, repeat, window_segments(time, columns, rises, self.vdd, self.balance)
            advance += float(np.mean(skews))
            log("%s: lags outside the detector's range, advance set to %.1f ps" % (name, advance / PS))
        raise spice.SimulationError("pd: tap10 lags %s ps outside the detector's range"
                                    % ", ".join("%.1f" % (s / PS) for s in skews))

    # SAMPLER WINDOW

    def sampler_window(self, edges, vctl, vlo, vhi):
        """Early and late edges of ptap_sample on recorded tap0_p and tap10_p edges, in ps, and the
        number of reads with no valid level."""
        rounds = []

        def run(deck, name):
            text, cpu = spice.run_timed(deck, name, self.work)
            rounds.append(cpu)
            check_temperature(text, self.temp, name)
            return text

        try:
            found, unsure, _ = window.read_window(run, [self.work / "fit_models.inc"], edges["tap0"], edges["tap10"],
                                                  {"vctl": vctl, "vlo": vlo, "vhi": vhi}, self.vdd)
        except window.WindowError as exc:
            raise spice.SimulationError("sampler window: %s" % exc) from None
        self.cpu["window"] = sum(rounds)
        width = max(bracket for _, bracket in found.values())
        log("window: early edge %+.2f ps, late edge %+.2f ps (each within %.2f ps), %d reads with no valid level,"
            " %d runs, cpu %.0f s" % (found["early"][0], found["late"][0], width, unsure, len(rounds), sum(rounds)))
        return found["early"][0], found["late"][0], width, unsure


def detector_charges(time, columns, rises, vdd, balance):
    """Measured tap10 lag and charge into held vctl in each measured cycle of the detector run."""
    ref = balance.crossings(time, columns[:, 0], vdd / 2)
    fb = balance.crossings(time, columns[:, 1], vdd / 2)
    skews, charges, repeat = [], [], 0.0
    for n in PD_MEASURED:
        near = ref[np.abs(ref - rises[n]) < PERIOD / 4]
        if near.size != 1:
            raise spice.SimulationError("pd: no single tap0 edge in cycle %d" % n)
        after = fb[np.abs(fb - near[0]) < PERIOD / 4]
        if after.size != 1:
            raise spice.SimulationError("pd: no single tap10 edge in cycle %d" % n)
        skews.append(after[0] - near[0])
        charges.append(balance.charge(time, columns[:, 2], near[0] - PERIOD / 2, near[0] + PERIOD / 2))
        before = balance.charge(time, columns[:, 2], near[0] - 1.5 * PERIOD, near[0] - PERIOD / 2)
        repeat = max(repeat, abs(before - charges[-1]))
    return np.array(skews), np.array(charges), repeat


def window_segments(time, columns, rises, vdd, balance):
    """tap0_p and tap10_p of the detector run around the tap0 edge of the second cycle at zero lag."""
    ref = balance.crossings(time, columns[:, 0], vdd / 2)
    fb = balance.crossings(time, columns[:, 1], vdd / 2)
    cycle = PD_MEASURED[0]
    near = ref[np.abs(ref - rises[cycle]) < PERIOD / 4]
    if near.size != 1:
        raise spice.SimulationError("window: no single tap0 edge in cycle %d" % cycle)
    if fb.size == 0:
        raise spice.SimulationError("window: the detector run has no tap10 edge")
    nearest = fb[np.argmin(np.abs(fb - near[0]))]
    if abs(nearest - near[0]) > PERIOD / 4:
        raise spice.SimulationError("window: no tap10 edge within a quarter period of tap0 in cycle %d" % cycle)
    try:
        tap0 = window.edge_segment(time, columns[:, 0], near[0], *window.TAP0_SPAN)
        tap10 = window.edge_segment(time, columns[:, 1], nearest, *window.TAP10_SPAN)
    except window.WindowError as exc:
        raise spice.SimulationError("window: %s" % exc) from None
    return {"tap0": tap0, "tap10": tap10, "lag": nearest - near[0]}


# FIT

def measure(env, workdir, window_edges=True):
    """Every model parameter at the corner, from block runs through the signoff header and netlist.

    Without window_edges the sampler window is not run and the caller must add
    window_early_ps and window_late_ps before the parameters are written.
    """
    runs = Runs(env, workdir)
    loop = bench_module("loop", "loop")
    fit = Fit()

    # LINE AND OPERATING POINTS
    cold, hot, ops = spice.side_by_side([(runs.line_table, GRID_TEMPS[0]), (runs.line_table, GRID_TEMPS[1]),
                                         (runs.operating_points,)], WORKERS)
    tables = [cold, hot]

    # CONVERTERS, STAGE TRIM AND DETECTOR
    # at the lock point that the table gives at the corner temperature, with the code
    # picked at the ladder's vmid, as the loop bench calibrates
    here = interpolate_temperature(tables, GRID_TEMPS, runs.temp)
    code, vctl, line_gain = lock_point(here, GRID_CODES, ops["vmid_level"])
    expected = stage_delay(here, GRID_CODES, code, vctl)[0]
    log("converter, trim and detector runs at code %d and vctl %.4f V, where the table gives %.1f ps"
        % (code, vctl, expected / PS))

    # The sampler window runs on the detector run's edges in the same thread, so the fit
    # still has two ngspice runs at a time.
    def held_and_detector():
        delay, share = runs.trim_delay(0, code, vctl, expected, "trim_held")
        detector = runs.detector(code, vctl, delay, share)
        if not window_edges:
            return delay, share, detector[:3], None
        edges = detector[3]
        sampled = runs.sampler_window(edges, vctl, ops["vlo_level"], ops["vhi_level"])
        return delay, share, detector[:3], sampled + (edges["lag"],)

    def ends():
        return (runs.trim_delay(1, code, vctl, TRIM_ZERO_SLOT * expected, "trim_zero"),
                runs.trim_delay(2, code, vctl, expected, "trim_twice"))

    detected, conv, ((zero, zero_share), (twice, twice_share)) = \
        spice.side_by_side([(held_and_detector,), (runs.converters, vctl), (ends,)], WORKERS)
    held, share, (pd_zero, pd_slope, pd_repeat), sampled = detected
    if max(abs(zero_share - share), abs(twice_share - share)) > SHARE_SPREAD * share:
        raise spice.SimulationError("the held trim share differs between the stage runs: %.3f, %.3f, %.3f uA"
                                    % (share / UA, zero_share / UA, twice_share / UA))
    slope = trim_slope(share, held, zero, twice)
    figures = converter_figures(conv["steer"], conv["current"], conv["drive"], CONV_STEP, slope)

    # PARAMETERS
    fit["vdd_v"] = runs.vdd
    fit["temp_corner_c"] = runs.temp
    for k, point in enumerate(GRID_VCTL):
        fit["grid_vctl_%d_v" % k] = point
    fit["grid_codes"] = len(GRID_CODES)
    for j, value in enumerate(GRID_CODES):
        fit["grid_code_%d" % j] = value
    fit["grid_temps"] = len(GRID_TEMPS)
    for i, point in enumerate(GRID_TEMPS):
        fit["grid_temp_%d_c" % i] = point
    for i, table in enumerate(tables):
        for j in range(len(GRID_CODES)):
            for k in range(len(GRID_VCTL)):
                fit["stage_ps_t%d_c%d_v%d" % (i, j, k)] = table[j, k] / PS
    up, down = pump_currents([ops["idle%d" % k] for k in range(3)], [ops["source%d" % k] for k in range(3)],
                             [ops["sink%d" % k] for k in range(3)])
    for k in range(len(GRID_VCTL)):
        fit["pump_up_ua_v%d" % k] = up[k] / UA
        fit["pump_dn_ua_v%d" % k] = down[k] / UA
    capacitor = loop.loop_capacitor(env)
    fit["cap_ff"] = capacitor * 1e15
    fit["pd_offset_ps"] = pd_zero / PS
    # the detector run's charge per second of lag is a current; over the pump's DC current
    # at the same vctl it is the factor that the model's pump takes
    pump = (np.polyval(np.polyfit(GRID_VCTL, up, 2), vctl) + np.polyval(np.polyfit(GRID_VCTL, down, 2), vctl)) / 2
    fit["pd_gain"] = pd_slope / pump
    for name in ("vmid", "vfast", "vlo", "vhi"):
        fit[name + "_v"] = ops[name + "_level"]
    mid = source_resistance((ops["mid_up"], ops["mid_up_current"]), (ops["mid_dn"], ops["mid_dn_current"]))
    fast = source_resistance((ops["fast_up"], ops["fast_up_current"]), (ops["fast_dn"], ops["fast_dn_current"]))
    # the slower of the two presets, so the model never settles faster than the filter
    fit["preset_ohms"] = max(mid, fast)
    fit["conv_gain"] = figures["gain"]
    fit["conv_dc_gain"] = figures["dc_gain"]
    fit["conv_trim_ps"] = (zero - held) / PS
    if sampled is not None:
        early, late, window_width, window_unsure, tap10_lag = sampled
        fit["window_early_ps"] = early
        fit["window_late_ps"] = late
        fit.details.update({
            "fit_window_early_ps": early,
            "fit_window_late_ps": late,
            "fit_window_bracket_ps": window_width,
            "fit_window_unsure": window_unsure,
            "fit_window_tap10_lag_ps": tap10_lag / PS,
        })
        check_params(fit)

    # FIGURES BEHIND THEM
    fit.details.update({
        "fit_lock_code": code,
        "fit_lock_vctl_v": vctl,
        "fit_line_gain_ns_per_v": line_gain * 1e9,
        "fit_pump_ua": pump / UA,
        "fit_loop_gain_dc_pump": loop_gain(pump, line_gain, capacitor),
        "fit_loop_gain": loop_gain(fit["pd_gain"] * pump, line_gain, capacitor),
        "fit_trim_held_ps": held / PS,
        "fit_trim_twice_ps": (held - twice) / PS,
        "fit_trim_share_ua": share / UA,
        "fit_conv_share_ua": conv["held_share"] / UA,
        "fit_trim_slope_ps_per_ua": slope / PS * UA,
        "fit_conv_retention": figures["retention"],
        "fit_conv_steer_mv_per_cycle": figures["steer_per_cycle"] * 1e3,
        "fit_conv_ua_per_mv": figures["transconductance"] / UA * 1e-3,
        "fit_pd_slope_fc_per_ps": pd_slope * PS * 1e15,
        "fit_pd_repeat_fc": pd_repeat * 1e15,
        "fit_preset_mid_ohms": mid,
        "fit_preset_fast_ohms": fast,
    })
    fit.cpu.update(runs.cpu)
    return fit


def main():
    env = spice.environment()
    folder = Path(env["SIGNOFF_DIR"])
    fit = measure(env, folder / "fit")
    write_params(fit, folder / "model_params.txt")
    for name in check_params(fit):
        print("%s = %.10g" % (name, fit[name]))
    for name, value in fit.details.items():
        print("%s = %.6g" % (name, value))
    for name, seconds in fit.cpu.items():
        print("cpu_%s_s = %.1f" % (name, seconds))
    print("cpu_fit_s = %.1f" % sum(fit.cpu.values()))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError, IndexError, OSError) as exc:
        print("fit failed: %s" % exc, file=sys.stderr)
        sys.exit(1)
