#!/usr/bin/env python3
"""slcr at the corner crossings: runs and record."""

import argparse
import concurrent.futures
import dataclasses
import glob
import math
import os
import re
import signal
import subprocess
import sys
import threading
import time
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "crossings/slcr.crossings.toml"
RECORD = "doc/crossings.rst"
FOLDER = "build/crossings"
LIMITS = "signoff/*.toml"

# benches run at more than one parameter set, through signoff sim's --at
SWEEPS = {"wake": [{"vo0": "0.8"}, {"vo0": "1.0"}]}

# signoff sim ends a run at the bench's own limit; the command itself is ended only well past it
DEFAULT_MINUTES = 30
GUARD_FACTOR = 4
GUARD_EXTRA_S = 600

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?=\s|$)")
GARBLED_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:nan|inf(?:inity)?)|failed)(?=\s|$)", re.IGNORECASE)
MAX_PROBLEMS = 6


@dataclasses.dataclass
class Row:
    name: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    stretch: bool
    corners: list | None
    at: dict


@dataclasses.dataclass
class Run:
    bench: str
    corner: str
    at: dict
    params: dict
    folder: str
    command: list
    minutes: float
    made: bool = False
    figures: dict = dataclasses.field(default_factory=dict)
    problems: list = dataclasses.field(default_factory=list)
    misses: list = dataclasses.field(default_factory=list)
    stretch_misses: list = dataclasses.field(default_factory=list)
    conditions: str = ""
    netlists: str = ""
    wall_s: float | None = None

    @property
    def label(self):
        return " ".join([self.corner] + [f"{key} {value}" for key, value in self.at.items()])


# log reading

def parse_figures(text):
    """Figures printed as 'name = number', each name with every value printed under it, and garbled ones."""
    figures = {}
    garbled = []
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            value = float(match.group(2))
            if math.isfinite(value):
                figures.setdefault(match.group(1), []).append(value)
            else:
                garbled.append(f"{match.group(1)} = {match.group(2)}")
            continue
        match = GARBLED_LINE.match(line)
        if match:
            garbled.append(f"{match.group(1)} = {match.group(2)}")
    return figures, garbled


def ngspice_problems(text):
    """Lines of an ngspice log that void its run: errors, a stopped transient, failed measures."""
    problems = []
    for line in text.splitlines():
        stripped = line.strip()
        lowered = stripped.lower()
        if "timestep too small" in lowered:
            problems.append(f"ngspice stopped: {stripped}")
        elif "aborted" in lowered:
            # 'simulation interrupted' is not here: ngspice prints it at every 'stop when' pause
            problems.append(f"ngspice stopped: {stripped}")
        elif lowered.startswith("error"):
            problems.append(f"ngspice error: {stripped}")
        elif lowered.startswith("meas") and lowered.endswith("failed!"):
            problems.append(f"measure failed: {stripped}")
    unique = list(dict.fromkeys(problems))
    if len(unique) > MAX_PROBLEMS:
        unique = unique[:MAX_PROBLEMS] + [f"and {len(unique) - MAX_PROBLEMS} more lines of the same kind"]
    return unique


def read_text(path):
    with open(path, "rb") as handle:
        return handle.read().decode("utf-8", errors="replace")


def read_run_folder(folder):
    """Figures, problems and the corner as ngspice read it, from one run folder (run.log, post.log)."""
    figures = {}
    problems = []
    conditions = ""
    log_path = os.path.join(folder, "run.log")
    if not os.path.isfile(log_path):
        return figures, [f"no run.log in {folder}"], conditions
    for name in ("run.log", "post.log"):
        path = os.path.join(folder, name)
        if not os.path.isfile(path):
            continue
        text = read_text(path)
        found, garbled = parse_figures(text)
        for key, values in found.items():
            figures.setdefault(key, []).extend(values)
        problems += [f"garbled figure in {name}: {item}" for item in garbled]
        if name == "run.log":
            problems += ngspice_problems(text)
            circuit = re.search(r"^Circuit:\s*\*?\s*(?:run at\s+)?(.*)$", text, re.MULTILINE)
            if circuit:
                conditions = circuit.group(1).strip()
    if not figures:
        problems.append("no figure printed ('name = number')")
    return figures, problems, conditions


