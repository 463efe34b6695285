# noowattcapsar

noowattcapsar is a 10-bit capacitance-to-digital converter IP for a MEMS pressure sensor on IHP SG13G2. It reads
a sensor pair of 2 pF nominal over a differential span of plus or minus 1 pF at 10 kS/s, from 1.08 to 1.32 V and
-20 to 85 C. It is a differential charge-redistribution SAR with no static bias, so between conversions it
draws only leakage. Its controller uses metastable-then-set: when the comparator has not regenerated within a
window, the trial code stands as the result (that bit 1, every lower bit 0) and the rest of the conversion is
gated off.

```
          drive_p   +------------+  sense_p  +-----------------------+  decision
 sensor ----------<-| excitation |--------+->| cdc_core              |-----------+--> controller
  pair    drive_n   | and reset  |  sense_n|  |  comparator (double   |  meta     |    (SystemVerilog,
 (bench) ---------<-|  switches  |------+ |  |  tail) and detector   |--------+  |     d_cosim with
                    +------------+      | |  |  (replica latch       |<-drop--+  |     Verilator in
                    +-------------------+ |  |  racing ready)        |           |     ngspice)
   dac[9:0] ------->| 5+5 bridge DAC p/n  |-+  +-----------------------+           |
   trim[6:0] ------>| and trim array      |                latch <----------------+
                    +---------------------+
```

## Results

The comparator and detector core (`cdc_core`) is drawn, and every row that simulates it runs on its extracted
netlist (C only, from Magic through `signoff extract`). The excitation and the DAC are still schematics with
estimated wire loads. As simulated, the converter holds 365 MOS: the DAC 204, the extracted core 129 and the
excitation 32, with the controller in cosimulation as Verilog. The detector and noise benches run the core on a
stand-in of the DAC's network with 44 MOS (see Detector). The model rows come from the real-number model,
fitted at each corner to block simulations of the same netlists, and the controller's rows from its testbench
in Icarus and its routed netlist. `doc/datasheet.md` gives the figures as minimum, typical and maximum
with their sources.

All figures below come from one clean-clone run of `.ci/run` (`make test`, which runs `signoff run` on the
five configurations in `signoff/`), called run C in the datasheet. Every configuration ended in SIGNOFF PASS. It
took 18 min 0 s on 8 cores and 126.7 core-minutes of CPU (user plus system from `time`). Runs C, D and E were
made on an earlier copy of this stage's commits (a1bd776, 9f1b72b and c3d5b4c) that was not kept in the history.
The stage was committed again as 3c60142 and 3e32352 from the same files, and run F of 3e32352 passed every
configuration again (see CI time), and run G of cf1c134, with no other load on the machine, passed every
configuration in 17 min 3 s and 118.9 core-minutes.

