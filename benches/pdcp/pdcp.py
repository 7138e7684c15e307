import re
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from ptap import spice  # noqa: E402

PERIOD = 2e-9
EDGE = 20e-12
FIRST_EDGE = 0.5e-9
SOURCE_OHMS = 1e3
IBIAS = 20e-6
VCTL_HOLD = 0.35
HOLD_OHMS = 100
FAST_LINE_ERROR = -300e-12
SUPPLY_RAMP = 100e-12
PHASE_ERRORS_PS = (-40, -10, -2, 0, 2, 10, 40)
CYCLES_PER_ERROR = 2
VCTL_POINTS = (0.2, 0.35, 0.5)
IBIAS_POINTS = (10e-6, 20e-6, 40e-6)
VMID = 0.35
VFAST = 0.5
LADDER_OHMS = 100e3
SENSE_OHMS = 100e6
LINE_GAIN = 9e-9
LOOP_CAPACITANCE = 1.3e-12

# CYCLE PLAN
# Cycles 0 to 2 see a fast line with the pd disarmed. arm rises in the middle of
# cycle 1 and is retimed by the ref edge of cycle 2, so cycle 3 shows the first event.
# The supply ramps up because the dynamic nodes leave no operating point, so the
# retiming flop holds a random state until the first ref edge.
DISARMED_CYCLES = 3
ARM_TIME = FIRST_EDGE + 1.5 * PERIOD
ERRORS = [FAST_LINE_ERROR] * (DISARMED_CYCLES + 1)
for error_ps in PHASE_ERRORS_PS:
    ERRORS += [error_ps * 1e-12] * CYCLES_PER_ERROR
REF_EDGES = [FIRST_EDGE + k * PERIOD for k in range(len(ERRORS))]
STOP = REF_EDGES[-1] + PERIOD / 2


def header_parameter(header, name):
    found = re.search(r"^\s*\.param\s+%s\s*=\s*(%s)" % (name, spice.NUMBER), Path(header).read_text(), re.M | re.I)
    if not found:
        raise spice.SimulationError("no %s in %s" % (name, header))
    return float(found.group(1))


def clock(rising, vdd):
    points = [(0.0, 0.0)]
    for t in rising:
        points += [(t, 0.0), (t + EDGE, vdd), (t + PERIOD / 2, vdd), (t + PERIOD / 2 + EDGE, 0.0)]
    return " ".join("%.4e %.4g" % point for point in points)


def crossings(time, value, level, rising):
    above = value > level
    index = numpy.nonzero(above[1:] != above[:-1])[0]
    if rising:
        index = index[above[index + 1]]
    else:
        index = index[~above[index + 1]]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def pulses(time, value, level, start, stop):
    rises = crossings(time, value, level, True)
    falls = crossings(time, value, level, False)
    found = []
    for rise in rises[(rises >= start) & (rises < stop)]:
        after = falls[falls > rise]
        if after.size == 0:
            raise spice.SimulationError("pulse at %.1f ps never ends" % (rise * 1e12))
        found.append((rise, after[0] - rise))
    return found


def charge(time, current, start, stop):
    inside = (time >= start) & (time <= stop)
    if numpy.count_nonzero(inside) < 100:
        raise spice.SimulationError("too few points from %.3g to %.3g s" % (start, stop))
    return numpy.trapezoid(current[inside], time[inside])


# TRANSFER DECK
def transfer_deck(env, vdd):
    fb_edges = [t + e for t, e in zip(REF_EDGES, ERRORS)]
    arm = "0 0 %.4e 0 %.4e %.4g" % (ARM_TIME, ARM_TIME + EDGE, vdd)
    return f"""* pd and cp transfer
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
Vsupply vdd 0 PWL(0 0 {SUPPLY_RAMP:.4e} {vdd})
Vref ref_source 0 PWL({clock(REF_EDGES, vdd)})
Vfb fb_source 0 PWL({clock(fb_edges, vdd)})
Varm arm_source 0 PWL({arm})
Rref ref_source ref {SOURCE_OHMS}
Rfb fb_source fb {SOURCE_OHMS}
Rarm arm_source arm {SOURCE_OHMS}
Xpd ref fb arm up upb dn dnb vdd 0 ptap_pd
Xcp up upb dn dnb vctl ibias vdd 0 ptap_cp
Ibias vdd ibias {IBIAS}
Rhold vctl held {HOLD_OHMS}
Vhold held 0 {VCTL_HOLD}
.options method=trap
.control
tran 1p {STOP:.4e}
wrdata transfer.dat v(up) v(dn) v(upb) v(dnb) i(vhold)
echo PTAP_END
.endc
.end
"""


