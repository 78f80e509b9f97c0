#!/usr/bin/env python3
"""Logic bench: the RTL closed around a reference-cycle model of the macro, and a reset test."""

import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ["atarin_reset_sync.sv", "atarin_sync.sv", "atarin_registers.sv", "atarin_divider.sv",
       "atarin_dither.sv", "atarin_lock_detector.sv", "atarin_sequencer.sv",
       "atarin_phase_detector.sv", "atarin_loop_filter.sv", "atarin_sigma_delta.sv",
       "atarin_logic.sv"]
TABLES = ["logic_macro_tt.json", "logic_macro_ss.json"]
TABLE_KEYS = (["period0"] + [f"dtc{k}" for k in range(4)] + [f"dtf{k}" for k in range(5)]
              + [f"dtt{k}" for k in range(15)])
# Cases that fail on today's design, printed and counted apart from the failures until fixed
LISTED_MISSES = {
    "step_before_lock_sc_fcw13_minus": "a phase step during re-acquisition's 8-cycle frequency measurement "
                                       "moves fine too far, so relock takes longer (design review R68)",
}
RESULT = re.compile(r"^(PASS \S+|FAIL \S+: .+|cases = \d+|failures = \d+|  .*)$")


class BenchError(Exception):
    pass


def run(command, folder, log_name):
    """Runs one tool with one thread; its output goes to a log in the run folder."""
    environment = dict(os.environ, OBJCACHE="", MAKEFLAGS="-j1", TMPDIR="/tmp")
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=environment)
    (folder / log_name).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} failed (exit {result.returncode}), see {folder / log_name}")
    return result.stdout


def write_table(name, folder):
    data = json.loads((ROOT / "tests" / "cases" / name).read_text())
    missing = [key for key in TABLE_KEYS if key not in data]
    if missing or data.get("unit") != "s":
        raise BenchError(f"{name}: missing {missing} or unit not s")
    path = folder / (Path(name).stem + ".txt")
    lines = [Path(name).stem] + [f"{key} {float(data[key]):.9e}" for key in TABLE_KEYS]
    path.write_text("\n".join(lines) + "\n")
    return path


def build_bench(folder, rtl):
    """The reference-cycle bench, built in the run folder; returns its path."""
    for tool in ("verilator", "g++", "make"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    build = folder / "verilated"
    shutil.rmtree(build, ignore_errors=True)
    run(["verilator", "--cc", "--exe", "--build", "--build-jobs", "1", "-O2", "--x-assign", "fast",
         "--Mdir", str(build), "--top-module", "logic_harness", "-o", "logic_bench",
         "-CFLAGS", "-O1", str(ROOT / "benches" / "logic_bench.cpp"),
         str(ROOT / "benches" / "logic_harness.sv")] + [str(rtl / name) for name in RTL],
        folder, "verilator.log")
    return build / "logic_bench"


def loop_cases(folder, rtl):
    bench = build_bench(folder, rtl)
    tables = [str(write_table(name, folder)) for name in TABLES]
    output = run([str(bench)] + tables, folder, "cases.log")
    lines = [line for line in output.splitlines() if line.strip()]
    unparsed = [line for line in lines if not RESULT.match(line)]
    if unparsed:
        raise BenchError(f"unparsed output: {unparsed[0]}")
    failed = sum(1 for line in lines if line.startswith("FAIL "))
    passed = sum(1 for line in lines if line.startswith("PASS "))
    counts = dict(re.findall(r"^(cases|failures) = (\d+)$", output, re.MULTILINE))
    if "failures" not in counts or int(counts["failures"]) != failed \
            or int(counts.get("cases", -1)) != failed + passed:
        raise BenchError("the case count does not match the PASS and FAIL lines")
    missed = [line for line in lines if line.startswith("FAIL ") and line[5:].split(":")[0] in LISTED_MISSES]
    names = {line.split()[1].rstrip(":") for line in lines if line.startswith(("PASS ", "FAIL "))}
    unknown = set(LISTED_MISSES) - names
    if unknown:
        raise BenchError(f"listed misses that the bench does not run: {sorted(unknown)}")
    lines = [f"MISS {line[5:]} (listed: {LISTED_MISSES[line[5:].split(':')[0]]})" if line in missed else line
             for line in lines]
    return lines, failed - len(missed), len(missed)


def reset_unknowns(folder, rtl):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise BenchError("iverilog or vvp is not on PATH")
    run(["iverilog", "-g2012", "-o", "reset.vvp", "-s", "logic_reset_tb",
         str(ROOT / "benches" / "logic_reset_tb.sv")] + [str(rtl / name) for name in RTL],
        folder, "iverilog.log")
    output = run(["vvp", "-n", "reset.vvp"], folder, "reset.log")
    found = re.findall(r"^reset_unknowns = (\d+)$", output, re.MULTILINE)
    checked = re.findall(r"^reset_bits_checked = (\d+)$", output, re.MULTILINE)
    if len(found) != 1 or len(checked) != 1 or int(checked[0]) == 0:
        raise BenchError("the reset test printed no count")
    return [line for line in output.splitlines() if line.startswith("unknown ")], int(found[0])


def main():
    if len(sys.argv) > 1:
        folder = Path(sys.argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        raise BenchError("give a run folder or set SIGNOFF_DIR")
    rtl = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "rtl"
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    lines, failed, missed = loop_cases(folder, rtl.resolve())
    for line in lines:
        if not line.startswith(("cases", "failures")):
            print(line)
    unknown_lines, unknowns = reset_unknowns(folder, rtl.resolve())
    for line in unknown_lines:
        print(f"  {line}")
    print(f"cases = {len([line for line in lines if line.startswith(('PASS', 'FAIL', 'MISS'))])}")
    print(f"failures = {failed}")
    print(f"listed_misses = {missed}")
    print(f"reset_unknowns = {unknowns}")
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(usage.ru_utime + usage.ru_stime for usage in used):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError) as failure:
        print(f"logic: {failure}", file=sys.stderr)
        sys.exit(1)
