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
INPUT_CAPACITANCE = 75e-9
# a harvest packet's energize and drain lie inside this span; the pin current is read this long after it
PACKET_SPAN = 10e-6
QUIET_AFTER = 5e-6
# the smallest rise of vO that a harvest packet into CO gives (vs 0.15 V, ss_cold: about 1 mV)
LIFT_MIN = 0.1e-3
# power-down current: read after the floating nodes have settled on leakage
PD_SETTLE = 2e-3
PD_AVERAGE = 0.9e-3
RAIL_MARGIN = 0.3
PACKET_LEAD = 0.1e-6
# nodes where an lv device meets an hv one (hold and re-arm timers, dly_eb's enable, zcd's two
# front ends and their enables, the six up-shifters' inputs) and the lv rail: every whole-circuit deck saves them, and
# none may rise above the lv devices' 1.2 V rating plus 10 % (the design review's R5)
LV_LIMIT = 1.32
LV_BOUNDARY = (
    ["voutc", "xdut.xeb.en", "xdut.xzcd.en_h", "xdut.xzcd.en_b"]
    + [f"xdut.{timer}.{node}" for timer in ("xhold", "xra") for node in ("vx", "u", "pr")]
    + [f"xdut.xzcd.{front}.{node}" for front in ("xfeh", "xfeb") for node in ("s0", "s1", "s2")]
    + [f"xdut.{prefix}en_{switch}{suffix}" for switch in ("mi", "moi", "mgb", "mb", "mob", "md")
       for prefix, suffix in (("", ""), ("xdrv.", "_n"))]
)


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


def value_at(time, values, at):
    """Value at a time, interpolated between the samples around it."""
    if not time or not time[0] <= at <= time[-1]:
        raise MeasureError(f"no sample around {at:g} s")
    for (t0, v0), (t1, v1) in zip(zip(time, values), zip(time[1:], values[1:])):
        if t0 <= at <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (at - t0) / (t1 - t0)
    return values[-1]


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
        try:
            values[name] = float(found[-1])
        except ValueError as error:
            raise MeasureError(f"{log_path}: '{name} = {found[-1]}' is not a number") from error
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

    # the step must find the controller up
    bias_ok = vector(columns, "v(xdut.bias_ok)")
    ready = crossings(time, bias_ok, logic_high(time, bias_ok, time[0], t_end), time[0], t_end, +1)
    if not ready or ready[0] > t_step:
        raise MeasureError("bias_ok had not risen by the load step")
    figures["bias_ok_us"] = 1e6 * ready[0]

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

    # simulator cost of the burst
    figures["burst_points_per_us"] = len(window(time, vout, t_step, t_fall)) / (1e6 * (t_fall - t_step))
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


def release_time(time, pd):
    """Time of power-down release: PD's first falling edge."""
    falls = crossings(time, pd, logic_high(time, pd, time[0], time[-1]), time[0], time[-1], -1)
    if not falls:
        raise MeasureError("PD is never released")
    return falls[0]


def figures_wake(columns, values):
    time = vector(columns, "time")
    t_release = release_time(time, vector(columns, "v(pd)"))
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


def recharge(vs, rs, cin, v_low, v_trip, i_pin):
    """Time and source energy of CIN's recharge from v_low to v_trip through rs, with i_pin drawn by
    the regulator's VIN pin: v(t) = v_end - (v_end - v_low) exp(-t / rs cin), v_end = vs - i_pin rs."""
    if not (rs > 0 and cin > 0):
        raise MeasureError("source resistance and input capacitance must be positive")
    v_end = vs - i_pin * rs
    if not v_low < v_trip < v_end:
        raise MeasureError(f"vIN cannot recharge from {v_low:.4g} V to {v_trip:.4g} V towards {v_end:.4g} V")
    tau = rs * cin
    span = v_end - v_low
    duration = tau * math.log(span / (v_end - v_trip))
    decay = 1 - math.exp(-duration / tau)
    integral_v = v_end * duration - span * tau * decay
    integral_v2 = (v_end * v_end * duration - 2 * v_end * span * tau * decay
                   + span * span * tau / 2 * (1 - math.exp(-2 * duration / tau)))
    return duration, (vs * integral_v - integral_v2) / rs


