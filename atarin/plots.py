"""Datasheet plots from a loop bench run folder: lock transient and phase-step response."""

import argparse
import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from atarin import logicio  # noqa: E402


def lock_transient(run, out):
    trace = logicio.read_trace(run / "settle" / "logic_trace.csv")
    # the first tracked line still holds the error from before the realignment
    tracked = [i for i, state in enumerate(trace["state"]) if state == logicio.STATE_TRACK][1:]
    cycles = [trace["cycle"][i] for i in tracked]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    top.step(cycles, [trace["error_lsb"][i] for i in tracked], where="post")
    top.axhspan(-1, 1, color="0.85")
    top.set_ylabel("phase error (LSB)")
    bottom.step(cycles, [trace["therm"][i] for i in tracked], where="post", label="thermometer")
    bottom.plot(cycles, [trace["integral"][i] for i in tracked], label="integral")
    bottom.set_ylabel("code")
    bottom.set_xlabel("reference cycle")
    bottom.legend(loc="lower right")
    top.set_title("Behavioural settle at tt, FCW 16 (model)")
    figure.tight_layout()
    figure.savefig(out)


def step_response(run, out):
    summary = json.loads((run / "loop_summary.json").read_text())
    transistor = summary["step_error_lsb_transistor"]
    model = summary["step_error_lsb_model"]
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    axis.step(range(len(transistor)), transistor, where="post", label="transistors (schematic)")
    axis.step(range(len(model)), model, where="post", label="fitted model")
    axis.set_xlabel("reference cycle after the 8 LSB step")
    axis.set_ylabel("phase error (LSB)")
    axis.legend(loc="lower right")
    axis.set_title("Phase-step response at tt, FCW 16")
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/atarin.sim.loop/spec/loop/tt")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    run, out = Path(args.run), Path(args.out)
    lock_transient(run, out / "lock_transient.png")
    step_response(run, out / "step_response.png")


if __name__ == "__main__":
    main()