| figure | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| conversions not finished or out of order (nine values, trim -60 and +60) | 0 | 0 | 0 | 0 | convert |
| code error after the endpoint fit | 1.5 LSB | 0.5 | 0 | 0.5 | convert |
| analog power at 10 kS/s | 0.6 uW at tt | 0.342 | 0.275 | 0.824 | convert |
| largest energy of a conversion | | 33.7 pJ | 27.5 pJ | 46.5 pJ | convert |
| model against transistors, nine values | 1 LSB | 1 | 1 | 1 | convert |
| conversions run again after a numerical stop (every conversion bench) | | 0 | 0 | 0 | convert, offset, drift |
| idle power (leakage, each block on its own supply) | | 5.7 nW | 0.3 nW | 425 nW | leakage |
| comparator noise, an estimate from .noise | 0.5 LSB rms | 0.233 | 0.184 | 0.306 | noise |
| detector flag boundary, nearer side | at least 0.1 LSB | 0.263 | 0.361 | 0.275 | detector |
| detector flag boundary, farther side | at most 1 LSB | 0.319 | 0.391 | 0.374 | detector |
| detector boundaries over 10 mismatch samples at tt, every sample | 0.1 to 1 LSB | 0.207 to 0.492 | | | detector |
| offset before trim, 3 sigma of 30 mismatch samples | 40 LSB | -15.2 to +15.8 | | | offset |
| drift after a trim at 27 C: largest change from the code at 27 C over -20 to 85 C, nominal supply, no mismatch | 3 LSB | 0 | 0 | 1 | drift |
| model's full-range INL, 10 mismatch samples (stretch) | 0.8 LSB | 0.125 to 0.4375 | | | inl |
| model's missing codes over the full range | 0 | 0 | | | inl |
| bit cycles saved against the saving equation (stretch) | 20% | 0.11% | | | mts |
| controller testbench failures | 0 | 0 | | | logic |
| outputs unknown after reset in Icarus | 0 | 0 | | | logic |
| routing violations of the controller | 0 | 0 | | | flow |
| worst setup slack at slow and fast, 5% derate | at least 0 | 0.104 ns | | | flow |
| worst hold slack at slow and fast, 5% derate | at least 0 | 0.113 ns | | | flow |
| controller power at 10 kS/s (stretch, typical Liberty) | | 0.268 uW | | | flow |
| analog plus controller power (goal) | 1 uW | 0.610 | | | |
| controller idle, bit clock running, on the kit's cell transistors (stretch) | 300 nW | 57.5 | 13.0 | 2459 | controller_cells |
| controller idle, bit clock held, on the kit's cell transistors | | 44.8 nW | 2.4 nW | 2442 nW | controller_cells |
| controller energy of one conversion, on the kit's cell transistors | | 15.9 pJ | 11.8 pJ | 54.5 pJ | controller_cells |
| lowest bridge LSB node over trim -60 and +60 | at least -0.05 V | -0.0016 | -0.0015 | -0.0017 | dac |
| avdd less the highest bridge LSB node | at least 0 V | 0.049 | 0.045 | 0.055 | dac |
| trim step at the sign carry | 0.75 to 1.25 LSB | 1.000 | 1.000 | 1.000 | dac |
| code shift from trim -60 to +60 | 118 to 122 LSB | 120 | 120 | 120 | dac |
| controller mismatches in cosimulation | 0 | 0 | | | controller |

The dac rows come from the DAC and excitation schematics alone, the inl and mts rows from the model, and the
flow, controller_cells, logic and controller rows from the controller's RTL or routed netlist. Every other row
is on transistors with the extracted core and the excitation and DAC schematics, and the model row compares the
model with those conversions.
The drift row is measured at the three corners without mismatch, where the 0 pF code at 27 C is already 512
and the one-point trim found is 0 (run K in the datasheet); a part trimmed for a mismatch offset drifts further.

The same run judged the core at the crossings of the specification's ranges (`signoff/noowattcapsar_crossings.toml`,
rows at the specification's limits):

| crossing | process, supply, temperature, passives | noise (LSB rms) | nearer boundary (LSB) | farther boundary (LSB) |
|---|---|---|---|---|
| a | ff, 1.08 V, 85 C, bcs | 0.379 | 0.424 | 0.541 |
| b | ss, 1.32 V, -20 C, wcs | 0.155 | 0.179 | 0.210 |
| c | ss, 1.08 V, -20 C, bcs | 0.212 | 0.339 | 0.368 |
| d | ff, 1.32 V, 85 C, wcs | 0.266 | 0.282 | 0.358 |
| e | ff, 1.32 V, -20 C, bcs | 0.208 | 0.178 | 0.218 |
| f | ss, 1.08 V, 85 C, wcs | 0.282 | 0.480 | 0.561 |

At tt, 1.08 V, 27 C (`signoff/noowattcapsar_low_supply.toml`) every value converted in order with a code error of
0.5 LSB. Over the 10 fixed-seed mismatch samples at crossing b, the narrowest corner, the flag boundaries
measured 0.135 to 0.314 LSB. The drawn core has no DRC error in the kit's KLayout deck, matches its schematic
in netgen, and measures 46.95 by 101.20 um. Each planted fault was caught: the layout fault fails LVS, the trim fault
trim_range, the bridge fault the model's missing codes, and both controller faults the controller's testbench.

