import numpy as np
import pytest

from ptap import model_run as mr

HEAD = "@mark t_ps=20000.000 name=reset\n@signal t_ps=27000.000 name=preset_mid value=1\n"
TAIL = "@trim t_ps=90000.000 worst_ps=0.1289 rail_ps=30.0000\n@end t_ps=90000.000 cycles=3\n"
CYCLES = ("@cycle n=0 t_ps=23000.000 e_ps=-366.3500 vctl_v=0.350000\n"
          "@cycle n=1 t_ps=25000.000 e_ps=12.5000 vctl_v=0.351000\n"
          "@cycle n=2 t_ps=27000.000 e_ps=-3.2500 vctl_v=0.352000\n")


def cycle_text(errors, period=2000.0, start="reset", at=0.0):
    lines = ["@mark t_ps=%.3f name=%s" % (at, start)]
    lines += ["@cycle n=%d t_ps=%.3f e_ps=%.4f vctl_v=0.35" % (n, at + (n + 1) * period, e)
              for n, e in enumerate(errors)]
    lines.append("@end t_ps=%.3f cycles=%d" % (at + (len(errors) + 1) * period, len(errors)))
    return "\n".join(lines) + "\n"


# PARSING

def test_records_read_with_their_types():
    text = ("Verilator banner\n" + HEAD + CYCLES + "@code t_ps=171000.000 stage=10 code=8\n" + TAIL
            + "- ptap_model_tb.sv:156: Verilog $finish\n")
    records = mr.parse(text)
    assert records.column("cycle", "e_ps") == pytest.approx([-366.35, 12.5, -3.25])
    assert records.column("cycle", "n").tolist() == [0, 1, 2]
    assert records.rows["code"] == [{"t_ps": 171000.0, "stage": 10, "code": 8}]
    assert records.rows["signal"][0]["name"] == "preset_mid"
    assert records.mark("reset") == 20000.0
    assert records.end["cycles"] == 3
    assert records.rows["trim"][0]["worst_ps"] == pytest.approx(0.1289)


@pytest.mark.parametrize("bad", [
    "@cycle n=3 t_ps=29000.000 e_ps=-3.2500\n",                          # a field short
    "@cycle n=3 t_ps=29000.000 e_ps=abc vctl_v=0.35\n",                  # not a number
    "@cycle n=3 t_ps=29000.000 e_ps=nan vctl_v=0.35\n",                  # not finite
    "@cycle n=3 t_ps=29000.000 vctl_v=0.35 e_ps=1.0\n",                  # keys swapped
    "@cycle n=3.5 t_ps=29000.000 e_ps=1.0 vctl_v=0.35\n",                # index not whole
    "@cycle n=1 t_ps=29000.000 e_ps=1.0 vctl_v=0.35\n",                  # out of order
    "@bin t_ps=1 cycles=64 e_min_ps=0 e_max_ps=1 vctl_v=0.3 temp_c=\n",  # empty value
    "@phase t_ps=1 name=x\n",                                            # unknown record
    "@\n",
    "[31000] %Error: ptap_convarray.sv:92: Assertion failed in dut.converters: trim 3 on its rail\n",
    "[0] %Fatal: ptap_params.sv:30: no value for vdd_v\n",
])
def test_garbled_or_failed_output_fails(bad):
    with pytest.raises(mr.ModelError):
        mr.parse(HEAD + CYCLES + bad + TAIL)


@pytest.mark.parametrize("text", ["", HEAD + CYCLES, HEAD + CYCLES + TAIL + TAIL,
                                  HEAD + CYCLES + TAIL + "@cycle n=9 t_ps=1 e_ps=1 vctl_v=1\n"])
def test_missing_or_doubled_end_fails(text):
    with pytest.raises(mr.ModelError):
        mr.parse(text)


def test_missing_mark_fails():
    with pytest.raises(mr.ModelError):
        mr.parse(CYCLES + TAIL).mark("reset")


# LOCK TIME

def test_lock_time_of_a_decay():
    # 100 (0.8)^n first falls under 15 at n = 9, the cycle recorded at 10 periods
    errors = 100.0 * 0.8 ** np.arange(600)
    at, index = mr.lock_time(mr.parse(cycle_text(errors, at=5000.0)), 15.0, 100000.0)
    assert index == 9
    assert at == pytest.approx(10 * 2000.0)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_lock_time_restarts_after_a_late_excursion(sign):
    errors = sign * 100.0 * 0.8 ** np.arange(600)
    errors[40] = -sign * 15.5
    at, index = mr.lock_time(mr.parse(cycle_text(errors)), 15.0, 100000.0)
    assert index == 41
    assert at == pytest.approx(42 * 2000.0)


