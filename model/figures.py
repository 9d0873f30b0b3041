"""Figures of the model bench: block-run values, model parameters, tR+ of either simulation, efficiency."""

import math
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import measure  # noqa: E402

MeasureError = measure.MeasureError

BAND_LOW = measure.BAND_LOW
BAND_HIGH = measure.BAND_HIGH
# the window of tR+ ends once vO has risen this far above its lowest and is inside the band
TURN_RISE = 0.010
VREFO = 1.005
VREFLD = 0.980
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# values printed by a deck or the model

def printed_values(text):
    """{name: value} of the lines 'name = number'. A name printed with two different numbers is an error;
    'name = failed' lines are left out, so a measure that never succeeded has no value."""
    found = {}
    for name, word in re.findall(rf"(?m)^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", text):
        if word.lower().lstrip("+-") in ("nan", "inf", "infinity"):
            raise MeasureError(f"{name} = {word} is not finite")
        if not re.fullmatch(NUMBER, word):
            continue
        value = float(word)
        if not math.isfinite(value):
            raise MeasureError(f"{name} = {word} is not finite")
        key = name.lower()
        if key in found and not math.isclose(found[key], value, rel_tol=1e-9, abs_tol=1e-30):
            raise MeasureError(f"{name} was printed as {found[key]:g} and as {value:g}")
        found[key] = value
    return found


def require(values, names, where):
    """The named values, or an error that lists the missing ones."""
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{where} printed no value for {', '.join(missing)}")
    return [values[name] for name in names]


# comparator trips and delays from a slow and a fast ramp

def trip_and_delay(slow_v, slow_rate, fast_v, fast_rate, rising):
    """Static trip and delay of a comparator edge from the input levels at which it switched on two
    ramps: v = trip + s rate delay, with s = +1 rising, -1 falling (rates in V/s, positive)."""
    if not 0 < slow_rate < fast_rate:
        raise MeasureError("the slow ramp must be slower than the fast one, both positive")
    sign = 1 if rising else -1
    delay = sign * (fast_v - slow_v) / (fast_rate - slow_rate)
    if delay < 0:
        raise MeasureError(f"the edge came earlier on the fast ramp than on the slow one ({1e3 * (fast_v - slow_v):.3g} mV)")
    return slow_v - sign * slow_rate * delay, delay


def delay_after_crossing(switched_at, ramp_start, ramp_from, rate, trip, rising):
    """Delay of an edge that switched at switched_at on a ramp leaving ramp_from at ramp_start with the
    given rate (V/s, positive), counted from where the ramp crossed the static trip."""
    if rate <= 0:
        raise MeasureError("a ramp rate must be positive")
    distance = (trip - ramp_from) if rising else (ramp_from - trip)
    if distance < 0:
        raise MeasureError("the ramp starts beyond the trip")
    delay = switched_at - (ramp_start + distance / rate)
    if delay < 0:
        raise MeasureError(f"the edge came {-1e9 * delay:.3g} ns before the ramp crossed the trip")
    return delay


