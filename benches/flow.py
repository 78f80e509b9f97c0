#!/usr/bin/env python3
"""Stock flow of the loop logic, timed at the slow and fast corners after routing or after the clock tree."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from synth_timing import (CORNERS, LIBRARY_FILES, TimingError, number, parse_path, print_figures,  # noqa: E402
                          split_sections)
import logic_power  # noqa: E402

TIMING_SECTIONS = ("setup", "hold", "recovery", "removal")
AREA_KEYS = ("cells", "cell_area_um2", "core_area_um2", "die_area_um2")
FLOW_FOLDER = "asap7/atarin/base"

DRC_ENTRY = re.compile(r"^\s*violation type:", re.MULTILINE)
DRC_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)")
AREA_LINE = re.compile(r"^(cells|cell_area_um2|core_area_um2|die_area_um2) (\S+)\s*$", re.MULTILINE)
DIE_SIZE = re.compile(r"^die_size_um (\S+) (\S+)\s*$", re.MULTILINE)
ANTENNA_LINE = re.compile(r"^antenna_nets (\S+)\s*$", re.MULTILINE)
ANTENNA_LOG = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations")


def parse_timing(text, antennas=False):
    """Worst paths, area and, where asked, antenna nets from the OpenROAD log of one corner."""
    sections = split_sections(text)
    wanted = TIMING_SECTIONS + ("area",) + (("antennas",) if antennas else ())
    missing = [name for name in wanted if name not in sections]
    if missing:
        raise TimingError(f"no {', '.join(missing)} section in the report")
    result = {name: parse_path(sections[name], name) for name in TIMING_SECTIONS}

    area = {}
    for key, value in AREA_LINE.findall(sections["area"]):
        if key in area:
            raise TimingError(f"section area: {key} given twice")
        area[key] = number(value, f"section area: {key}")
    missing = [key for key in AREA_KEYS if key not in area]
    sizes = DIE_SIZE.findall(sections["area"])
    if missing or len(sizes) != 1:
        raise TimingError(f"section area: {', '.join(missing) or 'die_size_um'} not found once")
    area["die_width_um"] = number(sizes[0][0], "section area: die width")
    area["die_height_um"] = number(sizes[0][1], "section area: die height")
    if area["cells"] < 1 or not 0 < area["cell_area_um2"] <= area["core_area_um2"] <= area["die_area_um2"]:
        raise TimingError("section area: cells, core and die do not nest")
    result["area"] = area

    if antennas:
        counts = ANTENNA_LINE.findall(sections["antennas"])
        if len(counts) != 1:
            raise TimingError("section antennas: antenna_nets not found once")
        nets = int(number(counts[0], "section antennas: antenna_nets"))
        logged = ANTENNA_LOG.findall(sections["antennas"])
        if logged != [str(nets)]:
            raise TimingError(f"section antennas: {nets} nets against the checker's own count {logged}")
        result["antenna_nets"] = nets
    return result


def parse_drc(report, log):
    """Violations left by the detailed router: its report's entries, which must agree with its log's last count."""
    counts = DRC_COUNT.findall(log)
    if not counts:
        raise TimingError("the routing log gives no violation count")
    entries = len(DRC_ENTRY.findall(report))
    if entries != int(counts[-1]):
        raise TimingError(f"the DRC report lists {entries} violations and the routing log {counts[-1]}")
    return entries


def run(command, folder, log_name, environment):
    with open(folder / log_name, "w") as log:
        result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT, text=True,
                                env=environment)
    if result.returncode != 0:
        raise TimingError(f"{command[0]} failed (exit {result.returncode}), see {folder / log_name}")
    return (folder / log_name).read_text()


def libraries(corner):
    source = Path(os.environ.get("FLOW_HOME", "")) / "platforms" / "asap7" / "lib" / "NLDM"
    paths = [source / pattern.format(corner=CORNERS[corner]) for pattern in LIBRARY_FILES]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise TimingError(f"{missing[0]} is missing (is FLOW_HOME set?)")
    return paths


def required(path):
    if not path.is_file():
        raise TimingError(f"{path} is missing")
    return path


def power(results, folder):
    """Power at 250 MHz from a gate-level replay of locked runs on the routed netlist, at the TT libraries."""
    try:
        figures = logic_power.replay_power(folder / "power", required(results / "6_final.v"),
                                           logic_power.tt_libraries(), spef=required(results / "6_final.spef"))
    except logic_power.PowerError as failure:
        raise TimingError(f"power: {failure}") from None
    return {name if name.startswith("power") else f"power_{name}": value
            for name, value in figures.items() if name != "cpu_s"}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "build/flow"))
    parser.add_argument("--placed", action="store_true",
                        help="stop after the clock tree and its repair, and time with placement parasitics")
    arguments = parser.parse_args()
    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise TimingError(f"{tool} is not on PATH")
    if not os.environ.get("FLOW_HOME"):
        raise TimingError("FLOW_HOME is not set")
    environment = dict(os.environ, TMPDIR="/tmp")

    # The flow, into a work folder of this run
    work = folder / "work"
    if work.exists():
        shutil.rmtree(work)
    targets = ["cts"] if arguments.placed else []
    # Placement and the clock tree spend more CPU on more threads, and this short run gains
    # little wall time from them, so the placed flow runs on one.
    flow_environment = dict(environment, ATARIN_FLOW_CORES="1") if arguments.placed else environment
    run([str(ROOT / "flow" / "run_flow.sh"), str(work)] + targets, folder, "flow.log", flow_environment)
    results = work / "results" / FLOW_FOLDER
    stage = "4_cts" if arguments.placed else "6_final"
    environment.update(FLOW_ODB=str(required(results / f"{stage}.odb")),
                       FLOW_SDC=str(required(ROOT / "flow" / "atarin_logic.sdc")),
                       FLOW_SPEF="" if arguments.placed else str(required(results / "6_final.spef")))

    # Each corner in its own OpenROAD, with only its own libraries loaded, side by side with
    # each other and with the power replay of the routed netlist
    def corner_timing(corner):
        antennas = not arguments.placed and corner == "ss"
        corner_environment = dict(environment, FLOW_LIBERTY=" ".join(str(path) for path in libraries(corner)),
                                  FLOW_ANTENNAS="1" if antennas else "0")
        output = run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "benches" / "flow.sta.tcl")],
                     folder, f"sta_{corner}.log", corner_environment)
        return parse_timing(output, antennas=antennas)

    with ThreadPoolExecutor(max_workers=len(CORNERS) + 1) as pool:
        replay = None if arguments.placed else pool.submit(power, results, folder)
        pending = {corner: pool.submit(corner_timing, corner) for corner in CORNERS}
        timing = {corner: future.result() for corner, future in pending.items()}
        replayed = None if replay is None else replay.result()

    figures = {}
    for corner in CORNERS:
        for section in TIMING_SECTIONS:
            figures[f"{section}_slack_{corner}_ns"] = timing[corner][section]["slack_ns"]

    # Setup rows take recovery too, and hold rows removal
    figures["setup_slack_ns"] = min(min(timing[corner]["setup"]["slack_ns"], timing[corner]["recovery"]["slack_ns"])
                                    for corner in CORNERS)
    figures["hold_slack_ns"] = min(min(timing[corner]["hold"]["slack_ns"], timing[corner]["removal"]["slack_ns"])
                                   for corner in CORNERS)

    if not arguments.placed:
        reports = work / "reports" / FLOW_FOLDER
        logs = work / "logs" / FLOW_FOLDER
        drc = parse_drc(required(reports / "5_route_drc.rpt").read_text(),
                        required(logs / "5_2_route.log").read_text())
        figures["drc_violations"] = drc
        figures["antenna_nets"] = timing["ss"]["antenna_nets"]
        figures["violations"] = drc + timing["ss"]["antenna_nets"]

    area = timing["ss"]["area"]
    figures["cells"] = int(area["cells"])
    figures["area_um2"] = area["cell_area_um2"]
    for key in ("core_area_um2", "die_area_um2", "die_width_um", "die_height_um"):
        figures[key] = area[key]

    if replayed is not None:
        figures.update(replayed)

    for corner in CORNERS:
        for section in ("setup", "hold"):
            path = timing[corner][section]
            print(f"worst {section} path at {corner}: {path['start']} to {path['end']}")
    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (TimingError, OSError, subprocess.CalledProcessError) as failure:
        print(f"flow: {failure}", file=sys.stderr)
        sys.exit(1)
