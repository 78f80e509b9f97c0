"""Scatter of the seeded jitter run over fixed seeds, on a model bench run's fit and budget."""

import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from atarin import budget, fit, macro  # noqa: E402
from atarin.macro import CPU_SECONDS  # noqa: E402

SEEDS = (41017, 1201, 2402, 3603, 4804, 6005)
FCW = 16


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="model bench run folder of one corner")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    corner = budget.RecordedCorner(args.run, args.out)
    model, _, k_hz, free, f_hz = budget.recorded_jitter_inputs(args.run, FCW)
    code = macro.lock_code(model, FCW * macro.FREF, corner.vdd, corner.temp)
    integral = budget.lock_integral(model, code, FCW, corner)
    dither = {key: model[key] for key in fit.DITHER_ORDER}
    predicted = budget.model_prediction(FCW, k_hz, dither, free, f_hz, budget.read_numerators(),
                                        budget.MODEL_WINDOW_CYCLES, budget.supply_feedback(model))

    def one(seed):
        return budget.seeded_model_run(corner, corner.run_dir / f"seed{seed}", model, code, FCW, k_hz, free, f_hz,
                                       integral, seed=seed)

    with ThreadPoolExecutor(max_workers=macro.WORKERS) as pool:
        windows = dict(zip(SEEDS, pool.map(one, SEEDS)))

    # summary
    averaged = {seed: budget.window_average(values) for seed, values in windows.items()}
    ratios = np.array([value / predicted for value in averaged.values()])
    lines = [f"Seeded jitter run at {corner.name}, FCW {FCW}, code {code}, integral {integral:.3f}, "
             f"{budget.MODEL_WINDOWS} windows of {budget.MODEL_WINDOW_CYCLES} cycles (model)", "",
             "| Seed | " + " | ".join(f"Window {k} (ps)" for k in range(budget.MODEL_WINDOWS))
             + " | Averaged (ps) | Ratio to budget |",
             "|---|" + "---|" * (budget.MODEL_WINDOWS + 2)]
    for seed in SEEDS:
        lines.append(f"| {seed} | " + " | ".join(f"{value * 1e12:.3f}" for value in windows[seed])
                     + f" | {averaged[seed] * 1e12:.3f} | {averaged[seed] / predicted:.3f} |")
    lines += ["", f"Budget of the run: {predicted * 1e12:.3f} ps",
              f"Ratio: mean {ratios.mean():.3f}, standard deviation {ratios.std(ddof=1):.3f}, "
              f"range {ratios.min():.3f} to {ratios.max():.3f}",
              f"CPU: {sum(CPU_SECONDS.values()):.1f} s"]
    text = "\n".join(lines) + "\n"
    (corner.run_dir / "summary.md").write_text(text)
    (corner.run_dir / "summary.json").write_text(json.dumps(
        {"corner": corner.name, "code": code, "integral": integral, "budget_s": predicted,
         "windows_s": {str(seed): values for seed, values in windows.items()},
         "averaged_s": {str(seed): value for seed, value in averaged.items()},
         "ratio_mean": ratios.mean(), "ratio_std": ratios.std(ddof=1), "cpu_seconds": CPU_SECONDS},
        indent=1, default=float))
    print(text, end="")


if __name__ == "__main__":
    try:
        main()
    except (macro.SimulationError, budget.BudgetError, ValueError, OSError) as failure:
        print(f"jitter-seeds: {failure}", file=sys.stderr)
        sys.exit(1)
