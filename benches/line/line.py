import csv
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from ptap import bands, spice  # noqa: E402
from ptap.measure import edges  # noqa: E402

BENCHES = Path(__file__).resolve().parent
STAGES = 10
CODES = 64
VCTL_LOW = 0.27   # tracking window, also the band search's limits
VCTL_HIGH = 0.43
PLOT_VCTL = (0.35,)   # band search decides at vmid
PLOT_CODES = tuple(range(0, CODES, 8)) + (CODES - 1,)
LOCKED_DELAY = (200e-12, 250e-12)
CARRY_CODES = (31, 32)
CARRY_VCTL = 0.35
CARRY_SLOTS = 9    # codes seen: 31 31 31 32 32 31 31 31 32, the first two settle
LEAD = 300e-12
SOURCE_EDGE = 20e-12
MARGIN = 100e-12
SETTLE = 60e-12   # vp and the trim nodes after a vctl step
MAX_STEP = "2p"   # longer steps stop at a converter pulse (doc/failures/line-step-converter-pulse.md)
CI_SCALE = 1.08   # CI slots, the estimate is within about 3% on measured codes
CI_MARGIN = 70e-12
GUARD = 30e-12    # least time from an output edge to the input's next edge in the CI form
SWEEP = os.environ.get("PTAP_LINE_SWEEP", "ci")   # full for make line
SELECT_MARGIN = 0.05   # estimated ranges widened by this much when picking codes
BIT_CODES = tuple(1 << bit for bit in range(6))
CHECK_PAIRS = 2        # neighbouring pairs of least superposed overlap, measured code by code
CHECK_CODES = (31,)    # with code 63, the sums of most bits, measured against their superposed delay
SUPERPOSITION_LIMIT = 3.0   # percent; a larger departure at a checked code sends the bench to the code sweep


# STIMULUS

class Slot:
    def __init__(self, code, vctl, delay, high=None, scale=1.15, margin=MARGIN):
        self.code, self.vctl, self.delay = code, vctl, delay
        self.scale, self.margin = scale, margin
        self.high = high if high is not None else scale * delay + margin
        self.low = self.high
        self.rise = 0.0
        self.follow = False   # low phase also long enough for the next slot's code


def tight(code, vctl, delay):
    slot = Slot(code, vctl, delay, scale=CI_SCALE, margin=CI_MARGIN)
    slot.follow = True
    return slot


def pwl(points):
    return "pwl(%s)" % " ".join("%.6g %.6g" % point for point in points)


def step_source(points, time, value):
    """Add a 20 ps ramp from the last value to value at time."""
    if value != points[-1][1]:
        points += [(time, points[-1][1]), (time + SOURCE_EDGE, value)]


def bits(code):
    return [(code >> bit) & 1 for bit in range(6)]


def schedule(slots):
    """Slot start times. A vctl step gets a longer low phase, after the measured fall.

    The falling edge already runs on the next slot's code, so a following slot's low phase
    also covers the next code's delay, and its high phase the driver's faster fall.
    """
    time = LEAD
    for index, slot in enumerate(slots):
        slot.rise = time
        if index + 1 < len(slots):
            after = slots[index + 1]
            if slot.follow:
                # The driver's falling edge already runs on the next code, which shortens the
                # measured stage's high input: by the difference for a faster code, and for a
                # slower one by about half the delay it adds, as the band capacitors switched in
                # while the driver is high pull its fall in (104 ps for the 223 ps from code 3
                # to 31 at ss and 105 C). Across a vctl step the driver still falls at this
                # vctl, where only the same code's delay is known.
                if after.code == slot.code:
                    faster = 0.0
                elif after.vctl != slot.vctl:
                    faster = slot.delay
                elif after.delay < slot.delay:
                    faster = slot.delay - after.delay
                else:
                    faster = 0.5 * (after.delay - slot.delay)
                slot.high = max(slot.high, slot.scale * slot.delay + slot.margin + faster)
            if after.vctl != slot.vctl:
                # The stages fall at the old vctl on the next code, whose delay there is
                # known only when it is this slot's code
                delay = slot.delay if after.code == slot.code else max(slot.delay, after.delay)
                slot.low = max(slot.low, 2.2 * delay + MARGIN + SETTLE)
            elif slot.follow:
                slot.low = max(slot.low, slot.scale * after.delay + slot.margin)
        time += slot.high + slot.low
    return time