# limits

def load_rows(paths):
    """Every [[spec]] row of the given configuration and limits files."""
    rows = []
    for path in paths:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        for spec in data.get("spec", []):
            at = {key: value if isinstance(value, list) else [value] for key, value in spec.get("at", {}).items()}
            rows.append(Row(name=spec["name"], figure=spec["figure"], low=spec.get("min"), high=spec.get("max"),
                            unit=spec.get("unit", ""), stretch=bool(spec.get("stretch", False)),
                            corners=spec.get("corners"), at=at))
    return rows


def same_value(have, wanted):
    try:
        return math.isclose(float(have), float(wanted), rel_tol=1e-9, abs_tol=1e-12)
    except (TypeError, ValueError):
        return str(have) == str(wanted)


def applies(row, corner, params):
    """A row holds at a run unless it names other corners or other values of a parameter that the run set."""
    if row.corners is not None and corner not in row.corners:
        return False
    for key, wanted in row.at.items():
        if key in params and not any(same_value(params[key], value) for value in wanted):
            return False
    return True


def outside(value, row):
    return (row.low is not None and value < row.low) or (row.high is not None and value > row.high)


def margin(value, rows):
    """Distance to the nearest bound of the rows, negative outside; None with no bound."""
    distances = []
    for row in rows:
        if row.low is not None:
            distances.append(value - row.low)
        if row.high is not None:
            distances.append(row.high - value)
    return min(distances) if distances else None


def worst(judged):
    """The value nearest to or furthest outside its limits, from (value, rows) pairs; None without limits."""
    found = None
    for value, rows in judged:
        distance = margin(value, rows)
        if distance is not None and (found is None or distance < found[1]):
            found = (value, distance)
    return None if found is None else found[0]


def bound_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.low is not None and row.high is not None:
        return f"{row.low:g} to {row.high:g}{unit}"
    if row.low is not None:
        return f"at least {row.low:g}{unit}"
    return f"at most {row.high:g}{unit}"


def limit_text(row):
    text = bound_text(row)
    notes = [row.name]
    if row.stretch:
        notes.append("stretch")
    for key, values in row.at.items():
        notes.append(f"at {key} {', '.join(f'{value:g}' if isinstance(value, (int, float)) else str(value) for value in values)}")
    if row.corners is not None:
        notes.append(f"{', '.join(row.corners)} only, not applied here")
    return f"{text} ({'; '.join(notes)})"


def judge(run, rows):
    """Marks each figure of a run outside an applicable row, and each expected figure that is missing."""
    run.misses = []
    run.stretch_misses = []
    absent = {}
    for row in rows:
        bench, _, name = row.figure.partition(".")
        if bench != run.bench or not applies(row, run.corner, run.params):
            continue
        if name not in run.figures:
            absent.setdefault(name, []).append(row.name)
            continue
        for value in run.figures[name]:
            if outside(value, row):
                entry = f"{name} = {value:.5g} outside {row.name}, {bound_text(row)}"
                (run.stretch_misses if row.stretch else run.misses).append(entry)
    for name, row_names in absent.items():
        run.problems.append(f"figure {name} missing (rows {', '.join(row_names)})")
    if run.made and "cpu_s" not in run.figures:
        run.problems.append("figure cpu_s missing")
    run.problems = list(dict.fromkeys(run.problems))


# runs

def run_command(command, timeout_s, cwd=ROOT):
    """Runs a command in its own process group; returns (exit status or None on time-out, stdout, stderr, wall s)."""
    start = time.monotonic()
    process = subprocess.Popen(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                               start_new_session=True)
    try:
        stdout, stderr = process.communicate(timeout=timeout_s)
        status = process.returncode
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGTERM)
        try:
            stdout, stderr = process.communicate(timeout=30)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            stdout, stderr = process.communicate()
        status = None
    return status, stdout, stderr, time.monotonic() - start


