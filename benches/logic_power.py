#!/usr/bin/env python3
"""Power of the logic at 250 MHz from a zero-delay gate-level replay of a locked run."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from logic import BenchError, build_bench, write_table  # noqa: E402
from synth_timing import LIBRARY_FILES  # noqa: E402

FCWS = (16, 12)
# Cycles held after the cold start case's own 300 in lock, and the window dumped at the end
HOLD_CYCLES = 2000
WINDOW_CYCLES = 2000
MINIMUM_ANNOTATED = 0.99
SCOPE = "logic_power_tb/dut"
CELL_MODELS = ("asap7sc7p5t_AO_RVT_TT_201020.v", "asap7sc7p5t_INVBUF_RVT_TT_201020.v",
               "asap7sc7p5t_OA_RVT_TT_201020.v", "asap7sc7p5t_SEQ_RVT_TT_220101.v",
               "asap7sc7p5t_SIMPLE_RVT_TT_201020.v", "empty.v")

LOCK_BIT = 39
LOL_BIT = 40
GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad", "Total")
NUMBER = r"([-+0-9.eE]+)"
GROUP_LINE = re.compile(rf"^(\w+)\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}%\s*$")
COUNT_LINE = re.compile(r"^\s*(\w+)\s+(\d+)\s*$")
SECTION = re.compile(r"^== (.+)$", re.MULTILINE)
# Clock period, bus names and time span of the VCD
VCD_WARNING = re.compile(r"^(?:Warning:? 145\d|\[WARNING STA-145\d\]).*$", re.MULTILINE)
REPLAY_COUNTS = ("cycles", "dumped_cycles", "mismatches", "unknowns")


class PowerError(Exception):
    pass


def run(command, folder, log_name, environment=None):
    environment = dict(environment or os.environ, TMPDIR="/tmp", OMP_NUM_THREADS="1")
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=environment)
    (folder / log_name).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise PowerError(f"{command[0]} failed (exit {result.returncode}), see {folder / log_name}")
    return result.stdout


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise PowerError(f"{what} {text!r} is not a number") from None
    if value != value or abs(value) == float("inf"):
        raise PowerError(f"{what} is not finite")
    return value


def read_record(path):
    """Rows of the logic bench's replay record; row 0 is the state after reset."""
    rows = []
    for index, line in enumerate(path.read_text().splitlines()):
        fields = line.split()
        if len(fields) != 10:
            raise PowerError(f"{path.name} line {index + 1}: {len(fields)} fields, not 10")
        try:
            rows.append([int(field, 16) for field in fields])
        except ValueError:
            raise PowerError(f"{path.name} line {index + 1}: not hex") from None
    return rows


def locked_window(rows):
    """First cycle of the dump window, which must lie wholly in lock."""
    cycles = len(rows) - 1
    if cycles < WINDOW_CYCLES:
        raise PowerError(f"the record has {cycles} cycles, fewer than the {WINDOW_CYCLES} dumped")
    first = cycles - WINDOW_CYCLES + 1
    for row in rows[first:]:
        for word in row[8:]:
            if not word >> LOCK_BIT & 1 or word >> LOL_BIT & 1:
                raise PowerError("the dump window is not wholly in lock")
    return first


def record(folder, bench, table, fcw):
    path = folder / f"record_fcw{fcw}.txt"
    output = run([str(bench), "--replay", str(fcw), str(HOLD_CYCLES), str(path), str(table)], folder,
                 f"record_fcw{fcw}.log")
    if f"PASS replay_fcw{fcw}" not in output.splitlines():
        raise PowerError(f"the cold start at FCW {fcw} did not lock and hold")
    rows = read_record(path)
    if any(row[1] != fcw for row in rows):
        raise PowerError(f"{path.name} holds an FCW other than {fcw}")
    return path, len(rows) - 1, locked_window(rows)


