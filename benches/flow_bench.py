#!/usr/bin/env python3
"""Stock ORFS flow on akeclk_top, then slack, routing violations, cells and power of the routed logic."""

import hashlib
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import cpu_budget

CONFIG = "flow/config.mk"
WORK = Path("build/flow")
STAGE = Path("asap7/akeclk/base")
RESULTS = WORK / "results" / STAGE
REPORTS = WORK / "reports" / STAGE
LOGS = WORK / "logs" / STAGE
STAMP = WORK / "inputs.sha256"
STA_SCRIPT = "flow/corner_sta.tcl"
FLOW_INPUTS = ["flow/config.mk", "flow/constraint.sdc", "flow/pins.tcl"]

# Toggles per REF period on every signal net for the power estimate
ACTIVITY = 0.2

# Each corner is timed in its own session with only its Liberty loaded
CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}
POWER_LIBS = "TC_NLDM_LIB_FILES"

# Cell categories of report_cell_usage that carry no logic
PHYSICAL_ONLY = {"Fill cell", "Tap cell", "Endcap cell"}


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


# Report parsers

def parse_drc_report(text):
    """Count the violations in a detailed-route DRC report; an empty report is a clean route."""
    count = 0
    bbox_seen = True
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped:
            continue
        if re.match(r"^violation type: \S", stripped):
            if not bbox_seen:
                raise FlowError(f"DRC report line {number}: violation without a bbox")
            count += 1
            bbox_seen = False
        elif count and re.match(r"^(srcs|comment):", stripped):
            continue
        elif count and not bbox_seen and re.match(
                rf"^bbox = \(\s*{NUMBER},\s*{NUMBER}\) - \(\s*{NUMBER},\s*{NUMBER}\) on Layer \S+$",
                stripped):
            bbox_seen = True
        else:
            raise FlowError(f"DRC report line {number} not understood: {line!r}")
    if not bbox_seen:
        raise FlowError("DRC report ends inside a violation")
    return count


