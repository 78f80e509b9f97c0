#!/usr/bin/env python3
"""Cold starts of the logic from reset over fixed seeds, at each FCW of 12 to 16, on both tables."""

import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from logic import ROOT, TABLES, BenchError, build_bench, run, write_table  # noqa: E402

SEEDS = 200
CYCLES = 1024
LINE = re.compile(r"^scan (\S+) fcw (\d+): starts (\d+), cal_fail (\d+), no_lock (\d+), "
                  r"lock_cycles (\d+) to (\d+)$")
TOTAL = re.compile(r"^scan (\S+): starts (\d+), cal_fail (\d+), no_lock (\d+)$")


def main():
    folder = (Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "cold_start_scan").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    bench = build_bench(folder, ROOT / "rtl")
    starts = fails = unlocked = 0
    for name in TABLES:
        table = write_table(name, folder)
        output = run([str(bench), "--scan", str(SEEDS), str(CYCLES), str(table)], folder, f"{table.stem}.log")
        lines = [line for line in output.splitlines() if line.strip()]
        rows = [LINE.match(line) for line in lines if not TOTAL.match(line)]
        totals = [TOTAL.match(line) for line in lines if TOTAL.match(line)]
        if None in rows or len(rows) != 5 or len(totals) != 1:
            raise BenchError(f"{table.stem}: unparsed scan output")
        for row in rows:
            print(f"{row.group(1)} FCW {row.group(2)}: {row.group(3)} starts, {row.group(4)} cal_fail, "
                  f"{row.group(5)} without lock in {CYCLES} cycles, lock in {row.group(6)} to {row.group(7)} cycles")
        starts += int(totals[0].group(2))
        fails += int(totals[0].group(3))
        unlocked += int(totals[0].group(4))
    print(f"starts = {starts}")
    print(f"cal_fail = {fails}")
    print(f"no_lock = {unlocked}")
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(usage.ru_utime + usage.ru_stime for usage in used):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError) as failure:
        print(f"cold-start scan: {failure}", file=sys.stderr)
        sys.exit(1)