def stage_pattern(slots, vdd, load=None, carry_events=()):
    """Sources for the stage deck.

    A stage latches its code while its input and output are high, so the code a slot's
    rising edge sees is set one slot earlier, in the low phase of that stage's input.
    """
    stop = schedule(slots)
    source = [(0.0, 0.0)]
    vctl = [(0.0, slots[0].vctl)]
    for index, slot in enumerate(slots):
        step_source(source, slot.rise, vdd)
        step_source(source, slot.rise + slot.high, 0.0)
        if index + 1 < len(slots) and slots[index + 1].vctl != slot.vctl:
            step_source(vctl, slot.rise + slot.high + 2.1 * slot.delay + SETTLE / 2, slots[index + 1].vctl)

    lines = ["Vsource_p source_p 0 %s" % pwl(source),
             "Vsource_n source_n 0 %s" % pwl([(time, vdd - value) for time, value in source]),
             "Vctl vctl 0 %s" % pwl(vctl)]

    # Driver, measured stage and next stage each change code in their own input's low phase
    codes = [slot.code for slot in slots] + [slots[-1].code]
    for stage, name in enumerate(("band", "stage_band", "next_band")):
        for bit in range(6):
            points = [(0.0, vdd * bits(codes[1])[bit])]
            for index in range(1, len(slots)):
                time = slots[index].rise - slots[index - 1].low / 2 + stage * slots[index].delay
                step_source(points, time, vdd * bits(codes[index + 1])[bit])
            if stage == 1:
                for time, code in carry_events:
                    step_source(points, time, vdd * bits(code)[bit])
            lines.append("V%s%d %s_source%d 0 %s" % (name, bit, name, bit, pwl(points)))
            lines.append("R%s%d %s_source%d %s%d 1k" % (name, bit, name, bit, name, bit))

    lines.append("Vload load_source 0 %s" % pwl(load or [(0.0, vdd)]))
    lines.append("Rload load_source load 1k")

    # The keeper can still flip a latch from its initial condition, so the first slot
    # of every run is long and never measured.
    first = bits(slots[0].code)
    lines.append(".ic %s" % " ".join("v(q%d_%d)=%g v(%s.xl%d.qb)=%g" % (index + 1, bit, vdd * first[bit], name, bit,
                                                                      vdd * (1 - first[bit]))
                                     for index, name in enumerate(("xdriver", "xstage", "xnext")) for bit in range(6)))
    lines.append(".ic %s" % " ".join("v(tap%d_p)=0 v(tap%d_n)=%g" % (tap, tap, vdd) for tap in range(4)))
    lines.append(".tran 1p %.6g 0 %s uic" % (stop, MAX_STEP))
    lines.append(".csparam last_fall=%.6g" % (slots[-1].rise + slots[-1].high))
    return "\n".join(lines) + "\n"


# RUNS

