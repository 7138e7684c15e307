import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RUN_SCRIPT = ROOT / "flow" / "run.sh"
DESIGN = Path("asap7") / "ptap_ctrl" / "base"
CORNERS = ("slow", "fast")

DRC_ENTRY = re.compile(r"^violation type:")
DRC_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.$")
UNIT_LINE = re.compile(r"^time_unit_s (\S+)$")
SLACK_LINE = re.compile(r"^(\S+) (setup|hold) (\S+)$")


class BenchError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise BenchError("no %s" % path)
    return path.read_text(errors="replace")


# ROUTING REPORTS
def counts(pattern, log):
    return [int(match.group(1)) for match in (pattern.search(line.rstrip()) for line in log.splitlines()) if match]


def parse_drc(report, log):
    """Violations left by the router: the DRC report's entries, which the route log's last count must equal."""
    entries = 0
    for line in report.splitlines():
        if DRC_ENTRY.match(line):
            entries += 1
        elif line.strip() and not (entries and line[0].isspace()):
            raise BenchError("DRC report: unparsed line: %s" % line)
    logged = counts(DRC_COUNT, log)
    if not logged:
        raise BenchError("route log gives no violation count")
    if logged[-1] != entries:
        raise BenchError("DRC report lists %d violations, route log %d" % (entries, logged[-1]))
    return entries


def parse_antenna(log):
    """Nets that break the antenna rule at the route step's last check."""
    logged = counts(ANTENNA_NETS, log)
    if not logged:
        raise BenchError("route log gives no antenna check")
    return logged[-1]


# SLACK REPORT
def number(text, line):
    try:
        return float(text)
    except ValueError:
        raise BenchError("slack report: unparsed number: %s" % line)


def parse_slack(text):
    """Worst setup and hold slack over the library corners in ns, and each corner's."""
    scale = None
    slack = {}
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        unit = UNIT_LINE.match(line)
        found = SLACK_LINE.match(line)
        if unit and scale is None:
            scale = number(unit.group(1), line)
        elif found and found.group(1) in CORNERS and found.group(1, 2) not in slack:
            slack[found.group(1, 2)] = number(found.group(3), line)
        else:
            raise BenchError("slack report: unparsed line: %s" % line)
    if scale is None or not 0 < scale < 1:
        raise BenchError("slack report gives no time unit")
    missing = ["%s %s" % (corner, kind) for corner in CORNERS for kind in ("setup", "hold")
               if (corner, kind) not in slack]
    if missing:
        raise BenchError("slack report lacks %s" % ", ".join(missing))

    # An unconstrained design reports an infinite slack, which must not pass as met.
    per_corner = {key: value * scale / 1e-9 for key, value in slack.items()}
    if not all(math.isfinite(value) and abs(value) < 1e6 for value in per_corner.values()):
        raise BenchError("slack report holds a slack with no timed path")
    setup = min(per_corner[corner, "setup"] for corner in CORNERS)
    hold = min(per_corner[corner, "hold"] for corner in CORNERS)
    return setup, hold, per_corner


# SIZE
def parse_size(text):
    """Standard cells and their area in um2 from the final report's metrics."""
    try:
        metrics = json.loads(text)
        return int(metrics["finish__design__instance__count__stdcell"]), \
            float(metrics["finish__design__instance__area__stdcell"])
    except (ValueError, KeyError, TypeError) as error:
        raise BenchError("final metrics unreadable: %s" % error)


def run_flow(workdir):
    # The stock flow skips every step whose results are newer than its inputs, so a left-over
    # run would be reported again.
    shutil.rmtree(workdir / "orfs", ignore_errors=True)
    log = workdir / "flow.log"
    started = time.monotonic()
    with open(log, "w") as output:
        result = subprocess.run(["sh", str(RUN_SCRIPT), str(workdir / "orfs")], cwd=ROOT, stdout=output,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "\n".join(read(log).splitlines()[-8:])
        raise BenchError("flow failed (exit %d, log %s):\n%s" % (result.returncode, log, tail))
    return time.monotonic() - started


def main():
    for name in ("FLOW_HOME", "SIGNOFF_DIR"):
        if name not in os.environ:
            raise BenchError("%s is not set" % name)
    workdir = Path(os.environ["SIGNOFF_DIR"]).resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    wall = run_flow(workdir)
    reports = workdir / "orfs" / "reports" / DESIGN
    logs = workdir / "orfs" / "logs" / DESIGN

    route_log = read(logs / "5_2_route.log")
    drc = parse_drc(read(reports / "5_route_drc.rpt"), route_log)
    antenna = parse_antenna(route_log)
    setup, hold, per_corner = parse_slack(read(reports / "6_corner_slack.rpt"))
    cells, area = parse_size(read(logs / "6_report.json"))

    for corner in CORNERS:
        print("%s corner: setup slack %.3f ns, hold slack %.3f ns"
              % (corner, per_corner[corner, "setup"], per_corner[corner, "hold"]))
    print("routing: %d DRC violations, %d antenna nets" % (drc, antenna))
    print("routed: %d standard cells, %.1f um2" % (cells, area))
    print("flow wall time: %.0f s" % wall)
    print("violations = %d" % (drc + antenna))
    print("setup_slack_ns = %.4f" % setup)
    print("hold_slack_ns = %.4f" % hold)


if __name__ == "__main__":
    try:
        main()
        used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
        print("flow bench: cpu %.1f s" % sum(u.ru_utime + u.ru_stime for u in used), file=sys.stderr)
    except BenchError as error:
        print("flow bench: %s" % error, file=sys.stderr)
        sys.exit(1)
