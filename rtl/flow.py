#!/usr/bin/env python3
"""ctl through the kit's stock OpenROAD flow, timed at the slow and fast corners."""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "rtl" / "flow"
NETLIST = ROOT / "build" / "rtl" / "ctl_netlist.v"
LIBRARY = "platforms/ihp-sg13g2/lib/sg13g2_stdcell_{}.lib"
CORNER_LIBS = {"slow": "slow_1p08V_125C", "fast": "fast_1p32V_m40C"}
CHECKS = [(corner, check) for corner in CORNER_LIBS for check in ("max", "min")]


class FlowError(Exception):
    pass


def route_violations(log_text, drc_report_text):
    """The detailed router's final DRC count, checked against its DRC report."""
    counts = list(re.finditer(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$",
                              log_text, re.MULTILINE))
    if not counts:
        raise FlowError("the router's log has no violation count")
    if not re.search(r"^\[INFO DRT-0198\] Complete detail routing\.", log_text[counts[-1].end():],
                     re.MULTILINE):
        raise FlowError("the router's log does not end its last iteration")
    count = int(counts[-1].group(1))
    listed = len(re.findall(r"^violation type:", drc_report_text, re.MULTILINE))
    if listed != count:
        raise FlowError(f"the router counts {count} violations and its DRC report lists {listed}")
    return count


def slacks(sta_text):
    """{(corner, check): worst slack in ns, or None where no path has that check}."""
    if not re.search(r"^cuts taken into the netlist: [1-9]\d*$", sta_text, re.MULTILINE):
        raise FlowError("the timer did not take the loop cuts into the netlist")
    setup = re.search(r"^== setup\n(.*?)^== setup done$", sta_text, re.MULTILINE | re.DOTALL)
    if not setup:
        raise FlowError("the timer's loop and constraint check is missing")
    if setup.group(1).strip():
        raise FlowError("the timer found loops or endpoints without a budget:\n" + setup.group(1))

    blocks = re.split(r"^== (\w+) (max|min)\n", sta_text, flags=re.MULTILINE)
    found = {}
    for index in range(1, len(blocks) - 2, 3):
        key = (blocks[index], blocks[index + 1])
        text = blocks[index + 2]
        values = re.findall(r"^\s+(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)\s*$", text, re.MULTILINE)
        if key in found:
            raise FlowError(f"{key[0]} {key[1]} is reported twice")
        if len(values) == 1:
            found[key] = float(values[0])
        elif not values and re.search(r"^No paths found\.$", text, re.MULTILINE):
            found[key] = None
        else:
            raise FlowError(f"cannot read the {key[0]} {key[1]} slack")
    for key in CHECKS:
        if key not in found:
            raise FlowError(f"no {key[0]} {key[1]} report")
        if key[1] == "max" and found[key] is None:
            raise FlowError(f"no budgeted path at the {key[0]} corner")
    return found


def worst_slack(found):
    values = [value for value in found.values() if value is not None]
    if not values:
        raise FlowError("no slack to judge")
    return min(values)


def run(command, log_path, cwd, env):
    print(f"flow: {' '.join(str(part) for part in command[:3])} ... (log {log_path})", flush=True)
    with open(log_path, "w") as log:
        result = subprocess.run([str(part) for part in command], cwd=cwd, env=env,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = Path(log_path).read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"{command[0]} exited with {result.returncode}:\n" + "\n".join(tail))


def main():
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    run_dir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    cores = os.environ.get("NUM_CORES", "2")
    if not NETLIST.is_file():
        raise FlowError(f"{NETLIST} is missing: run make build/rtl/ctl.spice first")

    # start from an empty work folder
    work = run_dir / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    env = dict(os.environ, CTL_NETLIST=str(NETLIST))

    # floorplan to routed layout and extraction
    run(["make", "-f", flow_home / "Makefile", f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
         f"WORK_HOME={work}", f"NUM_CORES={cores}", "finish"], run_dir / "flow.log", work, env)
    results = work / "results" / "ihp-sg13g2" / "ctl" / "base"
    logs = work / "logs" / "ihp-sg13g2" / "ctl" / "base"
    reports = work / "reports" / "ihp-sg13g2" / "ctl" / "base"

    # routed netlist and parasitics at both corners
    sta_env = dict(env, CTL_FLOW_RESULTS=str(results), CTL_FLOW_SDC=str(FLOW_DIR / "ctl.sdc"))
    for corner, name in CORNER_LIBS.items():
        sta_env[f"CTL_FLOW_{corner.upper()}_LIB"] = str(flow_home / LIBRARY.format(name))
    run(["sta", "-no_init", "-exit", FLOW_DIR / "slack.tcl"], run_dir / "slack.log", work, sta_env)

    found = slacks((run_dir / "slack.log").read_text(errors="replace"))
    route_log = logs / "5_2_route.log"
    drc_report = reports / "5_route_drc.rpt"
    for path in (route_log, drc_report):
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    violations = route_violations(route_log.read_text(errors="replace"), drc_report.read_text(errors="replace"))

    for (corner, check), value in found.items():
        name = "setup" if check == "max" else "hold"
        if value is None:
            print(f"flow: no {name} check at the {corner} corner")
        else:
            print(f"slack_{corner}_{name}_ns = {value:.4f}")
    print(f"worst_slack_ns = {worst_slack(found):.4f}")
    print(f"route_violations = {violations}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