class Bench:
    def __init__(self):
        self.env = spice.environment()
        self.work = Path(self.env["SIGNOFF_DIR"])
        self.vdd = spice.parameter("vdd", 0.7)
        self.run_cpu = {}
        self.start = resource.getrusage(resource.RUSAGE_CHILDREN)
        includes = [self.env["SIGNOFF_HEADER"], self.env["SIGNOFF_NETLIST"], BENCHES.parents[1] / "spice" / "ptap_line.sp"]
        self.includes = "".join(".include %s\n" % path for path in includes)

    def cpu_total(self):
        now = resource.getrusage(resource.RUSAGE_CHILDREN)
        return (now.ru_utime - self.start.ru_utime) + (now.ru_stime - self.start.ru_stime)

    def deck(self, name, template, pattern_name, pattern, params):
        folder = self.work / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "signoff.inc").write_text(self.includes)
        (folder / pattern_name).write_text(pattern)
        text = (BENCHES / template).read_text()
        for key, value in params.items():
            marker = ".param %s = " % key
            if marker not in text:
                raise spice.SimulationError("%s has no .param %s" % (template, key))
            start = text.index(marker)
            end = text.index("\n", start)
            old = text[start:end].split("$")
            text = text[:start] + marker + str(value) + ("  $" + old[1] if len(old) > 1 else "") + text[end:]
        return folder, text

    def simulate(self, name, folder, text, data, columns):
        self.run_cpu[name] = spice.run_timed(text, name, folder)[1]
        time, values = spice.read_wrdata(folder / data)
        if values.shape[1] != columns:
            raise spice.SimulationError("%s: %d columns, expected %d" % (name, values.shape[1], columns))
        return time, values

    def stage_run(self, name, slots, trim_end=0, load=None, carry_events=(), checked=False):
        """Stage delay of every slot, nan where a slot or the one before it came out too short.

        A stage whose output never rose also skipped its latch window, so the next slot
        may have run on the old code. A checked run also needs each output edge GUARD ahead
        of the input's next edge, and the measured stage's latched code to be the slot's.
        """
        pattern = stage_pattern(slots, self.vdd, load, carry_events)
        folder, text = self.deck(name, "line_stage.sp", "line_stage_pattern.inc", pattern, {"trim_end": trim_end})
        time, values = self.simulate(name, folder, text, "line_stage.dat", 12)
        level = self.vdd / 2
        guard = GUARD if checked else 0.0
        input_rises = edges(time, values[:, 0], level)
        input_falls = edges(time, values[:, 0], level, rising=False)
        starts = [slot.rise for slot in slots]
        stops = [slot.rise + slot.high + slot.low for slot in slots]
        delays = bands.slot_delays(input_rises, input_falls, edges(time, values[:, 2], level), starts, stops, guard)
        if checked:
            # Falling edges in windows from each source fall to the next one
            fall_starts = [slot.rise + slot.high for slot in slots]
            fall_stops = [slot.rise + slot.high for slot in slots[1:]] + [time[-1]]
            falls = bands.slot_delays(input_falls, input_rises, edges(time, values[:, 2], level, rising=False),
                                      fall_starts, fall_stops, guard)
            delays[1:][np.isnan(falls[:-1])] = np.nan
            seen = bands.held_codes(time, values[:, 6:12], input_rises, starts, stops, level)
            wrong = seen != np.array([slot.code for slot in slots])
            delays[1:][wrong[1:]] = np.nan
        delays[1:][np.isnan(delays[:-1])] = np.nan
        return delays

    def whole_run(self, name, code, vctl, period):
        """Rising edge time at every tap."""
        vdd = self.vdd
        fall = LEAD
        rise = LEAD + period / 4
        stop = rise + 1.1 * period + MARGIN
        lines = ["Vref ref_source 0 %s" % pwl([(0, vdd), (fall, vdd), (fall + SOURCE_EDGE, 0),
                                               (rise, 0), (rise + SOURCE_EDGE, vdd)]),
                 "Vctl vctl 0 %g" % vctl,
                 "Vload load_source 0 {vdd}", "Rload load_source load 1k"]
        for stage in range(1, STAGES + 1):
            for bit, level in enumerate(bits(code)):
                lines.append("Vb%d_%d b%d_%d_source 0 %g" % (stage, bit, stage, bit, vdd * level))
                lines.append("Rb%d_%d b%d_%d_source b%d_%d 1k" % (stage, bit, stage, bit, stage, bit))
                lines.append("Cw_b%d_%d b%d_%d vss {cwire}" % (stage, bit, stage, bit))
        # Start with the line high, so the measured rising edge runs a quarter period behind a
        # falling one and meets band plates already charged, as in a running line. At 1.5
        # stage delays behind it the fast line came out 0.3 to 0.5% faster.
        lines.append(".ic %s" % " ".join("v(xline.q%d_%d)=%g v(xline.xstage%d.xl%d.qb)=%g"
                                         % (stage, bit, vdd * level, stage, bit, vdd * (1 - level))
                                         for stage in range(1, STAGES + 1) for bit, level in enumerate(bits(code))))
        lines.append(".ic v(tap0_p)=%g v(tap0_n)=0 %s" % (vdd, " ".join(
            "v(tap%d_p)=%g v(xline.tap%d_n)=0" % (tap, vdd, tap) for tap in range(1, STAGES + 1))))
        lines.append(".tran 1p %.6g 0 %s uic" % (stop, MAX_STEP))
        folder, text = self.deck(name, "line_whole.sp", "line_whole_pattern.inc", "\n".join(lines) + "\n", {})
        time, values = self.simulate(name, folder, text, "line_whole.dat", 12)
        taps = []
        for tap in range(STAGES + 1):
            found = edges(time, values[:, tap], vdd / 2)
            found = found[found > rise]
            if found.size != 1:
                raise spice.SimulationError("%s: tap%d has %d rising edges after the launch" % (name, tap, found.size))
            taps.append(found[0])
        taps = np.array(taps)
        if np.any(np.diff(taps) <= 0):
            raise spice.SimulationError("%s: tap edges out of order" % name)
        return taps


# BENCH

def estimate(probe, weights):
    """Stage delay at any code and vctl from the probed points.

    Each bit's share of the delay was probed at the high vctl end and adds up over the
    code. The low end scales it by the spread of codes 0 and 63 there. The linear fill
    between the vctl ends lies above the convex curve, so slots built on it are long enough.
    """
    spread = (probe[(CODES - 1, VCTL_LOW)] - probe[(0, VCTL_LOW)]) / (probe[(CODES - 1, VCTL_HIGH)] - probe[(0, VCTL_HIGH)])

    def delay(code, vctl):
        added = sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)
        high = probe[(0, VCTL_HIGH)] + added
        low = probe[(0, VCTL_LOW)] + added * spread
        return high + (low - high) * (VCTL_HIGH - vctl) / (VCTL_HIGH - VCTL_LOW)
    return delay


