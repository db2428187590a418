#!/usr/bin/env python3
# ==============================================================================
# flow.py  biaxo_logic through the stock OpenROAD flow
# ==============================================================================
import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "biaxo_logic.sdc"
TIMING = FLOW / "timing.tcl"
IMAGE = FLOW / "layout_image.py"
IMAGE_PIXELS = 800

PLATFORM = "ihp-sg13g2"
DESIGN = "biaxo_logic"
VARIANT = "base"
NUM_CORES = 4
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
TIMING_FIGURES = ("setup_slack_ns", "hold_slack_ns", "setup_warnings", "cell_count",
                  "core_area_um2", "utilisation_pct")
FORMATS = {"route_violations": ".0f", "cell_count": ".0f", "core_area_um2": ".0f",
           "utilisation_pct": ".2f", "flow_cpu_min": ".1f", "flow_wall_min": ".1f"}
TOOLS = {"OPENROAD_EXE": "openroad", "OPENSTA_EXE": "sta", "YOSYS_EXE": "yosys",
         "KLAYOUT_CMD": "klayout"}


class FlowError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Report parsing
# ------------------------------------------------------------------------------
def route_violations(report, log):
    """Violations in the detailed router's report, checked against its log."""
    if not report.is_file():
        raise FlowError(f"no detailed-route report {report}")
    if not log.is_file():
        raise FlowError(f"no detailed-route log {log}")

    markers = 0
    for line in report.read_text().splitlines():
        if line.startswith("violation type:"):
            markers += 1
        elif line.strip() and not line.startswith(("\t", " ")):
            raise FlowError(f"unparsed line in {report.name}: {line!r}")

    counts = re.findall(r"Number of violations = (\d+)\.", log.read_text())
    if not counts:
        raise FlowError(f"no violation count in {log.name}")
    if int(counts[-1]) != markers:
        raise FlowError(f"{report.name} holds {markers} violations, {log.name} ends with {counts[-1]}")
    return markers


def timing_figures(text):
    """Figures that timing.tcl prints as 'figure NAME VALUE', each exactly once."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("figure"):
            continue
        match = re.fullmatch(r"figure (\w+) (-?\d+(?:\.\d+)?)", line.strip())
        if not match:
            raise FlowError(f"unparsed figure line: {line!r}")
        name, value = match.groups()
        if name in found:
            raise FlowError(f"figure {name} printed twice")
        found[name] = float(value)
    missing = [name for name in TIMING_FIGURES if name not in found]
    if missing:
        raise FlowError(f"timing report lacks {', '.join(missing)}")
    return found


# ------------------------------------------------------------------------------
# Flow steps
# ------------------------------------------------------------------------------
def tool_paths():
    paths = {}
    for variable, name in TOOLS.items():
        path = shutil.which(name)
        if path is None:
            raise FlowError(f"{name} is not installed")
        paths[variable] = path
    return paths


def make(work, target, log):
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}", f"FLOW_VARIANT={VARIANT}"]
    command += [f"{key}={value}" for key, value in tool_paths().items()]
    command.append(target)

    # abc writes its scratch files under TMPDIR
    environment = dict(os.environ, FLOW_HOME=flow_home, TMPDIR="/tmp")
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=work, env=environment, stdout=handle,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"make {Path(target).name} failed, see {log}")


def timing(work, corner):
    results = work / "results" / PLATFORM / DESIGN / VARIANT
    lib = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / PLATFORM / "lib"
    environment = dict(os.environ, ODB=str(results / "6_final.odb"),
                       SPEF=str(results / "6_final.spef"), LIBERTY=str(lib / LIBERTY[corner]),
                       SDC=str(SDC), TIMING_CORNER=corner)
    log = work / f"timing_{corner}.log"
    with open(log, "w") as handle:
        result = subprocess.run([tool_paths()["OPENROAD_EXE"], "-exit", "-no_init", "-threads",
                                 str(NUM_CORES), str(TIMING)], cwd=work, env=environment,
                                stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"timing at {corner} failed, see {log}")
    return timing_figures(log.read_text())


def run(work):
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    start_wall = time.monotonic()
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    make(work, str(logs / "6_report.log"), work / "make.log")
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic() - start_wall
    cpu = (end.ru_utime - start.ru_utime) + (end.ru_stime - start.ru_stime)

    figures = {"route_violations": route_violations(reports / "5_route_drc.rpt",
                                                    logs / "5_2_route.log")}
    corners = {corner: timing(work, corner) for corner in LIBERTY}
    for corner, found in corners.items():
        if found["setup_warnings"] != 0:
            raise FlowError(f"check_setup warns {found['setup_warnings']:.0f} times at {corner}, "
                            f"see {work / f'check_setup_{corner}.txt'}")
        figures[f"setup_slack_{corner}_ns"] = found["setup_slack_ns"]
        figures[f"hold_slack_{corner}_ns"] = found["hold_slack_ns"]
    for name in ("cell_count", "core_area_um2", "utilisation_pct"):
        figures[name] = corners["slow"][name]
    figures["flow_cpu_min"] = cpu / 60
    figures["flow_wall_min"] = wall / 60
    return figures


def image(work, path):
    from PIL import Image

    results = work / "results" / PLATFORM / DESIGN / VARIANT
    if not (results / "6_final.def").is_file():
        raise FlowError(f"no routed design in {results}")
    # do-gds streams the routed design as it is, where the gds target would
    # first bring every stage up to date with the sources
    make(work, "do-gds", work / "make_gds.log")

    # the platform's layer colours, copied into the run folder
    layers = work / "sg13g2.lyp"
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    shutil.copyfile(flow_home / "platforms" / PLATFORM / "sg13g2.lyp", layers)

    path.unlink(missing_ok=True)
    command = [tool_paths()["KLAYOUT_CMD"], "-zz", "-rd", f"gds={results / '6_final.gds'}",
               "-rd", f"lyp={layers}", "-rd", f"png={path}", "-rd", f"size={IMAGE_PIXELS}",
               "-r", str(IMAGE)]
    if subprocess.run(command, cwd=work).returncode != 0 or not path.is_file():
        raise FlowError(f"no layout image {path}")

    # a 64-colour palette keeps the committed image small
    Image.open(path).convert("RGB").quantize(64).save(path, optimize=True)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="biaxo_logic through the stock OpenROAD flow")
    parser.add_argument("--work", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")))
    parser.add_argument("--image", type=Path, help="PNG of the routed layout")
    parser.add_argument("--no-run", action="store_true",
                        help="draw the image from the work folder's last run")
    args = parser.parse_args()
    work = args.work.resolve()

    if not args.no_run:
        figures = run(work)
        for name, value in figures.items():
            print(f"{name} = {value:{FORMATS.get(name, '.4f')}}")
    if args.image:
        image(work, args.image.resolve())


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow could not run: {error}", file=sys.stderr)
        sys.exit(1)
