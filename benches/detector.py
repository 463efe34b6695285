#!/usr/bin/env python3
"""Detector window bench: trip point and both flag boundaries of the core on the sense-node network."""

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import search  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SENSOR = ROOT / "benches" / "sensor.inc"

# sensor difference bracket for the trip point, and the flag search span beside it
TRIP_SPAN = 25e-15
TRIP_ITERATIONS = 12
FLAG_SPAN_LSB = 1.5
FLAG_ITERATIONS = 9

# One frame: reset opens at 1 us, excite at 1.5 us, one latch pulse from 2 us to 2.5 us at code
# 512, then code 513 from 2.5 us so that the same run measures the LSB at the comparator.
DECK = """\
detector window, one latch pulse at code 512
.include {header}
.include {netlist}
{core}
.param dsens={dsens}

* supply and controls rise together from zero, so that uic starts from a consistent state
Vavdd avdd 0 pwl(0 0 20n {{vdd}})

* sensor model
.include {sensor}

* controller outputs, dvdd logic through 1 kOhm
Vreset reset_src 0 pwl(0 0 20n {{dvdd}} 1u {{dvdd}} 1.0002u 0)
Rreset reset_src reset 1k
Vexcite excite_src 0 pwl(0 0 1.5u 0 1.5002u {{dvdd}})
Rexcite excite_src excite 1k
Vlatch latch_src 0 pwl(0 0 2u 0 2.0002u {{dvdd}} 2.5u {{dvdd}} 2.5002u 0)
Rlatch latch_src latch 1k
Vdac9 dac9_src 0 pwl(0 0 20n {{dvdd}})
Rdac9 dac9_src dac9 1k
Vdac0 dac0_src 0 pwl(0 0 2.5u 0 2.5002u {{dvdd}})
Rdac0 dac0_src dac0 1k
{low_inputs}
{drop}

Xexcitation avdd 0 reset excite drive_p drive_n sense_p sense_n excitation
Xdac avdd 0 reset excite dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 sense_p sense_n dac
Xcore avdd 0 latch {drop_net} sense_p sense_n decision meta cdc_core

* controller input load
Cdecision decision 0 5f
Cmeta meta 0 5f

.save v(sense_p) v(sense_n) v(decision) v(meta)
.control
* uic with a power-up ramp, because the operating point of the whole network does not always
* converge. The 1 us of reset settles every node before the frame starts.
tran 20n 3u 0 {max_step} uic
meas tran sense_p_code512 find v(sense_p) at=1.99u
meas tran sense_n_code512 find v(sense_n) at=1.99u
meas tran sense_p_code513 find v(sense_p) at=2.99u
meas tran sense_n_code513 find v(sense_n) at=2.99u
meas tran decision_level find v(decision) at=2.45u
meas tran meta_level find v(meta) at=2.45u
.endc
.end
"""

LOW_INPUTS = ["dac8", "dac7", "dac6", "dac5", "dac4", "dac3", "dac2", "dac1",
              "trim6", "trim5", "trim4", "trim3", "trim2", "trim1", "trim0"]
# A few inputs stop with 'timestep too small' as the latch resolves. Such a run is repeated once
# with a shorter maximum step, which has always been enough.
MAX_STEPS = ["5n", "1n"]

NAMES = ["sense_p_code512", "sense_n_code512", "sense_p_code513", "sense_n_code513",
         "decision_level", "meta_level"]


def core_subcircuit():
    """cdc_core without its includes, because the leaf cells come from the signoff netlist."""
    lines = (ROOT / "spice" / "cdc_core.sp").read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include"))


