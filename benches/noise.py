#!/usr/bin/env python3
"""Comparator noise bench: an estimate from .noise, with the latch terms referred by a measured trip shift."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import netlist, noise, power, search  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SENSOR = ROOT / "benches" / "sensor.inc"
DAC_NETWORK = ROOT / "benches" / "dac_network.inc"

# A run that stops with 'timestep too small' is repeated once with a shorter maximum step: 1 ns for
# the frame, and a quarter of the first step for the short trip runs, which already take 0.2 ns.
FRAME_STEPS = ["5n", "1n"]
TRIP_STEPS = ["0.2n", "0.05n"]

# trip search over the input difference, and the charge moved from out_p to out_n
TRIP_SPAN = 0.4e-3
TRIP_ITERATIONS = 13
CHARGE = 15e-18
PULSE_WIDTH = 0.2e-9
PULSE_EDGE = 20e-12

# The frame's second pulse is an ordinary decision one LSB from the trip point, so its energy is
# taken as the energy of a decision, less the idle current before it.
DECISION_WINDOW = (2.95e-6, 3.55e-6)
IDLE_WINDOW = (2.65e-6, 2.95e-6)

# Reset opens at 1 us, excite at 1.5 us, and latch pulses at 2 us (code 512) and 3 us (code 513),
# so the run measures the LSB, the sense level, the hand-off and the energy of a decision.
FRAME = """\
comparator noise frame on the sense-node network
.include {header}
.include {netlist}
.include {dac_network}
{core}
.param dsens=0

* supply and controls rise together from zero, so that uic starts from a consistent state
Vavdd avdd 0 pwl(0 0 20n {{vdd}})

* sensor model
.include {sensor}

* controller outputs, dvdd logic through 1 kOhm
Vreset reset_src 0 pwl(0 0 20n {{dvdd}} 1u {{dvdd}} 1.0002u 0)
Rreset reset_src reset 1k
Vexcite excite_src 0 pwl(0 0 1.5u 0 1.5002u {{dvdd}})
Rexcite excite_src excite 1k
Vlatch latch_src 0 pwl(0 0 2u 0 2.0002u {{dvdd}} 2.5u {{dvdd}} 2.5002u 0 3u 0 3.0002u {{dvdd}} 3.5u {{dvdd}} 3.5002u 0)
Rlatch latch_src latch 1k
Vdac9 dac9_src 0 pwl(0 0 20n {{dvdd}})
Rdac9 dac9_src dac9 1k
Vdac0 dac0_src 0 pwl(0 0 2.5u 0 2.5002u {{dvdd}})
Rdac0 dac0_src dac0 1k
{low_inputs}

Xexcitation avdd 0 reset excite drive_p drive_n sense_p sense_n excitation
Xdac avdd 0 reset excite dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 sense_p sense_n dac_network
Vcore_meter core_supply avdd 0
Xcore core_supply 0 latch drop sense_p sense_n decision meta cdc_core

* controller input load
Cdecision decision 0 5f
Cmeta meta 0 5f

.save v(sense_p) v(sense_n) i(vcore_meter)
+ v(xcore.xcomparator.node_p) v(xcore.xcomparator.node_n) v(xcore.xcomparator.enable)
.control
* uic with a power-up ramp, because the operating point of the whole network does not always converge
tran 20n 3.6u 0 {max_step} uic

* LSB and sense level
meas tran sense_p_code512 find v(sense_p) at=1.99u
meas tran sense_n_code512 find v(sense_n) at=1.99u
meas tran sense_p_code513 find v(sense_p) at=2.99u
meas tran sense_n_code513 find v(sense_n) at=2.99u

* precharge released, and the hand-off as the first stack node falls to half supply
meas tran release_time when v(xcore.xcomparator.enable)={release_level} rise=1 from=1.9u
let node_sum = v(xcore.xcomparator.node_p) + v(xcore.xcomparator.node_n)
let node_gap = abs(v(xcore.xcomparator.node_p) - v(xcore.xcomparator.node_n))
let node_low = (node_sum - node_gap) / 2
meas tran handoff_time when node_low={half_supply} fall=1 from=1.9u

* core supply charge
meas tran decision_charge integ i(vcore_meter) from={decision_start} to={decision_stop}
meas tran idle_charge integ i(vcore_meter) from={idle_start} to={idle_stop}
.endc
.end
"""

# The core alone at the frame's sense level: the first stage at its integration operating point
# (latch high, ramps held at half the hand-off level by noiseless resistors), then both reset
# kT/C terms with latch low.
NOISE = """\
comparator noise of the core at its operating points
.include {header}
.include {netlist}
{core}

