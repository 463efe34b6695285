#!/usr/bin/env python3
"""Detector window bench: trip point and both flag boundaries of the core on the sense-node network."""

import copy
import itertools
import math
import os
import sys
import threading
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import netlist, search  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SENSOR = ROOT / "benches" / "sensor.inc"
DAC_NETWORK = ROOT / "benches" / "dac_network.inc"

# One frame: reset opens at 300 ns, excite at 400 ns, one latch pulse from 500 to 560 ns at code
# 512, then code 513 from 560 ns so that the same run measures the LSB at the comparator. Only the
# run that measures the LSB goes on to 720 ns.
DECK = """\
detector window, one latch pulse at code 512
.include {header}
.include {netlist}
.include {dac_network}
{core}
.param dsens={dsens}

* supply and controls rise together from zero, so that uic starts from a consistent state
Vavdd avdd 0 pwl(0 0 20n {{vdd}})

* sensor model
.include {sensor}

* controller outputs, dvdd logic through 1 kOhm
Vreset reset_src 0 pwl(0 0 20n {{dvdd}} 300n {{dvdd}} 300.2n 0)
Rreset reset_src reset 1k
Vexcite excite_src 0 pwl(0 0 400n 0 400.2n {{dvdd}})
Rexcite excite_src excite 1k
Vlatch latch_src 0 pwl(0 0 500n 0 500.2n {{dvdd}} 560n {{dvdd}} 560.2n 0)
Rlatch latch_src latch 1k
Vdac9 dac9_src 0 pwl(0 0 20n {{dvdd}})
Rdac9 dac9_src dac9 1k
Vdac0 dac0_src 0 pwl(0 0 560n 0 560.2n {{dvdd}})
Rdac0 dac0_src dac0 1k
{low_inputs}
{drop}

Xexcitation avdd 0 reset excite drive_p drive_n sense_p sense_n excitation
Xdac avdd 0 reset excite dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 sense_p sense_n dac_network
Xcore avdd 0 latch {drop_net} sense_p sense_n decision meta cdc_core

* controller input load
Cdecision decision 0 5f
Cmeta meta 0 5f

* A 5 ns maximum step lets the race between ready and the replica come out either way, so a
* source that drives nothing puts a breakpoint every 0.5 ns while the latch decides, and every
* 10 ps from just before regen until the race is over.
Vstep step 0 pwl({steps})
Rstep step 0 1k

.save {saved}
.control
* uic with a power-up ramp, because the operating point of the whole network does not always
* converge. The sense and LSB nodes start at avss, where reset holds them.
tran 5n {stop} 0 {max_step} uic
let vdiff = v(sense_p) - v(sense_n)
meas tran sense_p_code512 find v(sense_p) at=495n
meas tran sense_n_code512 find v(sense_n) at=495n
meas tran vdiff_code512 find vdiff at=495n
meas tran decision_level find v(decision) at=555n
meas tran meta_level find v(meta) at=555n
meas tran regen_time when v(xcore.regen)={half_supply} rise=1 from=500n
{measures}
.endc
.end
"""

# breakpoints, in ns: coarse while the latch decides, fine around regen once the first run has found it
DECISION = (500.0, 540.0)
COARSE_STEP = 0.5
FINE_STEP = 0.01
FINE_WINDOW = (-0.3, 2.0)

# Latch output difference read at these times after regen. Below GROWTH_SATURATED (V) it grows in
# proportion to the input's distance from the trip point, so a line through two runs points at
# it. At regen this holds out to 12 LSB, so a single run points at it too.
GROWTH_NS = (0.0, 0.2, 0.4, 0.6, 0.8, 1.0)
GROWTH_SATURATED = 0.5

