import os
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONTROLLER = ROOT / "rtl" / "ptap_ctrl.sv"
RESET_BENCH = ROOT / "rtl" / "tb" / "ptap_ctrl_reset_tb.sv"
LOGIC_BENCH = ROOT / "rtl" / "tb" / "ptap_logic_tb.sv"
MODEL = ROOT / "model"
PARAMETERS = ROOT / "tests" / "cases"
TOOLS = ("iverilog", "vvp", "verilator")
WORKERS = 2

# CASES
# name, parameter set, plusargs. Every case is one run of the bench from reset, with its
# own simulated-time limit in microseconds.
START = ("+case=start",)
MISMATCH = ("+mismatch=0.03",)
CASES = (
    ("start_400_correction", "tt", START + MISMATCH + ("+ref_mhz=400", "+mode=1", "+seed=1")),
    ("start_400_fallback", "tt", START + MISMATCH + ("+ref_mhz=400", "+mode=0", "+seed=2")),
    ("start_500_correction", "tt", START + MISMATCH + ("+ref_mhz=500", "+mode=1", "+seed=3")),
    ("start_500_fallback", "tt", START + MISMATCH + ("+ref_mhz=500", "+mode=0", "+seed=4")),
    ("search_ss_105c_500", "ss", START + MISMATCH + ("+ref_mhz=500", "+temp_c=105", "+seed=5")),
    ("search_ff_m40c_400", "ff", START + MISMATCH + ("+ref_mhz=400", "+temp_c=-40", "+seed=6")),
    ("cal_fail_125mhz", "tt", ("+case=cal_fail", "+ref_mhz=125")),
    # The next four cases put the line on more than one period, where the model's converters
    # stop the run on a negative wrap interval, so they run in fallback mode. The false-lock
    # and restart logic they check does not depend on the mode.
    ("cal_fail_1200mhz", "tt", ("+case=cal_fail", "+ref_mhz=1200", "+mode=0")),
    ("pause_50ns", "tt", MISMATCH + ("+case=pause", "+ref_mhz=500", "+mode=0", "+seed=7")),
    ("false_lock_two_periods", "tt", ("+case=false_lock", "+ref_mhz=500", "+mode=0", "+code=63")),
    ("lol_reference_step", "tt", ("+case=lol", "+ref_mhz=500", "+to_mhz=800", "+mode=0")),
    ("duty_40", "tt", ("+case=duty", "+ref_mhz=500", "+duty=0.4", "+samples=10000", "+seed=11")),
    ("duty_50", "tt", ("+case=duty", "+ref_mhz=500", "+duty=0.5", "+samples=10000", "+seed=12")),
    ("duty_60", "tt", ("+case=duty", "+ref_mhz=500", "+duty=0.6", "+samples=10000", "+seed=13")),
    ("drift_across_bands", "tt", MISMATCH + ("+case=drift", "+ref_mhz=400", "+temp_c=105", "+cold_c=-40",
                                             "+short_ps=2000", "+long_ps=3500", "+ramp_us=40", "+seed=8")),
    ("registers", "tt", MISMATCH + ("+case=registers", "+ref_mhz=500", "+code=13", "+seed=9")),
)
LIMIT_US = 400

CASE_LINE = re.compile(r"^case (\S+): (pass|MISS)\b(.*)$")
DONE_LINE = re.compile(r"^logic bench done: (\d+) cases, (\d+) misses$")
UNKNOWN_LINE = re.compile(r"^unknown output bits = (\d+)$")


class BenchError(Exception):
    pass


