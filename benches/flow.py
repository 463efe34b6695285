#!/usr/bin/env python3
"""Stock OpenROAD flow of the SAR controller on sg13g2_stdcell, with its slacks and power."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import controller_netlist  # noqa: E402

FLOW = ROOT / "flow"
BUILD = ROOT / "build" / "flow"

DESIGN = "sar_controller"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
# power at each Liberty corner of the kit, the typical one first (it gives controller_power_uw)
POWER_CORNERS = ("typ", "slow", "fast")
NUM_CORES = 2

# what the stand-in comparator of flow/activity_tb.sv must give, so we know the netlist converted
EXPECTED_RESULT = {"code": 677, "decisions": 10, "mts": 0}

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
ENTRY = re.compile(r"^\s*violation type:", re.M)
BOX = re.compile(r"^\s*bbox\s*=\s*\(.*\)\s*-\s*\(.*\)\s*on Layer\s+\S+", re.M)


class FlowError(Exception):
    pass


# Report parsing

def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def figures(text):
    """Every 'name = number' line of a report, each name once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            continue
        if not math.isfinite(number):
            raise FlowError(f"{name} is {value}")
        if name in found:
            raise FlowError(f"{name} is given twice")
        found[name] = number
    return found


def figure(text, name, source):
    found = figures(text)
    if name not in found:
        raise FlowError(f"{source} gives no {name}")
    return found[name]


def route_violations(report, metrics):
    """DRC violations left by detailed routing, from its report, which must agree with the
    flow's own count in the stage's metrics."""
    text = read_report(report)
    entries = len(ENTRY.findall(text))
    if entries != len(BOX.findall(text)):
        raise FlowError(f"{report}: {entries} violations but {len(BOX.findall(text))} boxes")
    if entries == 0 and text.strip():
        raise FlowError(f"{report} is not empty but holds no violation")
    try:
        counted = json.loads(read_report(metrics))["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"{metrics} gives no violation count: {error}") from error
    if counted != entries:
        raise FlowError(f"{report} lists {entries} violations and {metrics} counts {counted}")
    return entries


def corner_slacks(text, source):
    return (figure(text, "setup_slack_ns", source), figure(text, "hold_slack_ns", source))


def worst_slacks(by_corner):
    """Least setup and least hold slack over the corners, from {corner: (setup, hold)}."""
    if not by_corner:
        raise FlowError("no corner was timed")
    return (min(setup for setup, _ in by_corner.values()),
            min(hold for _, hold in by_corner.values()))


def power_parts_w(text, source):
    """Total and leakage of OpenSTA's report_power, once every pin has its activity from the VCD."""
    annotated = re.search(r"^\s*vcd\s+(\d+)\s*$", text, re.M)
    missing = re.search(r"^\s*unannotated\s+(\d+)\s*$", text, re.M)
    if not annotated or not missing:
        raise FlowError(f"{source} has no activity annotation")
    if int(annotated.group(1)) == 0 or int(missing.group(1)) != 0:
        raise FlowError(f"{source}: {missing.group(1)} pins have no activity from the VCD")
    totals = re.findall(r"^\s*Total((?:\s+[-+0-9.eE]+){4})\s+[0-9.]+%\s*$", text, re.M)
    if len(totals) != 1:
        raise FlowError(f"{source} has no single power total")
    try:
        internal, switching, leakage, total = map(float, totals[0].split())
    except ValueError as error:
        raise FlowError(f"{source}: {error}") from error
    if not math.isclose(internal + switching + leakage, total, rel_tol=1e-4, abs_tol=1e-12):
        raise FlowError(f"{source}: the parts of the power total do not add up")
    return total, leakage


def total_power_w(text, source):
    return power_parts_w(text, source)[0]


# Steps

def run(command, log, cwd=BUILD, env=None, minutes=5):
    log = Path(log)
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as stream:
        try:
            done = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT,
                                  timeout=minutes * 60)
        except subprocess.TimeoutExpired as error:
            raise FlowError(f"{command[0]} took over {minutes} minutes, see {log}") from error
    if done.returncode != 0:
        tail = "".join(log.read_text(errors="replace").splitlines(keepends=True)[-30:])
        raise FlowError(f"{' '.join(map(str, command))} failed ({done.returncode}), see {log}\n{tail}")
    return log.read_text(errors="replace")