# final brackets, in LSB
TRIP_RESOLUTION = 0.008
FLAG_RESOLUTION = 0.02
# Before the fine runs: the growth at regen and the sense-node difference, each for one F of
# sensor difference at the typical corner, and the step to take when the first run is too far
# off for the growth to point anywhere
GROWTH_SLOPE_GUESS = 1.7e13
GAIN_GUESS = 2.16e11
TRIP_STEP = 4e-15
# A run with a long race against the replica lies close to the trip point: about RACE_REACH
# (F of sensor difference) times exp(-race / RACE_TAU) away, from the mismatch samples at tt and
# crossing b, and twice that is taken so that the next run lands beyond it.
RACE_REACH = 1e-15
RACE_TAU = 1.3e-10
# Once both ends of the bracket race later than RACE_NEAR (s), each race still grows by RACE_TAU for
# every factor of e closer, so the two races split the bracket where the latch offset has left the
# growth too small to use.
RACE_NEAR = 1e-10
# Until runs have measured them, from the typical corner: the flag boundaries (LSB from the trip
# point), the comparator's regeneration time constant (s) and how much later than the replica
# ready may come and still be flagged (s)
FLAG_GUESS = 0.3
TAU_GUESS = 1e-10
RACE_GUESS = 2e-11
FLAG_RANGE = (0.02, 1.5)
# A race this much nearer the arbiter threshold on the far side of the trip point (s) stands in
# for this side's own runs, because the latch is nearly symmetric and a far extrapolation is not.
RACE_MIRROR = 2e-10
RUN_LIMIT = 10

LOW_INPUTS = ["dac8", "dac7", "dac6", "dac5", "dac4", "dac3", "dac2", "dac1",
              "trim6", "trim5", "trim4", "trim3", "trim2", "trim1", "trim0"]
# A few inputs stop with 'timestep too small' as the latch resolves. Such a run is repeated once
# with a shorter maximum step, which has always been enough.
MAX_STEPS = ["5n", "1n"]

NAMES = ["sense_p_code512", "sense_n_code512", "vdiff_code512", "decision_level", "meta_level", "regen_time"]
LSB_NAMES = ["sense_p_code513", "sense_n_code513", "vdiff_code513"]
LSB_MEASURES = """\
meas tran sense_p_code513 find v(sense_p) at=710n
meas tran sense_n_code513 find v(sense_n) at=710n
meas tran vdiff_code513 find vdiff at=710n"""
# ready never rises when drop clears a flagged latch first
RACE_MEASURES = """\
meas tran ready_time when v(xcore.ready)={half_supply} rise=1 from=500n
meas tran delay_time when v(xcore.xdetector.delay)={half_supply} rise=1 from=500n"""
RACE_NAMES = ["ready_time", "delay_time"]


def breakpoints(regen_ns=None):
    """Times for the breakpoint source, coarse while the latch decides and fine around regen_ns."""
    count = round((DECISION[1] - DECISION[0]) / COARSE_STEP)
    times = {round(DECISION[0] + COARSE_STEP * index, 3) for index in range(count + 1)}
    if regen_ns is not None:
        start = regen_ns + FINE_WINDOW[0]
        count = round((FINE_WINDOW[1] - FINE_WINDOW[0]) / FINE_STEP)
        times |= {round(start + FINE_STEP * index, 3) for index in range(count + 1)}
    return " ".join(f"{time:.3f}n {index % 2}" for index, time in enumerate(sorted(times)))


