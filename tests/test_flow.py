import importlib.util
import json
from pathlib import Path

import pytest

_spec = importlib.util.spec_from_file_location(
    "flow_bench", Path(__file__).resolve().parent.parent / "benches" / "flow" / "flow.py")
flow = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(flow)


# DRC REPORT AND ROUTE LOG

DRC_TWO = """violation type: Short
\tsrcs: net:_0607_ net:VDD
\tbbox = (7.8990, 8.3530) - (7.9020, 8.3870) on Layer M3
violation type: Metal Spacing
\tsrcs: net:_0607_ net:VSS
\tbbox = (7.7970, 7.5430) - (7.8120, 7.5770) on Layer M3
"""
ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 419.
[INFO DRT-0199]   Number of violations = 12.
[INFO DRT-0199]   Number of violations = %d.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 3 pin violations.
[INFO ANT-0002] Found %d net violations.
[INFO ANT-0001] Found 0 pin violations.
"""


def test_drc_entries_counted():
    assert flow.parse_drc(DRC_TWO, ROUTE_LOG % (2, 0)) == 2


def test_empty_drc_report_is_clean():
    assert flow.parse_drc("", ROUTE_LOG % (0, 0)) == 0


@pytest.mark.parametrize("report, log", [
    (DRC_TWO, ROUTE_LOG % (0, 0)),                           # log disagrees
    ("", ROUTE_LOG % (2, 0)),                                 # entries lost
    (DRC_TWO, ""),                                            # no count in the log
    ("Short at M3\n", ROUTE_LOG % (1, 0)),                    # garbled
    ("\tsrcs: net:_0607_ net:VDD\n", ROUTE_LOG % (0, 0)),     # detail without an entry
])
def test_drc_report_missing_or_garbled(report, log):
    with pytest.raises(flow.BenchError):
        flow.parse_drc(report, log)


def test_antenna_last_check_counted():
    assert flow.parse_antenna(ROUTE_LOG % (0, 1)) == 1
    assert flow.parse_antenna(ROUTE_LOG % (0, 0)) == 0


def test_antenna_check_missing():
    with pytest.raises(flow.BenchError):
        flow.parse_antenna("[INFO DRT-0199]   Number of violations = 0.\n")


# SLACK REPORT

SLACK = """time_unit_s 9.999999960041972e-13
slow setup 5913.40934139922
slow hold 51.617016423060896
fast setup 6174.870861546081
fast hold 23.720518699668624
"""


def test_slack_read_in_ns():
    setup, hold, per_corner = flow.parse_slack(SLACK)
    assert setup == pytest.approx(5.913409, abs=1e-6)
    assert hold == pytest.approx(0.023721, abs=1e-6)
    assert per_corner["slow", "hold"] == pytest.approx(0.051617, abs=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_picked_in_either_order(order):
    lines = ["slow setup -120.0", "slow hold 80.0", "fast setup 310.0", "fast hold -4.5"][::order]
    setup, hold, _ = flow.parse_slack("\n".join(["time_unit_s 1e-12"] + lines))
    assert setup == pytest.approx(-0.120)
    assert hold == pytest.approx(-0.0045)


@pytest.mark.parametrize("worse", ["slow", "fast"])
def test_worst_corner_picked_whichever_corner(worse):
    values = {"slow": ("700", "30"), "fast": ("900", "50")}
    values[worse] = ("-2", "-7")
    text = "time_unit_s 1e-9\n" + "".join("%s setup %s\n%s hold %s\n" % (corner, values[corner][0], corner,
                                                                        values[corner][1]) for corner in values)
    setup, hold, _ = flow.parse_slack(text)
    assert (setup, hold) == (-2.0, -7.0)


@pytest.mark.parametrize("text", [
    "",
    SLACK.replace("time_unit_s 9.999999960041972e-13\n", ""),    # no unit
    SLACK.replace("fast hold 23.720518699668624\n", ""),         # corner missing
    SLACK.replace("5913.40934139922", "5,913.4"),                # garbled number
    SLACK + "slow setup 100.0\n",                                 # reported twice
    SLACK + "typical setup 100.0\n",                              # unknown corner
    SLACK.replace("6174.870861546081", "1e+42"),                 # no timed path
    SLACK.replace("51.617016423060896", "nan"),
    SLACK.replace("slow hold", "slow hold slack"),
])
def test_slack_report_missing_or_garbled(text):
    with pytest.raises(flow.BenchError):
        flow.parse_slack(text)


# FINAL METRICS

def test_size_read():
    text = json.dumps({"finish__design__instance__count__stdcell": 2334,
                       "finish__design__instance__area__stdcell": 268.17})
    assert flow.parse_size(text) == (2334, 268.17)


@pytest.mark.parametrize("text", ["", "{", json.dumps({"finish__design__instance__count__stdcell": 2334})])
def test_size_missing_or_garbled(text):
    with pytest.raises(flow.BenchError):
        flow.parse_size(text)


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.BenchError):
        flow.read(tmp_path / "6_corner_slack.rpt")
