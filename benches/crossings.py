"""Shortest bench of each block, once, at each crossing of devices, temperature, supply and passives."""

import argparse
import csv
import json
import os
import re
import subprocess
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path.cwd()
CONFIG = "signoff/atarin.toml"

# The sweep's coarse code is the FCW 16 lock code of the model bench at the crossing, at fine 0, so
# that the ring runs just above 4 GHz. Coarse 2 at ff_rc_high is an estimate (ss at 105 C with the
# same passives locks FCW 16 near coarse 2), and the sweep there runs at 3.71 GHz.
CROSSINGS = {
    "ss_cold": dict(about="ss devices at -10 C", corner="ss", at={"temp": -10}, coarse=2),
    "ff_hot_low": dict(about="ff devices at 105 C and 0.665 V", corner="ff", at={"temp": 105, "vdd": 0.665},
                       coarse=7),
    "ss_rc_low": dict(about="ss devices, rscale and cscale 0.8", corner="ss", at={"rscale": 0.8, "cscale": 0.8},
                      coarse=9),
    "ff_rc_high": dict(about="ff devices, rscale and cscale 1.2", corner="ff", at={"rscale": 1.2, "cscale": 1.2},
                       coarse=2),
}

# bench and the blocks it stands for
BENCHES = {
    "dco": "oscillator, banks, header, bias, counter and output buffer",
    "ripple": "bias against supply ripple",
    "model": "loop on the blocks fitted at the crossing",
    "tdc": "TDC and count capture (reference-phase sweep)",
}
# longest first
RUN_ORDER = ("tdc", "model", "dco", "ripple")

# The sweep is the longest run, so it covers edges 0 and 4 alone, where the count steps and where
# the logic switches between the two count captures.
TDC_EDGES = "0,4"

# rows of the sweep with their maximum, as the loop bench's count check reads them
TDC_ROWS = [("tdc_count_errors", "count_errors", 0), ("tdc_illegal_codes", "illegal_codes", 0),
            ("tdc_undecided_bits", "undecided_bits", 0)]


def command(crossing, bench, out):
    setting = CROSSINGS[crossing]
    if bench == "tdc":
        line = [sys.executable, "benches/tdc_sweep.py", "--corner", setting["corner"], "--edges", TDC_EDGES,
                "--coarse", str(setting["coarse"]), "--out", str(out)]
        for name, value in setting["at"].items():
            line += [f"--{name}", str(value)]
        return line
    line = [os.environ.get("SIGNOFF", "signoff"), "sim", "-j", "1", "--out", str(out), CONFIG, bench,
            "--corner", setting["corner"]]
    for name, value in setting["at"].items():
        line += ["--at", f"{name}={value}"]
    if bench == "dco":
        line += ["--at", "wire=1"]
    return line


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                           text=True, check=True)
    return head.stdout.strip() + ("+changes" if dirty.stdout.strip() else "")


def run(crossing, bench, out_root, lock):
    out = out_root / crossing / bench
    log = out_root / crossing / f"{bench}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    line = command(crossing, bench, out)
    started_at = commit()
    # signoff sim holds every row at a crossing, so the oscillator bench measures every figure there
    env = dict(os.environ, ATARIN_NGSPICE_JOBS="1", ATARIN_DCO_EVERY_FIGURE="1")
    with open(log, "w") as stream:
        process = subprocess.Popen(line, stdout=stream, stderr=subprocess.STDOUT, env=env)
        _, status, usage = os.wait4(process.pid, 0)
    record = {"crossing": crossing, "bench": bench, "command": " ".join(line), "commit": started_at,
              "status": os.waitstatus_to_exitcode(status), "cpu_s": usage.ru_utime + usage.ru_stime}
    (out_root / crossing / f"{bench}.json").write_text(json.dumps(record, indent=1))
    with lock:
        print(f"{crossing} {bench}: exit {record['status']}, {record['cpu_s']:.0f} CPU-s", flush=True)
    return record


# Results

def spec_rows():
    """Every spec row with one corner setting, from the limits and our own rows, in file order."""
    rows = []
    for name in ("signoff/atarin.limits.toml", CONFIG):
        for spec in tomllib.loads((ROOT / name).read_text()).get("spec", []):
            if "at" not in spec:
                rows.append(spec)
    return rows


def printed_figures(folder, bench):
    """Figures a signoff bench printed (name = value) in its command log, as bench.name."""
    logs = sorted(folder.glob("spec/*/*/command.log"))
    if len(logs) != 1:
        return None
    figures = {}
    for line in logs[0].read_text(errors="replace").splitlines():
        found = re.match(r"^([a-z_0-9]+) = ([-+0-9.eE]+|nan|inf)$", line.strip())
        if found:
            figures[f"{bench}.{found.group(1)}"] = float(found.group(2))
    return figures or None


def signoff_figures(folder, bench):
    """Value of every spec row on this bench's figures, by row name."""
    figures = printed_figures(folder, bench)
    if figures is None:
        return None
    return {spec["name"]: figures[spec["figure"]] for spec in spec_rows() if spec["figure"] in figures}


