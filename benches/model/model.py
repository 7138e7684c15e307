import os
import shutil
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from ptap import loopgain, measure, model_run, spice  # noqa: E402

TOP = "ptap_model_tb"
REFERENCES_MHZ = (500, 400)
LOCK_WINDOW_PS = 15.0
LOCK_RUN_NS = 5000.0       # from reset
LOCK_HOLD_NS = 1000.0      # the error must stay inside the window at least this long
RAMP_NS = 200000.0         # each way
RAMP_AFTER_NS = 1000.0     # from the first lock to the ramp, and after it
RAMP_BIN_CYCLES = 64
CONVERTER_OFFSET_PS = 0.8  # on every converter, one sign
STEP_PS = 10.0
STEP_EDGE = 12             # the period from this reference edge on is the first long one
BEFORE_STEP_CYCLES = (10, 11)     # static error d before the step
AFTER_STEP = 80
# Development only: a parameter file in place of the corner's block fits.
PARAMS_OVERRIDE = os.environ.get("PTAP_MODEL_PARAMS")


def log(text):
    print(text, flush=True)


# PARAMETERS

def parameters(env, workdir):
    """The corner's parameter file, from the block fits unless PTAP_MODEL_PARAMS names one."""
    path = workdir / "model_params.txt"
    began = spice.bench_cpu()
    details = {}
    if PARAMS_OVERRIDE:
        log("parameters: %s (PTAP_MODEL_PARAMS), no block fits run" % PARAMS_OVERRIDE)
        shutil.copy(PARAMS_OVERRIDE, path)
    else:
        from ptap import fit
        values = fit.measure(env, workdir / "fit")
        fit.write_params(values, path)
        details = dict(getattr(values, "details", {}))
        log("parameters: fitted at %s, written to %s" % (spice.corner(), path))
    return path, details, spice.bench_cpu() - began


# CLOSED RUNS

def lock_run(binary, params, workdir, reference_mhz):
    plusargs = {"params": params, "mode": "closed", "period_ps": 1e6 / reference_mhz, "run_ns": LOCK_RUN_NS,
                "record_stride": 1}
    records, cpu = model_run.run(binary, plusargs, workdir, "lock_%d" % reference_mhz)
    try:
        at_ps, _ = model_run.lock_time(records, LOCK_WINDOW_PS, LOCK_HOLD_NS * 1e3)
    except model_run.ModelError as error:
        raise model_run.ModelError("lock at %d MHz: %s; controller outputs at the end: %s"
                                   % (reference_mhz, error, final_signals(records)))
    log("lock at %d MHz: within %g ps %.1f ns after reset, cpu %.1f s" % (reference_mhz, LOCK_WINDOW_PS,
                                                                         at_ps / 1e3, cpu))
    return at_ps / 1e3, cpu


def final_signals(records):
    last = {}
    for row in records.rows["signal"]:
        last[row["name"]] = row["value"]
    return ", ".join("%s %d" % item for item in sorted(last.items())) or "none recorded"


def ramp_run(binary, params, workdir, reference_mhz):
    plusargs = {"params": params, "mode": "closed", "period_ps": 1e6 / reference_mhz, "run_ns": LOCK_RUN_NS,
                "ramp_ns": RAMP_NS, "ramp_after_ns": RAMP_AFTER_NS, "record_stride": 0,
                "bin_cycles": RAMP_BIN_CYCLES, "conv_offset_ps": CONVERTER_OFFSET_PS}
    records, cpu = model_run.run(binary, plusargs, workdir, "ramp_%d" % reference_mhz)
    if records.marks("no_lock"):
        raise model_run.ModelError("ramp at %d MHz: no lock before the ramp; controller outputs: %s"
                                   % (reference_mhz, final_signals(records)))
    summary = model_run.ramp_summary(records)
    expected = 2 * RAMP_NS * reference_mhz / 1e3
    if summary["cycles"] < 0.99 * expected:
        raise model_run.ModelError("ramp at %d MHz covers %d cycles of %.0f" % (reference_mhz, summary["cycles"],
                                                                               expected))
    trim = records.rows["trim"][0]
    summary.update(trim_worst_ps=trim["worst_ps"], trim_rail_ps=trim["rail_ps"], cpu=cpu)
    if trim["worst_ps"] >= trim["rail_ps"]:
        raise model_run.ModelError("ramp at %d MHz: a converter trim reached its rail (%.2f ps)"
                                   % (reference_mhz, trim["rail_ps"]))
    log("ramp at %d MHz: peak |e| %.2f ps over %d cycles, %d code moves, %d lol, %d false lock, vctl %.3f to %.3f V,"
        " largest trim %.2f of %.2f ps, cpu %.1f s"
        % (reference_mhz, summary["peak_ps"], summary["cycles"], summary["code_moves"], summary["lol_flags"],
           summary["false_lock_flags"], summary["vctl_low_v"], summary["vctl_high_v"], summary["trim_worst_ps"],
           summary["trim_rail_ps"], cpu))
    return summary


# BANDWIDTH

def step_run(binary, params, workdir, point, cscale):
    """The model started in lock at the lock point, with a period step and C at the worst cscale."""
    errors, _, cpu = model_run.period_step(
        binary, params, workdir, point.vctl, point.code, STEP_EDGE + AFTER_STEP + 1, STEP_EDGE, STEP_PS,
        period_ps=1e12 / point.reference_hz, temp_c=point.temp_c, cap_scale=loopgain.WORST_CSCALE / cscale,
        name="step_worst")
    offset = float(np.mean(errors[list(BEFORE_STEP_CYCLES)]))
    given = measure.fit_step(errors, offset, start=STEP_EDGE)
    corrections = measure.fit_corrections(errors, STEP_EDGE)
    log("step at the worst point: d %.3f ps, K %.4f with d given (residual %.4f ps), K %.4f from the corrections"
        " (residual %.4f ps), cpu %.2f s" % (offset, given.gain, given.residual, corrections.gain,
                                             corrections.residual, cpu))
    return given, corrections, cpu


