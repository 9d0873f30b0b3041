#!/usr/bin/env python3
"""Plot of the load step: vO, the inductor current and the comparators' outputs."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import measure  # noqa: E402


def deck_param(deck_path, name):
    """Value of '.param NAME=VALUE' (SI suffixes u, m, n) in the deck that signoff ran."""
    scale = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
    with open(deck_path) as deck:
        for line in deck:
            if not line.lower().startswith(".param"):
                continue
            for word in line.split()[1:]:
                key, _, value = word.partition("=")
                if key == name:
                    if value and value[-1] in scale:
                        return float(value[:-1]) * scale[value[-1]]
                    return float(value)
    raise measure.MeasureError(f"{deck_path}: no .param {name}")


def main(raw_path, png_path, before_us=20.0):
    columns = measure.read_raw(raw_path)
    time = columns["time"]
    folder = os.path.dirname(raw_path)
    t_step = deck_param(os.path.join(folder, "run.sp"), "t_step")
    t_stop = t_step + sum(deck_param(os.path.join(folder, "run.sp"), name) for name in ("t_hold", "t_after"))
    # a run that ngspice stopped early still writes its raw file: say so on the plot
    stopped = time[-1] < t_stop * (1 - 1e-6)
    start = t_step - before_us * 1e-6
    keep = [index for index, t in enumerate(time) if t >= start]
    us = [1e6 * (time[index] - t_step) for index in keep]

    def series(name, scale=1.0):
        data = columns[name]
        return [scale * data[index] for index in keep]

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 6), dpi=100)
    axes[0].plot(us, series("v(vout)"), lw=0.8)
    for level in (measure.BAND_LOW, measure.BAND_HIGH):
        axes[0].axhline(level, color="grey", lw=0.5, ls="--")
    axes[0].set_ylabel("vO (V)")
    axes[1].plot(us, series("i(v.xbrd.vl)", 1e3), lw=0.6)
    axes[1].set_ylabel("iL (mA)")
    for offset, (name, label) in enumerate([("v(xdut.cld)", "CP_LD"), ("v(xdut.co)", "CP_O"),
                                            ("v(xdut.burst)", "assist")]):
        axes[2].plot(us, [v + 1.2 * offset for v in series(name)], lw=0.8, label=label)
    axes[2].set_yticks([])
    axes[2].legend(loc="upper right", fontsize=7)
    axes[2].set_xlabel("time after the 20 nA to 1 mA step (us)")
    title = "load step, tt, comparators and reference extracted (signoff sim load_step --corner tt)"
    if stopped:
        title += f"\nngspice stopped at {1e6 * (time[-1] - t_step):.1f} us after the step (see run.log)"
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(png_path)
    print(f"plot_load_step: {png_path}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: plot_load_step.py RAW PNG", file=sys.stderr)
        sys.exit(2)
    main(sys.argv[1], sys.argv[2])