def comparator_parameters(loops, trips):
    """Trips (mV against their references) and delays (ns) of CP_O, CP_LD and CP_MPP, from the fast
    edges of blk_loops and the slow ramps of blk_trips."""
    fast_names = ["ramp_fast_v_per_s", "ramp_burst_v_per_s", "t_fall_idle_s", "t_rise_idle_s", "t_packet_s", "vmpp_v",
                  "cpo_fall_fast_s", "cpo_rise_fast_s", "cpld_fall_fast_s", "cpld_rise_fast_s",
                  "cpldb_rise_fast_v", "cpldb_fall_fast_v", "cpldb_rise_slow_v", "cpldb_fall_slow_v", "cpmpp_fall_fast_s"]
    slow_names = ["ramp_slow_v_per_s", "cpo_fall_slow_v", "cpo_rise_slow_v", "cpld_fall_slow_v", "cpld_rise_slow_v",
                  "cpmpp_rise_slow_v", "cpmpp_fall_slow_v"]
    v = dict(zip(fast_names, require(loops, fast_names, "blk_loops")))
    v |= dict(zip(slow_names, require(trips, slow_names, "blk_trips")))
    fast, burst, slow = v["ramp_fast_v_per_s"], v["ramp_burst_v_per_s"], v["ramp_slow_v_per_s"]
    params = {}

    # idle CP_O and CP_LD: the slow ramps give the trips; the fast ramps, from 1.031 V down to 0.94 V and
    # back up, the delays; the trips are then taken back by the slow ramp's rate times that delay
    for name, ref in (("cpo", VREFO), ("cpld", VREFLD)):
        fall_delay = delay_after_crossing(v[f"{name}_fall_fast_s"], v["t_fall_idle_s"], 1.031, fast, v[f"{name}_fall_slow_v"], False)
        rise_delay = delay_after_crossing(v[f"{name}_rise_fast_s"], v["t_rise_idle_s"], 0.94, fast, v[f"{name}_rise_slow_v"], True)
        fall_trip = v[f"{name}_fall_slow_v"] + slow * fall_delay
        rise_trip = v[f"{name}_rise_slow_v"] - slow * rise_delay
        fall_delay = delay_after_crossing(v[f"{name}_fall_fast_s"], v["t_fall_idle_s"], 1.031, fast, fall_trip, False)
        rise_delay = delay_after_crossing(v[f"{name}_rise_fast_s"], v["t_rise_idle_s"], 0.94, fast, rise_trip, True)
        key = name.upper()
        params[f"{key}_RISE_MV"] = 1e3 * (rise_trip - ref)
        params[f"{key}_FALL_MV"] = 1e3 * (fall_trip - ref)
        params[f"{key}_RISE_NS"] = 1e9 * rise_delay
        params[f"{key}_FALL_NS"] = 1e9 * fall_delay

    # CP_LD at burst bias: both ramps cross the trip, so the levels alone give trip and delay
    rise_trip, rise_delay = trip_and_delay(v["cpldb_rise_slow_v"], burst, v["cpldb_rise_fast_v"], fast, True)
    fall_trip, fall_delay = trip_and_delay(v["cpldb_fall_slow_v"], burst, v["cpldb_fall_fast_v"], fast, False)
    params["CPLD_BURST_RISE_MV"] = 1e3 * (rise_trip - VREFLD)
    params["CPLD_BURST_FALL_MV"] = 1e3 * (fall_trip - VREFLD)
    params["CPLD_BURST_RISE_NS"] = 1e9 * rise_delay
    params["CPLD_BURST_FALL_NS"] = 1e9 * fall_delay

    # CP_MPP: vIN only creeps up, so its rise is the slow ramp's level with no delay; its fall after a
    # packet (from VMPP + 6 mV by 0.3 VMPP in 2.2 us) gives the delay against the slow ramp's trip
    params["CPMPP_RISE_MV"] = 1e3 * v["cpmpp_rise_slow_v"]
    params["CPMPP_RISE_NS"] = 0.0
    fall_trip = v["cpmpp_fall_slow_v"]
    packet_rate = 0.3 * v["vmpp_v"] / 2.2e-6
    params["CPMPP_FALL_MV"] = 1e3 * fall_trip
    params["CPMPP_FALL_NS"] = 1e9 * delay_after_crossing(v["cpmpp_fall_fast_s"], v["t_packet_s"], 6e-3, packet_rate, fall_trip, False)
    return params


def timer_parameters(loops, timers):
    """Reference start, hold, re-arm, tES and tEB (ns), and the controller's idle currents (A)."""
    t_pd, t_ok, t_hold, t_ra, i_vo, i_vb = require(loops, ["t_pd_s", "t_ok_s", "t_hold_s", "t_ra_s", "i_vo_a", "i_vb_a"], "blk_loops")
    t_es, t_eb, i_vo_timers, i_vb_timers = require(timers, ["t_es_s", "t_eb_097_s", "i_vo_a", "i_vb_a"], "blk_timers")
    params = {
        "T_BIAS_NS": 1e9 * (t_ok - t_pd),
        "T_HOLD_NS": 1e9 * t_hold,
        "T_RA_NS": 1e9 * t_ra,
        "T_ES_NS": 1e9 * t_es,
        "T_EB_NS": 1e9 * t_eb,
        # supply currents leave the sources, so the ammeters read them negative on the rails of blk_loops
        "I_CTL_VO": -i_vo + i_vo_timers,
        "I_CTL_VB": -i_vb + i_vb_timers,
    }
    for name in ("T_BIAS_NS", "T_HOLD_NS", "T_RA_NS", "T_ES_NS", "T_EB_NS"):
        if params[name] <= 0:
            raise MeasureError(f"{name} is {params[name]:g}: a delay must be positive")
    return params


