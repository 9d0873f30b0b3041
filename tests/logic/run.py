#!/usr/bin/env python3
# logic bench: ctl in ctl_env under Icarus, as RTL and as the synthesised netlist

import os
import re
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
KIT_VERILOG = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
CELL_MODELS = "model/sg13g2_cells.sv"

# the same testbench around each view of ctl
VIEWS = [
    ("rtl", "rtl/ctl.sv"),
    ("netlist", "build/rtl/ctl_netlist.v"),
]
SOURCES = [CELL_MODELS, None, "model/ctl_env.sv", "tests/logic/logic_tb.sv"]

COUNT = re.compile(r"^(failures|checks) = (\S+)$")


def read_counts(text):
    """Return (failures, checks) from a testbench's output; refuse a run that did not finish."""
    counts = {}
    for line in text.splitlines():
        match = COUNT.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in counts:
            raise ValueError(f"{name} printed twice")
        if not value.isdigit():
            raise ValueError(f"{name} is not a count: {value!r}")
        counts[name] = int(value)
    for name in ("failures", "checks"):
        if name not in counts:
            raise ValueError(f"no '{name} =' line: the testbench did not finish")
    if counts["checks"] == 0:
        raise ValueError("no check was made")
    return counts["failures"], counts["checks"]


def kit_cells(name, ctl_path, out_dir):
    """Take the cells that ctl uses and model/ does not model from the kit's Verilog, with no delay."""
    with open(os.path.join(ROOT, CELL_MODELS)) as models:
        modelled = set(re.findall(r"^module (sg13g2_\w+)", models.read(), re.M))
    with open(ctl_path) as ctl:
        used = set(re.findall(r"^\s*(sg13g2_\w+)\s", ctl.read(), re.M))
    missing = sorted(used - modelled)
    if not missing:
        return []

    with open(os.path.join(KIT_VERILOG, "sg13g2_stdcell.v")) as kit:
        library = kit.read()
    pieces = []
    for cell in missing:
        match = re.search(rf"^module {cell} \(.*?^endmodule", library, re.M | re.S)
        if not match:
            raise RuntimeError(f"{name}: {cell} is in neither {CELL_MODELS} nor the kit's Verilog")
        # drop the zero-delay specify block, which Icarus only half reads
        module = re.sub(r"\bspecify\b.*?\bendspecify\b", "", match.group(0), flags=re.S)
        pieces.append("`timescale 1ns / 10ps\n" + module + "\n")
    path = os.path.join(out_dir, f"kit_cells_{name}.v")
    with open(path, "w") as out:
        out.write("\n".join(pieces))
    print(f"{name}: {', '.join(missing)} from the kit's Verilog, with no delay", flush=True)
    return [os.path.join(KIT_VERILOG, "sg13g2_udp.v"), path]


def run_view(name, ctl_source, out_dir):
    sources = [os.path.join(ROOT, path or ctl_source) for path in SOURCES]
    missing = [path for path in sources if not os.path.isfile(path)]
    if missing:
        raise RuntimeError(f"{name}: missing {', '.join(missing)}")
    sources += kit_cells(name, os.path.join(ROOT, ctl_source), out_dir)

    image = os.path.join(out_dir, f"logic_{name}.vvp")
    print(f"{name}: compiling {ctl_source}", flush=True)
    subprocess.run(["iverilog", "-g2012", "-o", image] + sources, check=True)

    print(f"{name}: simulating", flush=True)
    lines = []
    with subprocess.Popen(["vvp", "-n", image], stdout=subprocess.PIPE, text=True, cwd=out_dir) as sim:
        for line in sim.stdout:
            lines.append(line)
            # keep the figures for the totals, so that each is printed once
            if not COUNT.match(line.strip()):
                print(f"  {line}", end="", flush=True)
    if sim.returncode != 0:
        raise RuntimeError(f"{name}: vvp exited with {sim.returncode}")

    failures, checks = read_counts("".join(lines))
    print(f"{name}: {failures} failed of {checks} checks", flush=True)
    return failures, checks


def main():
    out_dir = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(out_dir, exist_ok=True)

    failures = 0
    checks = 0
    try:
        for name, ctl_source in VIEWS:
            view_failures, view_checks = run_view(name, ctl_source, out_dir)
            failures += view_failures
            checks += view_checks
    except (OSError, RuntimeError, ValueError, subprocess.CalledProcessError) as error:
        print(f"logic bench cannot run: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"failures = {failures}")
    print(f"checks = {checks}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