def mpp_cycle_power_percent(time, vin, vs, rs, cin, start, stop, i_pin):
    """Source power over its maximum vs^2 / 4 rs, in percent, over one maximum-power cycle: the packet
    simulated from start (the energize) to stop (vIN's lowest), then CIN's recharge back to the level
    at start, through the source and against the pin current i_pin."""
    pairs = window(time, vin, start, stop)
    if len(pairs) < 2:
        raise MeasureError("the packet window holds fewer than two samples")
    energy = sum((t1 - t0) * (v0 * (vs - v0) + v1 * (vs - v1)) / (2 * rs)
                 for (t0, v0), (t1, v1) in zip(pairs, pairs[1:]))
    duration, recharge_energy = recharge(vs, rs, cin, pairs[-1][1], pairs[0][1], i_pin)
    power = (energy + recharge_energy) / (pairs[-1][0] - pairs[0][0] + duration)
    return 100 * power / (vs * vs / (4 * rs))


def harvest_packet(time, vin, gate, start, stop):
    """(energize start, time of vIN's lowest after it) of the first harvest packet in the window."""
    rises, _ = pulse_widths(time, gate, start, stop)
    if not rises:
        raise MeasureError("no harvest packet fired")
    lowest = minimum(time, vin, rises[0], min(rises[0] + PACKET_SPAN, stop))
    return rises[0], lowest[0]


def figures_static(columns, values):
    t_max, t_min, t_own = values["t_max_phase_s"], values["t_min_phase_s"], values["t_own_s"]
    vs = values["vs_v"]
    time = vector(columns, "time")
    vout = vector(columns, "v(vout)")
    vin = vector(columns, "v(vin)")
    burst = vector(columns, "v(xdut.burst)")
    t_end = time[-1]
    if not t_max < t_min < t_own < t_end:
        raise MeasureError("the phases are out of order: the run did not reach its end")

    # the packet of the first phase must land in CO, and the second phase must enter assist
    t_energize, t_low = harvest_packet(time, vin, vector(columns, "v(xdut.g_mgb)"), t_max, t_min)
    lift = maximum(time, vout, t_energize, t_min)[1] - value_at(time, vout, t_energize)
    if lift < LIFT_MIN:
        raise MeasureError(f"the packet of the first phase did not land in CO (vO rose {1e3 * lift:.3g} mV)")
    # from the start of the second phase: assist starts nanoseconds after CP_LD's trip, which is
    # t_own, and the log gives t_own to 10 ns at most
    entries = count_rises(time, burst, t_min, t_end)
    if entries == 0:
        raise MeasureError("vO reached no assist in the second phase")

    # the regulator's own VIN pin current while CIN recharges
    i_pin = average(time, vector(columns, "i(v.xbrd.vain)"), t_low + QUIET_AFTER, t_min)
    return {
        "vo_min_v": minimum(time, vout, t_max, t_end)[1],
        "vo_max_v": maximum(time, vout, t_max, t_end)[1],
        "vo_lift_mv": 1e3 * lift,
        "p_teg_pct": mpp_cycle_power_percent(time, vin, vs, SOURCE_RESISTANCE, INPUT_CAPACITANCE,
                                             t_energize, t_low, i_pin),
        "i_vin_na": 1e9 * i_pin,
        "assist_entries": count_rises(time, burst, t_max, t_min),
    }


def integral(time, values, start, stop):
    """Time integral by the trapezoid rule over the window."""
    pairs = window(time, values, start, stop)
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(pairs, pairs[1:]))


def cycle_current(time, supply, window_start, window_stop, quiet_stop, cycle):
    """Average supply current over a cycle of the given length: the charge measured over the packet's
    window, and the current measured after it (to quiet_stop) for the rest of the cycle."""
    span = window_stop - window_start
    if not 0 < span < cycle:
        raise MeasureError(f"a packet window of {span:g} s does not fit a cycle of {cycle:g} s")
    quiet = average(time, supply, window_stop, quiet_stop)
    return (integral(time, supply, window_start, window_stop) + quiet * (cycle - span)) / cycle


