#!/usr/bin/env python3
# ==============================================================================
# crossed.py  block testbenches at the crossed corners
# ==============================================================================
"""Every block testbench once at every corner of corners/crossed.toml, outside CI."""
import argparse
import json
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "corners/crossed.toml"
OUT = "build/crossed"
DOC = "doc/crossed_corners.rst"
COMMAND = "make crossed"
JOBS = 2

# figures shown beside the budget rows, in this order
FIGURES = {
    "tx_clkgen":  ["ck_cml_swing_v", "ck_cml_duty_pct", "ck_cml_edge_ps", "ck_cml_delay_ps",
                   "current_ma"],
    "tx_ser":     ["settle_margin_ps", "hold_margin_ps", "errors", "dd_delay_ps", "power_mw"],
    "tx_mux_cml": ["swing0_v", "swing1_v", "swing2_v", "swing3_v", "edge0_ps", "edge3_ps",
                   "delay0_ps", "current_ma"],
    "tx_driver":  ["main_ma", "trim_code", "main_code32_ma", "swing_mv", "edge_ps", "power_mw"],
    "tx_bias":    ["trim_min_pct", "trim_max_pct", "trim_step_max_pct", "main_code32_ma"],
    "rx_front":   ["vref_range_mv", "vref_step_mv", "vref_centred_mv", "vref_ripple_mv"],
    "rx_slicer":  ["trim_lsb_mv", "trim_step_max_mv", "trim_step_min_mv", "trim_range_mv",
                   "err_trim_lsb_mv", "thr_range_mv", "offset_mid_mv", "clk_to_q_10mv_ps",
                   "kick_mv"],
    "rx_clk":     ["duty_min_pct", "duty_max_pct", "duty_lsb_pct", "insertion_ps", "duty_pct"],
    "rx_des":     ["setup_margin_ps", "hold_margin_ps", "errors", "bits",
                   "slicer_clk_to_q_ps"],
}

LONGEST = ["rx_clk", "tx_ser", "tx_driver", "rx_des", "rx_front", "tx_mux_cml", "tx_bias",
           "tx_clkgen", "rx_slicer"]

# a bench that compares bits has stopped working when any is wrong
ERROR_FIGURES = {"errors"}

ROW_LINE = re.compile(r"^row (\w+), ([^:]+): (.*)$")
FIGURE_LINE = re.compile(r"^(?:\w+\.)?([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------
def load(path):
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    benches = [bench["name"] for bench in config.get("bench", [])]
    pattern = config.get("library", {}).get("schematic", "cells/{cell}.spice")
    sources = [pattern.format(cell=cell) for cell in config.get("library", {}).get("cells", [])]
    sources += [bench["deck"] for bench in config.get("bench", []) if "deck" in bench]
    corners = config.get("corner", [])
    rows = {}
    for row in config.get("spec", []):
        bench, figure = row["figure"].split(".", 1)
        rows.setdefault(bench, []).append({**row, "bench": bench, "short": figure})
    if not benches or not corners:
        raise ValueError(f"{path} names no bench or no corner")
    return benches, corners, rows, sources


# ------------------------------------------------------------------------------
# Output of one run
# ------------------------------------------------------------------------------
def number(text):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"figure value {text!r} is not a number") from None
    if value != value:
        raise ValueError("figure value is nan")
    return value


def spread(value):
    return list(value) if isinstance(value, list) else [value, value]


def figures_of(log):
    """Every "name = number" line of an ngspice log, plot prefix dropped, repeats as a span."""
    values = {}
    for line in log.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            values.setdefault(match.group(1), []).append(number(match.group(2)))
    if not values:
        raise ValueError("the log holds no figure")
    return {name: [min(found), max(found)] if min(found) != max(found) else found[0]
            for name, found in values.items()}


def parse(text, log, bench, corner, rows=()):
    """Figures and row verdicts of one `signoff sim` run; raises on missing output."""
    head = f"{bench} {corner}: "
    lines = [line for line in text.splitlines() if line.startswith(head)]
    if len(lines) != 1:
        raise ValueError(f"{len(lines)} figure lines for {bench} at {corner}, expected 1")
    content = lines[0][len(head):]
    if "=" not in content:
        raise ValueError(content[:300])

    # signoff shortens its list, so the log gives the figures and the list checks the log
    figures = figures_of(log)
    for item in content.split(", "):
        name, separator, _ = item.partition("=")
        if not separator or not name.strip():
            raise ValueError(f"garbled figure {item!r}")
        if " and " not in item and name.strip() not in figures:
            raise ValueError(f"figure {name.strip()} printed by signoff is not in the log")

    verdicts = {}
    for line in text.splitlines():
        match = ROW_LINE.match(line)
        if match:
            verdicts[match.group(1)] = (match.group(2), match.group(3))
    for row in rows:
        if row["name"] not in verdicts:
            raise ValueError(f"no verdict for row {row['name']}")
    return figures, verdicts


