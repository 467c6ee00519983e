#!/usr/bin/env python3
"""Eye at the sampler input from a lane run's waveform: python3 doc/plots.py RUN_FOLDER OUT.png TITLE"""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from gustrel import characterise, measure  # noqa: E402

UI = 312.5e-12
SETTLE = 20e-9


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    folder, output, title = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]
    phases = [f"v(xlane.ph{2 * k})" for k in range(4)]
    table = measure.read_table(folder / "lane.txt", ["v(xlane.smp_p)", "v(xlane.smp_n)"] + phases)
    time = table["time"]
    differential = (table["v(xlane.smp_p)"] - table["v(xlane.smp_n)"]) * 1e3
    threshold = 0.5 * np.max(table[phases[0]])
    instants = np.sort(np.concatenate([measure.crossings(time, table[name], threshold) for name in phases]))
    instants = instants[(instants > SETTLE) & (instants < time[-1] - 2 * UI)]
    aperture_ps = float(characterise.load(folder / "characterisation.json")["sampler"]["aperture_ps"])

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=72)
    window = np.linspace(-UI, UI, 201)
    for instant in instants:
        axes.plot(window * 1e12, np.interp(instant + window, time, differential), color="tab:blue", lw=0.5, alpha=0.3)
    axes.axvline(0, color="tab:gray", lw=0.8, ls=":")
    axes.axvline(aperture_ps, color="tab:red", lw=0.8, ls="--", label=f"sampling instant, {aperture_ps:.0f} ps")
    axes.legend(loc="lower right", fontsize=7)
    axes.set_xlabel("time from the data sampler's clock edge (ps)")
    axes.set_ylabel("sampler input (mV, differential)")
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main()