def switch_parameters(switches):
    """On-resistances (Ohm), the drivers' mean delay, the zcd's trip currents (A) and delay (ns)."""
    resistances = require(switches, ["r_mi_ohm", "r_moi_ohm", "r_mgb_ohm", "r_mb_ohm", "r_mob_ohm"], "blk_switches")
    delays = require(switches, ["tpd_mi_on_s", "tpd_mi_off_s", "tpd_mgb_on_s", "tpd_mgb_off_s", "tpd_mob_on_s",
                                "tpd_mob_off_s", "tpd_moi_on_s", "tpd_moi_off_s", "tpd_mb_on_s", "tpd_mb_off_s",
                                "tpd_mi_sense_s", "tpd_moi_sense_s"], "blk_switches")
    zh_slow, zh_fast, zb_slow, zb_fast = require(switches, ["zh_slow_v", "zh_fast_v", "zlxb_slow_v", "zlxb_fast_v"], "blk_switches")
    if min(resistances) <= 0:
        raise MeasureError("an on-resistance came out zero or negative: the current did not flow through the switch")
    if min(delays) <= 0:
        raise MeasureError("a driver delay came out zero or negative")
    r_mi, r_moi, r_mgb, r_mb, r_mob = resistances
    params = dict(R_MI=r_mi, R_MOI=r_moi, R_MGB=r_mgb, R_MB=r_mb, R_MOB=r_mob)
    params["T_DRV_NS"] = 1e9 * sum(delays) / len(delays)

    # zcd: the voltage across the sensed switch falls through the trip at 2 mV/us and at 40 mV/us
    harvest_trip, harvest_delay = trip_and_delay(zh_slow, 2e3, zh_fast, 40e3, False)
    buck_trip, buck_delay = trip_and_delay(-zb_slow, 2e3, -zb_fast, 40e3, False)
    if harvest_trip <= 0 or buck_trip <= 0:
        raise MeasureError("a zcd trip came out at or below zero current")
    params["I_ZCD_H"] = harvest_trip / r_mi
    params["I_ZCD_B"] = buck_trip / r_mgb
    params["T_ZCD_NS"] = 1e9 * (harvest_delay + buck_delay) / 2
    return params


# waveforms

def read_model_wave(path):
    """(time, vo) of the model's waveform file: time_s vo_v ... a line, '#' lines left out."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    time, vo = [], []
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        try:
            t, v = float(words[0]), float(words[1])
        except (IndexError, ValueError) as error:
            raise MeasureError(f"{path}:{number}: not 'time vo ...': {line[:60]}") from error
        if not (math.isfinite(t) and math.isfinite(v)):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        if time and t < time[-1]:
            raise MeasureError(f"{path}:{number}: time runs backwards")
        time.append(t)
        vo.append(v)
    if len(time) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    return time, vo


def turn_time(time, vo, start, rise=TURN_RISE, low=BAND_LOW, high=BAND_HIGH):
    """First time after start at which vO has risen rise above its lowest since start and lies inside
    the band: where the window of tR+ ends. None if it never does."""
    lowest = None
    for t, v in zip(time, vo):
        if t < start:
            continue
        lowest = v if lowest is None else min(lowest, v)
        if v - lowest >= rise and low <= v <= high:
            return t
    return None


def tr_rise(time, vo, t_step):
    """tR+ as benches/measure.py takes it (the later of vO's lowest and its last entry into the band),
    over the window from the step to vO's turn."""
    end = turn_time(time, vo, t_step)
    if end is None:
        raise MeasureError("vO never turned round into its band after the step")
    settle = measure.settle_time(time, vo, t_step, end)
    if settle is None:
        raise MeasureError("vO is outside its band where the window ends")
    return settle


def tr_error_pct(model_s, spice_s):
    """Absolute difference of the model's tR+ from the transistors', in percent of the transistors'."""
    if not spice_s > 0 or not model_s > 0:
        raise MeasureError("both tR+ must be positive")
    return 100 * abs(model_s - spice_s) / spice_s


def efficiency_pct(energy_in, energy_out, packets):
    """Energy into vO over energy out of CIN, in percent, over whole harvest packets."""
    if packets < 1:
        raise MeasureError("no harvest packet drained into vO")
    if not energy_in > 0 or energy_out < 0:
        raise MeasureError("the packets' energies are not positive")
    if energy_out > energy_in:
        raise MeasureError("more energy reached vO than left CIN")
    return 100 * energy_out / energy_in


# records

def read_model_columns(path):
    """{time, vo, vin, vb, cld, co, cmpp, burst} lists of the model's waveform file."""
    names = ["time", "vo", "vin", "vb", "cld", "co", "cmpp", "burst"]
    columns = {name: [] for name in names}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        try:
            row = [float(word) for word in words]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line[:60]}") from error
        if len(row) != len(names):
            raise MeasureError(f"{path}:{number}: {len(row)} columns, {len(names)} expected")
        for name, value in zip(names, row):
            columns[name].append(value)
    if len(columns["time"]) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    return columns