def collect(run, status, stdout, stderr, timeout_s):
    """Reads what one signoff sim call left: its verdict lines, its run folder and the figures there."""
    run.made = True
    if status is None:
        run.problems.append(f"time-out: the command was ended after {timeout_s:.0f} s")
    elif status != 0:
        said = [line.strip() for line in stdout.splitlines() if line.startswith(f"{run.bench} ")]
        said += [line.strip() for line in stderr.splitlines() if line.strip()][-2:]
        detail = "; ".join(said)[:400] or "no message"
        run.problems.append(f"signoff sim exited with status {status}: {detail}")
    netlists = re.search(r"Not a sign-off\.\s*(.*?);\s*runs in\s", stdout)
    if netlists:
        run.netlists = netlists.group(1).strip()
    runs_in = re.search(r"runs in (\S+)", stdout)
    if not runs_in:
        run.problems.append("signoff sim named no run folder")
        return
    logs = sorted(glob.glob(os.path.join(ROOT, runs_in.group(1), run.bench, "*", "run.log")))
    if len(logs) != 1:
        run.problems.append(f"{len(logs)} run folders of {run.bench} under {runs_in.group(1)}, one expected")
        return
    figures, problems, conditions = read_run_folder(os.path.dirname(logs[0]))
    run.figures = figures
    run.problems += problems
    run.conditions = conditions


def plan(config, config_path, folder):
    corners = config.get("corner", [])
    runs = []
    for bench in config.get("bench", []):
        minutes = bench.get("minutes", DEFAULT_MINUTES)
        for at in SWEEPS.get(bench["name"], [{}]):
            for corner in corners:
                params = {"vdd": corner.get("vdd"), "temp": corner.get("temp")}
                params.update(corner.get("params", {}))
                params.update(at)
                suffix = "".join(f".{key}_{value}" for key, value in at.items())
                out = os.path.join(folder, f"{bench['name']}.{corner['name']}{suffix}")
                command = ["signoff", "sim", config_path, bench["name"], "--corner", corner["name"]]
                for key, value in at.items():
                    command += ["--at", f"{key}={value}"]
                command += ["-j", "1", "--out", out]
                runs.append(Run(bench=bench["name"], corner=corner["name"], at=dict(at), params=params,
                                folder=out, command=command, minutes=minutes))
    return runs


# record

def cell_text(run, name, rows):
    if not run.made:
        return "not run"
    values = run.figures.get(name)
    if not values:
        return "missing"
    applicable = [row for row in rows
                  if row.figure == f"{run.bench}.{name}" and applies(row, run.corner, run.params)]
    parts = []
    for value in values:
        text = f"{value:.5g}"
        if any(outside(value, row) for row in applicable if not row.stretch):
            text = f"**{text}** out"
        elif any(outside(value, row) for row in applicable if row.stretch):
            text = f"{text} stretch"
        parts.append(text)
    return ", ".join(parts)


def groups(runs):
    """(bench, parameter set, runs) in the order of the configuration."""
    found = []
    for bench in dict.fromkeys(run.bench for run in runs):
        for at in dict.fromkeys(tuple(run.at.items()) for run in runs if run.bench == bench):
            found.append((bench, at, [run for run in runs if run.bench == bench and tuple(run.at.items()) == at]))
    return found


def and_list(names):
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def list_table(header, body, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header] + body:
        lines.append(f"   * - {row[0]}".rstrip())
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return lines + [""]


def netlist_sentence(config):
    drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    kit = [cell["name"] for cell in config.get("cell", []) if cell.get("schematic") == ""]
    own = [name for name in config.get("library", {}).get("cells", []) if name not in drawn]
    sentences = []
    if drawn:
        sentences.append(f"The figures come from the extracted layouts of {and_list(drawn)} and from the "
                         f"schematics of every other block ({', '.join(own)}), with their estimated wire loads.")
    else:
        sentences.append("The figures come from the schematics of every block, with their estimated wire loads.")
    if kit:
        sentences.append("The logic and the benches use the kit's standard cells from the kit's netlist.")
    sentences.append("Each run's own netlists are named in its table, as signoff sim reported them.")
    return " ".join(sentences)