![cdc_core layout](doc/cdc_core.png)

Not run in CI: the whole converter at the crossings and over mismatch beyond the offset bench (`make
crossings-convert` and `make mc`, recorded in `records/`), and the detector over mismatch at crossings other than b.

### Model against transistors

The model is fitted noiseless to noiseless transients, so a value that lands within a few tenths of an LSB of a
transition or a flag boundary can come out one code apart. The agreement row now reads the convert bench, which
fits the model beside its own nine conversions. Before, a model bench converted the same nine values again.

| corner | model bench, run B on 2d6e2f1 | convert bench, run C on a1bd776 | limit |
|---|---|---|---|
| tt | 1 | 1 | 1 LSB |
| ss_cold | 1 | 1 | 1 LSB |
| ff_hot | 1 | 1 | 1 LSB |

### CI time

CI has a budget of 150 core-minutes, so that a machine with 2 cores finishes inside the 120 minutes that a CI
run may last. Each bench has a CPU target, set from run B's figures before this stage's cuts and adding up to
125 core-minutes. The measure is run C's, sampled from `/proc` by `scripts/cpu_by_bench.py` (a lower bound, since
processes shorter than a second are missed). Machines differ: the convert bench of 54f4a23 at tt took 6.2
core-minutes on the machine of run C against 7.8 in run B, and one conversion at 0.25 pF and tt took 34.8 s.

| configuration | bench | run B | target | run C | run C, each corner or sample | run G |
|---|---|---|---|---|---|---|
| converter | convert | 23.6 | 28 | 28.0 | tt 9.1, ss_cold 9.7, ff_hot 9.3 | 26.2 |
| converter | model | 28.3 | 0 | | folded into convert |  |
| mismatch | detector | 43.7 | 19 | 22.6 | 0.7 to 1.5 | 20.7 |
| converter | offset | 21.1 | 19.5 | 18.0 | 0.2 to 0.7 | 17.6 |
| converter | drift | 10.8 | 10 | 9.0 | tt 2.9, ss_cold 2.6, ff_hot 3.6 | 9.3 |
| converter | controller_cells | 7.8 | 7.8 | 7.8 | tt 2.4, ss_cold 2.8, ff_hot 2.6 | 7.7 |
| low supply | convert | 7.7 | 7.4 | 6.7 | | 6.4 |
| crossings | detector | 12.0 | 6 | 5.7 | 0.9 to 1.1 | 5.4 |
| crossings | noise | 6.2 | 5.8 | 5.4 | 0.8 to 1.1 | 4.5 |
| converter | inl | 4.5 | 4.5 | 3.9 | 0.3 to 0.4 | 3.9 |
| converter | detector | 6.0 | 3.3 | 3.0 | tt 0.9, ss_cold 1.1, ff_hot 1.1 | 2.7 |
| converter | noise | 3.1 | 2.9 | 2.7 | tt 0.9, ss_cold 1.0, ff_hot 0.8 | 2.2 |
| all | builds, tests, signoff outside the benches, and benches under 0.5 | 3.9 | 3.9 | 3.1 | | 2.9 |
| converter | mts | 2.8 | 2.8 | 1.8 | | 1.5 |
| converter | planted faults | 1.3 | 1.3 | 1.4 | | 1.2 |
| converter | dac | 1.2 | 1.2 | 1.0 | | 0.8 |
| converter | flow | 0.9 | 0.9 | 0.8 | | 0.6 |
| drawn core | core | 0.7 | 0.7 | 0.7 | | 0.6 |
| all | sampled | 185.6 | 125.0 | 121.7 | | 114.2 |
| all | user plus system from `time` | 190.6 | 125 | 126.7 | | 118.9 |

