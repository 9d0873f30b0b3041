#!/usr/bin/env python3
"""Plot of the model bench's load step: vO of the model and of the transistors over the same window."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import figures  # noqa: E402
from run import T_STEP  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the model bench's run folder ($SIGNOFF_DIR of one corner)")
    parser.add_argument("png")
    parser.add_argument("--title", required=True, help="the run that made the plot: bench, corner, netlists")
    args = parser.parse_args()

    columns = figures.measure.read_raw(os.path.join(args.run, "spice", "load_window.raw"))
    spice_t = figures.measure.vector(columns, "time")
    spice_vo = figures.measure.vector(columns, "v(vout)")
    model_t, model_vo = figures.read_model_wave(os.path.join(args.run, "model", "load_step.wave"))
    end = spice_t[-1]

    # the window from a microsecond before the step to where the transistor run stopped
    figure, axis = plt.subplots(figsize=(7.5, 3.6), dpi=110)
    for time, vo, label, style in ((spice_t, spice_vo, "transistors", "-"), (model_t, model_vo, "model", "--")):
        pairs = [(1e6 * (t - T_STEP), v) for t, v in zip(time, vo) if T_STEP - 1e-6 <= t <= end]
        tr = figures.tr_rise(time, vo, T_STEP)
        axis.plot([p[0] for p in pairs], [p[1] for p in pairs], style, label=f"{label}, tR+ {1e6 * tr:.2f} us")
    axis.axhspan(figures.BAND_LOW, figures.BAND_HIGH, color="0.92", zorder=0)
    axis.set_xlabel("time after the 20 nA to 1 mA step (us)")
    axis.set_ylabel("vO (V)")
    axis.set_title(args.title, fontsize=9)
    axis.grid(True, color="0.85")
    axis.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.png)
    print(f"plot_window: wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