def guess(code, vctl):
    # Code 0 at 0.27 V takes 342 ps at ss and -40 C, where a guess of 192 ps left its slot short
    return 2.0 * (140e-12 + 8e-12 * code) if vctl < 0.35 else 120e-12 + 8e-12 * code


def parallel(*calls):
    return spice.side_by_side(calls, int(os.environ.get("LINE_WORKERS", "2")))


def main():
    bench = Bench()
    temp = spice.parameter("temp", 25.0)
    if SWEEP not in ("ci", "full"):
        raise ValueError("PTAP_LINE_SWEEP is %r, not full or unset" % SWEEP)
    print("line bench at %s and %g C, %s form" % (spice.corner(), temp, SWEEP), file=sys.stderr)
    if SWEEP == "ci" and not os.environ.get("LINE_PROBE_ONLY"):
        ci_form(bench)
        return
    probe, weights, delay = probe_line(bench, checked=SWEEP == "ci")

    if os.environ.get("LINE_PROBE_ONLY"):
        # Design runs outside CI stop here, with the sweep's figures estimated from the probe
        estimated = np.array([delay(code, VCTL_LOW) for code in range(CODES)])
        print("probe_fmax_ghz = %.4f" % (1e-9 / probe[(0, VCTL_HIGH)]))
        print("probe_fmin_ghz = %.4f" % (1e-9 / probe[(CODES - 1, VCTL_LOW)]))
        print("probe_step_estimate_ps = %.3f" % (bands.largest_step(estimated)[0] * 1e12))
        print("probe bit weights at %.2f V in ps: %s" % (VCTL_HIGH, " ".join("%.2f" % (w * 1e12) for w in weights)),
              file=sys.stderr)
        print("cpu_s = %.0f" % bench.cpu_total())
        return
    full_sweep(bench, probe, delay)


def probe_line(bench, checked=False):
    # Probe the corners of the code and vctl window, with longer slots if a guess was short
    points = [(0, VCTL_HIGH), (0, VCTL_HIGH), (CODES - 1, VCTL_HIGH), (CODES - 1, VCTL_LOW), (0, VCTL_LOW)]
    if checked:
        delays = probe_points(bench, points)
    else:
        for scale in (1, 2, 4):
            slots = [Slot(code, vctl, scale * guess(code, vctl)) for code, vctl in points]
            slots[0] = Slot(0, VCTL_HIGH, scale * guess(CODES - 1, VCTL_HIGH))
            delays = bench.stage_run("probe", slots)
            if not np.any(np.isnan(delays[1:])):
                break
        else:
            raise spice.SimulationError("probe: a stage edge is missing with slots four times the guess")
    probe = {point: value for point, value in zip(points[1:], delays[1:])}

    # Each bit alone, so codes out of order still get long enough slots
    longest = probe[(CODES - 1, VCTL_HIGH)]
    bit_codes = [1 << bit for bit in range(6)]
    make = tight if checked else Slot
    delays = bench.stage_run("probe_bits", [make(0, VCTL_HIGH, longest)] + [make(code, VCTL_HIGH, longest) for code in bit_codes],
                             checked=checked)
    if np.any(np.isnan(delays[1:])):
        raise spice.SimulationError("probe_bits: a stage edge is missing")
    weights = [value - probe[(0, VCTL_HIGH)] for value in delays[1:]]
    delay = estimate(probe, weights)
    return probe, weights, delay


def probe_points(bench, points):
    """Stage delays at the points after the first, with the points a guess left short run again on their own."""
    delays = np.full(len(points), np.nan)
    missing = list(range(len(points)))
    for scale in (1, 2, 4):
        first = points[missing[0]]
        slots = [Slot(first[0], first[1], scale * guess(*first), high=2 * (1.15 * scale * guess(*first) + MARGIN))]
        slots += [Slot(points[index][0], points[index][1], scale * guess(*points[index])) for index in missing[1:]]
        for slot in slots:
            slot.follow = True
        values = bench.stage_run("probe" if scale == 1 else "probe_%d" % scale, slots, checked=True)
        delays[missing[1:]] = values[1:]
        if not np.any(np.isnan(delays[1:])):
            return delays
        # The short points again, behind a long unmeasured slot
        missing = [index for index in range(1, len(points)) if np.isnan(delays[index])]
        missing = [missing[0]] + missing
    raise spice.SimulationError("probe: a stage edge is missing with slots four times the guess")


