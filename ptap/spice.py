"""Run ngspice decks for the command benches."""

import os
import re
import resource
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SimulationError(RuntimeError):
    pass


def environment():
    """Header, cell netlist and run folder that signoff hands a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by signoff: %s unset" % ", ".join(missing))
    return {name: os.environ[name] for name in names}


def bench_cpu():
    """User and system seconds of this process and of every child it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def corner():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def parameter(name, default=None):
    value = os.environ.get("SIGNOFF_" + name.upper())
    if value is None or value == "":
        if default is None:
            raise SimulationError("SIGNOFF_%s unset" % name.upper())
        return default
    return float(value)


def run(deck, name, workdir, end_marker="PTAP_END"):
    """Write the deck, run ngspice in batch mode and return its log."""
    return run_timed(deck, name, workdir, end_marker)[0]


def stopped_on_step(workdir, name, error):
    """Whether the run of that name in workdir stopped on ngspice's time step, from its log or error."""
    record = Path(workdir) / (name + ".log")
    text = record.read_text() if record.exists() else str(error)
    return "timestep too small" in text.lower()


def run_timed(deck, name, workdir, end_marker="PTAP_END"):
    """Write the deck, run ngspice in batch mode and return its log and its own CPU seconds.

    The deck must echo end_marker as its last control line, because an aborted ASAP7
    run can exit with code 0. The CPU time is the child's own, so runs made at the same
    time from several threads are counted apart.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / (name + ".sp")
    path.write_text(deck)
    log = workdir / (name + ".log")
    errors = workdir / (name + ".err")
    with open(log, "w") as out, open(errors, "w") as err:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=workdir, stdout=out, stderr=err)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    text = log.read_text() + errors.read_text()
    log.write_text(text)
    errors.unlink()
    if process.returncode != 0:
        raise SimulationError("%s: ngspice exited with %d, see %s" % (name, process.returncode, log))
    for line in text.splitlines():
        lowered = line.lower()
        if "error" in lowered and "model issue" not in lowered:
            raise SimulationError("%s: %s (see %s)" % (name, line.strip(), log))
        if "timestep too small" in lowered or "aborted" in lowered:
            raise SimulationError("%s: %s (see %s)" % (name, line.strip(), log))
    if end_marker not in text:
        raise SimulationError("%s: run did not reach its end, see %s" % (name, log))
    return text, cpu


def side_by_side(calls, workers):
    """Results of (function, arguments...) calls run on that many threads, in the calls' order.

    Each call is meant to wait on one ngspice run, so workers is the number of runs at once.
    """
    if workers < 1:
        raise ValueError("workers must be at least 1")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(call[0], *call[1:]) for call in calls]
        return [future.result() for future in futures]


def measures(text, names):
    """Read 'name = value' lines that meas or echo printed; every name must be there."""
    values = {}
    for name in names:
        found = re.findall(r"^\s*%s\s*=\s*(%s)" % (re.escape(name), NUMBER), text, re.M)
        if not found:
            raise SimulationError("measure %s missing or failed" % name)
        values[name] = float(found[-1])
    return values


def set_params(text, values, name="deck"):
    """The deck text with each named .param set to its value; every name must stand in exactly one .param line."""
    for key, value in values.items():
        pattern = re.compile(r"(^\.param .*\b%s=)(\S+)" % re.escape(key), re.M)
        text, count = pattern.subn(lambda found: found.group(1) + "%.9g" % value, text)
        if count != 1:
            raise SimulationError("%s has no single .param %s" % (name, key))
    return text


def read_wrdata(path):
    """Columns of an ngspice wrdata file (pairs of time and value) as numpy arrays."""
    import numpy
    path = Path(path)
    if not path.exists():
        raise SimulationError("%s missing" % path)
    data = numpy.loadtxt(path, ndmin=2)
    if data.size == 0 or data.shape[1] % 2:
        raise SimulationError("%s has no usable columns" % path)
    time = data[:, 0]
    return time, data[:, 1::2]


# The nodes that benches/loop/loop_midscale.sp prints at the end of its held run: the converters'
# bias, every converter's inner nodes, and the shared buses between them.
HELD_NODES = re.compile(r"^((?:xconvbias|xconv\d+)\.\S+|vhold|ttail|vload|ctail|chg|hold)\[last\]\s*=\s*(%s)\s*$"
                        % NUMBER, re.M)
HELD_COUNT = 45  # 15 bias and bus nodes and three nodes of each of ten converters


def held_nodes(text):
    """(node, value) pairs of the held-state run's log, in the order it printed them."""
    found = HELD_NODES.findall(text)
    if len(found) < HELD_COUNT:
        raise SimulationError("held-state run gave %d nodes, %d expected" % (len(found), HELD_COUNT))
    return found


def operating_guide(bias_log):
    """.nodeset line of vp and ibias from the log of benches/loop/loop_bias.sp.

    The held-state deck finds no operating point at ff for some vctl without it
    (doc/failures/held-state-operating-point-ff.md).
    """
    values = measures(bias_log, ["vp", "ibias"])
    return ".nodeset v(vp)=%.6f v(ibias)=%.6f\n" % (values["vp"], values["ibias"])


# START CLAMPS
# ngspice's uic start sets the node voltages but not the charges inside the transistor
# models, and its first time step moves every high-impedance node: vctl by about 3 mV
# with every node of the blocks on it at their operating point, the hold bus by tens of
# millivolts, and the pump's replica amplifier for many cycles
# (doc/failures/loop-follower-start-kick.md). The whole IP has no operating point that
# ngspice finds, so a deck ties nodes to their initial values through switches that its
# own START CLAMPS section opens before the first reference edge. STORED_NODES are the
# converters' nodes that the noise decks tie; the loop decks tie every node they start.
STORED_NODES = re.compile(r"^(vhold|xconvbias\.vcm|xconv\d+\.(?:integ|steer))$")


def start_clamps(values, tag="c"):
    """A source and a closed switch (model swclamp, control startclamp) for each node.

    values maps a node's full name in the deck to its initial value; tag keeps the
    element names of two sets in one deck apart.
    """
    lines = []
    for k, (node, value) in enumerate(sorted(values.items())):
        lines.append("Vclamp_%s%d sclamp_%s%d 0 %.7g" % (tag, k, tag, k, float(value)))
        lines.append("Sclamp_%s%d sclamp_%s%d %s startclamp 0 swclamp on" % (tag, k, tag, k, node))
    return "\n".join(lines) + "\n"