def judge(returncode, text, log, bench, corner, rows):
    """One run's outcome: status complete or failed, figures, and each row met or missed."""
    result = {"bench": bench, "corner": corner, "returncode": returncode,
              "figures": {}, "rows": {}, "failures": []}
    try:
        figures, verdicts = parse(text, log, bench, corner, rows)
    except ValueError as error:
        result["failures"].append(str(error))
        result["status"] = "failed"
        return result
    result["figures"] = figures

    for row in rows:
        status, detail = verdicts[row["name"]]
        if status.startswith("met"):
            result["rows"][row["name"]] = "met"
        elif status.startswith("missed"):
            result["rows"][row["name"]] = "missed"
        else:
            result["failures"].append(f"row {row['name']} {status}: {detail}")

    for name in ERROR_FIGURES & figures.keys():
        if spread(figures[name]) != [0, 0]:
            result["rows"][f"{bench}.{name}"] = "missed"

    # exit 1 is a missed row; anything else, or 1 with every row met, is a fault of the run
    missed = "missed" in result["rows"].values()
    if returncode not in (0, 1) or (returncode == 1 and not missed):
        result["failures"].append(f"signoff sim exited with {returncode}")
    result["status"] = "failed" if result["failures"] else "complete"
    return result


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def folder(out, bench, corner):
    return Path(out) / f"{bench}.{corner}"


def revision(paths):
    """Commit of the cells and decks, marked when any of them has changes not committed."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", *paths],
                             cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    return f"{head} with changes" if changed else head


def simulate(config, out, bench, corner, sources):
    target = folder(out, bench, corner)
    commit = revision(sources)
    command = ["signoff", "sim", config, bench, "--corner", corner, "--out", str(target), "-j", "1"]
    process = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)

    # signoff empties the folder first, so the log goes in afterwards
    target.mkdir(parents=True, exist_ok=True)
    log = target / "sim.log"
    log.write_text(f"$ {' '.join(command)}\ncommit {commit}\n{process.stdout}{process.stderr}"
                   f"exit {process.returncode}\n")
    print(f"{bench} {corner}: exit {process.returncode}", flush=True)
    return process.returncode


def collect(out, bench, corner, rows):
    log = folder(out, bench, corner) / "sim.log"
    if not log.exists():
        return {"bench": bench, "corner": corner, "returncode": None, "figures": {},
                "rows": {}, "failures": ["not run"], "status": "failed"}
    text = log.read_text()
    match = re.search(r"^exit (-?\d+)$", text, re.MULTILINE)
    returncode = int(match.group(1)) if match else None
    deck_log = folder(out, bench, corner) / "spec" / bench / corner / "run.log"
    deck_text = deck_log.read_text() if deck_log.exists() else ""
    result = judge(returncode, text, deck_text, bench, corner, rows)
    match = re.search(r"^commit (.+)$", text, re.MULTILINE)
    result["commit"] = match.group(1) if match else "unknown"
    return result


# ------------------------------------------------------------------------------
# Datasheet section
# ------------------------------------------------------------------------------
def table(header, body):
    widths = [max(len(str(line[i])) for line in [header] + body) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def format_line(line):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip()

    return [rule, format_line(header), rule] + [format_line(line) for line in body] + [rule]


def value_text(value):
    if value is None:
        return "-"
    if isinstance(value, list):
        return "..".join(value_text(end) for end in value)
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


def budget_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low} to {high}"
    if low is not None:
        return f">= {low}"
    return f"<= {high}"


def block_status(results, bench, corner):
    result = results[(bench, corner)]
    if result["status"] == "failed":
        return "failed"
    return "missed" if "missed" in result["rows"].values() else "met"


def note_titles(bench):
    """Titles of the block's design notes on the crossings, each the line above its rule."""
    titles = []
    for path in sorted((ROOT / "doc/notes").glob(f"{bench}-crossed-*.rst")):
        lines = path.read_text().splitlines()
        for above, line in zip(lines, lines[1:]):
            if line and set(line) == {"="} and above and not above.startswith(".."):
                titles.append(above)
                break
        else:
            raise ValueError(f"{path} has no title")
    return titles