Run C is inside the budget of 150 core-minutes and 1.7 over the target of 125 by `time`. The detector's
mismatch samples are most of the miss (22.6 against 19): the DAC's stand-in takes 160 of the 365 MOS out of a
transient, but the core's devices do most of the work around the latch's decision, so a transient costs about
60% of what it did. On 2 cores `make test` runs the five configurations one after another. A clean-clone run
of 9f1b72b held to two cores of the same machine (`taskset -c 0,1`, so `nproc` gave 2), called run D, passed
every configuration in 57 min 19 s and took 111.2 core-minutes (user 6623.3 s and system 50.3 s from `time`). A
last clean-clone run on 8 cores, of c3d5b4c after a review of the change, passed every configuration in 16 min
38 s and took 117.1 core-minutes. Run F, a clean-clone run of 3e32352 on 8 cores made while two other design
jobs ran simulations on the same machine, passed every configuration in 24 min 40 s and took 161.5 core-minutes
(user 9620.6 s and system 71.6 s). Its sampled benches each came out about 20% dearer than in run C (convert
34.1, mismatch detector 29.3, offset 23.8), so it shows how far the figure follows the machine's load rather than
a change in what the benches simulate. Run G, a clean-clone run of cf1c134 on 8 cores with no other load on the
machine and an empty HOME, passed every configuration in 17 min 3 s and took 118.9 core-minutes (user 7071.9 s
and system 59.6 s from `time`; 114.2 sampled, column run G), inside the target of 125. Each cut and its figures
before and after are in `doc/failures.rst`, section Checks.

## Setting up

The project needs the tools of this workplace's chip machine on the PATH: ngspice 45 with XSPICE and d_cosim,
Verilator, Icarus Verilog, Magic, KLayout's Python module, OpenROAD with the stock OpenROAD flow scripts in
`$FLOW_HOME`, Python 3 with numpy and pytest, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the sign-off
command that judges every row. `signoff` is a tool the project needs and does not contain. Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list. The datasheet's plot script also needs matplotlib, which CI does not install because CI does not
draw the plots.

```
make typ          # whole converter at tt: each value's code, error, decisions, flag and energy, and the power
make corners      # the same table at tt, ss_cold and ff_hot
make mc           # offset over its 30 mismatch samples, then the table over 5 mismatch samples at tt, recorded
make core         # draws cdc_core, runs the rule script, writes doc/cdc_core.png and the extracted netlist
make model        # the convert bench at CORNER (default tt): conversions, model fit and their agreement
make inl          # the model's full-range INL over 10 mismatch samples, added to records/inl.csv
make mts-saving   # 10,000 model conversions against the saving equation, added to records/mts_saving.csv
make crossings-convert  # the whole converter at the six crossings (outside CI), added to records/
make logic        # the controller's self-checking testbench, the Icarus reset test, then make flow
make flow         # the stock OpenROAD flow of the controller: violations, slack at slow and fast, power
make test         # the core, the project's tests, the pending list, then signoff run on every configuration
```

`make rules` runs the project's own LU.b and wide-metal spacing script (`scripts/rules.py`) on the drawn core.
`make test` is what CI calls (`.ci/run` installs the packages first). It runs `signoff run` side by side on
the drawn core's configuration, the crossings configuration, the detector's mismatch configuration, the
low-supply configuration and the converter's configuration, and prints the five reports once all have ended.
On fewer than 8 cores it runs them one after another instead (`CORES=N` overrides the count from `nproc`).

A whole-converter conversion runs with a 50 ns maximum step, trtol 2 and vntol 1e-5, and its bit clock stops
once `done` has risen. A conversion that stops on a numerical failure is run again with tighter step control,
then with the trapezoidal rule, and every conversion bench prints how many were run again. The detector bench
finds the trip point by a secant on the latch's growth after `regen` and each flag boundary from the race of
`ready` against the replica, each closed to a checked bracket (0.008 and 0.02 LSB), in 9 to 15 transients.

## Design

### Conversion

