"""Datasheet plots: lock transient and phase-step response from a loop bench run folder, and the
oscillator's tuning curves from dco bench runs."""

import argparse
import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from atarin import logicio  # noqa: E402


def save_with_run(figure, out, label):
    """Saves the figure with the run that made it written along its foot."""
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.text(0.01, 0.01, f"Run: {label}", fontsize=7, color="0.3")
    figure.savefig(out)


def lock_transient(run, out, label):
    trace = logicio.read_trace(run / "settle" / "logic_trace.csv")
    # the first tracked line still holds the error from before the realignment
    tracked = [i for i, state in enumerate(trace["state"]) if state == logicio.STATE_TRACK]
    lines = range(tracked[1], len(trace["state"]))
    stale = {i for i in lines if trace["state"][i] == logicio.STATE_TRACK and trace["state"][i - 1] != logicio.STATE_TRACK}
    cycles = [trace["cycle"][i] for i in lines]
    error = [trace["error_lsb"][i] if trace["state"][i] == logicio.STATE_TRACK and i not in stale else float("nan")
             for i in lines]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    top.step(cycles, error, where="post")
    top.axhspan(-1, 1, color="0.85")
    top.set_ylabel("phase error (LSB)")
    bottom.step(cycles, [trace["therm"][i] for i in lines], where="post", label="thermometer")
    bottom.plot(cycles, [trace["integral"][i] for i in lines], label="integral")
    bottom.set_ylabel("code")
    bottom.set_xlabel("reference cycle")
    bottom.legend(loc="lower right")
    # re-acquisition, where the error is not tracked
    away = [i for i in lines if trace["state"][i] != logicio.STATE_TRACK]
    for axis in (top, bottom):
        for i in away:
            axis.axvspan(trace["cycle"][i], trace["cycle"][i] + 1, color="tab:orange", alpha=0.2, linewidth=0)
    lock = next((trace["cycle"][i] for i in lines if trace["lock"][i]), None)
    if lock is not None:
        top.axvline(lock, color="tab:green", linewidth=1)
    top.set_title("Behavioural settle at tt, FCW 16 (model); shaded: re-acquisition; line: lock flag", fontsize=9)
    save_with_run(figure, out, label)


def step_response(run, out, label):
    summary = json.loads((run / "loop_summary.json").read_text())
    transistor = summary["phase_lsb_transistor"]
    model = summary["phase_lsb_model"]
    if not transistor or len(transistor) != len(model):
        raise SystemExit(f"{run}: the two phase responses are missing or of unequal length")
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    axis.step(range(len(transistor)), transistor, where="post", label="transistors (schematic)")
    axis.step(range(len(model)), model, where="post", label="fitted model")
    axis.set_xlabel(f"reference edge from the {summary['small_step_lsb']:g} LSB step")
    axis.set_ylabel("phase error (LSB)")
    axis.legend(loc="best", fontsize=8)
    axis.set_title("Phase-step response in lock at tt, FCW 16")
    save_with_run(figure, out, label)


CORNER_ORDER = ("tt", "ss", "ff", "sc")


def tuning_curves(summaries, out):
    """Band ends against the coarse code and the fine sweep around 4 GHz, one line per corner."""
    runs = {}
    for path in summaries:
        summary = json.loads(Path(path).read_text())
        if float(summary.get("wire", 1)) == 1:
            runs[summary["corner"]] = summary
    if not runs:
        raise SystemExit("no dco bench summary at wire = 1 to plot")
    figure, (bands, fine) = plt.subplots(1, 2, figsize=(9, 3.6), dpi=100)
    for corner in sorted(runs, key=lambda name: CORNER_ORDER.index(name) if name in CORNER_ORDER else 9):
        summary = runs[corner]
        codes = sorted(int(code) for code in summary["bands"])
        tops = [summary["bands"][str(code)][0] / 1e9 for code in codes]
        bottoms = [summary["bands"][str(code)][1] / 1e9 for code in codes]
        line, = bands.plot(codes, tops, marker="o", markersize=3, label=f"{corner}, fine 0")
        bands.plot(codes, bottoms, marker="v", markersize=3, linestyle="--", color=line.get_color(),
                   label=f"{corner}, fine 31")
        for index, fcw in enumerate(sorted(summary["fine_sweeps"], key=int)):
            sweep = sorted((int(code), f_hz) for code, f_hz in summary["fine_sweeps"][fcw].items())
            fine.plot([code for code, _ in sweep], [f_hz / 1e9 for _, f_hz in sweep], marker="o", markersize=3,
                      color=line.get_color(), label=None if index else corner)
    for axis in (bands, fine):
        axis.axhspan(3.0, 4.0, color="0.9")
        axis.set_ylabel("frequency (GHz)")
        axis.legend(fontsize=7)
    bands.set_xlabel("coarse code (thermometer 7)")
    fine.set_xlabel("fine code beside the lock codes of FCW 12 to 16 (thermometer 7)")
    bands.set_title("Band ends (schematic, dco bench)")
    fine.set_title("Fine steps at the lock codes (schematic, dco bench)")
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/atarin.sim.loop/spec/loop/tt")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--label", help='the run, for the foot of the loop plots, e.g. "loop bench at tt, .ci/run of '
                        'commit 07d64a1"')
    parser.add_argument("--dco", nargs="+", help="dco bench summaries (dco_summary.json); draws the tuning curves alone")
    args = parser.parse_args()
    if args.dco:
        tuning_curves(args.dco, Path(args.out) / "tuning_curves.png")
        return
    if not args.label:
        parser.error("the loop plots need --label, the run that made them")
    run, out = Path(args.run), Path(args.out)
    lock_transient(run, out / "lock_transient.png", args.label)
    step_response(run, out / "step_response.png", args.label)


if __name__ == "__main__":
    main()
