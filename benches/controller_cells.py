#!/usr/bin/env python3
"""Routed controller on the kit's standard-cell transistors: idle power and one conversion."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "spice" / "sar_controller_cells.sp"

PERIOD_US = 1.0
EDGE_NS = 0.1
RESET_END_US = 1.25
CODE = 677
OUTPUT_LOAD_FF = 10
CONVERSION_CYCLES = 13
SAMPLE_PERIOD_US = 100.0

# windows in us: reset, idle with the clock running, idle with the clock held low, then one
# conversion taken at the rising edge at START_EDGE_US
RUNNING = (2.0, 4.0)
HELD = (5.0, 7.0)
START_EDGE_US = 8.5
CONVERSION = (START_EDGE_US - PERIOD_US / 2, START_EDGE_US - PERIOD_US / 2 + CONVERSION_CYCLES * PERIOD_US)
READ_US = CONVERSION[1] + 0.25
STOP_US = CONVERSION[1] + 0.5

FAILURE = re.compile(r"(?m)^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                     r"no such vector", re.I)
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)", re.M)

OUTPUTS = (["reset", "excite", "latch"] + [f"dac{index}" for index in range(9, -1, -1)]
           + [f"code{index}" for index in range(9, -1, -1)] + ["done"]
           + [f"decisions{index}" for index in range(3, -1, -1)] + ["mts"])

# levels read once the conversion has ended
READ = ["dvdd", "done", "mts"] + [f"code{index}" for index in range(10)] + [f"decisions{index}" for index in range(4)]


class BenchError(RuntimeError):
    pass


def clock_points():
    """PWL points of the bit clock: rising edges every PERIOD_US from 0.5 us, none inside the
    held window, so the clock rests low there."""
    points = [(0.0, 0)]
    rise = PERIOD_US / 2
    while rise < STOP_US:
        fall = rise + PERIOD_US / 2
        held = HELD[0] - PERIOD_US <= rise < HELD[1]
        if not held:
            points += [(rise, 0), (rise + EDGE_NS * 1e-3, 1), (fall, 1), (fall + EDGE_NS * 1e-3, 0)]
        rise += PERIOD_US
    return points


def pwl(points):
    return "PWL(" + " ".join(f"{time:.6f}u {{{level}*dvdd}}" for time, level in points) + ")"


def deck(header, library):
    start = [(0.0, 0), (START_EDGE_US - 0.25, 0), (START_EDGE_US - 0.25 + 2e-4, 1),
             (START_EDGE_US + 0.25, 1), (START_EDGE_US + 0.25 + 2e-4, 0)]
    reset = [(0.0, 0), (RESET_END_US, 0), (RESET_END_US + 2e-4, 1)]
    trial = " + ".join(f"{1 << index}*u(v(dac{index})-dvdd/2)" for index in range(10))
    reads = "\n".join(f"meas tran {name}_v find v({name}) at={READ_US}u" for name in READ)
    loads = "\n".join(f"Cload_{name} {name} 0 {OUTPUT_LOAD_FF}f" for name in OUTPUTS)
    return f"""noowattcapsar controller on standard-cell transistors
{header}
* The charge integrals and logic levels read here do not need the project's reltol of 1e-4, so
* the bench runs at ngspice's default, which keeps a corner near 3.5 CPU-minutes.
.option reltol=1e-3
.include {library}
.include {NETLIST}

Vdd dvdd 0 {{dvdd}}
Xcontroller dvdd 0 clk rst_n start decision meta {" ".join(OUTPUTS)} sar_controller_cells
{loads}

* stimulus
Vclk clk 0 {pwl(clock_points())}
Vrst_n rst_n 0 {pwl(reset)}
Vstart start 0 {pwl(start)}
Vmeta meta 0 0

* Stand-in comparator
* It keeps a bit while the code {CODE} lies at or above the trial code, and its decision only
* stands while latch is high. It falls with a 1 ns time constant once latch falls, as the core
* resets after latch.
Btrial trial 0 V = {trial}
Bcompare compare 0 V = dvdd * u(v(latch) - dvdd/2) * u({CODE} + 0.5 - v(trial))
Rdecision compare decision 1k
Cdecision decision 0 1p

.control
save i(Vdd) {" ".join(f"v({name})" for name in READ)}
tran 10n {STOP_US}u 0 100n
meas tran running_charge integ i(Vdd) from={RUNNING[0]}u to={RUNNING[1]}u
meas tran held_charge integ i(Vdd) from={HELD[0]}u to={HELD[1]}u
meas tran conversion_charge integ i(Vdd) from={CONVERSION[0]}u to={CONVERSION[1]}u
{reads}
.endc
.end
"""


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "controller_cells")
    folder.mkdir(parents=True, exist_ok=True)
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    library = (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice"
               / "sg13g2_stdcell.spice")
    for path in (library, NETLIST):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    (folder / "cells.sp").write_text(deck(header, library))
    done = subprocess.run(["ngspice", "-b", "cells.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "cells.log").write_text(log)
    if done.returncode != 0 or FAILURE.search(log):
        raise BenchError(f"ngspice failed, see {folder / 'cells.log'}")
    found = {}
    for name, value in FIGURE.findall(log):
        try:
            found[name] = float(value)
        except ValueError:
            continue
    wanted = ["running_charge", "held_charge", "conversion_charge"] + [f"{name}_v" for name in READ]
    missing = [name for name in wanted if name not in found]
    if missing:
        raise BenchError(f"ngspice gave no {', '.join(missing)}, see {folder / 'cells.log'}")

    # Result
    # The stand-in comparator gives exactly CODE, with ten decisions and no flag.
    vdd = found["dvdd_v"]
    high = {name: found[f"{name}_v"] > vdd / 2 for name in READ if name != "dvdd"}
    code = sum(1 << index for index in range(10) if high[f"code{index}"])
    decisions = sum(1 << index for index in range(4) if high[f"decisions{index}"])
    print(f"code = {code}")
    print(f"decisions = {decisions}")
    print(f"mts = {int(high['mts'])}")
    print(f"done = {int(high['done'])}")
    if (code, decisions, high["mts"], high["done"]) != (CODE, 10, False, True):
        raise BenchError(f"the netlist converted to code {code}, {decisions} decisions, mts {int(high['mts'])}, "
                         f"done {int(high['done'])}, not {CODE}, 10, 0, 1")

    # Supply
    # ngspice counts the source's current into its positive node, so the controller's draw is
    # negative.
    running_w = -found["running_charge"] * vdd / ((RUNNING[1] - RUNNING[0]) * 1e-6)
    held_w = -found["held_charge"] * vdd / ((HELD[1] - HELD[0]) * 1e-6)
    conversion_j = -found["conversion_charge"] * vdd
    idle_s = (SAMPLE_PERIOD_US - CONVERSION_CYCLES * PERIOD_US) * 1e-6
    period_w = (conversion_j + running_w * idle_s) / (SAMPLE_PERIOD_US * 1e-6)
    print(f"idle_running_nw = {running_w * 1e9:.3f}")
    print(f"idle_held_nw = {held_w * 1e9:.3f}")
    print(f"conversion_energy_pj = {conversion_j * 1e12:.3f}")
    print(f"period_power_nw = {period_w * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, OSError) as error:
        sys.exit(f"controller cells: {error}")
