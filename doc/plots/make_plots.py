"""Makes the datasheet plots from the run folders that signoff leaves in build/signoff."""
import argparse
import shutil
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent


def newest(runs, pattern):
    found = sorted(runs.glob(pattern), key=lambda path: path.stat().st_mtime)
    if not found:
        raise SystemExit(f"make_plots: nothing matches {pattern}; run the bench first")
    return found[-1]


def tuning(path, corner):
    data = numpy.loadtxt(path, skiprows=1, ndmin=2)
    figure, axes = plt.subplots(figsize=(6, 4))
    for band in sorted(set(data[:, 0].astype(int))):
        rows = data[data[:, 0] == band]
        axes.plot(rows[:, 1], rows[:, 2], marker="o", markersize=3, label=f"band {band}")
    axes.axhspan(1.41, 1.47, color="grey", alpha=0.2, label="1.41 to 1.47 GHz")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"VCO tuning, schematic with the extracted ILFD, vco bench at {corner}")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(HERE / "vco_tuning.png", dpi=90)


def lock(path, corner):
    data = numpy.loadtxt(path, skiprows=1, ndmin=2)
    start = data[0, 0]
    figure, (phase, control) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    phase.plot((data[:, 0] - start) * 1e6, data[:, 1] * 1e12, marker=".")
    phase.axhspan(-50, 50, color="grey", alpha=0.2, label="lock_typical limit")
    phase.set_ylabel("fb - ref (ps)")
    phase.set_title(f"Lock after a 1 ns reference step, loop bench at {corner}, ILFD extracted", fontsize=10)
    phase.grid(True, alpha=0.3)
    phase.legend(fontsize=8)
    control.plot((data[:, 0] - start) * 1e6, data[:, 2], marker=".")
    control.set_xlabel("time after loop_en (us)")
    control.set_ylabel("vctrl at ref edges (V)")
    control.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(HERE / "lock_transient.png", dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--runs", type=Path, default=ROOT / "build/signoff", help="folder of the sign-off run folders")
    arguments = parser.parse_args()
    corner, runs = arguments.corner, arguments.runs
    tuning(newest(runs, f"sampling_clock*/spec/vco/{corner}/vco_tuning.txt"), corner)
    lock(newest(runs, f"sampling_clock*/spec/loop/{corner}/loop_phase.txt"), corner)

    # The model bench draws phase noise by source itself, at tt only
    shutil.copyfile(newest(runs, "sampling_clock*/spec/model/tt/phase_noise.png"), HERE / "phase_noise.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
