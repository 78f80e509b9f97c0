"""Oscillator range at every combination of devices, temperature, supply and passives, band runs alone."""

import argparse
import itertools
import json
import os
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from crossings import CONFIG, commit, last_error, printed_figures  # noqa: E402

PROCESSES = ("tt", "ss", "ff")
TEMPS = (-10, 105)
SUPPLIES = (0.665, 0.735)
RSCALES = (0.8, 1.2)
CSCALES = (0.8, 1.2)

# margins the range is designed to, beyond the 3.0 to 4.0 GHz of the rows
FMIN_AIM_GHZ = 2.85
FMAX_AIM_GHZ = 4.2


def points():
    for process, temp, vdd, rscale, cscale in itertools.product(PROCESSES, TEMPS, SUPPLIES, RSCALES, CSCALES):
        yield {"process": process, "temp": temp, "vdd": vdd, "rscale": rscale, "cscale": cscale}


def label(point):
    return f"{point['process']}_t{point['temp']}_v{point['vdd']}_r{point['rscale']}_c{point['cscale']}"


def run(point, out_root, lock):
    name = label(point)
    out = out_root / name
    log = out_root / f"{name}.log"
    line = [os.environ.get("SIGNOFF", "signoff"), "sim", "-j", "1", "--out", str(out), CONFIG, "dco",
            "--corner", point["process"], "--at", "wire=1"]
    for key in ("temp", "vdd", "rscale", "cscale"):
        line += ["--at", f"{key}={point[key]}"]
    env = dict(os.environ, ATARIN_NGSPICE_JOBS="1", ATARIN_DCO_BANDS_ONLY="1")
    with open(log, "w") as stream:
        process = subprocess.Popen(line, stdout=stream, stderr=subprocess.STDOUT, env=env)
        _, status, usage = os.wait4(process.pid, 0)
    figures = printed_figures(out, "dco") or {}
    record = {**point, "status": os.waitstatus_to_exitcode(status), "cpu_s": usage.ru_utime + usage.ru_stime,
              "fmin_ghz": figures.get("dco.fmin_ghz"), "fmax_ghz": figures.get("dco.fmax_ghz"),
              "overlap_min": figures.get("dco.overlap_min"), "command": " ".join(line)}
    # signoff sim exits 1 here, because the rows off the band runs print no value at a swept point
    if None in (record["fmin_ghz"], record["fmax_ghz"], record["overlap_min"]):
        record["error"] = last_error(log)
    (out_root / f"{name}.json").write_text(json.dumps(record, indent=1))
    with lock:
        print(f"{name}: exit {record['status']}, {record['cpu_s']:.0f} CPU-s, fmin {record['fmin_ghz']}, "
              f"fmax {record['fmax_ghz']}, overlap {record['overlap_min']}", flush=True)
    return record


def table(records, started_at):
    lines = ["| Devices | Temp (C) | Supply (V) | rscale | cscale | fmin (GHz) | fmax (GHz) | Overlap (steps) |",
             "|---|---|---|---|---|---|---|---|"]
    for record in records:
        cells = [f"{record[key]:.4g}" if record.get(key) is not None else "failed"
                 for key in ("fmin_ghz", "fmax_ghz", "overlap_min")]
        lines.append(f"| {record['process']} | {record['temp']} | {record['vdd']} | {record['rscale']} | "
                     f"{record['cscale']} | " + " | ".join(cells) + " |")
    good = [record for record in records if None not in (record["fmin_ghz"], record["fmax_ghz"],
                                                          record["overlap_min"])]
    failed = len(records) - len(good)
    lines.append("")
    if good:
        worst_min = max(good, key=lambda record: record["fmin_ghz"])
        worst_max = min(good, key=lambda record: record["fmax_ghz"])
        least = min(good, key=lambda record: record["overlap_min"])
        lines += [f"Highest fmin: {worst_min['fmin_ghz']:.4g} GHz at {label(worst_min)} (aim {FMIN_AIM_GHZ}).",
                  f"Lowest fmax: {worst_max['fmax_ghz']:.4g} GHz at {label(worst_max)} (aim {FMAX_AIM_GHZ}).",
                  f"Least overlap: {least['overlap_min']:.4g} steps at {label(least)}."]
    total = sum(record["cpu_s"] for record in records)
    lines += [f"Points: {len(records)}, failed runs: {failed}. CPU of the runs: {total:.0f} s. "
              f"Commit: {started_at}."]
    met = (failed == 0 and all(record["fmin_ghz"] <= FMIN_AIM_GHZ and record["fmax_ghz"] >= FMAX_AIM_GHZ
                               for record in good))
    return "\n".join(lines) + "\n", failed == 0, met


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path("build/range_sweep"))
    parser.add_argument("--jobs", type=int, default=3, help="points at once, one ngspice run each")
    parser.add_argument("--table", action="store_true", help="only write the table from the run records")
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    if args.table:
        records = []
        for point in points():
            path = args.out / f"{label(point)}.json"
            records.append(json.loads(path.read_text()) if path.exists() else
                           {**point, "cpu_s": 0.0, "fmin_ghz": None, "fmax_ghz": None, "overlap_min": None,
                            "error": "not run"})
        started_at = (args.out / "commit").read_text().strip()
    else:
        started_at = commit()
        (args.out / "commit").write_text(started_at + "\n")
        lock = threading.Lock()
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            records = list(pool.map(lambda point: run(point, args.out, lock), list(points())))
    text, complete, met = table(records, started_at)
    (args.out / "range_sweep.md").write_text(text)
    print(text, end="")
    print(f"cpu_s = {sum(record['cpu_s'] for record in records):.0f}")
    print(f"range_aim_met = {int(met)}")
    sys.exit(0 if complete else 1)


if __name__ == "__main__":
    main()
