import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from ptap import spice  # noqa: E402

DECK = Path(__file__).resolve().with_suffix(".sp")
ON_TIME = 5e-9
EDGE = 20e-12
HOLD = 200e-9
AFTER = 20e-9
BAND = 5e-3
LEAK_LEVELS_MV = (200, 270, 350, 430, 500)
REFERENCE_PERIOD = 2.5e-9
PUMP_CURRENT = 20e-6
CASES = (("mid", 0), ("mid", 1), ("fast", 0), ("fast", 1))
RATIOS = {"mid": 0.35 / 0.7, "fast": 0.46 / 0.7}
TAPS = ("vmid_tap", "vfast_tap", "vlo_tap", "vhi_tap")


def deck(preset, start):
    values = {
        "mid": int(preset == "mid"),
        "fast": int(preset == "fast"),
        "start": start,
        "on_time": "%gn" % (ON_TIME * 1e9),
        "hold": "%gn" % (HOLD * 1e9),
        "after": "%gn" % (AFTER * 1e9),
    }
    text = DECK.read_text()
    for name, value in values.items():
        text, count = re.subn(r"^(\.param\s+%s\s*=\s*)\S+" % name, lambda match: match.group(1) + str(value),
                              text, flags=re.M)
        if count != 1:
            raise spice.SimulationError("%s has no single .param %s" % (DECK.name, name))
    return text


def run_case(preset, start, workdir):
    name = "%s_from_%s" % (preset, "vdd" if start else "0")
    text = spice.run(deck(preset, start), name, workdir)
    for line in text.splitlines():
        if "failed" in line.lower():
            raise spice.SimulationError("%s: %s" % (name, line.strip()))
    names = TAPS + ("target", "supply_current", "leave", "settled_deviation", "settled", "held")
    names += tuple("off_%d" % level for level in LEAK_LEVELS_MV)
    return name, spice.measures(text, names)


def supply(env):
    found = re.search(r"^\s*\.param\s+vdd\s*=\s*(%s)" % spice.NUMBER, Path(env["SIGNOFF_HEADER"]).read_text(),
                      re.M | re.I)
    if not found:
        raise spice.SimulationError("no vdd in %s" % env["SIGNOFF_HEADER"])
    return float(found.group(1))


def main():
    env = spice.environment()
    vdd = supply(env)
    workdir = Path(env["SIGNOFF_DIR"])
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "header.sp").write_text(".include %s\n" % env["SIGNOFF_HEADER"])
    (workdir / "netlist.sp").write_text(".include %s\n" % env["SIGNOFF_NETLIST"])

    figures = {}
    worst_settle = 0.0
    worst_error = 0.0
    worst_release = 0.0
    worst_leak = 0.0
    unsettled = 0
    for preset, start in CASES:
        name, values = run_case(preset, start, workdir)
        tap = values["%s_tap" % ("vmid" if preset == "mid" else "vfast")]
        if abs(values["target"] - tap) > 1e-6:
            raise spice.SimulationError("%s: target %.4f V is not the %s tap" % (name, values["target"], preset))
        if preset == "mid" and start == 0:
            for tap_name in TAPS:
                figures[tap_name[:-4] + "_v"] = values[tap_name]
            figures["supply_at_vmid_uw"] = -values["supply_current"] * vdd * 1e6

        # SETTLING
        # A case still outside the band at the end of the preset reads as the whole window.
        if values["settled_deviation"] < BAND:
            settle = values["leave"] - (ON_TIME + EDGE / 2)
        else:
            settle = HOLD
            unsettled += 1
        figures[name + "_ns"] = settle * 1e9
        figures[name + "_v"] = values["settled"]
        worst_settle = max(worst_settle, settle)

        # ACCURACY
        for value in (values["settled"], values["held"]):
            error = value - RATIOS[preset] * vdd
            if abs(error) > abs(worst_error):
                worst_error = error
        release = values["held"] - values["settled"]
        if abs(release) > abs(worst_release):
            worst_release = release

        # OFF LEAKAGE
        for level in LEAK_LEVELS_MV:
            current = values["off_%d" % level]
            if abs(current) > abs(worst_leak):
                worst_leak = current

    figures["preset_settle_ns"] = worst_settle * 1e9
    figures["preset_unsettled"] = unsettled
    figures["preset_error_mv"] = worst_error * 1e3
    figures["release_step_mv"] = worst_release * 1e3
    figures["filter_leak_na"] = abs(worst_leak) * 1e9
    figures["filter_leak_signed_na"] = worst_leak * 1e9
    figures["leak_static_error_ps"] = abs(worst_leak) * REFERENCE_PERIOD / PUMP_CURRENT * 1e12
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))


if __name__ == "__main__":
    main()