def revision():
    try:
        commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                                text=True, timeout=30)
    except (OSError, subprocess.SubprocessError):
        return ""
    return commit.stdout.strip() if commit.returncode == 0 else ""


def write_record(config, config_path, runs, rows, version=""):
    made = [run for run in runs if run.made]
    corners = config.get("corner", [])
    lines = [
        f".. Written by crossings/run.py from {config_path} (make crossings). Do not edit by hand.",
        "",
        "slcr at the corner crossings",
        "============================",
        "",
        "Every block bench and the whole-circuit wake and load_step benches run once at each corner crossing "
        "that the specification's ranges allow: slow and cold with the battery high, fast and hot with the "
        "battery low, and the passives against the transistors. These runs are outside CI. You make them with "
        f"``make crossings`` (``JOBS`` runs at a time, one ngspice thread each), which calls crossings/run.py on "
        f"{config_path} and writes this page from what the runs printed. Failed runs are kept.",
        "",
        netlist_sentence(config),
        "",
    ]
    if version:
        lines += [f"The runs were made on the project at ``{version}``.", ""]
    if len(made) < len(runs):
        lines += [f"This record is partial: it holds {len(made)} of the {len(runs)} runs of the configuration. "
                  "A run that was not made is marked ``not run``, and the list at the end names them.", ""]

    lines += ["Corners", "-------", "",
              "vB is the battery voltage (the corner's vdd) and vS the source's open-circuit voltage.", ""]
    body = []
    for corner in corners:
        body.append([corner["name"], corner.get("process", ""), f"{corner.get('res', '')} / {corner.get('cap', '')}"
                     f" / {corner.get('hbt', '')}", f"{corner.get('temp', '')} C", f"{corner.get('vdd', '')} V",
                     f"{corner.get('params', {}).get('vs', '')} V"])
    lines += list_table(["crossing", "transistors", "res / cap / hbt", "temperature", "vB", "vS"], body)

    lines += ["Figures", "-------", "",
              "Each table holds one bench's figures at the crossings, with the limits of the specification's rows "
              "that use the figure (from signoff/). A figure outside a row's limit is printed in bold and marked "
              "``out``. One that misses only a stretch row is marked ``stretch``. The worst column holds the "
              "figure nearest to or furthest beyond its limits over the crossings.", ""]
    for bench, at, group in groups(runs):
        if not any(run.made for run in group):
            continue
        title = bench + "".join(f", {key} = {value}" for key, value in at)
        lines += [title, "~" * len(title), ""]
        names = list(dict.fromkeys(name for run in group for name in run.figures if name != "cpu_s"))
        for row in rows:
            prefix, _, name = row.figure.partition(".")
            if prefix == bench and name not in names:
                names.append(name)
        if not names:
            lines += ["No figures.", ""]
        else:
            body = []
            for name in names:
                figure_rows = [row for row in rows if row.figure == f"{bench}.{name}"]
                judged = []
                for run in group:
                    binding = [row for row in figure_rows if not row.stretch and applies(row, run.corner, run.params)]
                    judged += [(value, binding) for value in run.figures.get(name, [])]
                found = worst(judged)
                body.append([name, "; ".join(limit_text(row) for row in figure_rows)]
                            + [cell_text(run, name, figure_rows) for run in group]
                            + ["" if found is None else f"{found:.5g}"])
            lines += list_table(["figure", "limits"] + [run.corner for run in group] + ["worst"], body)
        body = []
        for run in group:
            cpu = run.figures.get("cpu_s")
            body.append([run.corner,
                         "not run" if not run.made else (f"{cpu[-1]:.1f}" if cpu else "missing"),
                         "" if run.wall_s is None else f"{run.wall_s:.0f}",
                         run.conditions, run.netlists, f"``{' '.join(run.command)}``"])
        lines += list_table(["crossing", "cpu_s", "wall s", "as ngspice read it", "netlists", "command"], body,
                            widths=[12, 8, 8, 20, 20, 32])

    lines += ["What failed", "-----------", ""]
    failed = [(run, item) for run in made for item in run.problems + run.misses]
    if failed:
        lines += [f"- {run.bench} at {run.label}: {item}" for run, item in failed]
    else:
        lines.append(f"No run of the {len(made)} made failed, and no figure missed a row's limit.")
    lines.append("")
    stretch = [(run, item) for run in made for item in run.stretch_misses]
    if stretch:
        lines += ["Stretch rows gate nothing. These figures missed one:", ""]
        lines += [f"- {run.bench} at {run.label}: {item}" for run, item in stretch]
        lines.append("")
    missing = [(bench, at, [run for run in group if not run.made]) for bench, at, group in groups(runs)]
    missing = [(bench, at, group) for bench, at, group in missing if group]
    if missing:
        lines += ["Not run", "-------", ""]
        for bench, at, group in missing:
            title = bench + "".join(f", {key} = {value}" for key, value in at)
            lines.append(f"- {title} at {', '.join(run.corner for run in group)}")
        lines.append("")
    return "\n".join(lines)