class Bench:
    def __init__(self):
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.core = core_subcircuit()
        self.results = {}

    def run(self, dsens, drop_joined):
        key = (dsens, drop_joined)
        if key not in self.results:
            self.results[key] = self.simulate(dsens, drop_joined)
        return self.results[key]

    def simulate(self, dsens, drop_joined):
        low = "\n".join(f"V{name} {name}_src 0 0\nR{name} {name}_src {name} 1k" for name in LOW_INPUTS)
        if drop_joined:
            drop, drop_net = "* drop joined to meta", "meta"
        else:
            drop, drop_net = "Vdrop drop_src 0 0\nRdrop drop_src drop 1k", "drop"
        name = f"run{len(self.results) + 1:03d}"

        for attempt, max_step in enumerate(MAX_STEPS):
            deck = DECK.format(header=self.header, netlist=self.netlist, core=self.core, sensor=SENSOR,
                               dsens=f"{dsens:.6e}", low_inputs=low, drop=drop, drop_net=drop_net,
                               max_step=max_step)
            run = name if attempt == 0 else f"{name}_step{max_step}"
            (self.folder / f"{run}.sp").write_text(deck)
            result = subprocess.run(["ngspice", "-b", f"{run}.sp"], cwd=self.folder,
                                    capture_output=True, text=True)
            output = result.stdout + result.stderr
            (self.folder / f"{run}.log").write_text(output)
            if "timestep too small" not in output.lower():
                break

        if result.returncode != 0:
            raise search.SearchError(f"ngspice failed in {run} (exit {result.returncode})")
        for marker in ("Error", "timestep too small", "simulation(s) aborted"):
            if marker in output:
                raise search.SearchError(f"ngspice reports '{marker}' in {run}")
        found = search.figures(result.stdout, NAMES)
        found["vdiff_code512"] = found["sense_p_code512"] - found["sense_n_code512"]
        found["vdiff_code513"] = found["sense_p_code513"] - found["sense_n_code513"]
        return found

    def decides_high(self, dsens):
        return self.run(dsens, drop_joined=False)["decision_level"] > self.vdd / 2

    def flags(self, dsens):
        return self.run(dsens, drop_joined=True)["meta_level"] > self.vdd / 2


def main():
    bench = Bench()

    # LSB at the comparator and input gain, from the ends of the trip bracket
    low_end = bench.run(-TRIP_SPAN, drop_joined=False)
    high_end = bench.run(TRIP_SPAN, drop_joined=False)
    lsb_volts = (low_end["vdiff_code512"] - low_end["vdiff_code513"]
                 + high_end["vdiff_code512"] - high_end["vdiff_code513"]) / 2
    volts_per_farad = (high_end["vdiff_code512"] - low_end["vdiff_code512"]) / (2 * TRIP_SPAN)
    if lsb_volts <= 0 or volts_per_farad <= 0:
        raise search.SearchError(f"LSB {lsb_volts} V or input gain {volts_per_farad} V/F is not positive")
    lsb_farads = lsb_volts / volts_per_farad

    # trip point with drop held low, so that a flagged decision still resolves
    trip = search.bisect(bench.decides_high, -TRIP_SPAN, TRIP_SPAN, TRIP_ITERATIONS)

    # flag boundaries with drop joined to meta, as in the converter
    span = FLAG_SPAN_LSB * lsb_farads
    below = search.bisect(bench.flags, trip - span, trip, FLAG_ITERATIONS)
    above = search.bisect(bench.flags, trip, trip + span, FLAG_ITERATIONS)
    below_lsb = (below - trip) / lsb_farads
    above_lsb = (above - trip) / lsb_farads

    print(f"lsb_uv = {lsb_volts * 1e6:.4f}")
    print(f"trip_lsb = {trip / lsb_farads:.4f}")
    print(f"flag_below_lsb = {below_lsb:.4f}")
    print(f"flag_above_lsb = {above_lsb:.4f}")
    print(f"window_min_lsb = {min(-below_lsb, above_lsb):.4f}")
    print(f"window_max_lsb = {max(-below_lsb, above_lsb):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (search.SearchError, KeyError, OSError) as error:
        print(f"detector bench failed: {error}", file=sys.stderr)
        sys.exit(1)