def rising_edges(time, values, start, stop):
    """Times at which a 0/1 column goes from 0 to 1 inside the window."""
    return [t1 for t0, t1, v0, v1 in zip(time, time[1:], values, values[1:]) if start < t1 <= stop and v0 < 0.5 <= v1]


def transmission_record(columns, summary, t_step, hold):
    """tR+, vO's lowest, its lowest once CP_LD has first risen again (the cycles that the assist holds),
    its highest after the load falls, the assist's end after that fall, buck packets."""
    time, vo, burst = columns["time"], columns["vo"], columns["burst"]
    t_fall = t_step + hold
    settle = measure.settle_time(time, vo, t_step, t_fall)
    if settle is None:
        raise MeasureError("vO was outside its band when the load fell")
    recovered = rising_edges(time, columns["cld"], t_step, t_fall)
    ends = [t1 for t0, t1, v0, v1 in zip(time, time[1:], burst, burst[1:]) if t1 > t_fall and v0 >= 0.5 > v1]
    record = {
        "tr_rise_us": 1e6 * settle,
        "vo_min_v": measure.minimum(time, vo, t_step, time[-1])[1],
        "vo_max_after_fall_v": measure.maximum(time, vo, t_fall, time[-1])[1],
        "vo_min_held_v": measure.minimum(time, vo, recovered[0], t_fall)[1] if recovered else None,
        "assist_end_us": 1e6 * (ends[0] - t_fall) if ends else None,
        "buck_packets": int(summary.get("buck_packets", 0)),
        "q_battery_uc": 1e6 * summary.get("q_buck_c", 0.0),
    }
    return record


def light_dump_record(columns, summary, phases, settle=0.5e-3):
    """vO's range and assist entries in each load phase (start time, load) up to the next, from settle
    on (power-down release and the reference's start come first); the packets' destinations."""
    time, vo, burst = columns["time"], columns["vo"], columns["burst"]
    rows = []
    for (start, current), (stop, _) in zip(phases, phases[1:]):
        begin = max(start, settle)
        rows.append({
            "from_s": start, "to_s": stop, "load_na": 1e9 * current,
            "vo_min_v": measure.minimum(time, vo, begin, stop)[1],
            "vo_max_v": measure.maximum(time, vo, begin, stop)[1],
            "assist_entries": len(rising_edges(time, burst, begin, stop)),
        })
    return {"phases": rows, "harvest_to_vo": int(summary.get("harvest_to_vo", 0)),
            "harvest_to_vb": int(summary.get("harvest_to_vb", 0)), "buck_packets": int(summary.get("buck_packets", 0))}


def charge_record(columns, summary, vb_from, vb_to, cb=2.2e-6):
    """CB charged from vb_from towards vb_to: the time to reach it, or where it stands when the run ends
    and how fast it still rises over the last tenth of the run; the energy stored and the source's."""
    end, vb_end, source = require(summary, ["model_end_s", "vb_end_v", "e_source_j"], "the charging run")
    stored = 0.5 * cb * (vb_end ** 2 - vb_from ** 2)
    time, vb = columns["time"], columns["vb"]
    record = {"reached": vb_end >= vb_to, "t_end_s": end, "vb_end_v": vb_end, "e_cb_uj": 1e6 * stored,
              "e_source_uj": 1e6 * source, "stored_pct": 100 * stored / source if source > 0 else None,
              "harvest_to_vb": int(summary.get("harvest_to_vb", 0)), "harvest_to_vo": int(summary.get("harvest_to_vo", 0))}
    if not record["reached"]:
        earlier = measure.value_at(time, vb, 0.9 * end)
        record["vb_rise_mv_per_s"] = 1e3 * (vb_end - earlier) / (0.1 * end)
    return record