class Bench:
    def __init__(self):
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.netlist_text = Path(self.netlist).read_text()
        self.core = netlist.core_definition(self.netlist_text, (ROOT / "spice" / "cdc_core.sp").read_text())
        self.results = {}
        self.regen_ns = None
        self.numbers = itertools.count(1)
        # every run with regen known, shared by the branches so that each search sees the others' runs
        self.timed = []
        self.lock = threading.Lock()

    def branch(self, folder):
        """A copy that runs in folder, with this bench's regen time and results so far, for a search beside it."""
        folder.mkdir(parents=True, exist_ok=True)
        other = copy.copy(self)
        other.folder = folder
        other.results = dict(self.results)
        return other

    def run(self, dsens, drop_joined, lsb=False):
        key = (dsens, drop_joined)
        if key not in self.results or (lsb and "vdiff_code513" not in self.results[key]):
            self.results[key] = self.simulate(dsens, drop_joined, lsb)
        return self.results[key]

    def simulate(self, dsens, drop_joined, lsb):
        low = "\n".join(f"V{name} {name}_src 0 0\nR{name} {name}_src {name} 1k" for name in LOW_INPUTS)
        if drop_joined:
            drop, drop_net = "* drop joined to meta", "meta"
        else:
            drop, drop_net = "Vdrop drop_src 0 0\nRdrop drop_src drop 1k", "drop"
        name = f"run{next(self.numbers):03d}"
        half_supply = f"{self.vdd / 2:.4f}"

        fine = self.regen_ns is not None
        saved = ("v(sense_p) v(sense_n) v(decision) v(meta) v(xcore.regen)"
                 " v(xcore.xcomparator.out_p) v(xcore.xcomparator.out_n)")
        measures = [LSB_MEASURES] if lsb else []
        names, optional = NAMES + (LSB_NAMES if lsb else []), []
        if fine:
            saved += " v(xcore.ready) v(xcore.xdetector.delay)"
            measures.append(RACE_MEASURES.format(half_supply=half_supply))
            optional += RACE_NAMES
        # The first run reads the growth after the regen time it has just measured.
        for index, after in enumerate(GROWTH_NS):
            if fine:
                at = f"{self.regen_ns + after:.3f}n"
            else:
                measures.append(f"let growth_at_{index} = regen_time + {after}e-9")
                at = f"$&growth_at_{index}"
            measures.append(f"meas tran out_p_{index} find v(xcore.xcomparator.out_p) at={at}\n"
                            f"meas tran out_n_{index} find v(xcore.xcomparator.out_n) at={at}")
            names += [f"out_p_{index}", f"out_n_{index}"]
        stop = "720n" if lsb else "557n"

        decks = [(max_step, netlist.probe(DECK.format(
            header=self.header, netlist=self.netlist, core=self.core, sensor=SENSOR, dac_network=DAC_NETWORK,
            dsens=f"{dsens:.6e}", low_inputs=low, drop=drop, drop_net=drop_net, max_step=max_step,
            steps=breakpoints(self.regen_ns),
            saved=saved, half_supply=half_supply, stop=stop, measures="\n".join(measures)), self.netlist_text))
            for max_step in MAX_STEPS]
        found = search.simulate(self.folder, name, decks, names, optional)
        found["dsens"] = dsens
        found["drop_joined"] = drop_joined
        found["fine"] = fine
        found["high"] = found["decision_level"] > self.vdd / 2
        found["flag"] = found["meta_level"] > self.vdd / 2
        found["growth"] = [found[f"out_p_{index}"] - found[f"out_n_{index}"] for index in range(len(GROWTH_NS))]
        if not fine:
            self.regen_ns = found["regen_time"] * 1e9
            if not DECISION[0] < self.regen_ns < DECISION[1]:
                raise search.SearchError(f"regen at {self.regen_ns:.2f} ns is outside {DECISION} ns")
        else:
            if "ready_time" in found and "delay_time" in found:
                found["race"] = found["ready_time"] - found["delay_time"]
            with self.lock:
                self.timed.append(found)
        return found

    def flags(self, dsens):
        return self.run(dsens, drop_joined=True)["flag"]


def input_gain(runs):
    """Sense-node difference for each F of sensor difference (V/F), a straight line through every run."""
    points = {run["dsens"]: run["vdiff_code512"] for run in runs}
    if len(points) < 2:
        raise search.SearchError("the input gain needs runs at two sensor differences")
    mean_x = sum(points) / len(points)
    mean_y = sum(points.values()) / len(points)
    spread = sum((x - mean_x) ** 2 for x in points)
    gain = sum((x - mean_x) * (y - mean_y) for x, y in points.items()) / spread
    if not gain > 0:
        raise search.SearchError(f"input gain {gain} V/F is not positive")
    return gain


