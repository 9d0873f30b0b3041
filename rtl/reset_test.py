#!/usr/bin/env python3
"""Reset test of the synthesised ctl in Icarus, on the kit's standard-cell models."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "rtl" / "reset_tb.sv"
MODELS = ("sg13g2_stdcell.v", "sg13g2_udp.v")
FIGURES = ("unknown_before_reset", "reset_checks", "checked_outputs", "unknown_outputs")


class ResetTestError(Exception):
    pass


def count_outputs(netlist_text, module="ctl"):
    """Output bits of a module in a Yosys netlist."""
    match = re.search(rf"^module {module}\b.*?^endmodule", netlist_text, re.MULTILINE | re.DOTALL)
    if not match:
        raise ResetTestError(f"module {module} is not in the netlist")
    count = 0
    for width in re.findall(r"^\s*output\s+(?:\[(\d+):(\d+)\]\s+)?\\?[\w.$]+\s*;", match.group(0), re.MULTILINE):
        count += abs(int(width[0]) - int(width[1])) + 1 if width[0] else 1
    if count == 0:
        raise ResetTestError(f"module {module} has no outputs")
    return count


def read_figures(text, outputs):
    """Figures of a finished run, checked against the netlist's output count."""
    if not re.search(r"^reset_tb: done$", text, re.MULTILINE):
        raise ResetTestError("the testbench did not finish")
    figures = {}
    for name in FIGURES:
        values = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
        if len(values) != 1:
            raise ResetTestError(f"expected one '{name} = N' line, found {len(values)}")
        figures[name] = int(values[0])
    if figures["checked_outputs"] != outputs:
        raise ResetTestError(f"the testbench checks {figures['checked_outputs']} outputs and ctl has {outputs}")
    if figures["unknown_before_reset"] == 0:
        raise ResetTestError("no output is unknown before reset, so the run cannot show a reset")
    if figures["reset_checks"] == 0 or figures["unknown_outputs"] > figures["checked_outputs"]:
        raise ResetTestError("the counts are inconsistent")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default=ROOT / "build" / "rtl" / "ctl_netlist.v", type=Path)
    parser.add_argument("--work", type=Path, help="run folder (default $SIGNOFF_DIR or build/reset)")
    arguments = parser.parse_args()

    work = arguments.work or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "reset")
    work.mkdir(parents=True, exist_ok=True)
    if not arguments.netlist.is_file():
        raise ResetTestError(f"{arguments.netlist} is missing: run make build/rtl/ctl.spice first")
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"

    # compile the testbench, the netlist and the kit's cell models as they lie
    print(f"reset_test: compiling {arguments.netlist}", flush=True)
    image = work / "reset_tb.vvp"
    command = ["iverilog", "-g2012", "-o", str(image), "-s", "reset_tb", str(BENCH), str(arguments.netlist)]
    command += [str(models / name) for name in MODELS]
    with open(work / "iverilog.log", "w") as log:
        if subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode != 0 or not image.is_file():
            raise ResetTestError(f"iverilog failed, see {work / 'iverilog.log'}")

    # run it; a loop that never settles would hang the simulator
    print("reset_test: running", flush=True)
    try:
        result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    except subprocess.TimeoutExpired:
        raise ResetTestError("vvp did not finish within 120 s")
    (work / "vvp.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ResetTestError(f"vvp exited with {result.returncode}, see {work / 'vvp.log'}")

    figures = read_figures(result.stdout, count_outputs(arguments.netlist.read_text()))
    for name in re.findall(r"^unknown after reset: (\w+)$", result.stdout, re.MULTILINE):
        print(f"reset_test: {name} is unknown after reset")
    latches = re.search(r"^unknown_latches = (\d+) of (\d+)$", result.stdout, re.MULTILINE)
    if latches:
        print(f"reset_test: {latches.group(1)} of {latches.group(2)} latch nodes unknown after reset")
    print(f"reset_test: {figures['reset_checks']} resets from an unknown state")
    print(f"unknown_before_reset = {figures['unknown_before_reset']}")
    print(f"checked_outputs = {figures['checked_outputs']}")
    print(f"unknown_outputs = {figures['unknown_outputs']}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.2f}")


if __name__ == "__main__":
    try:
        main()
    except ResetTestError as error:
        print(f"reset_test: {error}", file=sys.stderr)
        sys.exit(1)
