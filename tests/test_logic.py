import importlib.util
from pathlib import Path

import pytest

_spec = importlib.util.spec_from_file_location(
    "logic_bench", Path(__file__).resolve().parent.parent / "benches" / "logic" / "logic.py")
logic = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(logic)


# RESET TEST LOG

def test_reset_count_read():
    text = "reset test: checks 428, states visited 5, unknown during reset 0\nunknown output bits = 16\n"
    assert logic.parse_reset(text) == 16


@pytest.mark.parametrize("text", [
    "reset test: checks 428\n",
    "unknown output bits = x\n",
    "unknown output bits = 0\nunknown output bits = 0\n",
    "",
])
def test_reset_log_missing_or_garbled(text):
    with pytest.raises(logic.BenchError):
        logic.parse_reset(text)


# CASE LOGS

PASSED = "case duty_40: pass, 10000 samples at 40% duty\nlogic bench done: 1 cases, 0 misses\n"
MISSED = "case duty_40: MISS lol raised 2 times; line 0.07 ps off\nlogic bench done: 1 cases, 1 misses\n"


def test_case_pass_read():
    assert logic.parse_case(PASSED, "duty_40") == (True, "10000 samples at 40% duty")


def test_case_miss_read():
    passed, detail = logic.parse_case(MISSED, "duty_40")
    assert not passed
    assert detail.startswith("lol raised 2 times")


@pytest.mark.parametrize("text", [
    "case duty_40: pass, fine\n",                                            # no summary
    "case duty_40: pass, fine\nlogic bench done: 1 cases, 1 misses\n",       # summary disagrees
    "case duty_40: MISS lol\nlogic bench done: 1 cases, 0 misses\n",         # summary disagrees
    "case duty_50: pass, fine\nlogic bench done: 1 cases, 0 misses\n",       # another case
    "case duty_40: maybe\nlogic bench done: 1 cases, 0 misses\n",            # garbled verdict
    "case duty_40: pass\ncase duty_40: pass\nlogic bench done: 1 cases, 0 misses\n",
    "logic bench done: 1 cases, 0 misses\n",                                 # no verdict
    "case duty_40: pass\nlogic bench done: one case\n",                      # garbled summary
])
def test_case_log_missing_or_garbled(text):
    with pytest.raises(logic.BenchError):
        logic.parse_case(text, "duty_40")


# FAILURES FIGURE

@pytest.mark.parametrize("order", [1, -1])
def test_failures_count_misses_in_either_order(order):
    cases = [("a", "tt", ()), ("b", "tt", ()), ("c", "ss", ())][::order]
    verdicts = [(True, "x"), (False, "y"), (False, "z")][::order]
    lines, failures = logic.report(cases, verdicts)
    assert failures == 2
    assert sum(": MISS," in line for line in lines) == 2


def test_failures_refuse_missing_verdicts():
    with pytest.raises(logic.BenchError):
        logic.report([("a", "tt", ()), ("b", "tt", ())], [(True, "x")])


# MODEL SOURCES

def test_model_packages_first(tmp_path):
    (tmp_path / "ptap_model.sv").write_text("module ptap_model; endmodule\n")
    (tmp_path / "ptap_a.sv").write_text("module ptap_a; endmodule\n")
    (tmp_path / "ptap_z.sv").write_text("// constants\npackage ptap_z;\nendpackage\n")
    names = [path.name for path in logic.model_sources(tmp_path)]
    assert names == ["ptap_z.sv", "ptap_a.sv", "ptap_model.sv"]


def test_model_missing(tmp_path):
    (tmp_path / "ptap_a.sv").write_text("module ptap_a; endmodule\n")
    with pytest.raises(logic.BenchError):
        logic.model_sources(tmp_path)