def full_sweep(bench, probe, delay):
    # Every code at the low vctl end, and in a second run every code at the high end,
    # every eighth code at vmid and the major carry
    low_slots = [Slot(0, VCTL_LOW, delay(CODES - 1, VCTL_LOW))]
    low_slots += [Slot(code, VCTL_LOW, delay(code, VCTL_LOW)) for code in range(CODES)]
    high_slots = [Slot(CODES - 1, VCTL_HIGH, delay(CODES - 1, VCTL_HIGH))]
    high_slots += [Slot(code, VCTL_HIGH, delay(code, VCTL_HIGH)) for code in reversed(range(CODES))]
    high_slots += [Slot(code, CARRY_VCTL, delay(code, CARRY_VCTL)) for code in PLOT_CODES]

    # The carry runs at the line's own period. Its strobe rises just after the reference
    # edge, inside the stage's latch window, and after that window has closed.
    carry_base = len(high_slots)
    period = STAGES * delay(CARRY_CODES[0], CARRY_VCTL)
    high_slots += [Slot(CARRY_CODES[0], CARRY_VCTL, delay(CARRY_CODES[0], CARRY_VCTL), high=period / 2)
                   for _ in range(CARRY_SLOTS)]
    schedule(high_slots)
    load = [(0.0, bench.vdd)]
    step_source(load, high_slots[carry_base + 1].rise - period / 4, 0.0)
    events = []
    for offset, phase, code in ((2, 0.05, CARRY_CODES[1]), (4, 0.35, CARRY_CODES[0]), (6, 0.75, CARRY_CODES[1])):
        rise = high_slots[carry_base + offset].rise
        events.append((rise - 0.3 * period, code))
        step_source(load, rise + phase * period, bench.vdd)
        step_source(load, rise + (1 + phase) * period, 0.0)

    low_delays, high_delays = parallel((bench.stage_run, "sweep_low", low_slots),
                                       (bench.stage_run, "sweep_high", high_slots, 0, load, events))
    measured = {}
    for slots, values in ((low_slots[1:], low_delays[1:]), (high_slots[1:carry_base], high_delays[1:carry_base])):
        for slot, value in zip(slots, values):
            measured[(slot.code, slot.vctl)] = value
    carry_delays = high_delays[carry_base + 2:]
    if np.any(np.isnan(carry_delays)):
        raise spice.SimulationError("sweep_high: a stage edge is missing in the carry cycles")

    # Slots too short for codes slower than the estimate, as with codes out of order
    measured.update(retry_short(bench, measured, delay))

    sweep = np.array([measured[(code, VCTL_LOW)] for code in range(CODES)])
    fast = np.array([measured[(code, VCTL_HIGH)] for code in range(CODES)])
    low_ghz, high_ghz = bands.frequency_ranges(sweep, fast)
    overlap = bands.overlap_pct(low_ghz, high_ghz)
    step_low, code_low = bands.largest_step(sweep)
    step_high, code_high = bands.largest_step(fast)

    # Tracking moves a code while locked, where a stage takes 200 to 250 ps
    locked = [bands.largest_step_within(values, *LOCKED_DELAY) for values in (sweep, fast)
              if np.any((values >= LOCKED_DELAY[0]) & (values <= LOCKED_DELAY[1]))]
    if not locked:
        raise ValueError("no code gives %.0f to %.0f ps at either vctl end" % tuple(value * 1e12 for value in LOCKED_DELAY))
    step_locked = max(step for step, _ in locked)
    reference = carry_delays[0]
    changed = carry_delays[1] - reference
    worst = bands.worst_deviation([reference], carry_delays[1:, None])

    # Stage at the ends of its trim range, then the whole line at the end codes
    trim_zero, trim_top = parallel(
        (bench.stage_run, "trim_zero", [Slot(0, VCTL_HIGH, fast[-1]), Slot(0, VCTL_HIGH, 1.5 * fast[0])], 1),
        (bench.stage_run, "trim_top", [Slot(CODES - 1, VCTL_LOW, sweep[-1]), Slot(CODES - 1, VCTL_LOW, sweep[-1])], 2))
    if np.isnan(trim_zero[1]) or np.isnan(trim_top[1]):
        raise spice.SimulationError("trim runs: a stage edge is missing")
    slow_taps, fast_taps = parallel((bench.whole_run, "whole_slow", CODES - 1, VCTL_LOW, STAGES * sweep[-1]),
                                    (bench.whole_run, "whole_fast", 0, VCTL_HIGH, STAGES * fast[0]))
    slow_line = slow_taps[-1] - slow_taps[0]
    fast_line = fast_taps[-1] - fast_taps[0]

    write_delays(bench.work / "tuning.csv", measured)
    print_range(slow_line, fast_line, overlap)
    print("stage_fmin_ghz = %.4f" % (1e-9 / sweep[-1]))
    print("stage_fmax_ghz = %.4f" % (1e-9 / fast[0]))
    print("line_stage_gap_slow_pct = %.2f" % (100 * (slow_line / STAGES / sweep[-1] - 1)))
    print("line_stage_gap_fast_pct = %.2f" % (100 * (fast_line / STAGES / fast[0] - 1)))
    print("code_step_ps = %.3f" % (max(step_low, step_high) * 1e12))
    print("code_step_locked_ps = %.3f" % (step_locked * 1e12))
    print("code_step_low_vctl_ps = %.3f" % (step_low * 1e12))
    print("code_step_low_vctl_code = %d" % code_low)
    print("code_step_high_vctl_ps = %.3f" % (step_high * 1e12))
    print("code_step_high_vctl_code = %d" % code_high)
    print("carry_code_step_ps = %.3f" % (changed * 1e12))
    print("carry_worst_ps = %.3f" % (worst * 1e12))
    print("carry cycles, stage delay in ps: %s" % " ".join("%.2f" % (value * 1e12) for value in carry_delays),
          file=sys.stderr)
    print("trim_zero_fmax_ghz = %.4f" % (1e-9 / trim_zero[1]))
    print("trim_top_fmin_ghz = %.4f" % (1e-9 / trim_top[1]))
    print("vmid_delay_code0_ps = %.2f" % (measured[(0, CARRY_VCTL)] * 1e12))
    print("vmid_delay_code63_ps = %.2f" % (measured[(CODES - 1, CARRY_VCTL)] * 1e12))
    for name, seconds in bench.run_cpu.items():
        print("cpu_%s_s = %.0f" % (name, seconds))
    print("cpu_s = %.0f" % bench.cpu_total())