# main

def main(argv=None):
    parser = argparse.ArgumentParser(description="Run slcr's benches at the corner crossings and write their record.")
    parser.add_argument("-j", "--jobs", type=int, default=1, help="runs at a time (default 1)")
    parser.add_argument("--bench", action="append", help="only this bench (repeatable)")
    parser.add_argument("--corner", action="append", help="only this crossing (repeatable)")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--record", default=RECORD)
    parser.add_argument("--folder", default=FOLDER, help="run folders go under it, one a run")
    args = parser.parse_args(argv)
    os.chdir(ROOT)

    try:
        with open(args.config, "rb") as handle:
            config = tomllib.load(handle)
        rows = load_rows(sorted(path for path in glob.glob(LIMITS)))
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"crossings: cannot read the configuration or the limits: {error}", file=sys.stderr)
        return 2
    runs = plan(config, args.config, args.folder)
    known_benches = {run.bench for run in runs}
    known_corners = {run.corner for run in runs}
    for name in args.bench or []:
        if name not in known_benches:
            print(f"crossings: no bench {name} in {args.config}", file=sys.stderr)
            return 2
    for name in args.corner or []:
        if name not in known_corners:
            print(f"crossings: no crossing {name} in {args.config}", file=sys.stderr)
            return 2
    chosen = [run for run in runs if (not args.bench or run.bench in args.bench)
              and (not args.corner or run.corner in args.corner)]
    if args.jobs < 1 or not chosen:
        print("crossings: nothing to run", file=sys.stderr)
        return 2

    # run, at most jobs at a time
    lock = threading.Lock()
    done = [0]

    def one(run):
        timeout_s = GUARD_FACTOR * 60 * run.minutes + GUARD_EXTRA_S
        with lock:
            print(f"crossings: start {run.bench} at {run.label}: {' '.join(run.command)}", flush=True)
        status, stdout, stderr, run.wall_s = run_command(run.command, timeout_s)
        collect(run, status, stdout, stderr, timeout_s)
        judge(run, rows)
        with lock:
            done[0] += 1
            cpu = run.figures.get("cpu_s")
            cpu_text = f"cpu_s {cpu[-1]:.1f}" if cpu else "no cpu_s"
            verdict = "failed" if run.problems or run.misses else "ok"
            print(f"crossings: [{done[0]}/{len(chosen)}] {run.bench} at {run.label}: {verdict}, "
                  f"{len(run.figures)} figures, {cpu_text}, {run.wall_s:.0f} s", flush=True)
            for item in run.problems + run.misses:
                print(f"crossings:     {item}", flush=True)

    print(f"crossings: {len(chosen)} of {len(runs)} runs, {args.jobs} at a time", flush=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for future in [pool.submit(one, run) for run in chosen]:
            future.result()

    text = write_record(config, args.config, runs, rows, revision())
    os.makedirs(os.path.dirname(args.record) or ".", exist_ok=True)
    with open(args.record + ".new", "w") as handle:
        handle.write(text)
    os.replace(args.record + ".new", args.record)
    failed = [run for run in chosen if run.problems or run.misses]
    print(f"crossings: wrote {args.record}; {len(chosen) - len(failed)} runs passed, {len(failed)} failed", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
