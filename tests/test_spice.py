import re

import pytest

from ptap import spice


def held_log(converters=10, value=0.31):
    """A held-state log as benches/loop/loop_midscale.sp prints it, with a few other lines."""
    lines = ["Note: no compatibility mode", "PTAP_NODES"]
    for node in ("vhold", "ttail", "vload", "ctail", "chg", "hold"):
        lines.append("%s[last] = %.6e" % (node, value))
    for node in ("vcm", "replica", "replica_drain", "cm_tail", "master_source", "dummy",
                 "dummy_source", "ref", "nbias"):
        lines.append("xconvbias.%s[last] = %.6e" % (node, value + 0.01))
    for inner in ("integ", "steer", "source"):
        for k in range(1, converters + 1):
            lines.append("xconv%d.%s[last] = %.6e" % (k, inner, value + k * 1e-3))
    lines.append("vdd[last] = 7.000000e-01")
    return "\n".join(lines) + "\n"


def test_held_nodes_reads_every_converter_and_bus_node():
    found = dict(spice.held_nodes(held_log()))
    assert len(found) == 45
    assert float(found["xconv7.steer"]) == pytest.approx(0.317)
    assert float(found["xconvbias.vcm"]) == pytest.approx(0.32)
    assert "vdd" not in found


def test_held_nodes_fails_on_a_short_log():
    with pytest.raises(spice.SimulationError):
        spice.held_nodes(held_log(converters=9))


def test_held_nodes_fails_on_a_garbled_log():
    with pytest.raises(spice.SimulationError):
        spice.held_nodes(held_log().replace("[last] =", "[last] :"))


def test_stored_nodes_are_the_bus_divider_integrators_and_steering_gates():
    names = [node for node, _ in spice.held_nodes(held_log())]
    stored = sorted(node for node in names if spice.STORED_NODES.match(node))
    assert len(stored) == 22
    assert "vhold" in stored and "xconvbias.vcm" in stored
    assert "xconv10.integ" in stored and "xconv1.steer" in stored
    assert "xconv1.source" not in stored and "ttail" not in stored


def test_start_clamps_tie_each_node_to_its_value():
    text = spice.start_clamps({"xtop.xline.vhold": 0.3279, "vctl": "0.3546"}, "v")
    sources = dict(re.findall(r"^Vclamp_(v\d+) \S+ 0 (\S+)$", text, re.M))
    switches = dict(re.findall(r"^Sclamp_(v\d+) \S+ (\S+) startclamp 0 swclamp on$", text, re.M))
    assert len(sources) == len(switches) == 2
    values = {switches[key]: float(sources[key]) for key in switches}
    assert values == {"xtop.xline.vhold": 0.3279, "vctl": 0.3546}


def test_operating_guide_reads_vp_and_ibias():
    log = "dn = 0.0000000000e+00\nibias = 3.3107452932e-01\nvp = 2.9670000000e-01\nvpp = 9.9e-01\n"
    assert spice.operating_guide(log) == ".nodeset v(vp)=0.296700 v(ibias)=0.331075\n"


def test_operating_guide_fails_without_vp():
    with pytest.raises(spice.SimulationError):
        spice.operating_guide("ibias = 3.3e-01\nvpp = 0.5\n")


def test_side_by_side_keeps_order():
    import time

    def wait(seconds, value):
        time.sleep(seconds)
        return value

    calls = [(wait, 0.05, "slow"), (wait, 0.0, "fast"), (wait, 0.02, "middle")]
    assert spice.side_by_side(calls, 2) == ["slow", "fast", "middle"]
    assert spice.side_by_side(calls, 1) == ["slow", "fast", "middle"]


def test_side_by_side_raises_a_failed_run():
    def fail():
        raise spice.SimulationError("ngspice stopped")

    with pytest.raises(spice.SimulationError):
        spice.side_by_side([(fail,), (len, "ab")], 2)
    with pytest.raises(ValueError):
        spice.side_by_side([(len, "ab")], 0)


def test_stopped_on_step_reads_the_log(tmp_path):
    (tmp_path / "chain.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 4.8e-10\n")
    (tmp_path / "other.log").write_text("Error: no such vector i(vtrim1)\n")
    assert spice.stopped_on_step(tmp_path, "chain", spice.SimulationError("chain: ngspice exited with 1"))
    assert not spice.stopped_on_step(tmp_path, "other", spice.SimulationError("other: ngspice exited with 1"))


def test_stopped_on_step_without_a_log_reads_the_error(tmp_path):
    assert spice.stopped_on_step(tmp_path, "gone", spice.SimulationError("gone: TRAN: Timestep too small"))
    assert not spice.stopped_on_step(tmp_path, "gone", spice.SimulationError("gone: ngspice exited with 1"))


def test_set_params_sets_each_named_param_once():
    deck = "* title\n.param period=2n stop=10n\n.param vctl=0.35\nR1 a b 1k\n"
    text = spice.set_params(deck, {"stop": 12e-9, "vctl": 0.3})
    assert ".param period=2n stop=1.2e-08\n" in text
    assert ".param vctl=0.3\n" in text
    assert "R1 a b 1k" in text


def test_set_params_refuses_a_missing_or_repeated_param():
    with pytest.raises(spice.SimulationError, match="vdd"):
        spice.set_params(".param period=2n\n", {"vdd": 0.7}, "bench.sp")
    with pytest.raises(spice.SimulationError, match="period"):
        spice.set_params(".param period=2n\n.param period=3n\n", {"period": 1e-9})


def test_set_params_takes_whole_names():
    text = spice.set_params(".param first_edge=1n edge=20p\n", {"edge": 3e-11})
    assert text == ".param first_edge=1n edge=3e-11\n"


def test_bench_cpu_counts_a_waited_child():
    import subprocess
    import sys
    before = spice.bench_cpu()
    subprocess.run([sys.executable, "-c", "sum(range(3000000))"], check=True)
    assert spice.bench_cpu() > before
