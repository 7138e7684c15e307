import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("loop_gains", ROOT / "benches" / "loop" / "gains.py")
gains = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(gains)

LOG = """calibration: code 8 locks at vctl 0.3405 V, line gain -6.91 ns/V, cpu 209 s
loop_gain_calibrated = 0.0575
  (loop_gain_calibrated from the calibration: pump current, line gain and loop capacitor)
settle_gain = 0.0669
loop_gain = 0.0677
model_error_pct = 23.47
model_loop_gain = 0.0518
"""


def write(folder, corner, text):
    path = folder / corner / "command.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)


def test_known_log_gives_each_k_in_its_column(tmp_path):
    write(tmp_path, "ss", LOG)
    lines = gains.table(tmp_path).splitlines()
    assert lines[0].split()[:5] == ["corner", "model", "transistors", "settling", "calibration"]
    words = lines[1].split()
    assert words[:5] == ["ss", "0.0518", "0.0677", "0.0669", "0.0575"]
    assert words[5] == "-23.5%"           # 0.0518 / 0.0677 - 1, model under transistors
    assert "23.5" in lines[1] and "(row 23.5%)" in lines[1]


def test_model_over_transistors_is_positive(tmp_path):
    write(tmp_path, "tt", LOG.replace("model_loop_gain = 0.0518", "model_loop_gain = 0.0745"))
    assert gains.table(tmp_path).splitlines()[1].split()[5] == "+10.0%"


def test_every_corner_a_row(tmp_path):
    write(tmp_path, "tt", LOG.replace("0.0518", "0.0996"))
    write(tmp_path, "ss", LOG)
    rows = gains.table(tmp_path).splitlines()[1:]
    assert [row.split()[0] for row in rows] == ["ss", "tt"]
    assert rows[1].split()[1] == "0.0996"


@pytest.mark.parametrize("name", ["model_loop_gain", "loop_gain", "settle_gain", "loop_gain_calibrated",
                                  "model_error_pct"])
def test_missing_figure_fails(tmp_path, name):
    write(tmp_path, "ss", "\n".join(line for line in LOG.splitlines() if not line.startswith(name + " ")))
    with pytest.raises(gains.GainError, match=name):
        gains.table(tmp_path)


def test_garbled_figure_fails(tmp_path):
    write(tmp_path, "ss", LOG.replace("settle_gain = 0.0669", "settle_gain = 0.06x9"))
    with pytest.raises(gains.GainError):
        gains.table(tmp_path)


def test_no_log_fails(tmp_path):
    with pytest.raises(gains.GainError):
        gains.table(tmp_path)
    assert gains.main(["gains.py", str(tmp_path)]) == 1
