"""Writes doc/area.rst, the estimated area of each block of the IP, from the netlists under spice/."""

import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "doc" / "area.rst"

# ASAP7 standard-cell site: one poly pitch wide, ten fin pitches high
FIN_PITCH_UM = 0.027
POLY_PITCH_UM = 0.054
SITE = "asap7sc7p5t"
CELL_LEF = "platforms/asap7/lef/asap7sc7p5t_28_R_1x_220121a.lef"
GATE_LENGTH_M = 20e-9      # the kit cells' drawn length

# ESTIMATE
# A device takes its fins plus one fin pitch of cut above and below, and one poly pitch
# a finger of minimum length plus one for its diffusion break. Guard rings, wells,
# contacts and local routing are then an allowance of three times the devices.
EDGE_FINS = 2
DEVICE_ALLOWANCE = 3.0
# ASAP7 has no capacitor or resistor device; a stacked-metal finger capacitor and a
# narrow gate-poly resistor are assumed.
CAP_DENSITY_FF_PER_UM2 = 2.0
RESISTOR_UM2_PER_KOHM = 0.04
# Resistors over this value stand for leakage or start-up paths, not drawn resistors.
LARGEST_DRAWN_OHMS = 1e6

BLOCKS = ["ptap_refbuf", "ptap_stage", "ptap_conv", "ptap_convbias", "ptap_edge", "ptap_comb", "ptap_outbuf",
          "ptap_pd", "ptap_cp", "ptap_filter", "ptap_bias", "ptap_sample", "ptap_refdiv"]
TOP = "ptap_top"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ValueError("not a number: %r" % text)
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def value(text, params):
    """A netlist value: a number, or {expression} of numbers and the parameters given."""
    text = text.strip()
    if not text.startswith("{"):
        return number(text)
    expression = text.strip("{}")
    names = dict(params, rscale=1.0, cscale=1.0, cwire=0.0)
    parts = re.split(r"([*/+()-])", expression)
    python = []
    for part in parts:
        part = part.strip()
        if not part or part in "*/+()-":
            python.append(part)
        elif part in names:
            python.append(repr(names[part]))
        else:
            python.append(repr(number(part)))
    return float(eval("".join(python), {"__builtins__": {}}))


class Subcircuit:
    def __init__(self, name, defaults):
        self.name = name
        self.defaults = defaults
        self.devices = []      # (nfin, length)
        self.capacitors = []   # value text
        self.resistors = []
        self.instances = []    # (subcircuit, params)


def parse(paths):
    circuits = {}
    current = None
    for path in paths:
        for line in path.read_text().splitlines():
            line = line.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            tokens = line.split()
            head = tokens[0].lower()
            if head == ".subckt":
                defaults = dict(token.split("=", 1) for token in tokens[2:] if "=" in token)
                current = circuits[tokens[1]] = Subcircuit(tokens[1], defaults)
            elif head == ".ends":
                current = None
            elif current is None:
                continue
            elif head[0] == "n":
                fields = dict(token.split("=", 1) for token in tokens if "=" in token)
                current.devices.append((fields["nfin"], fields.get("l")))
            elif head[0] == "c":
                current.capacitors.append(tokens[3])
            elif head[0] == "r":
                current.resistors.append(tokens[3])
            elif head[0] == "x":
                params = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
                name = [token for token in tokens[1:] if "=" not in token][-1]
                current.instances.append((name, params))
    return circuits


def cell_sizes(lef):
    sizes, macro = {}, None
    for line in lef.read_text().splitlines():
        tokens = line.split()
        if tokens[:1] == ["MACRO"]:
            macro = tokens[1]
        elif tokens[:1] == ["SIZE"] and macro:
            sizes[macro] = float(tokens[1]) * float(tokens[3])
    return sizes


