import math
import os
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
CONTROLLER = ROOT / "rtl" / "ptap_ctrl.sv"
PACKAGE = "ptap_params.sv"        # compiled first, because every block imports it
WITH_CONTROLLER = ("ptap_model_tb",)
MAX_JOBS = 2
# -O1 builds in about the time of Verilator's default -Os and runs the ramp about a third faster.
OPTIMIZE = "OPT_FAST=-O1 OPT_SLOW=-O0 OPT_GLOBAL=-O1"
# For a model run of a few hundred cycles only, as the period step. It builds in two
# thirds of the CPU, and the ramp runs seven times slower on it.
OPTIMIZE_SHORT = "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0"

# Records the testbenches print: "@kind key=value ...", with exactly these keys in this order.
RECORDS = {
    "cycle": (("n", int), ("t_ps", float), ("e_ps", float), ("vctl_v", float)),
    "bin": (("t_ps", float), ("cycles", int), ("e_min_ps", float), ("e_max_ps", float), ("vctl_v", float),
            ("temp_c", float), ("trim_ps", float)),
    "code": (("t_ps", float), ("stage", int), ("code", int)),
    "signal": (("t_ps", float), ("name", str), ("value", int)),
    "mark": (("t_ps", float), ("name", str)),
    "trim": (("t_ps", float), ("worst_ps", float), ("rail_ps", float)),
    "end": (("t_ps", float), ("cycles", int)),
}
FAILURES = ("%Error", "%Fatal", "Assertion failed")


class ModelError(RuntimeError):
    pass


# BUILD

def sources(top):
    """Model files, the package first, then the testbench and, where it needs one, the controller."""
    blocks = sorted(path for path in MODEL.glob("*.sv") if path.name != PACKAGE)
    files = [MODEL / PACKAGE] + blocks + [MODEL / "tb" / (top + ".sv")]
    if top in WITH_CONTROLLER:
        files.append(CONTROLLER)
    missing = [str(path) for path in files if not path.exists()]
    if missing or not blocks:
        raise ModelError("model sources missing: %s" % (", ".join(missing) or "no blocks under model/"))
    return files


