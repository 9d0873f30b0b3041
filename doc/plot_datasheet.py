#!/usr/bin/env python3
"""The datasheet's curves, drawn from the run folders of one `signoff run signoff/slcr.toml`."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, HERE)
import measure  # noqa: E402
from plot_load_step import deck_param  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SOURCE_RESISTANCE = measure.SOURCE_RESISTANCE


def posted(folder):
    """Figures that the run's post printed (post.log), {} when there are none."""
    figures = {}
    path = os.path.join(folder, "post.log")
    if not os.path.exists(path):
        return figures
    with open(path) as handle:
        for line in handle:
            name, sep, value = line.partition("=")
            if sep:
                try:
                    figures[name.strip()] = float(value)
                except ValueError:
                    pass
    return figures


def raw_of(folder, bench):
    path = os.path.join(folder, f"{bench}.raw")
    return measure.read_raw(path) if os.path.exists(path) else None


def missing_run(folder):
    """Why a run left no raw file: ngspice's stop, with its time, or no file at all."""
    log = os.path.join(folder, "run.log")
    if os.path.exists(log):
        with open(log) as handle:
            for line in handle:
                if "Timestep too small" in line:
                    at = line.split("time =")[1].split(",")[0].strip()
                    return f"ngspice stopped at {1e6 * float(at):.1f} us"
    return "no raw file"


def finish(figure, path, title):
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"plot_datasheet: {path}")


def load_steps(spec, out):
    """vO after the 20 nA to 1 mA step and back, at the three corners."""
    figure, axis = plt.subplots(figsize=(7, 3.6), dpi=100)
    notes = []
    for corner in CORNERS:
        folder = os.path.join(spec, "load_step", corner)
        columns = raw_of(folder, "load_step")
        if columns is None:
            notes.append(f"{corner}: {missing_run(folder)}")
            continue
        run = os.path.join(folder, "run.sp")
        t_step = deck_param(run, "t_step")
        t_stop = t_step + deck_param(run, "t_hold") + deck_param(run, "t_after")
        time = columns["time"]
        keep = [i for i, t in enumerate(time) if t >= t_step - 10e-6]
        axis.plot([1e6 * (time[i] - t_step) for i in keep], [columns["v(vout)"][i] for i in keep],
                  lw=0.7, color=COLOURS[corner], label=corner)
        if time[-1] < t_stop * (1 - 1e-6):
            notes.append(f"{corner}: ngspice stopped {1e6 * (time[-1] - t_step):.1f} us after the step")
    for level in (measure.BAND_LOW, measure.BAND_HIGH):
        axis.axhline(level, color="grey", lw=0.5, ls="--")
    axis.set_xlabel("time after the 20 nA to 1 mA step (us)")
    axis.set_ylabel("vO (V)")
    axis.legend(loc="lower right", fontsize=7)
    title = "load step (signoff run, bench load_step): comparators and reference extracted, the rest schematic"
    if notes:
        title += "\n" + "; ".join(notes)
    finish(figure, os.path.join(out, "load_step_corners.png"), title)


def limit_cycle(spec, out, corner="tt", vs="0.15"):
    """vO at the two extremes of the 20 nA cycle: a packet just under CP_O's trip, and the fall onto
    CP_LD's trip with the assist after it (the static bench's two phases)."""
    folder = os.path.join(spec, "static", f"{corner}_vs_{vs}")
    columns = raw_of(folder, "static")
    if columns is None:
        raise measure.MeasureError(f"{folder}: no static.raw")
    logged = measure.log_values(os.path.join(folder, "run.log"), ["t_max_phase_s", "t_min_phase_s"])
    figures = posted(folder)
    time, vout = columns["time"], columns["v(vout)"]
    t_peak = measure.maximum(time, vout, logged["t_max_phase_s"], logged["t_min_phase_s"])[0]
    t_low = measure.minimum(time, vout, logged["t_min_phase_s"], time[-1])[0]
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), dpi=100, sharey=True)
    for axis, (first, last), label in ((axes[0], (t_peak - 20e-6, t_peak + 20e-6), "harvest packet into CO"),
                                       (axes[1], (t_low - 40e-6, time[-1]), "fall onto CP_LD's trip, assist")):
        keep = [i for i, t in enumerate(time) if first <= t <= last]
        axis.plot([1e6 * (time[i] - first) for i in keep], [vout[i] for i in keep], lw=0.8)
        for name, style in (("vo_max_v", "-."), ("vo_min_v", ":")):
            if name in figures:
                axis.axhline(figures[name], color="tab:red", lw=0.6, ls=style,
                             label=f"{name} {figures[name]:.4f} V")
        axis.set_title(label, fontsize=8)
        axis.set_xlabel("time (us)")
    axes[0].set_ylabel("vO (V)")
    axes[1].legend(loc="upper left", fontsize=7)
    title = (f"20 nA load, vS {vs} V, {corner} (signoff run, bench static): comparators and reference"
             " extracted, the rest schematic")
    finish(figure, os.path.join(out, f"limit_cycle_{corner}.png"), title)