def transfer(env, vdd, workdir):
    spice.run(transfer_deck(env, vdd), "transfer", workdir)
    time, columns = spice.read_wrdata(Path(workdir) / "transfer.dat")
    up, dn, upb, _dnb, current = columns.T
    if time[-1] < STOP * 0.999:
        raise spice.SimulationError("transfer run ended at %.3g s" % time[-1])
    half = vdd / 2
    figures = {}

    # ARMING
    first_event = REF_EDGES[DISARMED_CYCLES] + FAST_LINE_ERROR
    settled = REF_EDGES[0] + PERIOD / 4
    early_up = pulses(time, up, half, settled, first_event - 50e-12)
    early_dn = pulses(time, dn, half, settled, first_event - 50e-12)
    figures["disarmed_pulses"] = len(early_up) + len(early_dn)
    armed_up = pulses(time, up, half, ARM_TIME, STOP)
    armed_dn = pulses(time, dn, half, ARM_TIME, STOP)
    if not armed_up or not armed_dn:
        raise spice.SimulationError("no up or dn pulse after arming")
    figures["armed_first_event_is_fb"] = int(armed_dn[0][0] < armed_up[0][0])
    figures["armed_first_dn_ps"] = armed_dn[0][1] * 1e12

    # IDLE CURRENT
    idle = charge(time, current, settled, REF_EDGES[DISARMED_CYCLES] - PERIOD / 2)
    idle_time = REF_EDGES[DISARMED_CYCLES] - PERIOD / 2 - settled
    figures["cp_idle_na"] = idle / idle_time * 1e9

    # CHARGE PER CYCLE
    charges = {}
    repeat = 0.0
    first = DISARMED_CYCLES + 1
    for n, error_ps in enumerate(PHASE_ERRORS_PS):
        k = first + n * CYCLES_PER_ERROR + CYCLES_PER_ERROR - 1
        centre = REF_EDGES[k]
        charges[error_ps] = charge(time, current, centre - PERIOD / 2, centre + PERIOD / 2) * 1e15
        previous = charge(time, current, centre - 1.5 * PERIOD, centre - PERIOD / 2) * 1e15
        repeat = max(repeat, abs(previous - charges[error_ps]))
        name = "charge_%s%dps_fc" % ("m" if error_ps < 0 else "p", abs(error_ps))
        figures[name] = charges[error_ps]

        if error_ps == 0:
            up_pulse = pulses(time, up, half, centre - PERIOD / 4, centre + PERIOD / 4)
            dn_pulse = pulses(time, dn, half, centre - PERIOD / 4, centre + PERIOD / 4)
            upb_falls = crossings(time, upb, half, False)
            upb_fall = upb_falls[(upb_falls > centre - PERIOD / 4) & (upb_falls < centre + PERIOD / 4)]
            if len(up_pulse) != 1 or len(dn_pulse) != 1 or upb_fall.size != 1:
                raise spice.SimulationError("no single up and dn pulse at zero phase error")
            figures["up_width_ps"] = up_pulse[0][1] * 1e12
            figures["dn_width_ps"] = dn_pulse[0][1] * 1e12
            figures["reset_pulse_ps"] = (up_pulse[0][1] + dn_pulse[0][1]) / 2 * 1e12
            figures["switch_skew_ps"] = (dn_pulse[0][0] - upb_fall[0]) * 1e12

    figures["repeat_fc"] = repeat

    errors = numpy.array(PHASE_ERRORS_PS, dtype=float)
    values = numpy.array([charges[e] for e in PHASE_ERRORS_PS])
    gain = numpy.polyfit(errors, values, 1)[0]
    figures["gain_fc_per_ps"] = gain
    figures["gain_up_fc_per_ps"] = (charges[40] - charges[0]) / 40
    figures["gain_dn_fc_per_ps"] = (charges[0] - charges[-40]) / 40
    inner = (charges[2] - charges[-2]) / 4
    outer = (charges[10] - charges[-10]) / 20
    # A dead zone of width w leaves the slope through +-2 ps at (1 - w / 4) of the outer one.
    figures["dead_zone_ps"] = max(0.0, 4 * (1 - inner / outer))
    figures["inner_slope_ratio"] = inner / outer
    figures["offset_ps"] = -charges[0] / outer
    return figures


# CHARGE PUMP DC DECK
# Both switches are held on, as during the reset pulse at lock, so vctl takes the
# difference of the two currents. With one side on alone the steered current would
# pull the replica loop off its balance, which a pulse is too short to do.
def pump_deck(env, vdd):
    return f"""* cp up and dn currents
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.param vcontrol={VCTL_POINTS[0]} ireference={IBIAS}
Vsupply vdd 0 {vdd}
Vlow low 0 0
Ibias vdd ibias {{ireference}}
Vhold vctl 0 {{vcontrol}}
Xcp vdd low vdd low vctl ibias vdd 0 ptap_cp
.control
foreach ireference {" ".join("%g" % i for i in IBIAS_POINTS)}
  foreach vcontrol {" ".join("%g" % v for v in VCTL_POINTS)}
    alterparam ireference=$ireference
    alterparam vcontrol=$vcontrol
    reset
    op
    echo "point $ireference $vcontrol $&i(vhold) $&@n.xcp.nup_on[ids] $&@n.xcp.ndn_on[ids]"
  end
end
echo PTAP_END
.endc
.end
"""


