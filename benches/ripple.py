"""Ripple bench: the model bench's ripple run, on the same fit of the probe, the spread and the FCW 16 lock run,
and with ATARIN_RIPPLE_TRANSFER=1 the ripple transfer of the transistors at the lock code against the fit's."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from atarin import fit, macro  # noqa: E402
from atarin.macro import FCW_HIGH, SimulationError, lock_code, measure_oscillator  # noqa: E402
from model import (  # noqa: E402
    cpu_figures, fitted_model, jitter_step_ps, loop_run, print_figures, ripple_figures, ripple_run,
    transfer_figures)


def main():
    corner = macro.Corner("ripple")
    corner.run_dir.mkdir(parents=True, exist_ok=True)
    figures = {}

    # transistors: spread of codes, the FCW 16 lock code with its supply steps, the dither delay,
    # and the ripple transfer there where asked (make ripple-transfer), because CI and the circuit
    # fault read only the ripple run
    transfer = os.environ.get("ATARIN_RIPPLE_TRANSFER") == "1"
    oscillator, _, summary = measure_oscillator(corner, fcws=(FCW_HIGH,), temperature=False, transfer=transfer)
    model = fitted_model(corner, oscillator, summary, figures)
    del figures["fit_tempco_ppm_k"]
    lock = lock_code(oscillator, FCW_HIGH * macro.FREF, corner.vdd, corner.temp)
    figures["lock_coarse_fcw16"], figures["lock_fine_fcw16"] = lock

    # behavioural loop under ripple
    stimulus, plan = ripple_run(model, lock, corner)
    trace, _, clock = loop_run(corner, "ripple", model, stimulus, jitter_step_ps(), "model_ripple.sp")
    figures.update(ripple_figures(corner, trace, clock, plan))

    transfer_failure = summary["transfer"].get("failure") if transfer else None
    if transfer and transfer_failure is None:
        figures.update(transfer_figures(corner, summary, oscillator))

    figures.update(cpu_figures())
    print_figures(figures)
    if transfer_failure is not None:
        print(f"ripple: ripple transfer: {transfer_failure}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, fit.FitError, ValueError, OSError) as failure:
        print(f"ripple: {failure}", file=sys.stderr)
        sys.exit(1)