def _child(command, log, cwd):
    """Run a command with its output in log; return its exit status and its own CPU seconds."""
    with open(log, "w") as out:
        process = subprocess.Popen(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    return os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime


def build(top, workdir, jobs=MAX_JOBS, short=False):
    """Verilate and compile testbench top in workdir, unoptimised where only short runs
    follow; return the binary and the CPU seconds."""
    if not 1 <= jobs <= MAX_JOBS:
        raise ValueError("jobs must be 1 to %d" % MAX_JOBS)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    objects = workdir / ("obj_" + top)
    command = ["verilator", "--binary", "--timing", "--assert", "-Wno-fatal", "-j", str(jobs), "-MAKEFLAGS",
               OPTIMIZE_SHORT if short else OPTIMIZE,
               "--top-module", top, "-Mdir", str(objects), "-o", top] + [str(path) for path in sources(top)]
    log = workdir / ("build_%s.log" % top)
    try:
        status, cpu = _child(command, log, workdir)
    except FileNotFoundError:
        raise ModelError("verilator is not on PATH")
    binary = objects / top
    if status != 0 or not binary.exists():
        raise ModelError("%s did not build (exit %d), see %s" % (top, status, log))
    return binary, cpu


# RUN

def run(binary, plusargs, workdir, name):
    """Run a built testbench with +name=value plusargs; return its parsed records and CPU seconds."""
    workdir = Path(workdir)
    if "params" in plusargs:
        # the run starts in workdir
        plusargs = dict(plusargs, params=Path(plusargs["params"]).resolve())
    command = [str(binary)] + ["+%s=%s" % (key, value) for key, value in plusargs.items()]
    log = workdir / (name + ".log")
    status, cpu = _child(command, log, workdir)
    text = log.read_text()
    if status != 0:
        raise ModelError("%s: model run exited with %d, see %s%s" % (name, status, log, _first_failure(text)))
    try:
        return parse(text), cpu
    except ModelError as error:
        raise ModelError("%s: %s (see %s)" % (name, error, log))


def period_step(binary, params, workdir, vctl, code, cycles, step_edge, step_ps=10.0, period_ps=2000.0,
                temp_c=None, cap_scale=None, conv_en=True, name="period_step"):
    """e(n) in ps of the model started in lock at vctl and code, with the converters in
    correction unless conv_en is false, and every reference period step_ps longer from
    edge step_edge on; also the records and the CPU seconds."""
    plusargs = {"params": params, "mode": "step", "period_ps": "%.6f" % period_ps, "code_start": int(code),
                "vctl_start": "%.6f" % vctl, "conv_en": int(bool(conv_en)), "step_ps": "%.6f" % step_ps,
                "step_edge": int(step_edge), "cycles": int(cycles)}
    if temp_c is not None:
        plusargs["temp_c"] = "%.3f" % temp_c
    if cap_scale is not None:
        plusargs["cap_scale"] = "%.6f" % cap_scale
    records, cpu = run(binary, plusargs, workdir, name)
    errors = records.column("cycle", "e_ps")
    if errors.size != cycles or np.any(records.column("cycle", "n") != np.arange(cycles)):
        raise ModelError("%s: %d cycle records, %d expected" % (name, errors.size, cycles))
    return errors, records, cpu


def _first_failure(text):
    for line in text.splitlines():
        if any(mark in line for mark in FAILURES):
            return ": " + line.strip()
    return ""


# RECORDS

class Records:
    def __init__(self):
        self.rows = {kind: [] for kind in RECORDS}

    def column(self, kind, key):
        fields = dict(RECORDS[kind])
        if key not in fields:
            raise KeyError("%s records have no %s" % (kind, key))
        values = [row[key] for row in self.rows[kind]]
        return np.array(values, dtype=object if fields[key] is str else float)

    def marks(self, name):
        return [row["t_ps"] for row in self.rows["mark"] if row["name"] == name]

    def mark(self, name):
        found = self.marks(name)
        if len(found) != 1:
            raise ModelError("%d marks named %s" % (len(found), name))
        return found[0]

    @property
    def end(self):
        return self.rows["end"][0]


def _field(text, kind, key, kind_of, line_number):
    name, equals, value = text.partition("=")
    if not equals or name != key or not value:
        raise ModelError("line %d: %s record has %r where %s= belongs" % (line_number, kind, text, key))
    if kind_of is str:
        return value
    try:
        number = kind_of(value)
    except ValueError:
        raise ModelError("line %d: %s=%r is not a number" % (line_number, key, value))
    if not math.isfinite(number):
        raise ModelError("line %d: %s=%r is not finite" % (line_number, key, value))
    return number


def parse(text):
    """Records of a model run's output. Any failure message, garbled record or missing end fails."""
    records = Records()
    for line_number, line in enumerate(text.splitlines(), start=1):
        if any(mark in line for mark in FAILURES):
            raise ModelError("line %d: %s" % (line_number, line.strip()))
        if not line.startswith("@"):
            continue
        words = line[1:].split()
        if not words or words[0] not in RECORDS:
            raise ModelError("line %d: unknown record %r" % (line_number, line))
        kind = words[0]
        fields = RECORDS[kind]
        if len(words) - 1 != len(fields):
            raise ModelError("line %d: %s record has %d fields, %d expected" % (line_number, kind, len(words) - 1,
                                                                                 len(fields)))
        if records.rows["end"]:
            raise ModelError("line %d: record after the end record" % line_number)
        records.rows[kind].append({key: _field(word, kind, key, kind_of, line_number)
                                   for word, (key, kind_of) in zip(words[1:], fields)})
    if len(records.rows["end"]) != 1:
        raise ModelError("the run has no end record")
    cycles = records.column("cycle", "n")
    if cycles.size and np.any(np.diff(cycles) <= 0):
        raise ModelError("cycle records are not in order")
    return records


# LOCK TIME

def lock_time(records, window_ps, hold_ps, start="reset"):
    """Time from the start mark to the first cycle from which |e| stays within window_ps to the end.

    The run must go on for at least hold_ps after that cycle. Returns (ps, cycle index),
    and raises with what the run reached when it never locked.
    """
    begin = records.mark(start)
    times = records.column("cycle", "t_ps")
    errors = records.column("cycle", "e_ps")
    after = times > begin
    times, errors = times[after], errors[after]
    if times.size < 2:
        raise ModelError("no cycle records after the %s mark" % start)
    outside = np.flatnonzero(np.abs(errors) > window_ps)
    first = outside[-1] + 1 if outside.size else 0
    if first >= times.size or times[-1] - times[first] < hold_ps:
        closest = int(np.argmin(np.abs(errors)))
        raise ModelError("never within %g ps for %g ps: last error %.2f ps at %.1f ns, smallest %.2f ps at %.1f ns"
                         % (window_ps, hold_ps, errors[-1], times[-1] / 1e3, errors[closest],
                            times[closest] / 1e3))
    index = int(np.flatnonzero(after)[first])
    return times[first] - begin, index


# RAMP

def ramp_summary(records, start="ramp_start", stop="ramp_end"):
    """Peak |e| over the bins inside the ramp, and what the controller and line did there."""
    begin, end = records.mark(start), records.mark(stop)
    if end <= begin:
        raise ModelError("the ramp ends before it starts")
    times = records.column("bin", "t_ps")
    inside = (times > begin) & (times <= end)
    if not np.any(inside):
        raise ModelError("no error bins inside the ramp")
    covered = records.column("bin", "cycles")[inside].sum()
    low = records.column("bin", "e_min_ps")[inside]
    high = records.column("bin", "e_max_ps")[inside]
    peak = max(np.max(np.abs(low)), np.max(np.abs(high)))

    def rises(name):
        return sum(1 for row in records.rows["signal"]
                   if row["name"] == name and row["value"] == 1 and begin < row["t_ps"] <= end)

    moves = sum(1 for row in records.rows["code"] if begin < row["t_ps"] <= end)
    return {
        "peak_ps": float(peak),
        "cycles": int(covered),
        "lol_flags": rises("lol"),
        "false_lock_flags": rises("false_lock"),
        "relocks": rises("locked"),
        "code_moves": moves,
        "vctl_low_v": float(records.column("bin", "vctl_v")[inside].min()),
        "vctl_high_v": float(records.column("bin", "vctl_v")[inside].max()),
    }
