#!/usr/bin/env python3
"""Figures of the whole-circuit benches, read from the ngspice raw file each deck writes."""

import math
import os
import re
import struct
import sys

BAND_LOW = 0.95
BAND_HIGH = 1.05
VO_NOMINAL = 1.000
LD_FALLING_TRIP = 0.970
SOURCE_RESISTANCE = 1e6
RAIL_MARGIN = 0.3
PACKET_LEAD = 0.1e-6


class MeasureError(Exception):
    pass


# raw file

def read_raw(path):
    """Return {vector name: list of floats} from an ngspice binary raw file (one real plot)."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: no 'Binary:' section, not an ngspice binary raw file")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    variables = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                variables.append(parts[1].lower())
                continue
            in_variables = False
        if line.startswith("Variables:"):
            in_variables = True
            continue
        if ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip().lower()] = value.strip()
    if "complex" in fields.get("flags", ""):
        raise MeasureError(f"{path}: complex data, a transient plot was expected")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"{path}: header lacks the variable or point count") from error
    if count != len(variables) or count == 0:
        raise MeasureError(f"{path}: header lists {len(variables)} variables, expected {count}")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) < 8 * count * points:
        raise MeasureError(f"{path}: {len(body)} bytes of data, {8 * count * points} expected")
    values = struct.unpack(f"<{count * points}d", body[:8 * count * points])
    columns = {name: list(values[index::count]) for index, name in enumerate(variables)}
    return columns


def vector(columns, name):
    key = name.lower()
    if key not in columns:
        raise MeasureError(f"vector {name} is not in the raw file (has: {', '.join(sorted(columns))})")
    return columns[key]


def cpu_seconds(log_path):
    """CPU time that ngspice reports in its log."""
    try:
        with open(log_path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {log_path}: {error}") from error
    found = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", text)
    if not found:
        raise MeasureError(f"{log_path}: no 'Total analysis time' line")
    return float(found[-1])


# waveform primitives

def window(time, values, start, stop):
    """Samples with start <= t <= stop; fails where the window holds none."""
    pairs = [(t, v) for t, v in zip(time, values) if start <= t <= stop]
    if not pairs:
        raise MeasureError(f"no samples between {start:g} s and {stop:g} s")
    return pairs


def minimum(time, values, start, stop):
    """(time, value) of the lowest sample in the window; the first one where several are equal."""
    return min(window(time, values, start, stop), key=lambda pair: pair[1])


def maximum(time, values, start, stop):
    return max(window(time, values, start, stop), key=lambda pair: pair[1])


def crossings(time, values, level, start, stop, direction):
    """Interpolated times where values cross level upward (+1) or downward (-1)."""
    pairs = window(time, values, start, stop)
    found = []
    for (t0, v0), (t1, v1) in zip(pairs, pairs[1:]):
        if direction > 0 and v0 < level <= v1 or direction < 0 and v0 > level >= v1:
            found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


def settle_time(time, values, start, stop, low=BAND_LOW, high=BAND_HIGH, turn=True):
    """Time after start until values stay in [low, high]: the last entry into the band and, with
    turn (a load step's tR+), no earlier than the minimum. None if it ends outside."""
    pairs = window(time, values, start, stop)
    if not low <= pairs[-1][1] <= high:
        return None
    t_min = minimum(time, values, start, stop)[0] if turn else start
    last_entry = start
    for (t0, v0), (t1, v1) in zip(pairs, pairs[1:]):
        if not low <= v0 <= high and low <= v1 <= high:
            level = low if v0 < low else high
            last_entry = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return max(t_min, last_entry) - start


def time_outside(time, values, start, stop, low=BAND_LOW, high=BAND_HIGH):
    """Total time spent outside [low, high] in the window (sample-and-hold)."""
    pairs = window(time, values, start, stop)
    total = 0.0
    for (t0, v0), (t1, _) in zip(pairs, pairs[1:]):
        if not low <= v0 <= high:
            total += t1 - t0
    return total


def average(time, values, start, stop):
    """Time average by the trapezoid rule."""
    pairs = window(time, values, start, stop)
    if len(pairs) < 2 or pairs[-1][0] <= pairs[0][0]:
        raise MeasureError("an average needs two samples at different times")
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(pairs, pairs[1:]))
    return area / (pairs[-1][0] - pairs[0][0])