def write_delays(path, measured):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "vctl", "delay_ps"])
        for (code, vctl), value in sorted(measured.items()):
            writer.writerow([code, "%.2f" % vctl, "%.3f" % (value * 1e12)])


def print_range(slow_line, fast_line, overlap):
    """The three row figures, from the whole line's delays at the end codes."""
    print("fmin_ghz = %.4f" % (STAGES / slow_line * 1e-9))
    print("fmax_ghz = %.4f" % (STAGES / fast_line * 1e-9))
    print("overlap_pct = %.2f" % overlap)


def serving_codes(slow, fast, widen):
    """Codes whose range, widened by a fraction, reaches into the target band, with their neighbours."""
    low_ghz = 1e-9 / np.asarray(slow) / (1 + widen)
    high_ghz = 1e-9 / np.asarray(fast) * (1 + widen)
    serves = (high_ghz >= bands.TARGET_GHZ[0]) & (low_ghz <= bands.TARGET_GHZ[1])
    chosen = set()
    for code in np.flatnonzero(serves):
        chosen.update(other for other in (code - 1, code, code + 1) if 0 <= other < CODES)
    return sorted(int(code) for code in chosen)


def sweep_slots(codes, delay):
    """Slots of the codes, by estimated delay rising at the low vctl end and falling at the high end.

    A slot's falling edge already runs on the next slot's code, so codes out of order
    would leave a slow code a fast code's low phase.
    """
    runs = []
    for vctl, backwards in ((VCTL_LOW, False), (VCTL_HIGH, True)):
        order = sorted(codes, key=lambda code: delay(code, vctl), reverse=backwards)
        longest = max(delay(code, vctl) for code in order)
        runs.append([tight(order[0], vctl, longest)] + [tight(code, vctl, delay(code, vctl)) for code in order])
    return runs


def measured_slots(runs, results):
    measured = {}
    for slots, values in zip(runs, results):
        for slot, value in zip(slots[1:], values[1:]):
            measured[(slot.code, slot.vctl)] = value
    return measured


def retry_short(bench, measured, delay, checked=False, own=True):
    """Codes whose slot came out too short, again with longer slots.

    A checked run first gives each code 1.3 times its own estimate, and only the codes
    still short get the long slots, 1.3 times the slowest code's estimate. Without own, the
    codes go straight to tight slots for the slowest code's delay as delay gives it.
    """
    missing = [point for point, value in measured.items() if np.isnan(value)]
    if not missing:
        return {}
    found = {}
    if checked and own:
        print("retried %d codes with slots for 1.3 times their estimate" % len(missing), file=sys.stderr)
        values = retry_run(bench, missing, lambda code, vctl: 1.3 * delay(code, vctl), checked)
        found = {point: value for point, value in zip(missing, values) if not np.isnan(value)}
        missing = [point for point in missing if point not in found]
        if not missing:
            return found
    print("retried %d codes with long slots" % len(missing), file=sys.stderr)
    if own:
        values = retry_run(bench, missing, lambda code, vctl: 1.3 * delay(CODES - 1, vctl), checked)
    else:
        values = retry_run(bench, missing, lambda code, vctl: delay(CODES - 1, vctl), checked, tight)
    if np.any(np.isnan(values)):
        raise spice.SimulationError("retry: a stage edge is missing with long slots")
    found.update(zip(missing, values))
    return found