def main():
    env = spice.environment()
    workdir = Path(env["SIGNOFF_DIR"])
    workdir.mkdir(parents=True, exist_ok=True)
    cscale = spice.parameter("cscale")
    began, wall = spice.bench_cpu(), time.time()

    params, details, fit_cpu = parameters(env, workdir)
    tables = loopgain.Tables(loopgain.read_params(params))

    binary, build_cpu = model_run.build(TOP, workdir / "build")
    log("build: %s, cpu %.1f s" % (binary, build_cpu))

    locks = {mhz: lock_run(binary, params, workdir, mhz) for mhz in REFERENCES_MHZ}
    ramps = {mhz: ramp_run(binary, params, workdir, mhz) for mhz in REFERENCES_MHZ}

    points = loopgain.lock_points(tables, cscale)
    point = loopgain.worst(points)
    highest = max(points, key=lambda item: item.gain)
    log("bandwidth: %d lock points; widest %.2f MHz at K %.4f (%.0f MHz, %g C, code %d, vctl %.4f V, line gain"
        " %.2f ns/V, pump %.2f uA, C at cscale %.2f); highest K %.4f" % (
            len(points), point.bandwidth_hz / 1e6, point.gain, point.reference_hz / 1e6, point.temp_c, point.code,
            point.vctl, point.line_gain_ps_per_v / 1e3, point.pump_ua, loopgain.WORST_CSCALE, highest.gain))
    given, corrections, step_cpu = step_run(binary, params, workdir, point, cscale)

    lock_ns = {mhz: value for mhz, (value, _) in locks.items()}
    figures = [
        ("lock_time_ns", max(lock_ns.values()), "closed model runs from reset at 400 and 500 MHz, the longer"),
        ("lock_time_500_ns", lock_ns[500], "closed model run from reset at 500 MHz"),
        ("lock_time_400_ns", lock_ns[400], "closed model run from reset at 400 MHz"),
        ("ramp_peak_ps", max(ramp["peak_ps"] for ramp in ramps.values()),
         "ramp runs at 400 and 500 MHz, the larger peak |e|"),
        ("ramp_lol_flags", sum(ramp["lol_flags"] for ramp in ramps.values()), "ramp runs at 400 and 500 MHz"),
    ]
    for mhz, ramp in ramps.items():
        figures += [
            ("ramp_peak_%d_ps" % mhz, ramp["peak_ps"], "ramp run at %d MHz" % mhz),
            ("ramp_code_moves_%d" % mhz, ramp["code_moves"], "ramp run at %d MHz" % mhz),
            ("ramp_false_lock_flags_%d" % mhz, ramp["false_lock_flags"], "ramp run at %d MHz" % mhz),
            ("ramp_vctl_low_%d_v" % mhz, ramp["vctl_low_v"], "ramp run at %d MHz, 64-cycle records" % mhz),
            ("ramp_vctl_high_%d_v" % mhz, ramp["vctl_high_v"], "ramp run at %d MHz, 64-cycle records" % mhz),
            ("ramp_trim_worst_%d_ps" % mhz, ramp["trim_worst_ps"], "ramp run at %d MHz, largest trim" % mhz),
        ]
    figures += [(name, value, "block fits behind the parameter file") for name, value in details.items()]
    figures += [
        ("converter_trim_rail_ps", tables_value(params, "conv_trim_ps"), "parameter file"),
        ("bandwidth_mhz", point.bandwidth_hz / 1e6, "sampled loop at the widest-band lock point of the tables"),
        ("worst_k", point.gain, "tables, C at cscale 0.85, the larger pump current"),
        ("worst_k_reference_mhz", point.reference_hz / 1e6, "tables"),
        ("worst_k_temp_c", point.temp_c, "tables"),
        ("worst_k_code", point.code, "tables"),
        ("worst_k_vctl_v", point.vctl, "tables"),
        ("highest_k", highest.gain, "tables, any lock point"),
        ("step_k_d_given", given.gain, "model step run at the worst point, fit with d given"),
        ("step_k_corrections", corrections.gain, "model step run at the worst point, fit of the corrections"),
        ("cpu_fit_s", fit_cpu, "block fits and parameter file"),
        ("cpu_build_s", build_cpu, "Verilator build"),
        ("cpu_lock_s", sum(cpu for _, cpu in locks.values()), "lock runs"),
        ("cpu_ramp_s", sum(ramp["cpu"] for ramp in ramps.values()), "ramp runs"),
        ("cpu_step_s", step_cpu, "step run"),
        ("cpu_bench_s", spice.bench_cpu() - began, "whole bench"),
        ("wall_bench_s", time.time() - wall, "whole bench"),
    ]
    for name, value, source in figures:
        log("%s = %.6g" % (name, value))
        log("  (%s from the %s)" % (name, source))


def tables_value(params, name):
    return loopgain.read_params(params)[name]


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, model_run.ModelError, ValueError, ImportError, AttributeError) as exc:
        log("model bench failed: %s" % exc)
        print("model bench failed: %s" % exc, file=sys.stderr)
        sys.exit(1)