def teg_power_percent(time, vin, vs, rs, start, stop):
    """Power drawn from the source over its maximum vs^2 / 4 Rs, in percent."""
    if vs <= 0 or rs <= 0:
        raise MeasureError("source voltage and resistance must be positive")
    power = [v * (vs - v) / rs for v in vin]
    return 100 * average(time, power, start, stop) / (vs * vs / (4 * rs))


# benches

def log_values(log_path, names):
    """Values that the deck printed as 'name = number' (its .meas param lines)."""
    try:
        with open(log_path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {log_path}: {error}") from error
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
        if not found:
            raise MeasureError(f"{log_path}: the deck printed no '{name} = ...'")
        values[name] = float(found[-1])
    return values


def logic_high(time, values, start, stop):
    """Half of the highest level in the window: the threshold for a logic node's edges."""
    return maximum(time, values, start, stop)[1] / 2


def figures_load_step(columns, values):
    t_step, t_fall = values["t_step_s"], values["t_fall_s"]
    time = vector(columns, "time")
    vout = vector(columns, "v(vout)")
    t_end = time[-1]
    figures = {}

    settle = settle_time(time, vout, t_step, t_fall)
    figures["settled"] = 0 if settle is None else 1
    figures["tr_rise_us"] = 1e6 * (t_fall - t_step if settle is None else settle)

    # undershoot over both steps; overshoot from the turn after the rising step on
    t_turn = minimum(time, vout, t_step, t_fall)[0]
    figures["vo_under_mv"] = 1e3 * max(0.0, VO_NOMINAL - minimum(time, vout, t_step, t_end)[1])
    figures["vo_over_mv"] = 1e3 * max(0.0, maximum(time, vout, t_turn, t_end)[1] - VO_NOMINAL)

    # every load-dump cycle after the first recovery
    held_from = t_step + (t_fall - t_step if settle is None else settle)
    if held_from < t_fall:
        figures["vo_cycle_min_v"] = minimum(time, vout, held_from, t_fall)[1]
    cld = vector(columns, "v(xdut.cld)")
    figures["assist_cycles"] = len(crossings(time, cld, logic_high(time, cld, t_step, t_fall),
                                             t_step, t_fall, -1))
    figures["t_high_after_fall_us"] = 1e6 * time_outside(time, vout, t_fall, t_end, 0.0, BAND_HIGH)

    vmax = vector(columns, "v(xdut.vmax)")
    margin = [a - b for a, b in zip(vmax, vout)]
    figures["vmax_margin_v"] = minimum(time, margin, t_step, t_end)[1]
    return figures


def pulse_widths(time, values, start, stop):
    """Widths of the complete high pulses of a logic node in the window."""
    threshold = logic_high(time, values, start, stop)
    rises = crossings(time, values, threshold, start, stop, +1)
    falls = crossings(time, values, threshold, start, stop, -1)
    widths = []
    for rise in rises:
        later = [fall for fall in falls if fall > rise]
        if later:
            widths.append(later[0] - rise)
    return rises, widths


def excursion(time, beyond, start, stop, margin):
    """Worst excursion of a node past its rail, given beyond = volts past the rail (positive
    outside): (peak in volts, 0 if it never leaves; longest single stretch more than margin past
    the rail, in seconds, with its ends interpolated)."""
    pairs = window(time, beyond, start, stop)
    peak = max(0.0, max(value for _, value in pairs))
    longest = 0.0
    entered = pairs[0][0] if pairs[0][1] > margin else None
    for (t0, v0), (t1, v1) in zip(pairs, pairs[1:]):
        if v0 <= margin < v1:
            entered = t0 + (margin - v0) * (t1 - t0) / (v1 - v0)
        elif v0 > margin >= v1 and entered is not None:
            longest = max(longest, t0 + (margin - v0) * (t1 - t0) / (v1 - v0) - entered)
            entered = None
    if entered is not None:
        longest = max(longest, pairs[-1][0] - entered)
    return peak, longest


def figures_tes(columns, values):
    time = vector(columns, "time")
    gate = vector(columns, "v(xdut.g_mgb)")
    rises, widths = pulse_widths(time, gate, time[0], time[-1])
    if not widths:
        raise MeasureError("no complete MGB gate pulse: no harvest packet fired")
    figures = {"tes_us": 1e6 * widths[0], "packets": len(widths)}

    # the drain ends where the inductor current has fallen to its last zero crossing
    current = vector(columns, "i(v.xbrd.vl)")
    t_energize_end = rises[0] + widths[0]
    peak = maximum(time, current, rises[0], t_energize_end)
    figures["ipk_ma"] = 1e3 * peak[1]
    ends = crossings(time, current, 0.1 * peak[1], t_energize_end, time[-1], -1)
    if not ends:
        raise MeasureError("the inductor current never fell after the energize")
    t_zero = ends[0]
    figures["t_drain_us"] = 1e6 * (t_zero - t_energize_end)
    lxa, lxb = vector(columns, "v(lxa)"), vector(columns, "v(lxb)")
    across = [abs(b - a) for a, b in zip(lxa, lxb)]
    ring_from, ring_to = t_zero + 1e-6, min(t_zero + 20e-6, time[-1])
    figures["lx_ring_mv"] = 1e3 * maximum(time, across, ring_from, ring_to)[1]
    figures["lxb_min_v"] = minimum(time, lxb, rises[0], ring_to)[1]
    figures["points_per_packet"] = len(window(time, lxb, rises[0], ring_to))

    # LX nodes past their rails over the packet, from just before MGB turns on
    vmax = vector(columns, "v(xdut.vmax)")
    if not len(vmax) == len(lxa) == len(lxb) == len(time):
        raise MeasureError("the LX and vmax vectors differ in length from time")
    start = max(time[0], rises[0] - PACKET_LEAD)
    for name, node in (("lxa", lxa), ("lxb", lxb)):
        above = [v - rail for v, rail in zip(node, vmax)]
        below = [-v for v in node]
        for side, beyond in (("over", above), ("under", below)):
            volts, seconds = excursion(time, beyond, start, ring_to, RAIL_MARGIN)
            figures[f"{name}_{side}_v"] = volts
            figures[f"{name}_{side}_ns"] = 1e9 * seconds
    return figures


def figures_wake(columns, values):
    t_release = values["t_release_s"]
    time = vector(columns, "time")
    vout = vector(columns, "v(vout)")
    bias_ok = vector(columns, "v(xdut.bias_ok)")
    ready = crossings(time, bias_ok, logic_high(time, bias_ok, t_release, time[-1]), t_release, time[-1], +1)
    if not ready:
        raise MeasureError("bias_ok never rose after power-down release")
    # a wake has no turn: vO that droops inside the band under its 20 nA load is settled
    settle = settle_time(time, vout, t_release, time[-1], turn=False)
    figures = {"bias_ok_us": 1e6 * (ready[0] - t_release), "settled": 0 if settle is None else 1}
    # the later of the reference's start and vO's last entry into its window
    if settle is None:
        figures["t_window_us"] = 1e6 * (time[-1] - t_release)
    else:
        figures["t_window_us"] = 1e6 * max(settle, ready[0] - t_release)
    figures["vo_peak_v"] = maximum(time, vout, t_release, time[-1])[1]
    return figures


def count_rises(time, values, start, stop):
    if maximum(time, values, start, stop)[1] < 0.3:
        return 0
    return len(crossings(time, values, logic_high(time, values, start, stop), start, stop, +1))


def figures_static(columns, values):
    t_settle, vs = values["t_settle_s"], values["vs_v"]
    time = vector(columns, "time")
    vout = vector(columns, "v(vout)")
    vin = vector(columns, "v(vin)")
    burst = vector(columns, "v(xdut.burst)")
    t_end = time[-1]
    v_min = minimum(time, vout, t_settle, t_end)[1]
    return {
        "vo_min_v": v_min,
        "vo_max_v": maximum(time, vout, t_settle, t_end)[1],
        "vo_above_ld_mv": 1e3 * (v_min - LD_FALLING_TRIP),
        "p_teg_pct": teg_power_percent(time, vin, vs, SOURCE_RESISTANCE, t_settle, t_end),
        "assist_entries": count_rises(time, burst, t_settle, t_end),
    }


def figures_idle(columns, values):
    t_pd, vs = values["t_pd_s"], values["vs_v"]
    time = vector(columns, "time")
    vin = vector(columns, "v(vin)")
    gate = vector(columns, "v(xdut.g_mgb)")
    vmpp = 0.59 * vs
    figures = {}

    # the review's margin figures (R10) over the whole harvest, before power-down
    vout = vector(columns, "v(vout)")
    burst = vector(columns, "v(xdut.burst)")
    figures["vo_above_ld_mv"] = 1e3 * (minimum(time, vout, time[0], t_pd)[1] - LD_FALLING_TRIP)
    figures["assist_entries"] = count_rises(time, burst, time[0], t_pd)

    # harvesting is back at the maximum-power point once vIN has first fallen below VMPP
    below = crossings(time, vin, vmpp, time[0], t_pd, -1)
    if not below:
        raise MeasureError("vIN never fell below VMPP: harvesting did not resume")
    rises, _ = pulse_widths(time, gate, below[0], t_pd)
    figures["mpp_packets"] = len(rises)
    if len(rises) < 2:
        raise MeasureError(f"{len(rises)} packet(s) after vIN settled; two are needed for a whole MPP cycle")
    start, stop = rises[0], rises[-1]
    figures["p_teg_pct"] = teg_power_percent(time, vin, vs, SOURCE_RESISTANCE, start, stop)

    # controller current from VOUTC and VBATC, averaged over whole MPP cycles
    supply = [a + b for a, b in zip(vector(columns, "i(v.xbrd.vaout)"), vector(columns, "i(v.xbrd.vabat)"))]
    figures["i_ctl_na"] = 1e9 * average(time, supply, start, stop)
    figures["i_pd_na"] = 1e9 * average(time, supply, t_pd + 0.6 * (time[-1] - t_pd), time[-1])
    return figures


BENCHES = {
    "load_step": (figures_load_step, ["t_step_s", "t_fall_s"]),
    "tes": (figures_tes, []),
    "wake": (figures_wake, ["t_release_s"]),
    "static": (figures_static, ["t_settle_s", "vs_v"]),
    "idle": (figures_idle, ["t_pd_s", "vs_v"]),
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in list(BENCHES) + ["cpu"]:
        print(f"usage: measure.py {{{','.join(BENCHES)},cpu}}", file=sys.stderr)
        return 2
    bench = argv[0]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    log_path = os.path.join(folder, "run.log")
    try:
        figures = {}
        if bench != "cpu":
            function, names = BENCHES[bench]
            columns = read_raw(os.path.join(folder, f"{bench}.raw"))
            figures = function(columns, log_values(log_path, names))
        figures["cpu_s"] = cpu_seconds(log_path)
    except MeasureError as error:
        print(f"measure.py {bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if isinstance(value, float) and not math.isfinite(value):
            print(f"measure.py {bench}: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