class Tally:
    def __init__(self):
        self.fins = 0
        self.device_um2 = 0.0
        self.cap_f = 0.0
        self.ohms = 0.0
        self.cell_um2 = 0.0

    def add(self, other, count=1):
        self.fins += other.fins * count
        self.device_um2 += other.device_um2 * count
        self.cap_f += other.cap_f * count
        self.ohms += other.ohms * count
        self.cell_um2 += other.cell_um2 * count

    @property
    def area_um2(self):
        return (self.device_um2 * (1 + DEVICE_ALLOWANCE) + self.cap_f * 1e15 / CAP_DENSITY_FF_PER_UM2
                + self.ohms / 1e3 * RESISTOR_UM2_PER_KOHM + self.cell_um2)


def tally(name, circuits, cells, params=None):
    result = Tally()
    if name in cells:
        result.cell_um2 = cells[name]
        return result
    circuit = circuits[name]
    scope = {key: value(text, {}) for key, text in circuit.defaults.items()}
    scope.update(params or {})
    for nfin, length in circuit.devices:
        fins = int(value(nfin, scope))
        fingers = max(1, round(value(length, scope) / GATE_LENGTH_M)) if length else 1
        result.fins += fins * fingers
        result.device_um2 += (fins + EDGE_FINS) * FIN_PITCH_UM * (fingers + 1) * POLY_PITCH_UM
    result.cap_f = sum(value(text, scope) for text in circuit.capacitors)
    result.ohms = sum(ohms for ohms in (value(text, scope) for text in circuit.resistors)
                      if ohms <= LARGEST_DRAWN_OHMS)
    for child, given in circuit.instances:
        values = {key: value(text, scope) for key, text in given.items()}
        result.add(tally(child, circuits, cells, values))
    return result


def instance_counts(circuits, name, counts=None, times=1):
    counts = {} if counts is None else counts
    for child, _ in circuits[name].instances:
        if child in BLOCKS:
            counts[child] = counts.get(child, 0) + times
        elif child in circuits:
            instance_counts(circuits, child, counts, times)
    return counts


def main():
    flow = os.environ.get("FLOW_HOME")
    if not flow or not (Path(flow) / CELL_LEF).exists():
        sys.exit("area: FLOW_HOME must hold %s for the kit cells' sizes" % CELL_LEF)
    cells = cell_sizes(Path(flow) / CELL_LEF)
    paths = sorted(path for path in (ROOT / "spice").glob("ptap_*.sp") if path.name != "ptap_behline.sp")
    circuits = parse(paths)
    counts = instance_counts(circuits, TOP)
    missing = [block for block in BLOCKS if block not in counts]
    if missing:
        sys.exit("area: %s not instantiated under %s" % (", ".join(missing), TOP))

    rows, total = [], Tally()
    for block in BLOCKS:
        one = tally(block, circuits, cells)
        total.add(one, counts[block])
        rows.append((block, counts[block], one))
    lines = [
        ".. Generated by doc/area.py from the netlists under spice/; rerun it after a netlist change.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Block",
        "     - Instances",
        "     - Fins, one instance",
        "     - Capacitance, one instance (fF)",
        "     - Resistance, one instance (kohm)",
        "     - Estimated area, one instance (um2)",
        "     - Estimated area, all instances (um2)",
    ]
    for block, count, one in rows:
        lines += ["   * - ``%s``" % block, "     - %d" % count, "     - %d" % one.fins,
                  "     - %.1f" % (one.cap_f * 1e15), "     - %.1f" % (one.ohms / 1e3),
                  "     - %.2f" % one.area_um2, "     - %.1f" % (one.area_um2 * count)]
    lines += ["   * - IP, analog", "     - ", "     - %d" % total.fins, "     - %.1f" % (total.cap_f * 1e15),
              "     - %.1f" % (total.ohms / 1e3), "     - ", "     - %.0f" % total.area_um2, ""]
    OUTPUT.write_text("\n".join(lines))
    print("area: %d fins, %.0f fF, %.0f um2 estimated, written to %s"
          % (total.fins, total.cap_f * 1e15, total.area_um2, OUTPUT.relative_to(ROOT)))


if __name__ == "__main__":
    main()