def parse_route_log(text):
    """The violation count of the last detailed-route iteration in the route log."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not counts:
        raise FlowError("route log has no violation count")
    return int(counts[-1])


def parse_lib_lists(text, names):
    """Values of 'make print-NAME' lines, each a list of Liberty files."""
    lists = {}
    for line in text.splitlines():
        match = re.match(r"^([A-Z_]+): (.*)$", line)
        if match and match.group(1) in names:
            files = match.group(2).split()
            if not files:
                raise FlowError(f"{match.group(1)} is empty")
            lists[match.group(1)] = files
    missing = [name for name in names if name not in lists]
    if missing:
        raise FlowError(f"flow did not give {', '.join(missing)}")
    return lists


def sections(text):
    """Split the corner log at its '== name' markers; every marker must be there once."""
    found = {}
    name = None
    for line in text.splitlines():
        match = re.match(r"^== (\w+)$", line)
        if match:
            name = match.group(1)
            if name in found:
                raise FlowError(f"section {name} repeated")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    expected = ["units", "libraries", "slack", "electrical", "cells", "power", "paths", "end"]
    missing = [key for key in expected if key not in found]
    if missing:
        raise FlowError(f"STA log lacks section(s) {', '.join(missing)}")
    return {key: "\n".join(lines) for key, lines in found.items()}


def parse_units(text):
    units = dict(re.findall(r"^\s*(time|capacitance|power)\s+(\S+)\s*$", text, re.M))
    wanted = {"time": "1ps", "capacitance": "1fF"}
    for key, value in wanted.items():
        if units.get(key) != value:
            raise FlowError(f"STA {key} unit is {units.get(key)!r}, expected {value}")
    return units


def parse_untimed(text):
    """Placed logic cells that found no Liberty cell in the session."""
    match = re.fullmatch(r"\s*untimed_instances (\d+)\s*", text)
    if not match:
        raise FlowError("no untimed instance count")
    return int(match.group(1))


def parse_worst_slack(text):
    """Worst setup and hold slack from report_worst_slack -max and -min, in ps."""
    slack = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.match(rf"^worst slack (max|min) ({NUMBER})$", line.strip())
        if not match:
            raise FlowError(f"slack line not understood: {line!r}")
        kind = "setup" if match.group(1) == "max" else "hold"
        if kind in slack:
            raise FlowError(f"{kind} slack given twice")
        slack[kind] = float(match.group(2))
    for kind in ("setup", "hold"):
        if kind not in slack:
            raise FlowError(f"no {kind} slack")
    return slack


def parse_electrical(text):
    counts = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.match(r"^(max_slew|max_capacitance)_violations (\d+)$", line.strip())
        if not match:
            raise FlowError(f"electrical line not understood: {line!r}")
        counts[match.group(1)] = int(match.group(2))
    if set(counts) != {"max_slew", "max_capacitance"}:
        raise FlowError("electrical counts incomplete")
    return counts


def parse_cell_usage(text):
    """Logic cells and their area from report_cell_usage, with the total cross-checked."""
    rows = {}
    total = None
    in_table = False
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("Cell type report:"):
            if not re.match(r"^Cell type report:\s+Count\s+Area$", stripped):
                raise FlowError(f"cell report header not understood: {line!r}")
            in_table = True
            continue
        if not in_table or not stripped:
            continue
        match = re.match(rf"^(.+?)\s+(\d+)\s+({NUMBER})$", stripped)
        if not match:
            break
        name, count, area = match.group(1), int(match.group(2)), float(match.group(3))
        if name == "Total":
            total = (count, area)
            break
        rows[name] = (count, area)
    if total is None or not rows:
        raise FlowError("cell report has no table or no total")
    if sum(count for count, _ in rows.values()) != total[0]:
        raise FlowError("cell counts do not add up to the total")
    if abs(sum(area for _, area in rows.values()) - total[1]) > 0.02 * len(rows):
        raise FlowError("cell areas do not add up to the total")
    logic = {name: row for name, row in rows.items() if name not in PHYSICAL_ONLY}
    cells = sum(count for count, _ in logic.values())
    area = sum(area for _, area in logic.values())
    if cells == 0:
        raise FlowError("no logic cells in the routed design")
    return cells, area


def parse_design_area(text):
    match = re.search(rf"^Design area ({NUMBER}) um\^2 ({NUMBER})% utilization\.$", text, re.M)
    if not match:
        raise FlowError("no design area line")
    return float(match.group(1)), float(match.group(2))


def parse_die(text):
    """Die width and height in um."""
    match = re.search(rf"^die_um ({NUMBER}) ({NUMBER})$", text, re.M)
    if not match:
        raise FlowError("no die size line")
    width, height = float(match.group(1)), float(match.group(2))
    if width <= 0 or height <= 0:
        raise FlowError("die size is not positive")
    return width, height


def parse_power(text):
    """Total and leakage power in W from the Total row of report_power."""
    header = re.search(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total\s*$", text, re.M)
    if not header:
        raise FlowError("power report has no header")
    rows = re.findall(
        rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+100\.0%\s*$", text, re.M)
    if len(rows) != 1:
        raise FlowError("power report has no single Total row")
    internal, switching, leakage, total = (float(value) for value in rows[0])
    if abs(internal + switching + leakage - total) > 0.01 * total + 1e-12:
        raise FlowError("power components do not add up to the total")
    if total <= 0:
        raise FlowError("power total is not positive")
    return total, leakage


def worst(result):
    """Worst of setup and hold slack."""
    return min(result["setup"], result["hold"])


def route_violations(reports, logs):
    """Violations after detailed route, from the DRC report, checked against the route log."""
    drc = Path(reports) / "5_route_drc.rpt"
    route_log = Path(logs) / "5_2_route.log"
    for needed in (drc, route_log):
        if not needed.exists():
            raise FlowError(f"missing {needed}")
    violations = parse_drc_report(drc.read_text())
    if violations != parse_route_log(route_log.read_text()):
        raise FlowError("DRC report and route log disagree on the violation count")
    return violations


def parse_corner_log(text):
    if re.search(r"^(Error|\[ERROR)", text, re.M):
        raise FlowError("STA session reported an error")
    parts = sections(text)
    parse_units(parts["units"])
    untimed = parse_untimed(parts["libraries"])
    if untimed:
        raise FlowError(f"{untimed} cells have no Liberty cell at this corner")
    result = parse_worst_slack(parts["slack"])
    result.update(parse_electrical(parts["electrical"]))
    result["cells"], result["cell_area"] = parse_cell_usage(parts["cells"])
    result["design_area"], result["utilization"] = parse_design_area(parts["cells"])
    result["die"] = parse_die(parts["cells"])
    result["power_w"], result["leakage_w"] = parse_power(parts["power"])
    return result


# Flow and STA runs

def input_digest():
    digest = hashlib.sha256()
    sources = sorted(Path("rtl").glob("*.sv"))
    if not sources:
        raise FlowError("no RTL in rtl/")
    files = sources + [Path(name) for name in FLOW_INPUTS]
    for path in files:
        if not path.exists():
            raise FlowError(f"missing {path}")
        digest.update(str(path).encode() + b"\0" + path.read_bytes() + b"\0")
    digest.update(os.environ["FLOW_HOME"].encode())
    return digest.hexdigest()


def make_command(*targets):
    return ["make", "-f", os.path.join(os.environ["FLOW_HOME"], "Makefile"),
            f"DESIGN_CONFIG={CONFIG}", *targets]


def run_flow():
    """Run the flow; a build from other inputs is removed first so that make starts clean."""
    digest = input_digest()
    if not STAMP.exists() or STAMP.read_text().strip() != digest:
        for folder in ("logs", "objects", "reports", "results"):
            shutil.rmtree(WORK / folder, ignore_errors=True)
        STAMP.unlink(missing_ok=True)
    WORK.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, TMPDIR="/tmp")
    start = time.monotonic()
    # no time-out here: signoff's minutes bound the bench
    with open(WORK / "make.log", "w") as log:
        done = subprocess.run(make_command(), stdout=log, stderr=subprocess.STDOUT, env=env)
    minutes = (time.monotonic() - start) / 60
    if done.returncode != 0:
        raise FlowError(f"flow failed (exit {done.returncode}), see {WORK / 'make.log'}")
    STAMP.write_text(digest + "\n")
    return minutes


def flow_libraries():
    names = [*CORNERS.values(), POWER_LIBS]
    done = subprocess.run(make_command("-s", *(f"print-{name}" for name in names)),
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise FlowError(f"could not read the flow's Liberty lists: {done.stderr.strip()}")
    return parse_lib_lists(done.stdout, names)


def run_sta(name, libraries, folder):
    env = dict(os.environ, FLOW_RESULTS=str(RESULTS), STA_LIBS=" ".join(libraries),
               STA_ACTIVITY=str(ACTIVITY))
    log_path = folder / f"sta_{name}.log"
    done = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", STA_SCRIPT],
                          capture_output=True, text=True, env=env)
    log_path.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise FlowError(f"STA at {name} failed (exit {done.returncode}), see {log_path}")
    return parse_corner_log(done.stdout)


def main():
    # The flow is, with the loop benches, one of the long jobs of a sign-off run, so it takes their priority
    # on a loaded machine. Only root may raise a priority; others run as they are.
    try:
        os.nice(-5)
    except PermissionError:
        pass
    if "FLOW_HOME" not in os.environ:
        raise FlowError("FLOW_HOME is not set")
    folder = Path(os.environ.get("SIGNOFF_DIR", WORK))
    folder.mkdir(parents=True, exist_ok=True)

    minutes = run_flow()
    print(f"flow: {minutes:.1f} min wall", file=sys.stderr)
    for needed in (RESULTS / "6_final.odb", RESULTS / "6_final.spef"):
        if not needed.exists():
            raise FlowError(f"flow left no {needed}")

    violations = route_violations(REPORTS, LOGS)

    libraries = flow_libraries()
    corners = {name: run_sta(name, libraries[key], folder) for name, key in CORNERS.items()}
    typical = run_sta("typical", libraries[POWER_LIBS], folder)

    for name, result in corners.items():
        print(f"slack_{name}_ps = {worst(result):.2f}")
        print(f"setup_{name}_ps = {result['setup']:.2f}")
        print(f"hold_{name}_ps = {result['hold']:.2f}")
        print(f"electrical_{name} = {result['max_slew'] + result['max_capacitance']}")
    print(f"violations = {violations}")
    print(f"cells = {typical['cells']}")
    print(f"area_um2 = {typical['cell_area']:.1f}")
    print(f"utilization_pct = {typical['utilization']:.1f}")
    width, height = typical["die"]
    print(f"die_area_um2 = {width * height:.1f}")
    print(f"power_logic_mw = {typical['power_w'] * 1e3:.4f}")
    print(f"leakage_logic_mw = {typical['leakage_w'] * 1e3:.4f}")
    cpu_budget.report("flow")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)