def compile_replay(folder, netlist):
    models = Path(os.environ.get("FLOW_HOME", "")) / "platforms" / "asap7" / "verilog" / "stdcell"
    missing = [name for name in CELL_MODELS if not (models / name).is_file()]
    if missing:
        raise PowerError(f"cell models {', '.join(missing)} are missing under {models} (is FLOW_HOME set?)")
    program = folder / "replay.vvp"
    run(["iverilog", "-g2012", "-o", str(program), "-s", "logic_power_tb",
         str(ROOT / "benches" / "logic_power_tb.sv"), str(netlist)] + [str(models / name) for name in CELL_MODELS],
        folder, "iverilog.log")
    return program


def parse_replay(text):
    """Counts that the replay testbench prints at its end."""
    errors = [line for line in text.splitlines() if line.startswith("error:")]
    if errors:
        raise PowerError(f"replay: {errors[0]}")
    counts = {}
    for name in REPLAY_COUNTS:
        found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise PowerError(f"replay: {name} not printed once")
        counts[name] = int(found[0])
    return counts


def replay(folder, program, stimulus, fcw, cycles, dump_from):
    vcd = folder / f"replay_fcw{fcw}.vcd"
    output = run(["vvp", "-n", str(program), f"+stimulus={stimulus}", f"+vcd={vcd}", f"+dump_from={dump_from}"],
                 folder, f"replay_fcw{fcw}.log")
    counts = parse_replay(output)
    if counts["mismatches"] or counts["unknowns"]:
        raise PowerError(f"replay at FCW {fcw}: {counts['mismatches']} mismatches and {counts['unknowns']} "
                         f"unknown outputs against the RTL, see {folder / f'replay_fcw{fcw}.log'}")
    if counts["cycles"] != cycles or counts["dumped_cycles"] != WINDOW_CYCLES:
        raise PowerError(f"replay at FCW {fcw}: {counts['cycles']} cycles and {counts['dumped_cycles']} dumped, "
                         f"not {cycles} and {WINDOW_CYCLES}")
    if not vcd.is_file():
        raise PowerError(f"replay at FCW {fcw} wrote no VCD")
    return vcd


def split_sections(text):
    marks = list(SECTION.finditer(text))
    if not marks or marks[-1].group(1) != "end":
        raise PowerError("the power report did not reach its end marker")
    return {mark.group(1): text[mark.end():following.start()] for mark, following in zip(marks, marks[1:])}


def parse_report(text):
    """Power by group and component in mW, and the activity annotation of the pins."""
    warnings = VCD_WARNING.findall(text)
    if warnings:
        raise PowerError(f"the VCD was not read cleanly: {warnings[0]}")
    sections = split_sections(text)
    for name in ("annotation", "power"):
        if name not in sections:
            raise PowerError(f"no {name} section in the power report")

    groups = {}
    for line in sections["power"].splitlines():
        match = GROUP_LINE.match(line.strip())
        if match and match.group(1) in GROUPS:
            if match.group(1) in groups:
                raise PowerError(f"power group {match.group(1)} appears twice")
            groups[match.group(1)] = [number(value, f"{match.group(1)} power") * 1e3 for value in match.groups()[1:5]]
    missing = [name for name in GROUPS if name not in groups]
    if missing:
        raise PowerError(f"power groups {', '.join(missing)} not found")
    internal, switching, leakage, total = groups["Total"]
    if abs(internal + switching + leakage - total) > 1e-3 * max(total, 1e-6):
        raise PowerError("the total power is not the sum of its components")
    if total <= 0:
        raise PowerError("the total power is not positive")

    counts = {}
    for line in sections["annotation"].splitlines():
        match = COUNT_LINE.match(line)
        if match:
            counts[match.group(1)] = int(match.group(2))
        elif line.strip():
            raise PowerError(f"annotation line {line.strip()!r} not understood")
    if "vcd" not in counts:
        raise PowerError("no pins were annotated from the VCD")
    pins = sum(counts.values())
    if counts["vcd"] < MINIMUM_ANNOTATED * pins:
        raise PowerError(f"only {counts['vcd']} of {pins} pins have activity from the VCD")
    figures = {"power_mw": total, "internal_mw": internal, "switching_mw": switching, "leakage_mw": leakage,
               "sequential_mw": groups["Sequential"][3], "combinational_mw": groups["Combinational"][3],
               "clock_mw": groups["Clock"][3], "pins": pins, "annotated_share": counts["vcd"] / pins}

    if "parasitics" in sections:
        found = re.findall(r"Found (\d+) unannotated drivers", sections["parasitics"])
        if len(found) != 1:
            raise PowerError("the parasitic annotation report gives no count of unannotated drivers")
        figures["unannotated_drivers"] = int(found[0])
    return figures


