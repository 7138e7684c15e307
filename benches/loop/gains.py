"""Loop gain K at each corner from the loop bench's own output, printed beside model_agreement.

K per reference cycle, four ways:
  model        the model's fitted decay on the period step (model_loop_gain)
  transistors  the transistor run's fitted decay on the same step (loop_gain)
  settling     the settling run, transistor blocks around the behavioural line (settle_gain)
  calibration  Icp K_DL / C from the pump current, line gain and loop capacitor (loop_gain_calibrated)

Usage: gains.py FOLDER, where FOLDER/<corner>/command.log is the loop bench's output at a corner.
A corner whose log lacks a figure, or a folder with no corner, fails.
"""

import re
import sys
from pathlib import Path

COLUMNS = (("model", "model_loop_gain"), ("transistors", "loop_gain"), ("settling", "settle_gain"),
           ("calibration", "loop_gain_calibrated"))
ERROR = "model_error_pct"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class GainError(ValueError):
    pass


def figures(text):
    """name -> value of every 'name = number' line; a name given twice keeps its last value."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise GainError("%r is not a number" % line) from None
    return found


def corner_row(text, corner):
    values = figures(text)
    missing = [name for _, name in COLUMNS + (("error", ERROR),) if name not in values]
    if missing:
        raise GainError("%s: the loop bench printed no %s" % (corner, ", ".join(missing)))
    return [values[name] for _, name in COLUMNS] + [values[ERROR]]


def table(folder):
    logs = sorted(Path(folder).glob("*/command.log"))
    if not logs:
        raise GainError("no loop bench log under %s" % folder)
    lines = ["%-7s %8s %12s %9s %12s %22s" % (("corner",) + tuple(label for label, _ in COLUMNS)
                                              + ("model off transistors",))]
    for path in logs:
        corner = path.parent.name
        row = corner_row(path.read_text(errors="replace"), corner)
        model, transistors = row[0], row[1]
        lines.append("%-7s %8.4f %12.4f %9.4f %12.4f %+8.1f%% (row %.1f%%)"
                     % ((corner,) + tuple(row[:4]) + ((model / transistors - 1) * 100, row[4])))
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print("usage: gains.py FOLDER", file=sys.stderr)
        return 2
    try:
        print(table(argv[1]))
    except (GainError, OSError) as exc:
        print("loop gains: %s" % exc, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