def trip_guess(runs):
    """Trip point (F of sensor difference) from the latch growth of the two runs nearest to it.

    Early on, the growth still holds the hand-off's offset and the latch's own mismatch, so only a
    time at which each run's growth already has the sign of its decision counts, and of those the
    latest before either saturates. The two runs are the ends of the tightest bracket, or the two
    nearest one of its ends. The coarse first run counts only until two fine runs exist.
    """
    runs = [run for run in runs if not run["drop_joined"]]
    fine = [run for run in runs if run["fine"]]
    if len(fine) >= 2:
        runs = fine
    if not runs:
        return 0.0
    if len(runs) == 1:
        first = runs[0]
        if abs(first["growth"][0]) < GROWTH_SATURATED:
            return first["dsens"] - first["growth"][0] / GROWTH_SLOPE_GUESS
        return first["dsens"] + (-TRIP_STEP if first["growth"][0] > 0 else TRIP_STEP)

    below = sorted((run for run in runs if not run["high"]), key=lambda run: run["dsens"])
    above = sorted((run for run in runs if run["high"]), key=lambda run: run["dsens"])
    pairs = [(below[-1:], above[:1]), (above[:1], above[1:2]), (below[-1:], below[-2:-1])]

    if below and above and min(below[-1].get("race", 0.0), above[0].get("race", 0.0)) > RACE_NEAR:
        ratio = math.exp((above[0]["race"] - below[-1]["race"]) / RACE_TAU)
        return below[-1]["dsens"] + (above[0]["dsens"] - below[-1]["dsens"]) * ratio / (1 + ratio)

    def agrees(run, index):
        return (run["growth"][index] > 0) == run["high"]

    # A far end of the bracket may saturate before the near one has the sign of its decision, and a
    # line across a wide bracket bends, so the two runs nearest on one side go first when they lie
    # within a third of the bracket's width.
    def spread(pair):
        width = abs(pair[1]["dsens"] - pair[0]["dsens"])
        return width if pair[0]["high"] != pair[1]["high"] else 3 * width

    candidates = sorted(([pair[0][0], pair[1][0]] for pair in pairs if pair[0] and pair[1]), key=spread)
    for first, second in candidates:
        if not (first["fine"] and second["fine"]):
            rise = second["growth"][0] - first["growth"][0]
            if rise != 0 and (second["dsens"] - first["dsens"]) / rise > 0:
                return first["dsens"] - first["growth"][0] * (second["dsens"] - first["dsens"]) / rise
            continue
        usable = [index for index in range(len(GROWTH_NS))
                  if agrees(first, index) and agrees(second, index)
                  and max(abs(first["growth"][index]), abs(second["growth"][index])) < GROWTH_SATURATED]
        for index in reversed(usable):
            rise = second["growth"][index] - first["growth"][index]
            if rise != 0 and (second["dsens"] - first["dsens"]) / rise > 0:
                return first["dsens"] - first["growth"][index] * (second["dsens"] - first["dsens"]) / rise
    if below and above:
        return (below[-1]["dsens"] + above[0]["dsens"]) / 2

    # one side only, with no usable growth
    nearest = below[-1] if below else above[0]
    step = TRIP_STEP
    if "race" in nearest:
        step = min(step, 2 * RACE_REACH * math.exp(-nearest["race"] / RACE_TAU))
    return nearest["dsens"] + (-step if nearest["high"] else step)


def flag_guess(runs, trip, lsb_farads, sign):
    """Distance of one flag boundary from the trip point (LSB), from the race of ready against the replica.

    Near the trip point the comparator takes longer by tau for every factor of e closer, and a
    decision is flagged when ready comes later than the replica by more than the arbiter's own
    threshold. The threshold lies between the latest unflagged race and the earliest flagged one,
    on either side. Runs within a thousandth of an LSB of the trip point are left out, because
    their distance is no better known than the trip point.
    """
    raced = [(abs(run["dsens"] - trip) / lsb_farads, (run["dsens"] - trip) * sign > 0, run["race"], run["flag"])
             for run in runs if "race" in run and abs(run["dsens"] - trip) >= 1e-3 * lsb_farads]
    if not raced:
        return FLAG_GUESS

    # Arbiter threshold, as assumed until runs on both sides of it bound it more closely. It varies
    # by about 10 ps between mismatch samples, so a clear run that raced later than the assumed
    # value puts it a quarter of that value beyond, which keeps the flag runs from creeping up on it.
    lower = max((race for _, _, race, flag in raced if not flag), default=-math.inf)
    upper = min((race for _, _, race, flag in raced if flag), default=math.inf)
    if lower < upper and upper - lower > RACE_GUESS:
        inset = 0.25 * RACE_GUESS
        threshold = min(max(RACE_GUESS, lower + inset), upper - inset)
    else:
        threshold = (lower + upper) / 2

    # time constant from the two runs on one side whose races are nearest the threshold
    def line(points):
        points = sorted(points, key=lambda point: abs(point[1] - threshold))
        for other in points[1:]:
            spread = math.log(other[0]) - math.log(points[0][0])
            if abs(spread) > 0.02 and other[1] != points[0][1]:
                slope = (other[1] - points[0][1]) / spread
                if slope < 0:
                    return slope
        return None

    here = [(distance, race) for distance, same, race, _ in raced if same]
    there = [(distance, race) for distance, same, race, _ in raced if not same]
    if not here:
        return FLAG_GUESS
    slope = line(here) or line(there) or -TAU_GUESS
    distance, race = min(here, key=lambda point: abs(point[1] - threshold))
    if there:
        mirrored = min(there, key=lambda point: abs(point[1] - threshold))
        if abs(mirrored[1] - threshold) + RACE_MIRROR < abs(race - threshold):
            distance, race = mirrored
    found = distance * math.exp((threshold - race) / slope)
    return min(max(found, FLAG_RANGE[0]), FLAG_RANGE[1])


