"""Phase noise of the random-jitter budget by source, from a model bench run folder (estimate)."""

import argparse
import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from atarin.budget import FREF, SOURCE_NAMES  # noqa: E402


def draw(spectra_path, out, corner):
    spectra = json.loads(Path(spectra_path).read_text())
    fcws = sorted(spectra, key=int)
    figure, axes = plt.subplots(1, len(fcws), figsize=(5 * len(fcws), 4), dpi=100, sharey=True)
    for axis, fcw in zip(np.atleast_1d(axes), fcws):
        data = spectra[fcw]
        f = np.array(data["f_hz"])
        carrier = int(fcw) * FREF
        total = np.zeros_like(f)
        for name, psd in data["outputs"].items():
            psd = np.array(psd)
            total += psd
            # single-sideband phase noise at the output carrier
            level = 10 * np.log10((2 * np.pi * carrier) ** 2 * np.maximum(psd, 1e-300) / 2)
            axis.semilogx(f, level, label=f"{name} {data['figures_ps'][name]:.2f} ps")
        level = 10 * np.log10((2 * np.pi * carrier) ** 2 * total / 2)
        axis.semilogx(f, level, "k", linewidth=2, label=f"total {data['figures_ps']['total']:.2f} ps")
        axis.set_title(f"{corner}, FCW {fcw} ({carrier / 1e9:.0f} GHz), estimate")
        axis.set_xlabel("offset (Hz)")
        axis.grid(True, which="both", color="0.9")
        axis.set_ylim(-170, -70)
        axis.legend(loc="lower left", fontsize=8)
    np.atleast_1d(axes)[0].set_ylabel("L(f) (dBc/Hz)")
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/atarin.sim.model/spec/model/tt")
    parser.add_argument("--out", default="doc/random_jitter_tt.png")
    args = parser.parse_args()
    run = Path(args.run)
    draw(run / "jitter" / "spectra.json", args.out, run.name)
    print("sources:", ", ".join(f"{name} ({text})" for name, text in SOURCE_NAMES.items()))


if __name__ == "__main__":
    main()
