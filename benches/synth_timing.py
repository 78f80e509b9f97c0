#!/usr/bin/env python3
"""Synthesis timing check of the loop logic: Yosys onto the ASAP7 cells, OpenSTA at the slow and fast corners."""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from logic import RTL  # noqa: E402

LIBRARY_FILES = ("asap7sc7p5t_AO_RVT_{corner}_nldm_211120.lib.gz", "asap7sc7p5t_INVBUF_RVT_{corner}_nldm_220122.lib.gz",
                 "asap7sc7p5t_OA_RVT_{corner}_nldm_211120.lib.gz", "asap7sc7p5t_SIMPLE_RVT_{corner}_nldm_211120.lib.gz",
                 "asap7sc7p5t_SEQ_RVT_{corner}_nldm_220123.lib")
CORNERS = {"ss": "SS", "ff": "FF"}
# The netlist is mapped with the slow libraries, where setup is closest
MAPPING_CORNER = "ss"
SECTIONS = ("setup", "hold", "recovery", "removal")

SECTION = re.compile(r"^== (.+)$", re.MULTILINE)
STARTPOINT = re.compile(r"^Startpoint: (\S+)", re.MULTILINE)
ENDPOINT = re.compile(r"^Endpoint: (\S+)", re.MULTILINE)
ARRIVAL = re.compile(r"^\s*(\S+)\s+data arrival time\s*$", re.MULTILINE)
SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$", re.MULTILINE)


class TimingError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise TimingError(f"{what} {text!r} is not a number") from None
    if value != value or abs(value) == float("inf"):
        raise TimingError(f"{what} is not finite")
    return value


def split_sections(text):
    """Report text by the section markers that the Tcl script prints."""
    marks = list(SECTION.finditer(text))
    if not marks or marks[-1].group(1) != "end":
        raise TimingError("the report did not reach its end marker")
    return {mark.group(1): text[mark.end():following.start()] for mark, following in zip(marks, marks[1:])}


def parse_path(body, name):
    """Worst path of one section: slack, startpoint, endpoint and data arrival, in ns."""
    found = {"start": STARTPOINT.findall(body), "end": ENDPOINT.findall(body), "slack": SLACK.findall(body)}
    missing = [key for key, values in found.items() if len(values) != 1]
    if missing:
        raise TimingError(f"section {name}: {', '.join(missing)} not found once")
    slack_text, verdict = found["slack"][0]
    slack = number(slack_text, f"section {name}: slack")
    if (slack < 0) != (verdict == "VIOLATED"):
        raise TimingError(f"section {name}: slack {slack} disagrees with {verdict}")

    # The arrival is printed in the path and again, negated, in the slack sum
    arrivals = [number(value, f"section {name}: arrival") for value in ARRIVAL.findall(body)]
    if len(arrivals) != 2 or arrivals[0] != -arrivals[1]:
        raise TimingError(f"section {name}: arrival not found as the path and its slack sum")
    return {"slack_ns": slack, "start": found["start"][0], "end": found["end"][0], "arrival_ns": arrivals[0]}


def parse_report(text):
    """Worst setup, hold, recovery and removal paths from the OpenSTA log."""
    sections = split_sections(text)
    missing = [name for name in SECTIONS if name not in sections]
    if missing:
        raise TimingError(f"no {', '.join(missing)} section in the report")
    return {name: parse_path(sections[name], name) for name in SECTIONS}


def run(command, folder, log_name, environment):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=environment)
    (folder / log_name).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise TimingError(f"{command[0]} failed (exit {result.returncode}), see {folder / log_name}")
    return result.stdout


def libraries(folder, corner):
    """The corner's Liberty files, unpacked into the run folder."""
    source = Path(os.environ.get("FLOW_HOME", "")) / "platforms" / "asap7" / "lib" / "NLDM"
    paths = []
    for pattern in LIBRARY_FILES:
        name = pattern.format(corner=CORNERS[corner])
        if not (source / name).is_file():
            raise TimingError(f"{source / name} is missing (is FLOW_HOME set?)")
        target = folder / name.removesuffix(".gz")
        if name.endswith(".gz"):
            with open(target, "wb") as unpacked:
                subprocess.run(["gunzip", "-c", str(source / name)], stdout=unpacked, check=True)
        else:
            shutil.copyfile(source / name, target)
        paths.append(target)
    return paths


def print_figures(figures):
    """Figures as the bench prints them, then the CPU of this process and every tool it ran."""
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(usage.ru_utime + usage.ru_stime for usage in used):.1f}")


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "build/synth_timing"))
    rtl = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "rtl"
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("yosys", "sta", "gunzip"):
        if shutil.which(tool) is None:
            raise TimingError(f"{tool} is not on PATH")
    environment = dict(os.environ, TMPDIR="/tmp")

    corner_libraries = {corner: libraries(folder, corner) for corner in CORNERS}
    netlist = folder / "atarin_logic.v"
    mapping = corner_libraries[MAPPING_CORNER]
    environment.update(SYNTH_SOURCES=" ".join(str((rtl / name).resolve()) for name in RTL),
                       SYNTH_LIBERTY=" ".join(str(path) for path in mapping),
                       SYNTH_FLOPS=str(next(path for path in mapping if "_SEQ_" in path.name)),
                       SYNTH_NETLIST=str(netlist), SYNTH_STAT=str(folder / "stat.txt"),
                       SYNTH_CONSTR=str(folder / "abc.constr"))
    run(["yosys", "-q", "-c", str(ROOT / "benches" / "synth_timing.ys.tcl")], folder, "yosys.log", environment)
    area = re.findall(r"Chip area for module '\\atarin_logic': (\S+)", (folder / "stat.txt").read_text())
    if len(area) != 1:
        raise TimingError("the synthesis statistics give no area")

    figures = {"area_um2": number(area[0], "area")}
    for corner, paths in corner_libraries.items():
        environment.update(STA_LIBERTY=" ".join(str(path) for path in paths), STA_NETLIST=str(netlist))
        output = run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "benches" / "synth_timing.sta.tcl")],
                     folder, f"sta_{corner}.log", environment)
        for section, path in parse_report(output).items():
            figures[f"{section}_slack_{corner}_ns"] = path["slack_ns"]
            if section in ("setup", "hold"):
                figures[f"{section}_start_{corner}"] = path["start"]
                figures[f"{section}_end_{corner}"] = path["end"]
                figures[f"{section}_arrival_{corner}_ns"] = path["arrival_ns"]

    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (TimingError, OSError, subprocess.CalledProcessError) as failure:
        print(f"synth_timing: {failure}", file=sys.stderr)
        sys.exit(1)
