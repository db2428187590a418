#!/usr/bin/env python3
# ==============================================================================
# code_law.py  carry steps of a code law
# ==============================================================================
"""Carry steps of a binary code law from the figures a bench printed.

As a bench's post script it reads $SIGNOFF_DIR/run.log, in which the deck
printed NAME_codeK = value for code 0, full scale and both sides of each
named carry:

    python3 tools/code_law.py duty 63 32
"""
import math
import os
import re
import sys
from pathlib import Path


class LawError(ValueError):
    pass


def read_law(text, name):
    """Every 'NAME_codeK = value' line of a log, as {K: value}."""
    law = {}
    pattern = rf"^\s*{re.escape(name)}_code(\d+)\s*=\s*(.*?)\s*$"
    for code, field in re.findall(pattern, text, re.M):
        code = int(code)
        if code in law:
            raise LawError(f"{name}_code{code} printed more than once")
        try:
            value = float(field)
        except ValueError:
            raise LawError(f"garbled {name}_code{code}: {field!r}") from None
        if not math.isfinite(value):
            raise LawError(f"{name}_code{code} is {field}")
        law[code] = value
    return law


def carry_figures(law, full, carries):
    """Largest and smallest carry step in mean steps, and 1 if the law rises.

    A carry k is the step from code k - 1 to code k. The mean step is
    (law[full] - law[0]) / full. The law rises when every measured code
    gives more than the one below it.
    """
    if not carries:
        raise LawError("no carry named")
    wanted = {0, full} | {code for carry in carries for code in (carry - 1, carry)}
    absent = sorted(code for code in wanted if code not in law)
    if absent:
        raise LawError(f"codes {', '.join(map(str, absent))} not measured")
    if any(not 0 < carry <= full for carry in carries):
        raise LawError(f"carries {carries} outside codes 1 to {full}")

    mean = (law[full] - law[0]) / full
    if mean == 0:
        raise LawError(f"law is flat from code 0 to code {full}")
    steps = [(law[carry] - law[carry - 1]) / mean for carry in carries]

    codes = sorted(law)
    rising = all(law[high] > law[low] for low, high in zip(codes, codes[1:]))
    return max(steps), min(steps), int(rising)


def main(argv):
    if len(argv) < 4:
        print("usage: code_law.py NAME FULL CARRY...", file=sys.stderr)
        return 2
    name = argv[1]
    try:
        full, *carries = (int(word) for word in argv[2:])
    except ValueError:
        print(f"code_law.py: codes must be integers: {' '.join(argv[2:])}", file=sys.stderr)
        return 2
    if "SIGNOFF_DIR" not in os.environ:
        print("code_law.py: no $SIGNOFF_DIR", file=sys.stderr)
        return 2
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"

    try:
        largest, smallest, rising = carry_figures(read_law(log.read_text(errors="replace"), name),
                                                  full, carries)
    except (OSError, LawError) as error:
        print(f"code_law.py: {log}: {error}", file=sys.stderr)
        return 1

    print(f"{name}_carry_max = {largest:.4f}")
    print(f"{name}_carry_min = {smallest:.4f}")
    print(f"{name}_rising = {rising}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