def report_power(folder, netlist, liberty_files, vcd, fcw, spef=None, odb=None):
    environment = dict(os.environ, POWER_LIBERTY=" ".join(str(path) for path in liberty_files),
                       POWER_NETLIST=str(netlist), POWER_VCD=str(vcd), POWER_SCOPE=SCOPE)
    if spef:
        environment["POWER_SPEF"] = str(spef)
    if odb:
        environment["POWER_ODB"] = str(odb)
        command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit"]
    else:
        command = ["sta", "-no_init", "-no_splash", "-threads", "1", "-exit"]
    output = run(command + [str(ROOT / "benches" / "logic_power.tcl")], folder, f"power_fcw{fcw}.log", environment)
    try:
        return parse_report(output)
    except PowerError as failure:
        raise PowerError(f"FCW {fcw}: {failure}, see {folder / f'power_fcw{fcw}.log'}") from None


def cpu_seconds():
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(usage.ru_utime + usage.ru_stime for usage in used)


def replay_power(folder, netlist, liberty_files, spef=None, odb=None, fcws=FCWS):
    """Figures of the netlist's replay and its power at TT (SPEF, and .odb in place of the netlist, for the report)."""
    start = cpu_seconds()
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp", "openroad" if odb else "sta"):
        if shutil.which(tool) is None:
            raise PowerError(f"{tool} is not on PATH")
    netlist, spef, odb = (Path(path).resolve() if path else None for path in (netlist, spef, odb))
    liberty_files = [Path(path).resolve() for path in liberty_files]
    if not liberty_files:
        raise PowerError("no Liberty files given")
    for path in [netlist, spef, odb] + liberty_files:
        if path is not None and not path.is_file():
            raise PowerError(f"{path} is missing")

    try:
        bench = build_bench(folder, ROOT / "rtl")
        table = write_table("logic_macro_tt.json", folder)
    except BenchError as failure:
        raise PowerError(str(failure)) from None
    program = compile_replay(folder, netlist)

    figures = {}
    for fcw in fcws:
        stimulus, cycles, dump_from = record(folder, bench, table, fcw)
        vcd = replay(folder, program, stimulus, fcw, cycles, dump_from)
        power = report_power(folder, netlist, liberty_files, vcd, fcw, spef, odb)
        vcd.unlink()
        figures[f"fcw{fcw}_cycles"] = cycles
        figures[f"fcw{fcw}_window_cycles"] = WINDOW_CYCLES
        figures.update({f"fcw{fcw}_{name}": value for name, value in power.items()})
    figures["power_mw"] = max(figures[f"fcw{fcw}_power_mw"] for fcw in fcws)
    figures["cpu_s"] = cpu_seconds() - start
    return figures


def tt_libraries():
    source = Path(os.environ.get("FLOW_HOME", "")) / "platforms" / "asap7" / "lib" / "NLDM"
    return [source / pattern.format(corner="TT") for pattern in LIBRARY_FILES]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "build/logic_power"))
    parser.add_argument("--netlist", default=str(ROOT / "build" / "synth_timing" / "atarin_logic.v"))
    parser.add_argument("--spef")
    parser.add_argument("--odb")
    arguments = parser.parse_args()
    figures = replay_power(arguments.folder, arguments.netlist, tt_libraries(), arguments.spef, arguments.odb)
    print(f"netlist = {Path(arguments.netlist).resolve()}")
    print(f"parasitics = {Path(arguments.spef).resolve() if arguments.spef else 'none'}")
    for name, value in figures.items():
        if name.endswith("_share"):
            print(f"{name} = {value:.4f}")
        elif isinstance(value, float):
            print(f"{name} = {value:.1f}" if name == "cpu_s" else f"{name} = {value:.4f}")
        else:
            print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (PowerError, OSError) as failure:
        print(f"logic_power: {failure}", file=sys.stderr)
        sys.exit(1)
