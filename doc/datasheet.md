# noowattcapsar datasheet

noowattcapsar converts the capacitance difference of a MEMS pressure-sensor pair into a 10-bit code on IHP
SG13G2. Each sensor (2 pF nominal) hangs between a drive pin and a sense node, the sense nodes are also the
comparator's inputs, and a differential charge-redistribution SAR with a 5+5 bridge DAC balances the
difference. The converter reads plus or minus 1 pF at 10 kS/s from a 1.08 to 1.32 V supply, and takes
0.610 uW at typical with its controller. Every block is dynamic, so between conversions the converter
draws only leakage.

The controller uses metastable-then-set. A metastability detector races the comparator's latch against a
replica of the same latch, and when the comparator has not regenerated within its window, the trial code
stands as the result (that bit 1, every lower bit 0) and no further decision is taken in that conversion. Such a
decision is one whose input lies within a few tenths of an LSB of the trial level (0.18 to 0.56 LSB on each side
over corners and crossings), so the rounding costs at most that much, and the bit cycles that it saves are not
spent.

There is no feedback amplifier and no self-biased block in the design, so it has no stability or start-up
figure.

## Conversion

A conversion takes 13 cycles of the 1 MHz bit clock and starts at the rising edge that samples `start` high.

| cycle | edge | what happens |
|---|---|---|
| 0 | | `reset` high: sense nodes and bridge LSB nodes at avss, sensor drives at avss, baseline drives at avdd, DAC at code 512 |
| 1 | rising | `reset` falls (bottom-plate sampling) |
| 1 | falling | `excite` rises: sensor drives go to avdd and baseline drives to avss |
| 2 to 11 | rising | the controller takes the last decision and sets the next trial bit on `dac` |
| 2 to 11 | falling | `latch` rises for the low half of the clock; the comparator decides and the detector races it |
| 12 | rising | `code`, `decisions` and `mts` are loaded and `done` rises; every analog control returns to its reset state |

`done` stays high until the next start is taken, and `code`, `decisions` and `mts` hold until the next
conversion ends. When `meta` is set at a decision, the controller gives no further latch pulse and leaves the
DAC alone, and `done` still comes at cycle 12, so the output rate is fixed. The core also drops its own latch at
once on `meta`, so a comparator that sits at zero input does not draw crowbar current for the rest of the half
cycle. The decision count is decoded from the result: a flagged result's lowest set bit is the bit that was
being tried (code 576 with `mts` set took 4 decisions).

The code is ratiometric to avdd and rises with the sensor on the p side. At typical, -1 pF gives code
90 and +1 pF gives code 934.

## Pins

### Analog top (`cdc_analog`)

| pin | direction | description |
|---|---|---|
| avdd, avss | supply | analog supply, 1.08 to 1.32 V |
| reset, excite, latch | in | sequence from the controller |
| dac9 to dac0 | in | trial code, MSB first |
| trim6 to trim0 | in | static offset trim, two's complement, -60 to +60 |
| drive_p, drive_n | out | sensor drives |
| sense_p, sense_n | in | sense nodes, one plate of each sensor |
| decision | out | 1 when sense_p is above sense_n, so that the trial bit is kept |
| meta | out | the decision did not regenerate within the detector window |

### Controller (`sar_controller`)

| pin | direction | description |
|---|---|---|
| clk | in | 1 MHz bit clock, free running; gated inside while idle |
| rst_n | in | asynchronous reset, active low; release it while `start` is low |
| start | in | starts a conversion when sampled high while idle, ignored during one |
| decision, meta | in | from the core, sampled at the rising edge that ends `latch` |
| reset, excite, latch, dac[9:0] | out | to the analog top |
| code[9:0], done | out | result and its valid flag |
| decisions[3:0], mts | out | comparator decisions taken in the last conversion, and whether the detector ended it |

### Model (`cdc_model`)