def test_lock_time_needs_the_hold():
    errors = 100.0 * 0.8 ** np.arange(60)
    with pytest.raises(mr.ModelError):
        mr.lock_time(mr.parse(cycle_text(errors)), 15.0, 200000.0)


def test_lock_never_reached_says_where_it_got():
    errors = np.full(600, 40.0)
    errors[300] = 16.0
    with pytest.raises(mr.ModelError, match="smallest 16.00 ps"):
        mr.lock_time(mr.parse(cycle_text(errors)), 15.0, 1000.0)


# RAMP

def ramp_text(peaks, flags=()):
    lines = ["@mark t_ps=1000.000 name=ramp_start"]
    for k, (low, high) in enumerate(peaks):
        lines.append("@bin t_ps=%.3f cycles=64 e_min_ps=%g e_max_ps=%g vctl_v=0.3 temp_c=0 trim_ps=0.1"
                     % (1000.0 + 128000.0 * (k + 1), low, high))
    end = 1000.0 + 128000.0 * len(peaks)
    lines.append("@mark t_ps=%.3f name=ramp_end" % end)
    lines.append("@bin t_ps=%.3f cycles=64 e_min_ps=-99 e_max_ps=99 vctl_v=0.3 temp_c=0 trim_ps=0.1"
                 % (end + 128000.0))
    for name, at in flags:
        lines.append("@signal t_ps=%.3f name=%s value=1" % (at, name))
    lines.append("@end t_ps=%.3f cycles=1" % (end + 200000.0))
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("peaks, expected", [([(-1.0, 0.5), (-0.2, 7.5)], 7.5), ([(-7.5, 0.5), (-0.2, 1.0)], 7.5),
                                             ([(2.0, 3.0), (-9.0, -4.0)], 9.0)])
def test_ramp_peak_either_sign_and_order(peaks, expected):
    summary = mr.ramp_summary(mr.parse(ramp_text(peaks)))
    assert summary["peak_ps"] == expected
    assert summary["cycles"] == 128


def test_ramp_counts_flags_inside_only():
    flags = [("lol", 500.0), ("lol", 60000.0), ("false_lock", 70000.0), ("lol", 600000.0)]
    summary = mr.ramp_summary(mr.parse(ramp_text([(-1.0, 1.0), (-1.0, 1.0)], flags)))
    assert summary["lol_flags"] == 1
    assert summary["false_lock_flags"] == 1


def test_ramp_without_bins_fails():
    text = "@mark t_ps=1.000 name=ramp_start\n@mark t_ps=2.000 name=ramp_end\n@end t_ps=3.000 cycles=0\n"
    with pytest.raises(mr.ModelError):
        mr.ramp_summary(mr.parse(text))


# SOURCES

def test_sources_put_the_package_first_and_the_controller_last():
    files = mr.sources("ptap_model_tb")
    assert files[0].name == "ptap_params.sv"
    assert files[-1] == mr.CONTROLLER
    assert mr.MODEL / "ptap_model.sv" in files


def test_unknown_testbench_fails():
    with pytest.raises(mr.ModelError):
        mr.sources("no_such_tb")


# BUILD

@pytest.mark.parametrize("short, level", [(False, "OPT_FAST=-O1"), (True, "OPT_FAST=-O0")])
def test_build_optimisation(tmp_path, monkeypatch, short, level):
    commands = []

    def child(command, log, cwd):
        commands.append(command)
        binary = tmp_path / "obj_ptap_model_tb" / "ptap_model_tb"
        binary.parent.mkdir(exist_ok=True)
        binary.write_text("")
        return 0, 1.0

    monkeypatch.setattr(mr, "_child", child)
    mr.build("ptap_model_tb", tmp_path, jobs=1, short=short)
    flags = commands[0][commands[0].index("-MAKEFLAGS") + 1]
    assert flags.split()[0] == level
    assert not any("march" in word for word in commands[0])


def test_failed_build_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(mr, "_child", lambda command, log, cwd: (2, 1.0))
    with pytest.raises(mr.ModelError):
        mr.build("ptap_model_tb", tmp_path, jobs=1, short=True)