A conversion takes 13 cycles of the 1 MHz bit clock and starts at the rising edge that takes `start`. In
cycle 0 the sense nodes and the bridge's LSB nodes are held at avss, the sensor drives sit at avss, the
baseline drives at avdd and the DAC at mid code. Reset opens at the start of cycle 1 and, half a cycle later,
`excite` moves the sensor drives to avdd and the baseline drives to avss (bottom-plate sampling, so the reset
switches' charge does not depend on the sensor). The 1.15 pF baseline capacitors cancel most of the sensors'
common 2 pF, so both sense nodes settle near 0.19 avdd (0.23 V at tt) and mainly the difference remains. In
cycles 2 to 11 the controller sets a trial bit at each rising edge, and `latch` rises at the falling edge for
the comparator to decide. At cycle 12 `code` and `done` are valid and everything returns to reset. The code is
ratiometric to avdd, and code 1023 means the sense_p sensor is the larger.

When the detector flags a decision (`meta`), the trial code stands as the result, the controller gives no
further latch pulse or DAC move, and `done` still comes at cycle 12. The core drops its own latch at once on
`meta`, so a metastable comparator draws no crowbar current for the rest of the half cycle.

### Detector

The detector has to say whether the comparator took longer than a window to decide, with the window set in
LSB of input. For an input v the latch starts regenerating from a difference G v, where G is the gain from the
input to the latch at `regen`, and it resolves tau ln(Vf / (G v)) later (Vf is the swing that `ready` needs).
A reference that fires Td after `regen` therefore flags inputs below Vf / G exp(-Td / tau). G is set by the
first stage (its gm/I times the hand-off level) and by how far the latch's stack nodes have fallen, and it moves
by about 3 over supply, temperature and process. Td / tau has to stay put as well, and that is where the first
detector failed: its stages ran at full swing, while the comparator after `regen` still discharged its outputs
at a current set by the rising ramps. Between slow and cold at 1.32 V and fast and hot with wcs capacitors the
window moved from 0.037 to 1.23 LSB.

Two things now make both sides of the race alike. The comparator latch has a foot, two NMOS stacks closed by
`regen`, so once a stack node has fallen both are pulled to avss and the latch regenerates from a fixed drive.
The detector is a copy of that latch (the same cell in the layout) released by the same `regen` edge. It has
no input devices, and its foot is split 2 to 1, an imbalance that is large against its own offset, so it always
resolves the same way and in a nearly fixed number of tau. Two extra inverter loads on each replica output, with their
wiring, slow it enough to set the window near 0.3 LSB (without them the window passes 1.5 LSB at tt). What is left moves with G, so the window is widest
where G is smallest (hot, low supply) and narrowest at high supply and cold.

Any part of the replica that the ramps drive puts its own thresholds into the race. The ramps take about 8 ns to
reach the hand-off while tau is 40 to 100 ps, so a few millivolts of threshold mismatch there are several tau.
A replica released by the ramps alone spread from 0.09 to 1.7 LSB over six mismatch samples (an exploratory
deck of the core alone, driven from voltage sources and not kept). One that was released by `regen` but also had
input devices on both ramps, to start its stack nodes where the comparator's are, gave 0.076 to 0.64 LSB over the
ten samples of the detector bench on the extracted core (a `signoff sim` run with the bench's earlier 0.1 ns
breakpoints), and missed the 0.1 LSB row in one of them.

The detector and noise benches hold the DAC at code 512 and trim 0, where only `dac0` steps, so they run the
core on `dac_network` (`benches/dac_network.inc`) in place of the DAC. It keeps every unit capacitor, the
bridge, the wire loads, the input buffers, the LSB-node reset switches and both `dac0` plate drivers, and gives
each group of plates that rests on a rail or moves once at `excite` one driver of its own. A detector transient
then simulates 205 MOS instead of 365, and its figures agree with those on the whole DAC within the
search's brackets at every corner, crossing and mismatch sample at b (design failures, section Checks).

### Model

`rtl/cdc_model.sv` is a real-number model of `cdc_analog` for the chip's top-level simulations. Each sense node
is a charge balance, avdd (sensor + offset + switched capacitance) / (sensor + rest), where the switched
capacitance is the sum of the DAC bit weights and the trim weight at the present code and trim. The comparator
compares the two nodes against its trip point with Gaussian noise, and the detector flags a decision whose
input lies between its two measured boundaries. The convert bench (`make model CORNER=tt`) fits every parameter
at its corner from short block simulations on the same netlists that the other benches use:

| parameters | block simulation |
|---|---|
| offset and rest capacitance of each side | excitation, DAC and core, at -1 and +1 pF, each held at its balance code and read 8 us after excite |
| ten bit weights and the trim weight of each side | the same network at 0 pF, each bit toggled from code 512 and back, then trim +60 and -60 |
| trip point, flag boundaries below and above it | the detector bench's own search on the sensor difference (trip point to 0.008 LSB, flag boundaries to 0.02 LSB) |
| noise | the noise bench, an estimate from .noise |

Beside the fit it converts the nine values and both trim ends on transistors, runs the model in Icarus on
the same values and trims, and prints the largest code difference on the nine values. The comparison runs the model
without noise, because ngspice's devices are silent in a transient. A value that lands within a few tenths of an
LSB of a transition can come out one code apart, so the agreement is 1 LSB at each corner rather than 0.

The controller's testbench (`benches/logic_tb.sv`) runs around the model with the parameters in
`tests/cases/model_parameters_tt.txt`, written by the model fit at tt.

### Blocks

| block | contents |
|---|---|
| `excitation` | transmission gates for the two sensor drives and the two baseline drives, 1.15 pF baseline capacitors, sense-node reset switches |
| `dac` | two 5+5 bridge arrays of 30 fF units in antiphase, a 127-unit trim array on each LSB node, LSB-node reset, plate drivers gated by `excite` |
| `comparator` | double-tail comparator with a PMOS input pair, integrating first stage, cross-coupled latch with a foot closed by `regen`, `decision`, `ready` and `regen` |
| `detector` | a replica of the comparator latch released by `regen` with a 2 to 1 foot, an arbiter that races it against `ready`, and the flag latch for `meta` |
| `cdc_core` | comparator and detector, drawn by `layout/cdc_core.tcl` |
| `cdc_analog` | the analog top: excitation, DAC and core, with the comparator's `drop` joined to `meta` |
| `sar_controller` | SAR register with metastable-then-set, cycle counter and eleven of the kit's integrated clock gates (sg13g2_lgcp_1): the state gate at the clk pin, and the count, sequence, search, trial and result gates behind it |
| `cdc_model` | real-number model of `cdc_analog` for top-level simulation, with parameters fitted at a corner by the convert bench |

The trim is a static two's complement word from -60 to +60 (`trim[6:0]`), and the code rises 1 LSB for each
trim step. A chip that reads 30 LSB high therefore needs trim -30. The sign bit drives its 64 units inverted, so
the p-side LSB node carries 64 + trim units and the n side 63 - trim. Every LSB-side and trim plate rests at
avss until `excite` and only then takes its state, which keeps both LSB nodes between avss and avdd for every
code and trim. A few MSB plates rest high to cancel the offset that this would otherwise add, so the balance
at 0 pF is exactly mid code on the mismatch-free schematic.

### Departures from the architecture

- The comparator has a `drop` input of its own instead of dropping its latch on `meta` inside the core. The
  analog top joins the two, and the detector bench can hold `drop` low to find the true trip point.
- Each sense-node and LSB-node reset switch is two minimum NMOS devices in series, whose middle node is pulled to
  avdd once reset is low. A longer channel leaks more in this PDK, so a single long switch was worse.
- The first stage integrates on 150 fF capacitors (about 175 fF a node) instead of 45 fF, with 12 um input
  devices, because the input pair sits near its gm/I limit and the noise at the fast, hot, low-supply
  crossing only falls as the square root of the capacitance.
- The detector is a replica of the comparator latch instead of an inverter delay line, and the comparator latch
  has a foot closed by `regen` (see Detector).
- The comparator and detector take about 1.65 pJ a decision on the extracted core at tt, about 16 pJ a
  conversion against the 2.5 pJ budgeted, because of the larger integration capacitors and first-stage outputs
  that charge all the way to avdd.
- The controller has 31 flops and 11 clock gates, and `done` is decoded from the result's valid flag and
  `busy`. The decision count is decoded from `code` and `mts` (a flagged result's lowest set bit is the bit
  being tried), so it takes no register of its own.
- `done` rises at cycle 12 and stays high until the next start is taken. `code`, `decisions` and `mts` hold
  until the next conversion ends. `rst_n` is asynchronous and must be released while `start` is low.
- The gain depends on the sensors' common mode, by about 2.2% per 0.1 pF (see the datasheet, from the model
  fitted at tt).