Vavdd avdd 0 {{vdd}}
Vinput_p sense_p 0 dc {sense_level:.6e} ac 1
Vinput_n sense_n 0 dc {sense_level:.6e}
Vlatch latch 0 dc {{dvdd}}
Vdrop drop 0 0
Xcore avdd 0 latch drop sense_p sense_n decision meta cdc_core
Cdecision decision 0 5f
Cmeta meta 0 5f

Vramp_hold ramp_hold 0 {ramp_hold:.6e}
Rhold_p xcore.ramp_p ramp_hold 1k noisy=0
Rhold_n xcore.ramp_n ramp_hold 1k noisy=0

* Sparse because KLU breaks .noise. The 1 TOhm shunts let the operating points converge, and
* their noise is far below the devices.
.options sparse rshunt=1e12
.control
op
let tail_headroom = v(xcore.xcomparator.tail) - v(xcore.ramp_p)
let supply = v(avdd)
print tail_headroom supply
noise v(xcore.ramp_p, xcore.ramp_n) vinput_p dec 40 1e4 1e11
setplot noise1
wrdata stage1_spectrum.txt inoise_spectrum

* reset
alter rhold_p = 1e15
alter rhold_n = 1e15
alter vlatch dc = 0
noise v(xcore.ramp_p, xcore.ramp_n) vinput_p dec 40 1e4 1e12
setplot noise4
let ramp_reset = onoise_total
print ramp_reset
noise v(xcore.xcomparator.out_p, xcore.xcomparator.out_n) vinput_p dec 40 1e4 1e12
setplot noise6
let latch_reset = onoise_total
print latch_reset
.endc
.end
"""

# The core alone with floating sense nodes of about the network's capacitance. The operating point
# sets them through 1 MOhm, which holds them for the short transient. A current pulse may move a
# charge from out_p to out_n just after the precharge releases.
TRIP = """\
comparator trip point with a charge on the latch nodes
.include {header}
.include {netlist}
{core}

Vavdd avdd 0 {{vdd}}
Vinput_p input_p 0 {input_p:.9e}
Rinput_p input_p sense_p 1meg
Csense_p sense_p 0 4.4p
Vinput_n input_n 0 {input_n:.9e}
Rinput_n input_n sense_n 1meg
Csense_n sense_n 0 4.4p
Vlatch latch_src 0 pwl(0 0 {edge:.4e} 0 {edge_end:.4e} {{dvdd}})
Rlatch latch_src latch 1k
Vdrop drop_src 0 0
Rdrop drop_src drop 1k
Xcore avdd 0 latch drop sense_p sense_n decision meta cdc_core
Cdecision decision 0 5f
Cmeta meta 0 5f
Icharge xcore.xcomparator.out_p xcore.xcomparator.out_n pwl(0 0 {pulse[0]:.4e} 0 {pulse[1]:.4e} {current:.6e}
+ {pulse[2]:.4e} {current:.6e} {pulse[3]:.4e} 0)

.save v(decision) v(xcore.xcomparator.out_p) v(xcore.xcomparator.out_n)
+ v(xcore.xcomparator.node_p) v(xcore.xcomparator.node_n) v(xcore.ramp_p) v(xcore.ramp_n)
.control
tran 20p {end:.4e} 0 {max_step}
meas tran out_p_reset find v(xcore.xcomparator.out_p) at=0
meas tran out_p_step find v(xcore.xcomparator.out_p) at={step_time:.4e}
meas tran out_n_step find v(xcore.xcomparator.out_n) at={step_time:.4e}
let node_sum = v(xcore.xcomparator.node_p) + v(xcore.xcomparator.node_n)
let node_gap = abs(v(xcore.xcomparator.node_p) - v(xcore.xcomparator.node_n))
let node_low = (node_sum - node_gap) / 2
meas tran handoff when node_low={half_supply} fall=1
meas tran out_p_handoff find v(xcore.xcomparator.out_p) at=$&handoff
meas tran out_n_handoff find v(xcore.xcomparator.out_n) at=$&handoff
meas tran ramp_p_handoff find v(xcore.ramp_p) at=$&handoff
meas tran ramp_n_handoff find v(xcore.ramp_n) at=$&handoff

