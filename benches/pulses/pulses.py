"""Edges that survive the line at the slow corner with an uneven reference duty."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from ptap import measure, spice  # noqa: E402

PERIOD = 2e-9
CYCLES = 7
COUNTED = 3
CODES = (32, 63)
DUTIES = (0.4, 0.6)
STAGES = 10


def deck(env, code, duty):
    lines = ["ptap line pulses", ".include %s" % env["SIGNOFF_HEADER"], ".include %s" % env["SIGNOFF_NETLIST"],
             "Vdd vdd 0 {vdd}", "Vctl vctl 0 {0.5*vdd}", "Vload load 0 {vdd}",
             "Xbias vctl vp ibias vmid vfast vlo vhi vdd 0 ptap_bias", "Vibias ibias 0 {0.5*vdd}"]
    for bit in range(6):
        lines.append("Vb%d bs%d 0 {%d*vdd}" % (bit, bit, (code >> bit) & 1))
        lines.append("Rb%d bs%d b%d 1k" % (bit, bit, bit))
    high = duty * PERIOD
    lines.append("Vrp rp 0 PULSE(0 {vdd} 0.3n 20p 20p %gp %gp)" % (high * 1e12 - 20, PERIOD * 1e12))
    lines.append("Vrn rn 0 PULSE({vdd} 0 0.3n 20p 20p %gp %gp)" % (high * 1e12 - 20, PERIOD * 1e12))
    lines.append("Rrp rp t0p 500")
    lines.append("Rrn rn t0n 500")
    for stage in range(1, STAGES + 1):
        lines.append("X%d t%dp t%dn t%dp t%dn vp trim%d load b0 b1 b2 b3 b4 b5 q%d_0 q%d_1 q%d_2 q%d_3 q%d_4 q%d_5 vdd 0 ptap_stage"
                     % ((stage, stage - 1, stage - 1, stage, stage, stage) + (stage,) * 6))
        for bit in range(6):
            lines.append(".ic v(q%d_%d)={%d*vdd}" % (stage, bit, (code >> bit) & 1))
    stop = 0.3e-9 + CYCLES * PERIOD
    lines += [".tran 1p %gp" % (stop * 1e12), ".control", "run",
              "wrdata pulses.dat v(t0p) v(t5p) v(t10p)", "echo PTAP_END", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    env = spice.environment()
    work = Path(env["SIGNOFF_DIR"])
    vdd = spice.parameter("vdd", 0.7)
    for code in CODES:
        for duty in DUTIES:
            name = "code%d_duty%d" % (code, round(duty * 100))
            spice.run(deck(env, code, duty), name, work / name)
            t, columns = spice.read_wrdata(work / name / "pulses.dat")
            counts = []
            widths = []
            for column in range(3):
                rises = measure.edges(t, columns[:, column], 0.5 * vdd, rising=True)
                falls = measure.edges(t, columns[:, column], 0.5 * vdd, rising=False)
                counted = rises[rises > t[-1] - COUNTED * PERIOD]
                counts.append(len(counted))
                whole = [fall - rise for rise in counted[:-1] for fall in falls[falls > rise][:1]]
                widths.append(whole[-1] / PERIOD * 100 if whole else 0.0)
            print("edges_tap10_%s = %d" % (name, counts[2]))
            print("edges_tap0_%s = %d" % (name, counts[0]))
            print("high_pct_tap0_%s = %.2f" % (name, widths[0]))
            print("high_pct_tap10_%s = %.2f" % (name, widths[2]))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as exc:
        print("pulses bench failed: %s" % exc, file=sys.stderr)
        sys.exit(1)