def window(bench):
    """Trip point and both flag boundaries: a dict of the trip point and the boundaries (F of sensor
    difference), the LSB (V at the comparator and F of sensor difference) and the final brackets."""

    # regen time for the fine breakpoints and the LSB at the comparator, from a run without them,
    # whose growth also points at the trip point
    start = bench.simulate(0.0, drop_joined=False, lsb=True)
    lsb_volts = start["vdiff_code512"] - start["vdiff_code513"]
    if lsb_volts <= 0:
        raise search.SearchError(f"LSB {lsb_volts} V is not positive")

    # The first two fine runs go where the flag boundaries are expected, so that the races there
    # steer the flag searches, and their growth points at the trip point.
    estimate = trip_guess([start])
    spread = FLAG_GUESS * lsb_volts / GAIN_GUESS
    trip_runs = [bench.run(estimate + spread, drop_joined=False), bench.run(estimate - spread, drop_joined=False)]

    # trip point with drop held low, so that a flagged decision still resolves. The input gain
    # comes from every run so far, and again from every run at the end, when the flag runs have
    # widened the span.
    lsb_farads = lsb_volts / input_gain(trip_runs + [start])

    def decides_high(dsens):
        run = bench.run(dsens, drop_joined=False)
        trip_runs.append(run)
        return run["high"]

    known = {run["dsens"]: run["high"] for run in trip_runs}
    low, high = search.close_in(decides_high, lambda: trip_guess(trip_runs), TRIP_RESOLUTION * lsb_farads,
                                RUN_LIMIT, known)
    trip = min(max(trip_guess(trip_runs), low), high)
    trip_bracket = high - low

    # flag boundaries with drop joined to meta, as in the converter. The sides run one after the
    # other, so that the second search starts from the races of the first and the bench never
    # keeps more than one ngspice process busy.
    def side(name, sign):
        branch = bench.branch(bench.folder / name)

        def clear(distance):
            return not branch.flags(trip + sign * distance * lsb_farads)

        low, high = search.close_in(clear, lambda: flag_guess(bench.timed, trip, lsb_farads, sign),
                                    FLAG_RESOLUTION, RUN_LIMIT)
        return trip + sign * (low + high) / 2 * lsb_farads, (high - low) * lsb_farads

    below, below_bracket = side("flag_below", -1)
    above, above_bracket = side("flag_above", 1)
    return {"trip": trip, "below": below, "above": above, "lsb_volts": lsb_volts,
            "lsb_farads": lsb_volts / input_gain(list(bench.timed) + [start]),
            "trip_bracket": trip_bracket, "flag_bracket": max(below_bracket, above_bracket)}


def main():
    bench = Bench()
    found = window(bench)
    lsb = found["lsb_farads"]
    below = (found["trip"] - found["below"]) / lsb
    above = (found["above"] - found["trip"]) / lsb

    print(f"lsb_uv = {found['lsb_volts'] * 1e6:.4f}")
    print(f"trip_lsb = {found['trip'] / lsb:.4f}")
    print(f"flag_below_lsb = {-below:.4f}")
    print(f"flag_above_lsb = {above:.4f}")
    print(f"window_below_lsb = {below:.4f}")
    print(f"window_above_lsb = {above:.4f}")
    print(f"window_min_lsb = {min(below, above):.4f}")
    print(f"window_max_lsb = {max(below, above):.4f}")
    print(f"trip_bracket_lsb = {found['trip_bracket'] / lsb:.4f}")
    print(f"flag_bracket_lsb = {found['flag_bracket'] / lsb:.4f}")
    print(f"transients = {len(list(bench.folder.rglob('run*.log')))}")


if __name__ == "__main__":
    try:
        main()
    except (search.SearchError, ValueError, KeyError, OSError) as error:
        print(f"detector bench failed: {error}", file=sys.stderr)
        sys.exit(1)