The real-number model has the analog top's control pins and takes the supply and the two sensors as reals
(`avdd` in V, `sensor_p` and `sensor_n` in pF). It reads its parameters from the file named by the plusarg
`+params=FILE`, which `make model CORNER=name` writes for a corner (`build/signoff/model_NAME/spec/convert/NAME/model_parameters.txt`),
and `+seed=N` and `+noiseless` set its comparator noise. Each sense node is the charge balance
avdd (sensor + offset + switched DAC and trim capacitance) / (sensor + rest), with the offset, the rest of the
node's capacitance and every bit and trim weight fitted to the transistors at that corner. The comparator
compares the two nodes against its measured trip point with Gaussian noise, and the detector flags a decision
whose input lies inside its measured window. The function `residue_v(code)` returns the comparator input less
the trip point at any code, for testbenches.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply avdd (and the controller's supply) | 1.08 | 1.2 | 1.32 | V |
| temperature | -20 | 27 | 85 | C |
| sensor capacitance, each | 1.5 | 2.0 | 2.5 | pF |
| sensor difference, p less n | -1 | | +1 | pF |
| sensor series resistance (bench model) | | 2 | | kOhm |
| pad capacitance on each sensor pin (bench model) | | 0.2 | | pF |
| conversion rate | | 10 | | kS/s |
| bit clock | | 1 | | MHz |

The three corners are tt (tt, 1.2 V, 27 C), ss_cold (ss, 1.08 V, -20 C, wcs passives) and ff_hot (ff, 1.32 V,
85 C, bcs passives). The six crossings are a (ff, 1.08 V, 85 C, bcs), b (ss, 1.32 V, -20 C, wcs), c (ss,
1.08 V, -20 C, bcs), d (ff, 1.32 V, 85 C, wcs), e (ff, 1.32 V, -20 C, bcs) and f (ss, 1.08 V, 85 C, wcs).

## Electrical characteristics

All figures below come from one clean-clone run of `.ci/run` (`make test`) on commit 2d6e2f1, called
run B here, unless another run is named. Its reports and each bench's log are in `build/signoff/NAME/`.
Run C, a clean-clone run on a1bd776 (an earlier copy of 3e32352 that was not kept in the history), ran every bench again with the model fitted in the convert bench and
the detector and noise benches on the DAC's stand-in. The model's agreement comes from it, and the README gives
its figures.
Source: "extracted" is the whole converter or the core on transistors with the core's extracted netlist and
the excitation and DAC schematics with estimated wire loads, "schematic" is the DAC and excitation schematics
alone, "model" is the real-number model, and "routed" is the controller's routed netlist. Minimum and maximum
are over the three corners, and over the six crossings too where the crossings column says so.

| parameter | min | typ | max | unit | source | where |
|---|---|---|---|---|---|---|
| resolution | | 10 | | bits | | |
| code at -1 pF | 66 | 90 | 112 | | extracted | convert bench, corners |
| code at +1 pF | 912 | 934 | 958 | | extracted | convert bench, corners |
| code error after the endpoint fit, nine values (limit 1.5) | 0 | 0.5 | 0.875 | LSB | extracted | convert bench, corners; crossings from `make crossings-convert` |
| LSB at the comparator input | 473 | 504 | 522 | uV | extracted | detector bench, corners |
| analog power at 10 kS/s (limit 0.6 at tt) | 0.257 | 0.342 | 0.865 | uW | extracted | convert bench, corners; crossings from `make crossings-convert` |
| largest analog energy of a conversion | 27.5 | 33.7 | 46.5 | pJ | extracted | convert bench, corners |
| conversions run again after a numerical stop | 0 | 0 | 0 | | extracted | convert, offset, drift and model benches, corners (run B) |
| code error at tt, 1.08 V, 27 C (limit 1.5) | | 0.5 | | LSB | extracted | convert bench, low-supply configuration |
| analog idle power | 0.3 | 5.7 | 425 | nW | extracted | leakage bench, corners, each block on its own supply |
| controller power at 10 kS/s, Liberty corners | 0.268 | 0.268 | 0.379 | uW | routed | flow bench: typical (1.2 V, 25 C), fast 0.376 (1.32 V, -40 C), slow 0.379 (1.08 V, 125 C) |
| controller leakage, Liberty corners | 44.8 | 44.8 | 204 | nW | routed | flow bench: typical, fast 100, slow 204 |
| controller idle, bit clock running | 13.0 | 57.5 | 2459 | nW | routed, on transistors | controller_cells bench, corners |
| controller idle, bit clock held | 2.4 | 44.8 | 2442 | nW | routed, on transistors | controller_cells bench, corners |
| controller energy of one conversion | 11.8 | 15.9 | 54.5 | pJ | routed, on transistors | controller_cells bench, corners, stand-in comparator |
| total power at tt (goal 1) | | 0.610 | | uW | extracted and routed | analog power plus controller power |
| comparator noise, an estimate from .noise (limit 0.5) | 0.155 | 0.233 | 0.379 | LSB rms | extracted | noise bench, corners and crossings |
| energy of one decision (comparator and detector) | 1.19 | 1.43 | 1.83 | pJ | extracted | noise bench, corners |
| detector boundary on the nearer side (limit 0.1 or more) | 0.179 | 0.263 | 0.480 | LSB | extracted | detector bench, corners and crossings |
| detector boundary on the farther side (limit 1 or less) | 0.211 | 0.317 | 0.558 | LSB | extracted | detector bench, corners and crossings |
| detector boundaries over 10 mismatch samples at tt | 0.202 | | 0.491 | LSB | extracted | detector bench, mismatch configuration |
| detector boundaries over 10 mismatch samples at crossing b | 0.137 | | 0.314 | LSB | extracted | detector bench, mismatch configuration |
| nearer boundary, mean less 3 sigma of 10 mismatch samples (tt, b) | 0.049 | 0.053 | | LSB | extracted | detector bench, mismatch configuration, stretch rows |
| offset before trim, 3 sigma of 30 mismatch samples (limit 40) | -15.2 | | +15.8 | LSB | extracted | offset bench, tt |
| code drift after a trim at 27 C: largest change from the code at 27 C over -20 to 85 C (limit 3) | 0 | 0 | 1 | LSB | extracted | drift bench, corners at 1.2 V, no mismatch |
| trim step at the sign carry | 1.000 | 1.000 | 1.000 | LSB | schematic | DAC bench, corners |
| code shift from trim -60 to +60 | 120 | 120 | 120 | LSB | schematic | DAC bench, corners |
| model against transistors, nine values (limit 1) | 1 | 1 | 1 | LSB | model and extracted | convert bench, corners (run C) |
| INL after the endpoint fit, 10 mismatch samples at tt (stretch limit 0.8) | 0.06 | | 0.44 | LSB | model | inl bench, DAC weights from each sample's schematic |
| DNL, 10 mismatch samples at tt | 0.06 | | 0.75 | LSB | model | inl bench |
| missing codes, nominal and 10 mismatch samples | 0 | 0 | 0 | codes | model | inl bench |
| bit cycles saved by metastable-then-set | | 5.66 | | % | model | mts bench, 10,000 inputs over plus and minus 1 pF at tt |
| saving predicted by Eq. 3-1 for the measured window of 0.57 LSB | | 5.65 | | % | model | mts bench |
| controller setup slack, worst of slow and fast with 5% derate | | 0.104 | | ns | routed | flow bench |
| controller hold slack, worst of slow and fast with 5% derate | | 0.113 | | ns | routed | flow bench |
| controller routing violations | | 0 | | | routed | flow bench |
| core area (comparator and detector) | | 46.95 x 101.20 | | um | layout | make core |

The drift row is the largest change of the code at 0 and 0.75 pF from its value at 27 C, at the three corners
without mismatch, where the 0 pF code at 27 C is already 512 and the one-point trim found is 0 (run K:
`signoff sim signoff/noowattcapsar.toml drift --corner tt,ss_cold,ff_hot` on a8685fa, drift 0, 0 and 1 LSB
again). A part trimmed for a mismatch offset drifts further than this.

The INL sweep steps the input in sixteenths of an LSB, so 0.06 LSB is the sweep's own resolution and the
nominal DAC shows nothing larger. The saving equation is Eq. 3-1 of the reference thesis on power-efficient SAR
algorithms (section 3.2.2), with alpha taken as half the measured window.

The noise figure is an estimate, because ngspice's devices are silent in a transient. It adds in quadrature the
first stage's .noise integrated over its integration window, the latch's noise at hand-off, its shot noise while
it discharges before regeneration, and the ramps' reset kT/C. The latch terms are referred to the input by a
measured sensitivity: a charge is moved between the latch outputs just after precharge releases, and the trip
point is found again by bisection (1/53 of the output step at tt and 1/37 at ff_hot in run B).

Over the 10 fixed-seed mismatch samples the nearer flag boundary measured 0.202 to 0.409 LSB at tt and 0.137 to
0.267 LSB at crossing b (ss, 1.32 V, -20 C, wcs). Every sample holds the 0.1 LSB limit, but the mean less three
standard deviations is 0.053 LSB at tt and 0.049 LSB at b. That is the window's spread over mismatch: a part at
its edge flags only inputs within about 0.05 LSB of the trip point, and metastable-then-set saves fewer bit
cycles there.

## Curves

![Transfer and code error at the three corners](transfer.png)

![Detector flag boundaries over corners and crossings](detector.png)

![Analog energy per conversion against input](energy.png)

![Model INL and DNL](linearity.png)

![Layout of the comparator and detector core](cdc_core.png)

`scripts/datasheet_plots.py` writes the first four from the run folders of run B, and `make core` writes the
layout picture.

## Application notes

**Differential sensor only.** The converter expects a differential pair, with one sensor rising as the other
falls. A one-sided sensor (n held at 2 pF while p moves from 1 to 3 pF) bows 47.5 LSB from a straight line
in the model at tt, and on transistors it pulls a sense node below avss for a moment after excite.

**Gain and the sensor common mode.** The gain falls as the sensors' common capacitance rises, because the
sensors load their own sense nodes. The model fitted at tt gives 422.6 codes per pF at 2.0 pF and
-2.2% per +0.1 pF of common mode. A one-point trim does not remove this, so the sensor's common mode
should be held to the tolerance that the system's gain error allows.

**Trim.** `trim[6:0]` is two's complement, and the code rises by 1 LSB for each trim step. A chip that reads 30
LSB high at its reference pressure needs trim -30. The range is -60 to +60, which covers the offset's three sigma
of 15.8 LSB several times over.

**Power.** At 10 kS/s the analog supply takes 0.342 uW at tt, 0.275 uW at ss_cold and 0.824 uW at ff_hot, taken
as the largest energy of the nine conversions plus idle leakage. Leakage dominates when hot: of the 425 nW idle
power at ff_hot, the DAC takes 237 nW, the core 106 nW and the excitation 81 nW (leakage bench, each block on
its own supply). The controller adds 0.268 uW at the typical Liberty, about 27 pJ a conversion period, of which
leakage is 4.5 pJ. The rest is spread over the logic (4.9 pJ), the trial and cycle flops (6.6 pJ), the hold-fix
delay gates (3.0 pJ), the one clock gate on the free-running clock (2.5 pJ) and the gates behind it (OpenSTA's
report in the flow bench's folder). The Liberty corners are not the analog corners: on the kit's standard-cell
transistors the routed controller idles at 57 nW at tt with the bit clock running and at 2.46 uW at ff_hot, so
under 1 uW with the controller holds at tt but not at ff_hot, where its state logic has to be switched off
between conversions. A conversion at exactly zero input ends at its first decision (flagged) and takes about
half the energy of the others (16 pJ at tt).

**Clock and start.** The controller gates its own clock, so the bit clock can run all the time. `start` is taken
at a rising edge while idle and ignored during a conversion. `rst_n` is asynchronous and brings every output to
its reset state at once.

## What was run and what was not

Run B ran every bench of the three locked corners on the extracted core, the convert bench's rows at tt, 1.08
V, 27 C, the noise and detector benches at the six crossings, the detector bench over 10 mismatch samples at tt
and 10 at crossing b, the offset bench over 30, the model bench at each corner, the model's INL over 10
mismatch samples and its saving sweep at tt, the controller's testbench and reset test in Icarus, its
cosimulation bench in ngspice, its routed netlist on the kit's standard-cell transistors at each corner, the
stock OpenROAD flow with power at three Liberty corners, and the five planted faults (trim sign, layout, bridge
capacitor and two in the controller), each of which was caught. `make inl` and `make mts-saving` repeat the two
model sweeps and add their figures to `records/`. Run C ran the same benches and faults, with the model bench's
fit and comparison in the convert bench.

The whole converter at the six crossings ran outside CI, by `make crossings-convert` on commit 5df2eb7 (record
in `records/crossings_convert.csv`, which also holds the run on 382e247 before this stage's changes): every
value converted in order with none run again, a code error of 0.5 to 0.875 LSB and 0.257 to 0.865 uW. The whole
converter also ran over five mismatch samples at tt, by `make mc` on commit 2d6e2f1 (record in
`records/mismatch_convert.csv`): every value converted in order, with a code error of 0.5 to 0.75 LSB and one
conversion run again after a numerical stop.

Not run: a mismatch run of the detector at crossings other than b, and any simulation of the drawn core with
resistance (the extraction is capacitance only). The excitation and DAC are not drawn, so their figures carry
estimated wire loads. Noise is an estimate from .noise, because ngspice's devices are silent in a transient.