def tdc_figures(folder):
    path = folder / "tdc_sweep.json"
    if not path.exists():
        return None
    summary = json.loads(path.read_text())
    figures = summary["figures"]
    values = {name: figures[key] for name, key, _ in TDC_ROWS}
    values["tdc_aperture"] = figures["aperture_mean_ps"]
    values["tdc_f_ghz"] = 1e-9 / summary["start"]["period"]
    return values


def last_error(log):
    """Last line of a failed run's log that says why, for the table."""
    if not log.exists():
        return "no log"
    lines = [line.strip() for line in log.read_text(errors="replace").splitlines() if line.strip()]
    for line in reversed(lines):
        found = re.search(r"exited with \d+: (.*?)(; see .*)?$", line)
        if found:
            return found.group(1)[:200]
    for line in reversed(lines):
        if any(word in line.lower() for word in ("error", "fail", "stops", "ends at", "has ")):
            return line[:200]
    return lines[-1][:200] if lines else "empty log"


def verdict(value, low, high):
    return (low is None or value >= low) and (high is None or value <= high)


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else (f"at most {high:g}" if high is not None else "")


def table(out_root):
    """Markdown tables of figures by crossing and of runs, and whether every run passed."""
    bars = {spec["name"]: (spec.get("min"), spec.get("max"), spec.get("stretch", False), spec.get("unit", ""),
                           spec.get("corners")) for spec in spec_rows()}
    bars.update({name: (None, high, False, "", None) for name, _, high in TDC_ROWS})
    bars["tdc_aperture"] = (None, None, False, "ps", None)
    bars["tdc_f_ghz"] = (None, None, False, "GHz", None)
    names = list(CROSSINGS)
    figures, runs, ok = {}, [], True
    for bench in BENCHES:
        for crossing in names:
            folder = out_root / crossing / bench
            record_path = out_root / crossing / f"{bench}.json"
            record = json.loads(record_path.read_text()) if record_path.exists() else None
            values = tdc_figures(folder) if bench == "tdc" else signoff_figures(folder, bench)
            note = ""
            if record is None:
                ok, note = False, "not run"
            elif record["status"] or values is None:
                ok, note = False, last_error(out_root / crossing / f"{bench}.log")
            runs.append((crossing, bench, record, note))
            for name, value in (values or {}).items():
                figures.setdefault((bench, name), {})[crossing] = value

    lines = ["| Bench | Row | Limit | " + " | ".join(names) + " |", "|---|---|---|" + "---|" * len(names)]
    for (bench, name), by_crossing in figures.items():
        low, high, stretch, unit, corners = bars[name]
        cells = []
        for crossing in names:
            if crossing not in by_crossing:
                cells.append("")
                continue
            value = by_crossing[crossing]
            met = verdict(value, low, high)
            # a row of one corner and a stretch row are shown and gate nothing here
            ok = ok and (met or stretch or bool(corners))
            cells.append(f"{value:.4g}" + ("" if met else " (missed)"))
        limit = limit_text(low, high) + (f" {unit}" if unit and limit_text(low, high) else "")
        row = name + (" (stretch)" if stretch else "") + (f" ({', '.join(corners)} row)" if corners else "")
        lines.append(f"| {bench} | {row} | {limit} | " + " | ".join(cells) + " |")

    lines += ["", "| Crossing | Bench | CPU-s | Result | Commit | Command |", "|---|---|---|---|---|---|"]
    for crossing, bench, record, note in runs:
        if record is None:
            lines.append(f"| {crossing} | {bench} | | not run | | |")
            continue
        result = note or "ran"
        lines.append(f"| {crossing} | {bench} | {record['cpu_s']:.0f} | {result} | {record['commit']} | "
                     f"`{record['command']}` |")
    total = sum(record["cpu_s"] for _, _, record, _ in runs if record)
    lines += ["", f"Total CPU of the runs: {total:.0f} s."]
    return "\n".join(lines) + "\n", ok


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path("build/crossings"))
    parser.add_argument("--jobs", type=int, default=3, help="benches at once, one ngspice run each")
    parser.add_argument("--only", nargs="*", help="CROSSING/BENCH pairs to run (default: all)")
    parser.add_argument("--table", action="store_true", help="only write the tables from the run folders")
    args = parser.parse_args()
    if args.table:
        text, ok = table(args.out)
        (args.out / "crossings.md").write_text(text)
        print(text, end="")
        sys.exit(0 if ok else 1)
    pairs = [(crossing, bench) for bench in RUN_ORDER for crossing in CROSSINGS]
    if args.only is not None:
        wanted = {tuple(item.split("/")) for item in args.only}
        unknown = wanted - set(pairs)
        if unknown:
            parser.error(f"unknown runs: {sorted('/'.join(item) for item in unknown)}")
        pairs = [pair for pair in pairs if pair in wanted]
    lock = threading.Lock()
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        records = list(pool.map(lambda pair: run(*pair, args.out, lock), pairs))
    total = sum(record["cpu_s"] for record in records)
    print(f"cpu_s = {total:.0f}")
    if args.only is not None:
        sys.exit(int(any(record["status"] for record in records)))
    text, ok = table(args.out)
    (args.out / "crossings.md").write_text(text)
    print(text, end="")
    sys.exit(0 if ok else 1)


if __name__ == "__main__":
    main()