def retry_run(bench, points, length, checked, make=Slot):
    """Delays of the points in one run, each slot as long as length gives, behind a long first slot."""
    first = max(length(code, vctl) for code, vctl in points if vctl == points[0][1])
    retry = [make(points[0][0], points[0][1], first)] + [make(code, vctl, length(code, vctl)) for code, vctl in points]
    for slot in retry:
        slot.follow = checked
    return bench.stage_run("retry_%d" % len(bench.run_cpu), retry, checked=checked)[1:]


def ci_form(bench):
    """The three rows from the stage between its driver and load.

    fmin and fmax are the probe's stage delays at code 63 and 0.27 V and at code 0 and
    0.43 V, since the combiner gives one output edge a stage delay. The whole line at the
    end codes (make line, and the earlier CI form at all six points) read fmin within
    0.11% of these and fmax 0.3 to 1.0% higher. The band table is built from each bit's
    weight, measured alone at both vctl ends, and checked at code 63, at code 31 and at
    the codes of the pairs of least overlap, which then carry their measured delays.
    """
    # Each vctl step keeps the code, so no slot's driver falls on a faster code
    points = [(0, VCTL_LOW), (0, VCTL_LOW), (0, VCTL_HIGH), (CODES - 1, VCTL_HIGH), (CODES - 1, VCTL_LOW)]
    probe = dict(zip(points[1:], probe_points(bench, points)[1:]))

    def bound(code, vctl):
        # Slot length before the weights are known: a code gets 1.3 times its binary share
        # of the code-63 delay (each bit took 0.91 to 1.08 times its share at the six points)
        base = probe[(0, vctl)]
        return base + (probe[(CODES - 1, vctl)] - base) * min(1.0, 1.3 * code / (CODES - 1))

    measured = dict(probe)
    # A bit left short goes straight to slots for code 63, the most that any one bit can add
    measured.update(points_run(bench, "bits", BIT_CODES, bound, own=False))
    tables = {}
    for vctl in (VCTL_LOW, VCTL_HIGH):
        weights = [measured[(code, vctl)] - probe[(0, vctl)] for code in BIT_CODES]
        tables[vctl] = bands.superposed(probe[(0, vctl)], weights, CODES)
        print("bit weights at %.2f V in ps: %s" % (vctl, " ".join("%.2f" % (w * 1e12) for w in weights)), file=sys.stderr)

    # The pairs of least overlap on the superposed table, measured code by code
    pairs = sorted(bands.pair_overlaps(*bands.frequency_ranges(tables[VCTL_LOW], tables[VCTL_HIGH])))
    checked = set(CHECK_CODES)
    for _, first in pairs[:CHECK_PAIRS]:
        checked.update((first, first + 1))
    new = sorted(code for code in checked if (code, VCTL_LOW) not in measured)
    measured.update(points_run(bench, "check", new, lambda code, vctl: tables[vctl][code]))
    compared = [(code, vctl) for code in sorted(checked | {CODES - 1}) for vctl in (VCTL_LOW, VCTL_HIGH)
                if code not in BIT_CODES + (0,)]
    departure, worst = bands.largest_departure_pct([measured[point] for point in compared],
                                                   [tables[point[1]][point[0]] for point in compared])
    print("measured over superposed delay at the checked codes, in %%: %s" % " ".join(
        "%d/%.2f:%+.2f" % (code, vctl, 100 * (measured[(code, vctl)] / tables[vctl][code] - 1)) for code, vctl in compared),
        file=sys.stderr)

    if abs(departure) > SUPERPOSITION_LIMIT:
        print("code %d at %.2f V is %+.2f%% off its superposed delay, so every serving code is measured"
              % (compared[worst] + (departure,)), file=sys.stderr)
        overlap, codes, swept = serving_sweep(bench, lambda code, vctl: tables[vctl][code])
        measured.update(swept)
    else:
        slow, fast = tables[VCTL_LOW].copy(), tables[VCTL_HIGH].copy()
        for (code, vctl), value in measured.items():
            (slow if vctl == VCTL_LOW else fast)[code] = value
        ranges = bands.frequency_ranges(slow, fast)
        overlap, least = min(bands.pair_overlaps(*ranges))
        codes = sorted(set(code for code, _ in measured))
        print("least overlap between codes %d and %d, %s" % (least, least + 1, "both measured" if
              least in codes and least + 1 in codes else "superposed"), file=sys.stderr)

    write_delays(bench.work / "codes.csv", measured)
    print("fmin_ghz = %.4f" % (1e-9 / probe[(CODES - 1, VCTL_LOW)]))
    print("fmax_ghz = %.4f" % (1e-9 / probe[(0, VCTL_HIGH)]))
    print("overlap_pct = %.2f" % overlap)
    print("superposition_error_pct = %.2f" % departure)
    print("codes_measured = %d" % len(codes))
    print("measured codes: %s" % " ".join(map(str, codes)), file=sys.stderr)
    for name, seconds in bench.run_cpu.items():
        print("cpu_%s_s = %.0f" % (name, seconds))
    print("cpu_s = %.0f" % bench.cpu_total())