* integration time from the ramp slope between 20 and 80 % of the hand-off level
let ramp_low = 0.2 * (ramp_p_handoff + ramp_n_handoff) / 2
let ramp_high = 0.8 * (ramp_p_handoff + ramp_n_handoff) / 2
meas tran ramp_low_time when v(xcore.ramp_p)=$&ramp_low rise=1
meas tran ramp_high_time when v(xcore.ramp_p)=$&ramp_high rise=1
meas tran decision_level find v(decision) at={stop:.4e}
.endc
.end
"""

LOW_INPUTS = ["dac8", "dac7", "dac6", "dac5", "dac4", "dac3", "dac2", "dac1",
              "trim6", "trim5", "trim4", "trim3", "trim2", "trim1", "trim0", "drop"]

FRAME_NAMES = ["sense_p_code512", "sense_n_code512", "sense_p_code513", "sense_n_code513", "release_time",
               "handoff_time", "decision_charge", "idle_charge"]
NOISE_NAMES = ["tail_headroom", "supply", "ramp_reset", "latch_reset"]
TRIP_NAMES = ["out_p_reset", "out_p_step", "out_n_step", "handoff", "out_p_handoff", "out_n_handoff",
              "ramp_p_handoff", "ramp_n_handoff", "ramp_low_time", "ramp_high_time", "decision_level"]

# trip deck timing after the latch edge
TRIP_EDGE = 5e-9


class Bench:
    def __init__(self):
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.netlist_text = Path(self.netlist).read_text()
        self.core = netlist.core_definition(self.netlist_text, (ROOT / "spice" / "cdc_core.sp").read_text())
        self.count = 0
        self.trips = {}

    def simulate(self, name, deck, names, steps=("",)):
        """Run a deck, once more with the second maximum step after 'timestep too small', and read its figures."""
        self.count += 1
        name = f"{self.count:03d}_{name}"
        decks = [(max_step, netlist.probe(deck.replace("{max_step}", max_step), self.netlist_text))
                 for max_step in steps]
        return search.simulate(self.folder, name, decks, names)

    def frame(self):
        low = "\n".join(f"V{name} {name}_src 0 0\nR{name} {name}_src {name} 1k" for name in LOW_INPUTS)
        deck = FRAME.format(header=self.header, netlist=self.netlist, core=self.core, sensor=SENSOR,
                            dac_network=DAC_NETWORK, low_inputs=low, release_level=f"{0.9 * self.vdd:.4f}",
                            half_supply=f"{self.vdd / 2:.4f}", decision_start=DECISION_WINDOW[0],
                            decision_stop=DECISION_WINDOW[1], idle_start=IDLE_WINDOW[0], idle_stop=IDLE_WINDOW[1],
                            max_step="{max_step}")
        return self.simulate("frame", deck, FRAME_NAMES, FRAME_STEPS)

    def noise(self, sense_level, ramp_hold):
        deck = NOISE.format(header=self.header, netlist=self.netlist, core=self.core, sense_level=sense_level,
                            ramp_hold=ramp_hold)
        found = self.simulate("noise", deck, NOISE_NAMES)

        # A failed operating point turns silently into a transient one, so the supply and the input
        # pair must be where they should be.
        if abs(found["supply"] - self.vdd) > 0.01 or found["tail_headroom"] < 0.1:
            raise search.SearchError(f"noise operating point failed: supply {found['supply']} V, "
                                     f"tail headroom {found['tail_headroom']} V")
        spectrum = np.loadtxt(self.folder / "stage1_spectrum.txt", ndmin=2)
        if spectrum.shape[1] < 2:
            raise search.SearchError("stage1_spectrum.txt has no density column")
        found["frequency"], found["density"] = spectrum[:, 0], spectrum[:, 1]
        return found

    def configure_trips(self, sense_level, release_delay, handoff_delay):
        self.sense_level = sense_level
        start = TRIP_EDGE + release_delay + 0.1e-9
        self.pulse = (start, start + PULSE_EDGE, start + PULSE_WIDTH, start + PULSE_WIDTH + PULSE_EDGE)
        self.step_time = self.pulse[3] + 0.1e-9
        self.stop = TRIP_EDGE + 4 * handoff_delay + 20e-9

    def trip(self, difference, charge):
        key = (difference, charge)
        if key not in self.trips:
            deck = TRIP.format(header=self.header, netlist=self.netlist, core=self.core,
                               input_p=self.sense_level + difference / 2, input_n=self.sense_level - difference / 2,
                               edge=TRIP_EDGE, edge_end=TRIP_EDGE + 0.2e-9, pulse=self.pulse,
                               current=charge / PULSE_WIDTH, step_time=self.step_time, stop=self.stop,
                               end=self.stop + 1e-9,
                               half_supply=f"{self.vdd / 2:.4f}", max_step="{max_step}")
            found = self.simulate("trip", deck, TRIP_NAMES, TRIP_STEPS)
            if abs(found["out_p_reset"] - self.vdd) > 0.05:
                raise search.SearchError(f"latch not precharged before the edge: out_p {found['out_p_reset']} V")
            if abs(found["decision_level"] - self.vdd / 2) < 0.3 * self.vdd:
                raise search.SearchError(f"decision at {found['decision_level']} V has not resolved")
            self.trips[key] = found
        return self.trips[key]

    def decides_high(self, difference, charge):
        return self.trip(difference, charge)["decision_level"] > self.vdd / 2


def main():
    bench = Bench()

    # LSB, sense level, timing and the energy of a decision on the network
    frame = bench.frame()
    input_code512 = frame["sense_p_code512"] - frame["sense_n_code512"]
    input_code513 = frame["sense_p_code513"] - frame["sense_n_code513"]
    lsb = input_code512 - input_code513
    if lsb <= 0:
        raise search.SearchError(f"LSB of {lsb} V is not positive")
    sense_level = (frame["sense_p_code512"] + frame["sense_n_code512"]) / 2
    energy = power.energy_pj(frame["decision_charge"] - frame["idle_charge"] * (
        (DECISION_WINDOW[1] - DECISION_WINDOW[0]) / (IDLE_WINDOW[1] - IDLE_WINDOW[0])), bench.vdd)

    # trip point without and with the charge step, then both once more at the plain trip point
    bench.configure_trips(sense_level, frame["release_time"] - 2e-6, frame["handoff_time"] - 2e-6)
    trip_plain = search.bisect(lambda x: bench.decides_high(x, 0), -TRIP_SPAN, TRIP_SPAN, TRIP_ITERATIONS)
    trip_charged = search.bisect(lambda x: bench.decides_high(x, CHARGE), -TRIP_SPAN, TRIP_SPAN, TRIP_ITERATIONS)
    plain = bench.trip(trip_plain, 0)
    charged = bench.trip(trip_plain, CHARGE)
    out_step = (charged["out_p_step"] - charged["out_n_step"]) - (plain["out_p_step"] - plain["out_n_step"])
    sensitivity = noise.sensitivity(trip_plain, trip_charged, out_step)

    # first-stage gain, hand-off level and integration time, from the plain run and a decision one
    # LSB below it
    decision = bench.trip(trip_plain - lsb, 0)
    gain_stage1 = abs(plain["ramp_p_handoff"] - plain["ramp_n_handoff"]
                      - decision["ramp_p_handoff"] + decision["ramp_n_handoff"]) / lsb
    handoff_level = (plain["ramp_p_handoff"] + plain["ramp_n_handoff"]) / 2
    integration = (plain["ramp_high_time"] - plain["ramp_low_time"]) / 0.6

    # Shot noise of the discharge, counted from the out nodes' level after precharge to their
    # common level at the hand-off, in the decision one LSB below the trip point. Past the hand-off
    # the latch regenerates from its own drive, so noise that arrives later has little effect. The
    # node capacitance comes from the step that the known charge made.
    capacitance = CHARGE / abs(out_step / 2)
    depth = (decision["out_p_step"] + decision["out_n_step"]
             - decision["out_p_handoff"] - decision["out_n_handoff"]) / 2
    discharge_node = noise.shot_noise(capacitance * depth, capacitance)

    # first stage while integrating, and the reset kT/C of the ramp and latch nodes
    found = bench.noise(sense_level, handoff_level / 2)
    stage1 = noise.integrated_noise(found["frequency"], found["density"], integration)
    ramp_ktc = found["ramp_reset"] / gain_stage1

    latch_handoff = found["latch_reset"] * sensitivity
    latch_discharge = math.sqrt(2) * discharge_node * sensitivity
    total = noise.quadrature(stage1, latch_handoff, latch_discharge, ramp_ktc)

    print("comparator noise is an estimate from .noise and not from a transient noise run")
    print(f"noise_lsb_rms = {total / lsb:.4f}")
    print(f"noise_total_uv = {total * 1e6:.2f}")
    print(f"noise_stage1_uv = {stage1 * 1e6:.2f}")
    print(f"noise_latch_handoff_uv = {latch_handoff * 1e6:.2f}")
    print(f"noise_latch_discharge_uv = {latch_discharge * 1e6:.2f}")
    print(f"noise_ktc_uv = {ramp_ktc * 1e6:.2f}")
    print(f"lsb_uv = {lsb * 1e6:.2f}")
    print(f"latch_sensitivity = {sensitivity:.5f}")
    print(f"latch_sensitivity_inverse = {1 / sensitivity:.2f}")
    print(f"trip_shift_uv = {(trip_charged - trip_plain) * 1e6:.3f}")
    print(f"latch_step_mv = {out_step * 1e3:.4f}")
    print(f"latch_node_ff = {capacitance * 1e15:.2f}")
    print(f"latch_discharge_v = {depth:.4f}")
    print(f"gain_stage1 = {gain_stage1:.3f}")
    print(f"handoff_level_v = {handoff_level:.4f}")
    print(f"integration_ns = {integration * 1e9:.3f}")
    print(f"energy_decision_pj = {energy:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (search.SearchError, noise.NoiseError, ValueError, KeyError, OSError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