def make_env(flow_home):
    # A make that calls this script would hand its own flags and variables to the flow's make.
    env = {key: value for key, value in os.environ.items()
           if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    env["FLOW_HOME"] = str(flow_home)
    return env


def orfs(flow_home, env, *targets, log):
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={BUILD}", f"NUM_CORES={NUM_CORES}", *targets]
    return run(command, log, env=env, minutes=15)


def platform_files(flow_home, env):
    names = ["SLOW_LIB_FILES", "FAST_LIB_FILES", "TYP_LIB_FILES", "PLATFORM_DIR"]
    text = orfs(flow_home, env, "--no-print-directory", "-s", *[f"print-{name}" for name in names],
                log=BUILD / "platform.log")
    found = {}
    for line in text.splitlines():
        name, _, value = line.partition(":")
        if name in names and value.split():
            found[name] = value.split()
    missing = [name for name in names if name not in found]
    if missing:
        raise FlowError(f"the flow does not give {', '.join(missing)}")
    return found


def openroad(script, log, **variables):
    env = dict(os.environ, **{key: str(value) for key, value in variables.items()})
    return run(["openroad", "-no_init", "-exit", str(script)], log, env=env)


def main():
    started = time.monotonic()
    home = os.environ.get("FLOW_HOME", "")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts")
    flow_home = Path(home).resolve()

    for folder in ("logs", "objects", "reports", "results", "timing", "activity", "power"):
        shutil.rmtree(BUILD / folder, ignore_errors=True)
    BUILD.mkdir(parents=True, exist_ok=True)

    env = make_env(flow_home)
    platform = platform_files(flow_home, env)
    orfs(flow_home, env, "finish", log=BUILD / "flow.log")

    results = BUILD / "results" / PLATFORM / DESIGN / "base"
    reports = BUILD / "reports" / PLATFORM / DESIGN / "base"
    logs = BUILD / "logs" / PLATFORM / DESIGN / "base"
    design = {"ODB": results / "6_final.odb", "SPEF": results / "6_final.spef",
              "SDC": FLOW / "constraint.sdc"}
    for path in design.values():
        if not path.is_file():
            raise FlowError(f"the flow left no {path}")

    read = [reports / "5_route_drc.rpt", logs / "5_2_route.json"]
    violations = route_violations(*read)

    # timing, one corner a session
    slacks = {}
    for corner in CORNERS:
        report = BUILD / "timing" / f"{corner}.rpt"
        text = openroad(FLOW / "timing.tcl", report, CORNER=corner,
                        LIBERTY=" ".join(platform[f"{corner.upper()}_LIB_FILES"]), **design)
        slacks[corner] = corner_slacks(text, report)
        read.append(report)
    setup, hold = worst_slacks(slacks)

    # one conversion period of the routed netlist
    activity = BUILD / "activity"
    models = Path(platform["PLATFORM_DIR"][0]) / "verilog" / "sg13g2_stdcell.v"
    run(["iverilog", "-g2012", "-o", str(activity / "activity.vvp"), str(FLOW / "activity_tb.sv"),
         str(results / "6_final.v"), "-l", str(models)], activity / "compile.log", cwd=BUILD)
    text = run(["vvp", "-n", "activity.vvp"], activity / "simulation.log", cwd=activity)
    got = {name: figure(text, name, activity / "simulation.log") for name in EXPECTED_RESULT}
    if got != EXPECTED_RESULT:
        raise FlowError(f"the routed netlist converted to {got}, not {EXPECTED_RESULT}")
    read.append(activity / "simulation.log")

    power = {}
    for corner in POWER_CORNERS:
        report = BUILD / "power" / f"power_{corner}.rpt"
        text = openroad(FLOW / "power.tcl", report, LIBERTY=" ".join(platform[f"{corner.upper()}_LIB_FILES"]),
                        VCD=activity / "activity.vcd", **design)
        power[corner] = power_parts_w(text, report)
        read.append(report)

    # The transistor bench simulates a committed copy of the routed netlist, which must be the
    # one this flow routed.
    library = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    try:
        routed = controller_netlist.netlist_text(results, library)
    except (controller_netlist.NetlistError, OSError) as error:
        raise FlowError(f"no transistor netlist from the routed design: {error}") from error
    fresh = BUILD / controller_netlist.NETLIST.name
    fresh.write_text(routed)
    read.append(fresh)
    committed = controller_netlist.NETLIST.read_text() if controller_netlist.NETLIST.is_file() else ""

    if os.environ.get("SIGNOFF_DIR"):
        kept = Path(os.environ["SIGNOFF_DIR"]) / "flow"
        kept.mkdir(parents=True, exist_ok=True)
        for path in read + [BUILD / "flow.log"]:
            shutil.copy(path, kept / path.name)

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"controller_power_uw = {power['typ'][0] * 1e6:.4f}")
    for corner, (corner_setup, corner_hold) in slacks.items():
        print(f"setup_slack_{corner}_ns = {corner_setup:.4f}")
        print(f"hold_slack_{corner}_ns = {corner_hold:.4f}")
    for corner, (total, leakage) in power.items():
        print(f"controller_power_{corner}_uw = {total * 1e6:.4f}")
        print(f"controller_leakage_{corner}_nw = {leakage * 1e9:.3f}")
    print(f"flow: {time.monotonic() - started:.0f} s wall", file=sys.stderr)
    if routed != committed:
        raise FlowError(f"{controller_netlist.NETLIST.relative_to(ROOT)} is not the routed netlist; "
                        f"python3 scripts/controller_netlist.py writes it from {results.relative_to(ROOT)}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        sys.exit(1)
