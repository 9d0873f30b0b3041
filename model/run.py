#!/usr/bin/env python3
"""Model bench: block runs at the run's corner, the real-number model built from them, and the transistor
load step over the window that decides tR+. Prints tr_err_pct, eff_pct, tr_model_us, tr_spice_us, cpu_s."""

import argparse
import os
import resource
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import figures  # noqa: E402
from figures import MeasureError  # noqa: E402

BLOCK_DECKS = ["blk_loops", "blk_timers", "blk_switches"]
MODEL_SOURCES = ["model/slcr_bench.sv", "model/slcr_model.sv"]
LOGIC_SOURCES = ["model/ctl_env.sv", "rtl/ctl.sv"]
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
    params = figures.comparator_parameters(values["blk_loops"])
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
    # vS 0.5 V; vO under CP_O's falling trip, so the packets drain into CO; CIN just over VMPP
    vs = 0.5
    return [f"vs {vs}", f"vbat {vdd}", "battery 1", "vo0 0.985", f"vin0 {0.59 * vs + 1e-3}", f"vb0 {vdd}",
            "pd_until 20e-6", "stop 30e-3", "record_dt 10e-6", "load 0 20e-9"]


def spice_window(env, folder):
    text = fill("load_window", env, (("@T_STEP@", f"{T_STEP:.6g}"), ("@RISE@", f"{figures.TURN_RISE:g}")))
    ngspice("load_window", text, folder)
    raw = os.path.join(folder, "load_window.raw")
    columns = figures.measure.read_raw(raw)
    return figures.measure.vector(columns, "time"), figures.measure.vector(columns, "v(vout)")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--no-spice", action="store_true", help="block runs and model only")
    args = parser.parse_args(argv)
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

        # the transistors over the same window
        if not args.no_spice:
            time_s, vout = spice_window(env, os.path.join(folder, "spice"))
            tr_spice = figures.tr_rise(time_s, vout, T_STEP)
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
    if not args.no_spice:
        print(f"tr_spice_us = {1e6 * tr_spice:.6g}")
        print(f"tr_err_pct = {figures.tr_error_pct(tr_model, tr_spice):.6g}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_s = {children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime:.2f}")
    log(f"model: {time.time() - started:.0f} s in all")
    return 0


if __name__ == "__main__":
    sys.exit(main())