### Ports of the analog top

| pin | direction | meaning |
|---|---|---|
| avdd, avss | supply | analog supply, 1.08 to 1.32 V |
| reset, excite, latch | in | sequence from the controller |
| dac9 to dac0 | in | trial code, MSB first |
| trim6 to trim0 | in | static offset trim, two's complement |
| drive_p, drive_n | out | sensor drives |
| sense_p, sense_n | in | sense nodes, one plate of each sensor |
| decision | out | 1 when sense_p is above sense_n, so the trial bit is kept |
| meta | out | the decision did not regenerate within the detector window |

### Controller ports

| pin | direction | meaning |
|---|---|---|
| clk | in | 1 MHz bit clock, gated off inside while idle |
| rst_n | in | asynchronous reset, active low |
| start | in | starts a conversion when sampled high while idle; ignored during one |
| decision, meta | in | from the core, sampled at the rising edge that ends `latch` |
| reset, excite, latch, dac[9:0] | out | to the analog top |
| code[9:0], done | out | result and its valid flag |
| decisions[3:0], mts | out | comparator decisions of the last conversion, and whether the detector ended it |

## Files

| path | contents |
|---|---|
| `layout/` | Magic script that draws `cdc_core` from the kit's device generators, and the script for its picture (`doc/cdc_core.png`, written by `make core`) |
| `scripts/` | the project's own LU.b and wide-metal spacing check of a GDS (tested on the drawn cases in `tests/cases/`), the record writer of the long sweeps, the conversion table of `make typ`, `corners` and `mc`, the CPU sampler of a sign-off run, the generator of the controller's transistor netlist, and the datasheet's plot script |
| `spice/` | one subcircuit a file: `excitation`, `dac` (written by `generate_dac.py`), `comparator`, `detector`, `cdc_core`, the analog top `cdc_analog`, and the controller's routed netlist as the kit's standard cells with its wire capacitance (`sar_controller_cells.sp`, written by `scripts/controller_netlist.py`) |
| `rtl/` | `sar_controller.sv`, its cosimulation wrapper `sar_cosim.sv`, and the real-number model `cdc_model.sv` |
| `flow/` | the controller's stock OpenROAD flow settings, its SDC and the timing, power and activity scripts that `benches/flow.py` runs |
| `records/` | results of the long sweeps (`make inl`, `make mts-saving`, `make crossings-convert`, `make mc`), a row for each figure with its run's date and commit, failures too |
| `benches/` | ngspice decks and command benches, with the converter fixture, the DAC's stand-in for the detector and noise benches (`dac_network.inc`) and the controller's d_cosim subcircuit, the model's fit and its Icarus runner, the controller's self-checking testbench and reset test |
| `meas/` | measurement code (endpoint fit, power, bisection, trim, drift, noise terms, the core's netlist as the benches see it, the model's fit and runs, linearity and the metastable-then-set saving), tested in `tests/` |
| `signoff/` | the converter's configuration with the locked limits, the crossings, mismatch and low-supply configurations, the drawn core's configuration, and the pending list |
| `doc/` | the datasheet and its plots, the design review tables, the design failures met, and the core's layout picture |