def pump(env, vdd, workdir):
    text = spice.run(pump_deck(env, vdd), "pump", workdir)
    rows = re.findall(r"^point (%s) (%s) (%s) (%s) (%s)" % ((spice.NUMBER,) * 5), text, re.M)
    if len(rows) != len(IBIAS_POINTS) * len(VCTL_POINTS):
        raise spice.SimulationError("pump sweep gave %d of %d points" % (
            len(rows), len(IBIAS_POINTS) * len(VCTL_POINTS)))
    figures = {}
    worst = {}
    for reference, vcontrol, net, up_switch, dn_switch in (tuple(float(x) for x in row) for row in rows):
        source = -up_switch
        sink = dn_switch
        if source <= 0 or sink <= 0:
            raise spice.SimulationError("pump current of the wrong sign at %g V" % vcontrol)
        if abs(net - (source - sink)) > 0.01 * sink:
            raise spice.SimulationError("switch currents do not add up at %g V" % vcontrol)
        mismatch = 200 * (source - sink) / (source + sink)
        key = round(reference * 1e6)
        if abs(mismatch) > abs(worst.get(key, 0.0)):
            worst[key] = mismatch
        if key == round(IBIAS * 1e6) and abs(vcontrol - VCTL_HOLD) < 1e-6:
            figures["icp_ua"] = (source + sink) / 2 * 1e6
            figures["icp_ratio"] = (source + sink) / 2 / reference
    figures["cp_mismatch_pct"] = worst[round(IBIAS * 1e6)]
    for key, value in worst.items():
        if key != round(IBIAS * 1e6):
            figures["cp_mismatch_%dua_pct" % key] = value
    return figures


# FILTER DECK
# The leakage is read across a 100 Mohm sense resistor, because the current of a
# voltage source resolves only about 5 pA here.
def filter_points(vdd):
    lines = []
    for vcontrol in VCTL_POINTS:
        for state, (mid, fast) in enumerate(((vdd, 0), (0, vdd)), start=1):
            lines += [
                "alterparam vcontrol=%g" % vcontrol,
                "alterparam mid=%g" % mid,
                "alterparam fast=%g" % fast,
                "reset",
                "op",
                'echo "point %d %g $&v(vctl_leak) $&i(vhold) $&v(vmid_on) $&v(vfast_on)"' % (state, vcontrol),
            ]
    return "\n".join(lines)


def filter_deck(env, vdd):
    return f"""* filter leakage and preset switches
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.param vcontrol={VCTL_POINTS[0]} mid=0 fast=0
Vsupply vdd 0 {vdd}
Vlow low 0 0
Vmid_source mid_source 0 {VMID}
Vfast_source fast_source 0 {VFAST}
Rmid_leak mid_source vmid_leak {LADDER_OHMS}
Rfast_leak fast_source vfast_leak {LADDER_OHMS}
Rmid_on mid_source vmid_on {LADDER_OHMS}
Rfast_on fast_source vfast_on {LADDER_OHMS}
Vpreset_mid preset_mid 0 {{mid}}
Vpreset_fast preset_fast 0 {{fast}}
Vsense held_leak 0 {{vcontrol}}
Rsense held_leak vctl_leak {SENSE_OHMS}
Xleak vctl_leak vmid_leak vfast_leak low low vdd 0 ptap_filter
Vhold vctl_on 0 {{vcontrol}}
Xon vctl_on vmid_on vfast_on preset_mid preset_fast vdd 0 ptap_filter
.control
{filter_points(vdd)}
echo PTAP_END
.endc
.end
"""


def filter_figures(env, vdd, workdir):
    text = spice.run(filter_deck(env, vdd), "filter", workdir)
    rows = re.findall(r"^point (\d) (%s) (%s) (%s) (%s) (%s)" % ((spice.NUMBER,) * 5), text, re.M)
    if len(rows) != 2 * len(VCTL_POINTS):
        raise spice.SimulationError("filter sweep gave %d of %d points" % (len(rows), 2 * len(VCTL_POINTS)))
    leak = 0.0
    on_ohms = []
    for state, vcontrol, vctl_leak, current, vmid, vfast in rows:
        state, vcontrol, current = int(state), float(vcontrol), float(current)
        leak = max(leak, abs(vcontrol - float(vctl_leak)) / SENSE_OHMS)
        tap = float(vmid) if state == 1 else float(vfast)
        # a point where vctl sits on the tap carries no current to divide by
        if abs(current) > 1e-9:
            on_ohms.append((tap - vcontrol) / current)
    if not on_ohms:
        raise spice.SimulationError("no filter point carried current through a preset switch")
    droop = leak * PERIOD / (LOOP_CAPACITANCE * header_parameter(env["SIGNOFF_HEADER"], "cscale"))
    return {
        "filter_leak_na": leak * 1e9,
        "filter_leak_ps": droop * LINE_GAIN * 1e12,
        "filter_ron_kohm": max(on_ohms) / 1e3,
    }


def main():
    env = spice.environment()
    vdd = header_parameter(env["SIGNOFF_HEADER"], "vdd")
    workdir = env["SIGNOFF_DIR"]
    figures = {}
    figures.update(transfer(env, vdd, workdir))
    figures.update(pump(env, vdd, workdir))
    figures.update(filter_figures(env, vdd, workdir))
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))


if __name__ == "__main__":
    main()
