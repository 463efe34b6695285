#!/usr/bin/env python3
"""CPU time of a sign-off run by configuration, bench and corner or sample, sampled from /proc.

    cpu_by_bench.py watch PID ROOT SAMPLES.csv   sample every process working below ROOT until PID ends
    cpu_by_bench.py table SAMPLES.csv              core-minutes by configuration, bench and run

Each process's user plus system time is read once a second together with its working folder, and
its last reading counts. A process that lives less than a second between two readings is missed, so
the table's total is a lower bound: compare it with the time of the whole run.
"""

import csv
import os
import re
import sys
import time
from collections import defaultdict
from pathlib import Path

TICKS = os.sysconf("SC_CLK_TCK")
RUN_FOLDER = re.compile(r"/build/signoff/(?P<config>[^/]+)/spec/(?P<bench>[^/]+)/(?P<run>[^/]+)")
FAULT_FOLDER = re.compile(r"/build/signoff/(?P<config>[^/]+)/faults?/")


def cpu_seconds(stat_text):
    """User plus system time of a process from the text of /proc/PID/stat."""
    # the command name may hold spaces and brackets, so split after its closing bracket
    fields = stat_text[stat_text.rindex(")") + 2:].split()
    return (int(fields[11]) + int(fields[12])) / TICKS


def where(folder):
    """(configuration, bench, run) of a working folder, or None outside a sign-off run's bench folders."""
    match = RUN_FOLDER.search(folder + "/")
    if match:
        return match["config"], match["bench"], match["run"]
    match = FAULT_FOLDER.search(folder + "/")
    if match:
        return match["config"], "faults", "-"
    if re.search(r"/build/flow(/|$)", folder):
        return "noowattcapsar", "flow", "-"
    if "/build/signoff/" in folder:
        return folder.split("/build/signoff/")[1].split("/")[0], "other", "-"
    return None


def snapshot(root):
    found = {}
    for entry in os.scandir("/proc"):
        if not entry.name.isdigit():
            continue
        try:
            stat = Path(entry.path, "stat").read_text()
            folder = os.readlink(Path(entry.path, "cwd"))
        except OSError:
            continue
        if folder != root and not folder.startswith(root + "/"):
            continue
        found[(int(entry.name), stat.split()[21])] = (folder, cpu_seconds(stat))
    return found


def watch(pid, root, output):
    last = {}
    root = os.path.realpath(root)
    while Path(f"/proc/{pid}").exists():
        last.update(snapshot(root))
        time.sleep(1)
    with open(output, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["pid", "start", "folder", "cpu_s"])
        for (number, start), (folder, seconds) in sorted(last.items()):
            writer.writerow([number, start, folder, f"{seconds:.2f}"])


def table(samples):
    """Core-minutes by (configuration, bench) and by (configuration, bench, run), and the total of all."""
    by_bench, by_run, total = defaultdict(float), defaultdict(float), 0.0
    with open(samples, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{samples} holds no process")
    for row in rows:
        minutes = float(row["cpu_s"]) / 60
        total += minutes
        place = where(row["folder"])
        if place is None:
            place = ("-", "outside the benches", "-")
        by_bench[place[:2]] += minutes
        by_run[place] += minutes
    return dict(by_bench), dict(by_run), total


def main(arguments):
    if arguments[:1] == ["watch"] and len(arguments) == 4:
        watch(int(arguments[1]), arguments[2], arguments[3])
    elif arguments[:1] == ["table"] and len(arguments) == 2:
        by_bench, by_run, total = table(arguments[1])
        print("| configuration | bench | core-minutes | runs (core-minutes each) |")
        print("|---|---|---|---|")
        for (config, bench), minutes in sorted(by_bench.items(), key=lambda item: -item[1]):
            runs = sorted((run, value) for (c, b, run), value in by_run.items() if (c, b) == (config, bench))
            shown = ", ".join(f"{run} {value:.1f}" for run, value in runs if run != "-")
            print(f"| {config} | {bench} | {minutes:.1f} | {shown} |")
        print(f"| all | | {total:.1f} | |")
    else:
        sys.exit(__doc__)


if __name__ == "__main__":
    main(sys.argv[1:])
