#!/usr/bin/env python3
"""Model bench: block runs at the run's corner, the real-number model built from them, and the transistor
load step over the window that decides tR+. Prints tr_err_pct, eff_pct, tr_model_us, tr_spice_us, cpu_s."""

import json
import os
import resource
import subprocess
import sys
import time
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import figures  # noqa: E402
from figures import MeasureError  # noqa: E402

BLOCK_DECKS = ["blk_loops", "blk_trips", "blk_timers", "blk_switches"]
MODEL_SOURCES = ["model/slcr_bench.sv", "model/slcr_model.sv"]
LOGIC_SOURCES = ["model/sg13g2_cells.sv", "model/ctl_env.sv", "rtl/ctl.sv"]
T_STEP = 300e-6
# ngspice lines that void a run
FAILURES = ("Timestep too small", "simulation(s) aborted", "Error:", "ERROR", "Fatal", "no such vector",
            "Unable to open", "Undefined parameter", "Too few parameters", "Too many parameters")


class RunError(Exception):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VS", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RunError(f"run by signoff: {', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


def fill(deck_name, env, replacements=()):
    with open(os.path.join(HERE, f"{deck_name}.sp")) as handle:
        text = handle.read()
    for key, value in (("@HEADER@", env["SIGNOFF_HEADER"]), ("@NETLIST@", env["SIGNOFF_NETLIST"]),
                       ("@ROOT@", ROOT), *replacements):
        text = text.replace(key, value)
    return text


def ngspice(name, text, folder):
    """Run one deck in its own folder; its log, or an error naming the first line that voids it."""
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    log_path = os.path.join(folder, f"{name}.log")
    started = time.time()
    with open(log_path, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log_path, errors="replace") as handle:
        text = handle.read()
    bad = [line.strip() for line in text.splitlines() if any(word in line for word in FAILURES)]
    if done.returncode != 0 or bad:
        reason = bad[0] if bad else f"exit code {done.returncode}"
        raise RunError(f"{name} failed: {reason[:160]} (see {log_path})")
    log(f"model: {name} done in {time.time() - started:.0f} s")
    return text


def block_runs(env, folder):
    values = {}
    for name in BLOCK_DECKS:
        text = ngspice(name, fill(name, env), os.path.join(folder, name))
        values[name] = figures.printed_values(text)
    return values


def parameters(values):
    params = figures.comparator_parameters(values["blk_loops"], values["blk_trips"])
    params |= figures.timer_parameters(values["blk_loops"], values["blk_timers"])
    params |= figures.switch_parameters(values["blk_switches"])
    return params


def write_parameters(params, path):
    with open(path, "w") as handle:
        handle.write("// model parameters from this run's block simulations\n")
        for name, value in sorted(params.items()):
            handle.write(f"localparam real {name} = {value:.9g};\n")


def compile_model(folder):
    logic = os.environ.get("SLCR_CTL_ENV", "").split() or LOGIC_SOURCES
    sources = [os.path.join(ROOT, path) for path in MODEL_SOURCES + logic]
    missing = [path for path in sources if not os.path.exists(path)]
    if missing:
        raise RunError(f"model sources missing: {', '.join(missing)}")
    target = os.path.join(folder, "slcr_model.vvp")
    done = subprocess.run(["iverilog", "-g2012", "-s", "slcr_bench", "-I", folder, "-o", target, *sources],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise RunError(f"iverilog failed: {done.stderr.strip()[:400]}")
    return target


def run_model(vvp, folder, name, lines):
    scenario = os.path.join(folder, f"{name}.txt")
    wave = os.path.join(folder, f"{name}.wave")
    with open(scenario, "w") as handle:
        handle.write("\n".join(lines + [f"wave {wave}"]) + "\n")
    started = time.time()
    done = subprocess.run(["vvp", "-n", vvp, f"+scenario={scenario}"], capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0 or "model error" in done.stdout or "model_end_s" not in done.stdout:
        raise RunError(f"model run {name} failed: {(done.stdout + done.stderr).strip()[-300:]}")
    log(f"model: {name} done in {time.time() - started:.1f} s")
    return figures.printed_values(done.stdout), wave


def load_step_lines(vs, vdd, stop):
    return [f"vs {vs}", f"vbat {vdd}", "battery 1", "vo0 1.031", f"vin0 {0.59 * vs - 2e-3}", f"vb0 {vdd}",
            "pd_until 20e-6", f"stop {stop}", f"record_from {T_STEP - 1e-6}",
            "load 0 20e-9", f"load {T_STEP} 20e-9", f"load {T_STEP + 100e-9} 1e-3",
            f"load {T_STEP + 35e-6} 1e-3", f"load {T_STEP + 35.1e-6} 20e-9"]


def efficiency_lines(vdd):
    # vS 0.5 V; vO between CP_LD's rising trip and CP_O's falling one, so the packets drain into CO;
    # CIN just over VMPP, so the first packet fires at bias_ok and the second once CIN has recharged
    vs = 0.5
    return [f"vs {vs}", f"vbat {vdd}", "battery 1", "vo0 0.992", f"vin0 {0.59 * vs + 1e-3}", f"vb0 {vdd}",
            "pd_until 20e-6", "stop 50e-3", "record_dt 10e-6", "load 0 20e-9"]


def transmission_lines(vs, vdd, hold):
    return [f"vs {vs}", f"vbat {vdd}", "battery 1", "vo0 1.031", f"vin0 {0.59 * vs - 2e-3}", f"vb0 {vdd}",
            "pd_until 20e-6", f"stop {T_STEP + hold + 400e-6}", "record_dv 0.5e-3", "record_dt 1e-6",
            "load 0 20e-9", f"load {T_STEP} 20e-9", f"load {T_STEP + 100e-9} 1e-3",
            f"load {T_STEP + hold} 1e-3", f"load {T_STEP + hold + 100e-9} 20e-9"]


LIGHT_PHASES = [(0.0, 20e-9), (1.5, 40e-9), (3.5, 20e-9), (5.0, None)]


def light_dump_lines(vdd):
    vs = 0.5
    lines = [f"vs {vs}", f"vbat {vdd}", "battery 1", "vo0 1.0", f"vin0 {0.59 * vs - 2e-3}", f"vb0 {vdd}",
             "pd_until 20e-6", f"stop {LIGHT_PHASES[-1][0]}", "dt_max 1e-3", "record_dv 0.5e-3", "record_dt 1e-3"]
    for (start, current), (end, _) in zip(LIGHT_PHASES, LIGHT_PHASES[1:]):
        lines += [f"load {start} {current}", f"load {end - 1e-6} {current}"]
    return lines


# CB's charge is followed this long at most; the controller's own draw from VBAT may stop it short of 2.0 V.
# Where that draw outweighs the harvest, vB falls, and the run ends at 1.2 V: below vO and some margin the
# buck can no longer carry vO, and a boost from a depleted battery is not part of the design
CHARGE_LIMIT_S = 600
CHARGE_FLOOR_V = 1.2


def charge_lines():
    vs = 0.5
    return [f"vs {vs}", "vbat 1.6", "battery 0", "vo0 1.0", f"vin0 {0.59 * vs - 2e-3}", "vb0 1.6",
            "pd_until 20e-6", f"stop {CHARGE_LIMIT_S}", "stop_vb 2.0", f"stop_vb_low {CHARGE_FLOOR_V}",
            "dt_max 1e-3", "record_dv 5e-3", "record_dt 10e-3", "load 0 0"]


def records(vvp, folder, vdd, vs):
    """The model's records at this corner: 1 mA transmissions of 0.5 and 7 ms, 20 to 40 nA light load
    dumps at vS 0.5 V, and CB charged from 1.6 to 2.0 V at vS 0.5 V with no load."""
    found = {}
    for hold in (0.5e-3, 7e-3):
        name = f"transmission_{1e3 * hold:g}ms"
        summary, wave = run_model(vvp, folder, name, transmission_lines(vs, vdd, hold))
        columns = figures.read_model_columns(wave)
        found[name] = figures.transmission_record(columns, summary, T_STEP, hold)
    summary, wave = run_model(vvp, folder, "light_dumps", light_dump_lines(vdd))
    found["light_dumps"] = figures.light_dump_record(figures.read_model_columns(wave), summary, LIGHT_PHASES)
    summary, wave = run_model(vvp, folder, "cb_charge", charge_lines())
    found["cb_charge"] = figures.charge_record(figures.read_model_columns(wave), summary, 1.6, 2.0)
    return found


def corner_vs(corner):
    """The source voltage that the specification gives the corner, from the project's copy of its limits."""
    with open(os.path.join(ROOT, "signoff", "slcr.limits.toml"), "rb") as handle:
        limits = tomllib.load(handle)
    for entry in limits.get("corner", []):
        if entry.get("name") == corner and "vs" in entry.get("params", {}):
            return float(entry["params"]["vs"])
    raise RunError(f"signoff/slcr.limits.toml gives corner {corner} no vs")


def spice_window(env, folder):
    text = fill("load_window", env, (("@T_STEP@", f"{T_STEP:.6g}"), ("@RISE@", f"{figures.TURN_RISE:g}")))
    ngspice("load_window", text, folder)
    raw = os.path.join(folder, "load_window.raw")
    columns = figures.measure.read_raw(raw)
    return figures.measure.vector(columns, "time"), figures.measure.vector(columns, "v(vout)")


def main():
    # make records runs this bench with SLCR_MODEL_RECORDS=1: the model's records in place of the window
    record_mode = os.environ.get("SLCR_MODEL_RECORDS") == "1"
    started = time.time()
    try:
        env = environment()
        folder = env["SIGNOFF_DIR"]
        vdd, vs = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VS"])

        # block runs, then the model's parameters
        values = block_runs(env, os.path.join(folder, "blocks"))
        params = parameters(values)
        model_folder = os.path.join(folder, "model")
        os.makedirs(model_folder, exist_ok=True)
        write_parameters(params, os.path.join(model_folder, "params.svh"))
        vvp = compile_model(model_folder)

        # the model: the load step, and the efficiency of harvest packets into vO at vS 0.5 V
        step, wave = run_model(vvp, model_folder, "load_step", load_step_lines(vs, vdd, T_STEP + 30e-6))
        tr_model = figures.tr_rise(*figures.read_model_wave(wave), T_STEP)
        harvest, _ = run_model(vvp, model_folder, "efficiency", efficiency_lines(vdd))
        energy_in, energy_out, packets = figures.require(
            harvest, ["e_harvest_in_j", "e_harvest_out_j", "harvest_to_vo"], "the efficiency run")
        eff = figures.efficiency_pct(energy_in, energy_out, int(packets))

        # the transistors over the same window, or the model's records. A row that asks for another vS
        # (the efficiency's 0.5 V) gets the model alone: the transistor load step runs at the corner's own
        # vS, as benches/load_step.sp does
        tr_spice = tr_err = None
        if record_mode:
            found = records(vvp, model_folder, vdd, vs)
            found["parameters"] = params
            with open(os.path.join(folder, "records.json"), "w") as handle:
                json.dump(found, handle, indent=1, sort_keys=True)
        elif abs(vs - corner_vs(env["SIGNOFF_CORNER"])) < 1e-9:
            time_s, vout = spice_window(env, os.path.join(folder, "spice"))
            tr_spice = figures.tr_rise(time_s, vout, T_STEP)
            tr_err = figures.tr_error_pct(tr_model, tr_spice)
        else:
            log(f"model: vS {vs:g} V is not the corner's own, so no transistor window runs")
    except (RunError, MeasureError) as error:
        log(f"model: {error}")
        return 1

    for name in ("CPLD_FALL_MV", "CPLD_FALL_NS", "T_ES_NS", "T_EB_NS", "T_HOLD_NS", "T_RA_NS", "T_DRV_NS",
                 "T_ZCD_NS", "R_MI", "R_MGB", "R_MOB"):
        print(f"{name.lower()} = {params[name]:.6g}")
    print(f"i_zcd_h_ma = {1e3 * params['I_ZCD_H']:.6g}")
    print(f"i_zcd_b_ma = {1e3 * params['I_ZCD_B']:.6g}")
    print(f"model_buck_packets = {step['buck_packets']:.0f}")
    print(f"model_harvest_packets = {packets:.0f}")
    print(f"tr_model_us = {1e6 * tr_model:.6g}")
    print(f"eff_pct = {eff:.6g}")
    if tr_spice is not None:
        print(f"tr_spice_us = {1e6 * tr_spice:.6g}")
        print(f"tr_err_pct = {tr_err:.6g}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_s = {children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime:.2f}")
    log(f"model: {time.time() - started:.0f} s in all")
    return 0


if __name__ == "__main__":
    sys.exit(main())
