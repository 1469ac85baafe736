"""Plots for the documentation, from runs already made.

    python3 -m spodex.plots eye RUN_FOLDER doc/plots/eye_tt.png
"""

import sys
from pathlib import Path

import numpy as np

from . import measure, ngspice, timing


def eye_plot(run_folder, output, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    table = ngspice.read_table(Path(run_folder) / "lane.dat")
    t = table["time"]
    vdd = float(np.max(table["v(clk_e)"]))
    rises = measure.crossings(t, table["v(clk_e)"], vdd / 2, "both")
    instants = rises[(rises > timing.SETTLE_TIME) & (rises + timing.UI < t[-1])]
    vref = float(np.mean(table["v(xrx.vref)"]))

    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    window = np.linspace(-timing.UI, timing.UI, 201)
    for instant in instants:
        times = instant + window
        axes.plot(window * 1e12, measure.sample(t, table["v(dq_rx)"], times), color="tab:blue", lw=0.5, alpha=0.35)
    axes.axvline(0, color="tab:red", lw=1, label="sampling instant (clk_e and clk_o)")
    axes.axhline(vref, color="tab:green", lw=1, ls="--", label=f"Vref {vref:.3f} V")
    axes.set_xlabel("time from sampling instant (ps)")
    axes.set_ylabel("sampler input (V)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7, loc="lower right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv):
    if len(argv) < 3 or argv[0] != "eye":
        raise SystemExit(__doc__)
    title = argv[3] if len(argv) > 3 else "lane eye at the sampler input"
    eye_plot(argv[1], argv[2], title)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
