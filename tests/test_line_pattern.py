import importlib.util
import re
from pathlib import Path

import pytest

SOURCE = Path(__file__).resolve().parents[1] / "benches" / "line" / "line.py"
spec = importlib.util.spec_from_file_location("line_bench", SOURCE)
line = importlib.util.module_from_spec(spec)
spec.loader.exec_module(line)


def read(pattern, name):
    found = re.findall(r"^%s\s+(\S+)" % name, pattern, re.M)
    assert len(found) == 1
    return found[0]


def stop_time(pattern):
    return float(read(pattern, r"\.tran 1p"))


def last_fall(pattern):
    return float(read(pattern, r"\.csparam").split("=")[1])


def test_one_slot_ends_at_its_fall():
    pattern = line.stage_pattern([line.Slot(0, 0.35, 100e-12)], 0.7)
    # 1.15 * 100 ps + 100 ps high from the 300 ps lead, and as long again low
    assert last_fall(pattern) == pytest.approx(515e-12)
    assert stop_time(pattern) == pytest.approx(730e-12)


def test_last_of_two_slots():
    slots = [line.Slot(0, 0.35, 100e-12), line.Slot(0, 0.35, 100e-12)]
    pattern = line.stage_pattern(slots, 0.7)
    assert last_fall(pattern) == pytest.approx(945e-12)
    assert stop_time(pattern) == pytest.approx(1160e-12)
    assert slots[-1].rise + slots[-1].high == pytest.approx(last_fall(pattern))


def test_fall_before_stop_with_a_vctl_step():
    slots = [line.tight(63, 0.27, 700e-12), line.tight(63, 0.43, 300e-12), line.tight(0, 0.43, 100e-12)]
    pattern = line.stage_pattern(slots, 0.7)
    assert slots[-2].rise + slots[-2].high < last_fall(pattern) < stop_time(pattern)


def test_no_slots_fail():
    with pytest.raises(IndexError):
        line.stage_pattern([], 0.7)