def harvest(spec, out):
    """Power drawn from the source against vS, with the source's maximum vS^2 / 4 RS."""
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    span = [0.15 + 0.35 * k / 50 for k in range(51)]
    axis.plot(span, [1e9 * v * v / (4 * SOURCE_RESISTANCE) for v in span], color="grey", lw=0.8,
              label="source maximum vS^2 / 4 RS")
    missing = []
    for corner in CORNERS:
        points = []
        for vs in ("0.15", "0.5"):
            figures = posted(os.path.join(spec, "static", f"{corner}_vs_{vs}"))
            if "p_teg_pct" in figures:
                v = float(vs)
                points.append((v, figures["p_teg_pct"] / 100 * 1e9 * v * v / (4 * SOURCE_RESISTANCE)))
            else:
                missing.append(f"{corner} vS {vs}")
        if points:
            axis.plot(*zip(*points), "o", color=COLOURS[corner], label=corner, ms=4)
    axis.set_xlabel("vS (V)")
    axis.set_ylabel("power from the source (nW)")
    axis.set_yscale("log")
    axis.legend(fontsize=7)
    title = "harvested power (signoff run, bench static, p_teg_pct): extracted comparators and reference"
    if missing:
        title += "\nno figure: " + ", ".join(missing)
    finish(figure, os.path.join(out, "harvest_vs.png"), title)


def wakes(spec, out):
    """vO from power-down release with vO at 0.8 V, at the three corners."""
    figure, axis = plt.subplots(figsize=(7, 3.4), dpi=100)
    notes = []
    for corner in CORNERS:
        folder = os.path.join(spec, "wake", f"{corner}_vo0_0.8")
        columns = raw_of(folder, "wake")
        if columns is None:
            notes.append(f"{corner}: {missing_run(folder)}")
            continue
        time = columns["time"]
        if not posted(folder):
            notes.append(f"{corner}: stopped at {1e6 * time[-1]:.0f} us")
        axis.plot([1e6 * t for t in time], columns["v(vout)"], lw=0.7, color=COLOURS[corner], label=corner)
    for level in (measure.BAND_LOW, measure.BAND_HIGH):
        axis.axhline(level, color="grey", lw=0.5, ls="--")
    axis.set_xlabel("time (us); power-down released at 20 us")
    axis.set_ylabel("vO (V)")
    axis.legend(loc="lower right", fontsize=7)
    title = "wake from vO 0.8 V (signoff run, bench wake): comparators and reference extracted"
    if notes:
        title += "\n" + "; ".join(notes)
    finish(figure, os.path.join(out, "wake_0.8.png"), title)


def main(argv):
    if len(argv) != 2:
        print("usage: plot_datasheet.py SPEC_FOLDER PNG_FOLDER", file=sys.stderr)
        return 2
    spec, out = argv
    if not os.path.isdir(spec):
        print(f"plot_datasheet: {spec} is not a folder", file=sys.stderr)
        return 1
    try:
        load_steps(spec, out)
        limit_cycle(spec, out)
        harvest(spec, out)
        wakes(spec, out)
    except measure.MeasureError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