def render(config_path, benches, corners, rows, results):
    names = [corner["name"] for corner in corners]
    lines = ["Crossed corners", "===============", "",
             ".. generated by tools/crossed.py from corners/crossed.toml, do not edit", ""]

    lines += ["1. Conditions", "-------------", ""]
    lines += [f"The block testbenches are run once at six crossings of the specification's "
              f"ranges, on the schematic, outside the sign-off runs. The command ``{COMMAND}`` "
              f"(tools/crossed.py) runs ``signoff sim {config_path} BENCH --corner CORNER`` for "
              f"every testbench and crossing, two runs at a time, and wrote this section. The "
              f"budgets are the block rows of the sign-off configuration, judged by signoff at "
              f"each crossing. The crossings are given in the following table.", ""]
    body = [[corner["name"], corner["process"], f"{corner['vdd']:.2f}", str(corner["temp"]),
             corner.get("res", "typ"), corner.get("cap", "typ"), corner.get("hbt", "typ")]
            for corner in corners]
    lines += table(["Crossing", "MOS", "VDD (V)", "Temp (C)", "res", "cap", "hbt"], body) + [""]

    commits = sorted({result["commit"] for result in results.values() if "commit" in result})
    lines += [f"The cells and testbenches were those of commit {', '.join(commits)}.", ""]

    lines += ["2. Summary", "----------", ""]
    lines += ["The following table gives each block's state at each crossing. A block has "
              "missed when any of its budgets is missed or its testbench counted a bit error, "
              "and has failed when its run did not complete.", ""]
    body = [[bench] + [block_status(results, bench, name) for name in names] for bench in benches]
    lines += table(["Block"] + names, body) + [""]

    lines += ["3. Results", "----------", ""]
    lines += ["Each block's main figures are given in the tables below, one column a crossing. "
              "A figure in brackets misses its budget, and a dash marks a run that gave no "
              "value. A figure that the testbench prints more than once is given as its least "
              "and greatest value. The serialiser and deserialiser testbenches also count bit "
              "errors, which must be 0.", ""]
    for index, bench in enumerate(benches, 1):
        title = f"3.{index} {bench}"
        lines += [title, "~" * len(title), ""]
        budgets = {row["short"]: row for row in rows.get(bench, [])}
        shown = FIGURES.get(bench, [])
        shown = shown + [name for name in budgets if name not in shown]
        body = []
        for figure in shown:
            cells = [figure]
            for name in names:
                result = results[(bench, name)]
                value = result["figures"].get(figure)
                text = value_text(value)
                row = budgets.get(figure)
                missed = (row and result["rows"].get(row["name"]) == "missed") or \
                    (figure in ERROR_FIGURES and value is not None and spread(value) != [0, 0])
                cells.append(f"[{text}]" if missed else text)
            if figure in budgets:
                cells.append(f"{budget_text(budgets[figure])} {budgets[figure].get('unit', '')}")
            elif figure in ERROR_FIGURES:
                cells.append("0")
            else:
                cells.append("")
            body.append(cells)
        lines += table(["Figure"] + names + ["Budget"], body) + [""]

    lines += ["4. Runs that did not complete", "-----------------------------", ""]
    failed = [results[(bench, name)] for bench in benches for name in names
              if results[(bench, name)]["status"] == "failed"]
    if failed:
        lines += ["The following runs did not complete, and their blocks count as failed at "
                  "that crossing.", ""]
        body = [[result["bench"], result["corner"], "; ".join(result["failures"])]
                for result in failed]
        lines += table(["Block", "Crossing", "Cause"], body) + [""]
    else:
        lines += ["Every run completed.", ""]

    body = [[bench, title] for bench in benches for title in note_titles(bench)]
    if body:
        lines += ["5. Design notes", "---------------", ""]
        lines += ["The causes of the misses and failures, and the mends made or proposed, are "
                  "given in the design notes of the following table.", ""]
        lines += table(["Block", "Design note"], body) + [""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--doc", default=DOC)
    parser.add_argument("--bench", action="append", help="rerun only these benches")
    parser.add_argument("--corner", action="append", help="rerun only these corners")
    parser.add_argument("--collect", action="store_true", help="write the section from the runs there")
    arguments = parser.parse_args()

    benches, corners, rows, sources = load(ROOT / arguments.config)
    names = [corner["name"] for corner in corners]
    for chosen, known in ((arguments.bench, benches), (arguments.corner, names)):
        unknown = set(chosen or []) - set(known)
        if unknown:
            parser.error(f"unknown: {', '.join(sorted(unknown))}")

    if not arguments.collect:
        # long benches first, so the last pair of runs ends together
        order = sorted(benches, key=lambda bench: LONGEST.index(bench)
                       if bench in LONGEST else len(LONGEST))
        jobs = [(bench, name) for bench in order for name in names
                if (not arguments.bench or bench in arguments.bench)
                and (not arguments.corner or name in arguments.corner)]
        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            list(pool.map(lambda job: simulate(arguments.config, ROOT / arguments.out, *job, sources),
                          jobs))

    results = {(bench, name): collect(ROOT / arguments.out, bench, name, rows.get(bench, []))
               for bench in benches for name in names}
    (ROOT / arguments.out).mkdir(parents=True, exist_ok=True)
    (ROOT / arguments.out / "results.json").write_text(
        json.dumps([results[key] for key in sorted(results)], indent=1) + "\n")
    (ROOT / arguments.doc).write_text(render(arguments.config, benches, corners, rows, results))

    failed = [key for key, result in results.items() if result["status"] == "failed"]
    for bench, name in failed:
        print(f"failed: {bench} at {name}: {'; '.join(results[(bench, name)]['failures'])}")
    print(f"{len(results) - len(failed)} of {len(results)} runs complete; wrote {arguments.doc}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
