"""Detector reads against the model oscillator's own phase, over seeded behavioural runs in lock."""

import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from atarin import budget, logicio, macro, measure, response  # noqa: E402
from atarin.macro import CPU_SECONDS  # noqa: E402

# Six runs of 3350 counted edges each, three at a time
SEEDS = (5101, 5202, 5303, 5404, 5505, 5606)
COUNTED_CYCLES = 3350
FCW = 16


def sampling_times(time_s, ref_tdc, vdd, edges):
    """The dithered edge that clocks the detector after each reference edge."""
    rising = measure.crossings(time_s, ref_tdc, vdd / 2, rising=True)
    period = 1 / macro.FREF
    samples = []
    for edge in edges:
        after = rising[(rising >= edge) & (rising < edge + period / 2)]
        if after.size == 0:
            raise macro.SimulationError(f"no detector clock within half a period of the edge at {edge * 1e9:.3f} ns")
        samples.append(after[0])
    return np.asarray(samples)


def count_run(corner, folder, model, code, k_hz, free, f_hz, integral, seed, counted=COUNTED_CYCLES):
    cycles = budget.MODEL_SETTLE_CYCLES + counted + 2
    stop = budget.seeded_deck(corner, folder, model, code, FCW, k_hz, free, f_hz, integral, cycles, seed=seed,
                              saved=("v(n.xdut.ndco#phase)", "v(xdut.ref_tdc)"))
    macro.run_ngspice(folder, "detector_model.sp", stop_s=stop)
    waves = measure.read_wrdata(folder / "phase.txt", ["phase", "ref_tdc"])
    macro.check_length(waves["time"], stop, folder / "phase.txt")
    trace = logicio.read_trace(folder / "logic_trace.csv")

    # trace line L holds the read of edge L + 1
    edges = np.arange(budget.MODEL_SETTLE_CYCLES, budget.MODEL_SETTLE_CYCLES + counted)
    if len(trace["dco_phase"]) < edges[-1]:
        raise macro.SimulationError(f"{folder}: the logic traced {len(trace['dco_phase'])} edges")
    kept = measure.distinct_times(waves["time"])
    time, phase = waves["time"][kept], waves["phase"][kept]
    samples = sampling_times(time, waves["ref_tdc"][kept], corner.vdd, macro.FIRST_EDGE_S + edges / macro.FREF)
    ideal = 8 * np.interp(samples, time, phase)
    decoded = np.asarray(trace["dco_phase"], dtype=float)[edges - 1]
    misses = response.phase_read_misses(decoded, ideal)
    return {"edges": int(edges.size), "errors": response.phase_read_errors(decoded, ideal),
            "worst_lsb": float(np.max(np.abs(misses))),
            "wrong_edges": [int(edge) for edge in edges[np.abs(misses) > 1]]}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="model bench run folder of one corner")
    parser.add_argument("--out", required=True)
    parser.add_argument("--cycles", type=int, default=COUNTED_CYCLES, help="counted edges a run")
    parser.add_argument("--runs", type=int, default=len(SEEDS), help="how many of the seeds to run")
    args = parser.parse_args()

    corner = budget.RecordedCorner(args.run, args.out)
    model, _, k_hz, free, f_hz = budget.recorded_jitter_inputs(args.run, FCW)
    code = macro.lock_code(model, FCW * macro.FREF, corner.vdd, corner.temp)
    integral = budget.lock_integral(model, code, FCW, corner)

    def one(seed):
        return count_run(corner, corner.run_dir / f"seed{seed}", model, code, k_hz, free, f_hz, integral, seed,
                         args.cycles)

    seeds = SEEDS[:args.runs]
    with ThreadPoolExecutor(max_workers=macro.WORKERS) as pool:
        counts = dict(zip(seeds, pool.map(one, seeds)))

    edges = sum(result["edges"] for result in counts.values())
    errors = sum(result["errors"] for result in counts.values())
    summary = {"corner": corner.name, "code": code, "integral": integral, "edges": edges, "errors": errors,
               "runs": {str(seed): result for seed, result in counts.items()}, "cpu_seconds": CPU_SECONDS}
    (corner.run_dir / "summary.json").write_text(json.dumps(summary, indent=1, default=float))
    for seed, result in counts.items():
        print(f"seed {seed}: {result['errors']} reads off by more than 1 LSB in {result['edges']} edges, "
              f"worst {result['worst_lsb']:.2f} LSB")
    print(f"detector_edges = {edges}")
    print(f"detector_errors = {errors}")
    print(f"cpu_total_s = {sum(CPU_SECONDS.values()):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (macro.SimulationError, budget.BudgetError, ValueError, OSError) as failure:
        print(f"detector-errors: {failure}", file=sys.stderr)
        sys.exit(1)