def points_run(bench, name, codes, length, own=True):
    """Stage delays of the codes at both vctl ends in one checked run of tight slots.

    The codes run upward at 0.27 V and back down at 0.43 V, so the vctl step keeps the code
    and each slot's next code is slower at the low end, behind an unmeasured first slot on
    the first code. Points a slot left short run again with longer slots.
    """
    if not codes:
        return {}
    points = [(code, VCTL_LOW) for code in codes] + [(code, VCTL_HIGH) for code in reversed(codes)]
    slots = [tight(code, vctl, length(code, vctl)) for code, vctl in points[:1] + points]
    values = bench.stage_run(name, slots, checked=True)[1:]
    measured = dict(zip(points, values))
    measured.update(retry_short(bench, measured, length, checked=True, own=own))
    return measured


def serving_sweep(bench, delay):
    """Least overlap with every code that reaches the target measured, those codes and their delays."""
    slow_estimate = np.array([delay(code, VCTL_LOW) for code in range(CODES)])
    fast_estimate = np.array([delay(code, VCTL_HIGH) for code in range(CODES)])
    codes = serving_codes(slow_estimate, fast_estimate, SELECT_MARGIN)
    if not codes:
        raise ValueError("no code is estimated to reach into %.1f to %.1f GHz" % bands.TARGET_GHZ)
    print("codes picked on the estimate: %s" % " ".join(map(str, codes)), file=sys.stderr)
    runs = sweep_slots(codes, delay)
    low_delays, high_delays = parallel((bench.stage_run, "sweep_low", runs[0], 0, None, (), True),
                                       (bench.stage_run, "sweep_high", runs[1], 0, None, (), True))
    measured = measured_slots(runs, (low_delays, high_delays))

    # Codes the estimate missed by more than its own error on the measured codes
    for attempt in range(2):
        measured.update(retry_short(bench, measured, delay, checked=True))
        error = max(abs(measured[(code, vctl)] / delay(code, vctl) - 1) for code in codes for vctl in (VCTL_LOW, VCTL_HIGH))
        wider = serving_codes(slow_estimate, fast_estimate, max(SELECT_MARGIN, 1.5 * error))
        slow = np.array([measured.get((code, VCTL_LOW), slow_estimate[code]) for code in range(CODES)])
        fast = np.array([measured.get((code, VCTL_HIGH), fast_estimate[code]) for code in range(CODES)])
        found = serving_codes(slow, fast, 0.0)
        added = sorted((set(wider) | set(found)) - set(codes))
        print("estimate off by up to %.1f%% on the measured codes" % (100 * error), file=sys.stderr)
        if not added:
            break
        if attempt:
            raise ValueError("codes %s still reach the band after a second sweep" % " ".join(map(str, added)))
        print("added codes: %s" % " ".join(map(str, added)), file=sys.stderr)
        runs = sweep_slots(added, delay)
        measured.update(measured_slots(runs, parallel((bench.stage_run, "added_low", runs[0], 0, None, (), True),
                                                      (bench.stage_run, "added_high", runs[1], 0, None, (), True))))
        codes = sorted(codes + added)

    slow = np.array([measured[(code, VCTL_LOW)] for code in codes])
    fast = np.array([measured[(code, VCTL_HIGH)] for code in codes])
    low_ghz, high_ghz = bands.frequency_ranges(slow, fast)
    return bands.overlap_pct(low_ghz, high_ghz, codes=codes, count=CODES), codes, measured


if __name__ == "__main__":
    try:
        main()
        print("line bench: cpu %.1f s" % spice.bench_cpu(), file=sys.stderr)
    except (spice.SimulationError, ValueError, KeyError, IndexError) as exc:
        print("line bench failed: %s" % exc, file=sys.stderr)
        sys.exit(1)
