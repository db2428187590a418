#!/usr/bin/env python3
# ==============================================================================
# spice_cost.py  CPU time and Newton iterations of one ngspice run
# ==============================================================================
"""Cost of one ngspice run from the lines that `rusage totiter tranpoints time` prints.

As a bench's post script it reads $SIGNOFF_DIR/run.log and prints cpu_s,
newton_iterations and time_points as figures. A log may also be named:

    python3 tools/spice_cost.py build/signoff/biaxo/spec/offset/tt_sample_1/run.log
"""
import math
import os
import re
import sys
from pathlib import Path

# the analysis time leaves out reading the deck and the kit's models
LABELS = {
    "cpu_s":             "Total analysis time (seconds)",
    "newton_iterations": "Total iterations",
    "time_points":       "Transient timepoints",
}


class CostError(ValueError):
    pass


def read_cost(text):
    """The figures of LABELS from a log; each line must appear exactly once."""
    cost = {}
    for name, label in LABELS.items():
        found = re.findall(rf"^{re.escape(label)}\s*=\s*(.*?)\s*$", text, re.M)
        if len(found) != 1:
            raise CostError(f"{len(found)} lines '{label} = ...' in the log, expected one")
        try:
            value = float(found[0])
        except ValueError:
            raise CostError(f"garbled '{label}' line: {found[0]!r}") from None
        # a deck of operating points alone has no time points
        least_allowed = 0 if name == "time_points" else math.nextafter(0, 1)
        if not math.isfinite(value) or value < least_allowed:
            raise CostError(f"'{label}' is {found[0]}")
        if name != "cpu_s" and not value.is_integer():
            raise CostError(f"'{label}' is not a count: {found[0]}")
        cost[name] = value
    return cost


def main(argv):
    if len(argv) > 1:
        log = Path(argv[1])
    elif "SIGNOFF_DIR" in os.environ:
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print("spice_cost.py: no log named and no $SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        cost = read_cost(log.read_text(errors="replace"))
    except (OSError, CostError) as error:
        print(f"spice_cost.py: {log}: {error}", file=sys.stderr)
        return 1
    print(f"cpu_s = {cost['cpu_s']:.1f}")
    print(f"newton_iterations = {cost['newton_iterations']:.0f}")
    print(f"time_points = {cost['time_points']:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