def figures_idle(columns, values):
    vs = values["vs_v"]
    time = vector(columns, "time")
    vin = vector(columns, "v(vin)")
    vout = vector(columns, "v(vout)")
    burst = vector(columns, "v(xdut.burst)")
    pd = vector(columns, "v(pd)")
    t_release = release_time(time, pd)
    rises = crossings(time, pd, logic_high(time, pd, time[0], time[-1]), t_release, time[-1], +1)
    if not rises:
        raise MeasureError("PD is not asserted again at the end of the run")
    t_pd = rises[0]
    figures = {}

    # the review's margin figures (R10) over the whole harvest, before power-down
    figures["vo_above_ld_mv"] = 1e3 * (minimum(time, vout, t_release, t_pd)[1] - LD_FALLING_TRIP)
    figures["assist_entries"] = count_rises(time, burst, t_release, t_pd)

    # packets at the maximum-power point, once vIN has first fallen below VMPP
    below = crossings(time, vin, 0.59 * vs, t_release, t_pd, -1)
    if not below:
        raise MeasureError("vIN never fell below VMPP: harvesting did not resume")
    gate = vector(columns, "v(xdut.g_mgb)")
    rises, _ = pulse_widths(time, gate, below[0], t_pd)
    figures["mpp_packets"] = len(rises)
    if not rises:
        raise MeasureError("no packet at the maximum-power point")

    # the last packet's cycle: energize to vIN's lowest, then CIN's recharge through the source
    t_energize = rises[-1]
    t_low = minimum(time, vin, t_energize, min(t_energize + PACKET_SPAN, t_pd))[0]
    rearm = vector(columns, "v(xdut.ra_start)")
    rearm_ends = crossings(time, rearm, logic_high(time, rearm, t_energize, t_pd), t_energize, t_pd, -1)
    if not rearm_ends:
        raise MeasureError("the re-arm wait after the last packet did not end")
    t_quiet = rearm_ends[0] + QUIET_AFTER
    i_pin = average(time, vector(columns, "i(v.xbrd.vain)"), t_quiet, t_pd)
    figures["p_teg_pct"] = mpp_cycle_power_percent(time, vin, vs, SOURCE_RESISTANCE, INPUT_CAPACITANCE,
                                                   t_energize, t_low, i_pin)
    cycle = t_low - t_energize + recharge(vs, SOURCE_RESISTANCE, INPUT_CAPACITANCE,
                                          value_at(time, vin, t_low), value_at(time, vin, t_energize), i_pin)[0]
    figures["t_cycle_ms"] = 1e3 * cycle

    # controller current from VOUTC and VBATC over that cycle, and in power-down
    supply = [a + b for a, b in zip(vector(columns, "i(v.xbrd.vaout)"), vector(columns, "i(v.xbrd.vabat)"))]
    figures["i_ctl_na"] = 1e9 * cycle_current(time, supply, t_energize - QUIET_AFTER, t_quiet, t_pd, cycle)
    if time[-1] - t_pd < PD_SETTLE + PD_AVERAGE:
        raise MeasureError("the run ends before the power-down current has settled")
    figures["i_pd_na"] = 1e9 * average(time, supply, t_pd + PD_SETTLE, t_pd + PD_SETTLE + PD_AVERAGE)
    return figures


def lv_peak(columns, nodes=LV_BOUNDARY, limit=LV_LIMIT):
    """Highest voltage on any of the lv boundary nodes over the run; a run above the limit fails."""
    peak, where = None, None
    for node in nodes:
        values = vector(columns, f"v({node})")
        if not values:
            raise MeasureError(f"v({node}) holds no values")
        high = max(values)
        if peak is None or high > peak:
            peak, where = high, node
    if peak is None:
        raise MeasureError("no lv boundary node is listed")
    if peak > limit:
        raise MeasureError(f"v({where}) reaches {peak:.4g} V, above the lv devices' {limit} V")
    return peak


BENCHES = {
    "load_step": (figures_load_step, ["t_step_s", "t_fall_s"]),
    "tes": (figures_tes, []),
    "wake": (figures_wake, []),
    "static": (figures_static, ["t_max_phase_s", "t_min_phase_s", "t_own_s", "vs_v"]),
    "idle": (figures_idle, ["vs_v"]),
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
        # whole-circuit decks print their own cpu_s; "cpu" reads it from a block deck's log
        if bench == "cpu":
            figures = {"cpu_s": cpu_seconds(log_path)}
        else:
            function, names = BENCHES[bench]
            columns = read_raw(os.path.join(folder, f"{bench}.raw"))
            figures = function(columns, log_values(log_path, names))
            figures["lv_peak_v"] = lv_peak(columns)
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