# LOG PARSING
def parse_reset(text):
    """Unknown output bits from the reset test's log."""
    found = [UNKNOWN_LINE.match(line.strip()) for line in text.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise BenchError("reset test printed %d counts of unknown output bits" % len(found))
    return int(found[0].group(1))


def parse_case(text, name):
    """Verdict and detail of one case from its run's log."""
    verdicts = []
    done = None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("case "):
            match = CASE_LINE.match(line)
            if not match:
                raise BenchError("%s: unparsed line: %s" % (name, line))
            if match.group(1) != name:
                raise BenchError("%s: verdict for %s" % (name, match.group(1)))
            verdicts.append((match.group(2) == "pass", match.group(3).lstrip(" ,;")))
        elif line.startswith("logic bench done"):
            done = DONE_LINE.match(line)
            if not done:
                raise BenchError("%s: unparsed summary: %s" % (name, line))
    if done is None:
        raise BenchError("%s: run ended without its summary" % name)
    if len(verdicts) != 1 or int(done.group(1)) != 1:
        raise BenchError("%s: %d verdicts for one case" % (name, len(verdicts)))
    if int(done.group(2)) != (0 if verdicts[0][0] else 1):
        raise BenchError("%s: summary disagrees with the verdict" % name)
    return verdicts[0]


def report(cases, verdicts):
    """One listed line a case, and the count of misses."""
    if len(cases) != len(verdicts):
        raise BenchError("%d verdicts for %d cases" % (len(verdicts), len(cases)))
    lines = []
    failures = 0
    for (name, _, _), (passed, detail) in zip(cases, verdicts):
        lines.append("case %s: %s, %s" % (name, "pass" if passed else "MISS", detail))
        failures += not passed
    return lines, failures


# SOURCES
def model_sources(folder=MODEL):
    """The model's files, packages first, as Verilator needs them."""
    top = folder / "ptap_model.sv"
    if not top.is_file():
        raise BenchError("no %s" % top)
    files = sorted(folder.glob("*.sv"))
    packages = [path for path in files if re.search(r"^\s*package\s", path.read_text(), re.M)]
    return packages + [path for path in files if path not in packages]


def run(command, log, cwd):
    result = subprocess.run([str(part) for part in command], cwd=cwd, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-5:])
        raise BenchError("%s failed (exit %d, log %s):\n%s" % (Path(command[0]).name, result.returncode, log, tail))
    return result.stdout


# RESET TEST, ICARUS
def reset_test(workdir):
    run(["iverilog", "-g2012", "-o", workdir / "reset.vvp", RESET_BENCH, CONTROLLER], workdir / "reset_build.log",
        workdir)
    text = run(["vvp", "-n", workdir / "reset.vvp"], workdir / "reset_run.log", workdir)
    return parse_reset(text)


# LOGIC BENCH, VERILATOR
def build_bench(workdir):
    # The model's own files raise lint warnings, so warnings do not stop the build.
    command = ["verilator", "--binary", "--timing", "-j", "2", "-Wno-fatal", "--top-module", "ptap_logic_tb",
               "-Mdir", workdir / "obj", "-o", "logic_tb"]
    command += model_sources() + [CONTROLLER, LOGIC_BENCH]
    run(command, workdir / "bench_build.log", workdir)
    return workdir / "obj" / "logic_tb"


def run_case(binary, workdir, case):
    name, corner, plusargs = case
    params = PARAMETERS / ("model_params_%s.txt" % corner)
    if not params.is_file():
        raise BenchError("%s: no parameter set %s" % (name, params))
    command = [binary, "+name=%s" % name, "+params=%s" % params, "+limit_us=%d" % LIMIT_US] + list(plusargs)
    text = run(command, workdir / ("case_%s.log" % name), workdir)
    return parse_case(text, name)


def main():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise BenchError("not on PATH: %s" % ", ".join(missing))
    if "SIGNOFF_DIR" not in os.environ:
        raise BenchError("SIGNOFF_DIR is not set")
    workdir = Path(os.environ["SIGNOFF_DIR"]).resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    unknown = reset_test(workdir)
    binary = build_bench(workdir)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        verdicts = list(pool.map(lambda case: run_case(binary, workdir, case), CASES))

    lines, failures = report(CASES, verdicts)
    for line in lines:
        print(line)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("cpu of builds and runs: %.1f s" % (cpu.ru_utime + cpu.ru_stime))
    print("failures = %d" % failures)
    print("unknown_outputs = %d" % unknown)


if __name__ == "__main__":
    try:
        main()
        used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
        print("logic bench: cpu %.1f s" % sum(u.ru_utime + u.ru_stime for u in used), file=sys.stderr)
    except BenchError as error:
        print("logic bench: %s" % error, file=sys.stderr)
        sys.exit(1)
