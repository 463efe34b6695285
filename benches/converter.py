"""Conversions of the whole converter on transistors, one list of runs to an ngspice process.

The convert, offset and drift benches use it. Each run() writes a deck of its own in its own
folder: the corner's header, the netlist that signoff supplies, the fixture of benches/converter.inc
with its includes written in, and benches/conversions.ng, which converts each run in turn and appends
a row to convert.tab. The call reads that table back and fails on any ngspice error or on rows other
than the runs asked for.

A transient that stops on a numerical failure (timestep too small) leaves its run out of convert.tab
and lists it in stopped.tab. Those runs alone are converted again in a process of their own, first with
tighter step control and then with the trapezoidal rule, and each row carries the number of retries
it needed. A run that still stops after the last retry fails the call. A finished conversion is never
run again, whatever its code.
"""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from meas import convert, netlist, table  # noqa: E402

FAILURE = re.compile(r"(?m)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector", re.I)
NUMERICAL = re.compile(r"timestep too small|simulation\(s\) aborted", re.I)
# In batch mode ngspice ends with this error when the last analysis of the deck was aborted.
AFTER_LAST_STOP = re.compile(r"^\s*error: incomplete or empty netlist", re.I)
STOPPED_COLUMNS = ("d_pf", "trim", "stopped_s")

# Step settings of the first try and each retry. The first leaves the defaults of conversions.ng.
SETTINGS = (
    {},
    {"max_step": "5n", "xtrtol": 1, "options": "reltol=2e-5 vntol=1e-6"},
    {"max_step": "5n", "xtrtol": 1, "options": "method=trap vntol=1e-6"},
)


class ConversionError(RuntimeError):
    pass


def deck(title, header, netlist_path, runs, setting=None, code_only=False):
    """Deck text that converts runs, a list of (sensor difference in pF, trim), in order.

    With code_only each transient ends once the code is taken, and the table has no charge or idle current.
    """
    setting = setting or {}
    values = " ".join(f"{value:g}" for value, _ in runs)
    trims = " ".join(f"{trim:g}" for _, trim in runs)
    lines = [
        f"noowattcapsar {title}",
        header,
        f".include {netlist_path}",
        netlist.expanded(ROOT / "benches" / "converter.inc", ROOT),
    ]
    if "options" in setting:
        lines.append(f".option {setting['options']}")
    lines += [".control", f"set values = ( {values} )", f"set trims = ( {trims} )"]
    lines += [f"set {name} = {setting[name]}" for name in ("max_step", "xtrtol") if name in setting]
    if code_only:
        lines.append("set code_only")
    lines += [f"source {ROOT}/benches/conversions.ng", ".endc", ".end", ""]
    return "\n".join(lines)


def stopped_runs(folder):
    """Runs listed in stopped.tab, as (value, trim); none when the file has only its header or is missing."""
    path = Path(folder) / "stopped.tab"
    if not path.is_file() or len([line for line in path.read_text().splitlines() if line.strip()]) < 2:
        return []
    return [(row["d_pf"], row["trim"]) for row in table.read(path, STOPPED_COLUMNS)]


def attempt(folder, title, header, netlist_path, runs, setting=None, code_only=False):
    """Finished rows and stopped runs of one ngspice process in folder, each in the order of runs."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("convert.tab", "stopped.tab"):
        (folder / name).unlink(missing_ok=True)
    (folder / "convert.sp").write_text(deck(title, header, netlist_path, runs, setting, code_only))
    done = subprocess.run(["ngspice", "-b", "convert.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "convert.log").write_text(log)

    # Only a numerical stop that conversions.ng has recorded may pass; any other error fails.
    stopped = stopped_runs(folder)
    asked = [(float(value), float(trim)) for value, trim in runs]
    last_stopped = asked[-1] in stopped
    failures = [line for line in log.splitlines() if FAILURE.search(line)]
    other = [line for line in failures
             if not NUMERICAL.search(line) and not (last_stopped and AFTER_LAST_STOP.search(line))]
    if other or (failures and not stopped) or (done.returncode != 0 and not stopped):
        raise ConversionError(f"ngspice failed in {title}, see {folder / 'convert.log'}")
    if stopped and not failures:
        raise ConversionError(f"{title} stopped short with no numerical failure in its log, see {folder}")

    columns = convert.CODE_COLUMNS if code_only else convert.COLUMNS
    rows = table.read(folder / "convert.tab", columns) if len(stopped) < len(runs) else []
    found = [(row["d_pf"], row["trim"]) for row in rows]
    if sorted(found + stopped) != sorted(asked) or found != [run for run in asked if run in found]:
        raise ConversionError(f"{title} wrote the runs {found} and stopped {stopped}, not {asked}; see {folder}")
    return rows, stopped


def run(folder, title, header, netlist_path, runs, code_only=False):
    """Rows of convert.tab, one a run in the order given, each with its retries; retries go to folder/retryN."""
    asked = [(float(value), float(trim)) for value, trim in runs]
    if len(set(asked)) != len(asked):
        raise ConversionError(f"{title} lists a run twice: {asked}")
    finished = {}
    pending = list(runs)
    for retries, setting in enumerate(SETTINGS):
        where = Path(folder) if retries == 0 else Path(folder) / f"retry{retries}"
        label = title if retries == 0 else f"{title}, retry {retries}"
        rows, stopped = attempt(where, label, header, netlist_path, pending, setting, code_only)
        for row in rows:
            finished[(row["d_pf"], row["trim"])] = {**row, "retries": retries}
        pending = [(value, trim) for value, trim in pending if (float(value), float(trim)) in stopped]
        if not pending:
            return [finished[key] for key in asked]
    raise ConversionError(f"{title}: {pending} still stopped on a numerical failure after {len(SETTINGS) - 1} "
                          f"retries; see {folder}")


def retries(rows):
    """Retries that the conversions of rows needed, all together."""
    return sum(int(row["retries"]) for row in rows)


def run_side_by_side(folder, title, header, netlist_path, runs, jobs, code_only=False):
    """Rows for runs in the order given, split into jobs ngspice processes that run at once in folder/partN."""
    if not 1 <= jobs <= len(runs):
        raise ConversionError(f"{len(runs)} runs cannot be split into {jobs} processes")
    groups = [runs[index::jobs] for index in range(jobs)]
    rows = [None] * len(runs)
    with ThreadPoolExecutor(jobs) as pool:
        parts = [pool.submit(run, Path(folder) / f"part{index}", f"{title}, part {index}", header, netlist_path, group,
                             code_only)
                 for index, group in enumerate(groups)]
        for index, part in enumerate(parts):
            rows[index::jobs] = part.result()
    return rows
