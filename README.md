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
estimated wire loads. The model rows come from the real-number model, fitted at each corner to block
simulations of the same netlists, and the controller's rows from its testbench in Icarus and its routed netlist.
`doc/datasheet.md` gives the same figures as minimum, typical and maximum with their sources.

All figures below come from one clean-clone run of `.ci/run` on commit 2d6e2f1 (`make test`, which runs `signoff
run` on the five configurations in `signoff/`), called run B in the datasheet. Its tables are
`build/signoff/NAME/spec/table.md`. Every configuration ended in SIGNOFF PASS. It took 25 min 8 s on 8 cores and
190.6 core-minutes of CPU (user plus system from `time`). A second clean-clone run, on 5df2eb7, whose tree
differed only in documents, also passed every configuration and took 30 min 42 s and 232.9 core-minutes: every
bench took about 20% more CPU than in the first, so the figure follows the state of the machine as well as the
benches. Both are over the project's budget of 150 core-minutes, so the budget stays on the pending list. On 2
cores such a run would take 95 to 117 minutes, at the edge of the 120 minutes that a CI run may last. The CPU by
configuration and bench, sampled from `/proc` during the first run by `scripts/cpu_by_bench.py` (a lower bound,
since processes shorter than a second are missed):

| configuration | bench | core-minutes | each corner or sample |
|---|---|---|---|
| mismatch | detector | 43.7 | 10 samples at tt and 10 at b, 1.6 to 2.9 each |
| converter | model | 28.3 | ff_hot 9.4, ss_cold 9.8, tt 9.1 |
| converter | convert | 23.6 | ff_hot 7.9, ss_cold 7.9, tt 7.8 |
| converter | offset | 21.1 | 30 samples at tt, 0.3 to 0.8 each |
| crossings | detector | 12.0 | a 2.3, b 1.9, c 2.1, d 2.1, e 1.7, f 2.0 |
| converter | drift | 10.8 | ff_hot 4.3, ss_cold 3.1, tt 3.4 |
| converter | controller_cells | 7.8 | ff_hot 2.6, ss_cold 2.8, tt 2.4 |
| low supply | convert | 7.7 | tt, 1.08 V 7.7 |
| crossings | noise | 6.2 | a 1.0, b 1.0, c 1.2, d 0.9, e 0.9, f 1.2 |
| converter | detector | 6.0 | ff_hot 2.0, ss_cold 2.2, tt 1.8 |
| converter | inl | 4.5 | nominal and 10 samples at tt, 0.4 each |
| all | builds, tests and signoff outside the benches | 3.6 | |
| converter | noise | 3.1 | ff_hot 0.9, ss_cold 1.2, tt 1.0 |
| converter | mts | 2.8 | tt 2.8 |
| converter | planted faults | 1.3 | |
| converter | dac | 1.2 | ff_hot 0.4, ss_cold 0.4, tt 0.4 |
| converter | flow | 0.9 | |
| drawn core | core | 0.7 | ff_hot 0.2, ss_cold 0.2, tt 0.2 |
| all | | 185.6 | |

Benches under 0.5 core-minutes (leakage, logic, controller cosimulation) are left out of the table.

Whole-converter conversions (about 125, at 40 to 50 s each) and the detector's searches are most of it. Three
rounds of cuts brought a conversion from about 73 s to between 40 and 50 s (step and tolerance settings, the bit clock
stopped after `done`), the detector's search from 29 transients to 9 to 15, and the model bench's window from 20
to 9, while the low-supply configuration, the detector's mismatch samples at b and the controller's transistor
bench added about 37 core-minutes. The history of CI's time and each cut with its figures are in
`doc/failures.rst`, section Checks.

| figure | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| conversions not finished or out of order (nine values, trim -60 and +60) | 0 | 0 | 0 | 0 | convert |
| code error after the endpoint fit | 1.5 LSB | 0.5 | 0 | 0.5 | convert |
| analog power at 10 kS/s | 0.6 uW at tt | 0.342 | 0.275 | 0.824 | convert |
| largest energy of a conversion | | 33.7 pJ | 27.5 pJ | 46.5 pJ | convert |
| conversions run again after a numerical stop | | 0 | 0 | 0 | convert |
| idle power (leakage, each block on its own supply) | | 5.7 nW | 0.3 nW | 425 nW | leakage |
| comparator noise, an estimate from .noise | 0.5 LSB rms | 0.233 | 0.184 | 0.306 | noise |
| detector flag boundary, nearer side | at least 0.1 LSB | 0.263 | 0.361 | 0.275 | detector |
| detector flag boundary, farther side | at most 1 LSB | 0.317 | 0.391 | 0.374 | detector |
| detector boundaries over 10 mismatch samples at tt, every sample | 0.1 to 1 LSB | 0.202 to 0.491 | | | detector |
| offset before trim, 3 sigma of 30 mismatch samples | 40 LSB | -15.2 to +15.8 | | | offset |
| drift from -20 to 85 C after a trim at 27 C, nominal supply | 3 LSB | 0 | 0 | 1 | drift |
| model against transistors, nine values | 1 LSB | 1 | 1 | 1 | model |
| model's full-range INL, 10 mismatch samples (stretch) | 0.8 LSB | 0.125 to 0.4375 | | | inl |
| model's missing codes over the full range | 0 | 0 | | | inl |
| bit cycles saved against the saving equation (stretch) | 20% | 0.3% | | | mts |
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

The same run judged the core at the crossings of the specification's ranges (`signoff/noowattcapsar_crossings.toml`,
rows at the specification's limits, on the extracted core):

| crossing | process, supply, temperature, passives | noise (LSB rms) | nearer boundary (LSB) | farther boundary (LSB) |
|---|---|---|---|---|
| a | ff, 1.08 V, 85 C, bcs | 0.379 | 0.425 | 0.541 |
| b | ss, 1.32 V, -20 C, wcs | 0.155 | 0.179 | 0.211 |
| c | ss, 1.08 V, -20 C, bcs | 0.212 | 0.339 | 0.368 |
| d | ff, 1.32 V, 85 C, wcs | 0.266 | 0.280 | 0.371 |
| e | ff, 1.32 V, -20 C, bcs | 0.208 | 0.181 | 0.231 |
| f | ss, 1.08 V, 85 C, wcs | 0.282 | 0.480 | 0.558 |

The whole converter also ran at tt, 1.08 V, 27 C (`signoff/noowattcapsar_low_supply.toml`, the function and code
error rows at the specification's limits), where a conversion had once stopped on a numerical failure: every
value converted in order, with a code error of 0.5 LSB, a largest energy of 26.5 pJ, 0.269 uW at 10 kS/s, and no
conversion run again.

The detector's mismatch configuration (`signoff/noowattcapsar_mismatch.toml`) holds both flag boundaries in each
of 10 fixed-seed samples at tt and at crossing b, the narrowest corner. At b the boundaries measured 0.137 to
0.314 LSB, every sample inside 0.1 to 1 LSB. The nearer boundary's mean less three standard deviations, printed
by stretch rows, is 0.053 LSB at tt and 0.049 LSB at b, below the 0.1 LSB that each sample holds, so the
datasheet gives it as the window's spread.

The drawn core (`signoff/cdc_core.toml`) has no DRC error in the kit's KLayout deck, matches its schematic in
netgen (125 devices, 8 ports), decides correctly and unflagged on its own bench at plus and minus 0.5, 2 and 20
mV at all three corners, and measures 46.95 by 101.20 um (4751 um2). The project's own rule script finds no LU.b
and no wide-metal spacing violation on it. Each planted fault was caught: the layout fault (one integration
capacitor on the wrong ramp) fails LVS, the trim fault (sign bit not inverted) fails trim_range, the bridge fault
(the p-side bridge capacitor one unit too large) gives the model 64 missing codes, and the controller fault (a
flagged decision clears its trial bit) fails the controller's testbench, as does the second controller fault (the
trial bits not returned to mid code at the edge that ends a conversion), through the back-to-back case of a large
then a small input.

![cdc_core layout](doc/cdc_core.png)

At tt the nine values give codes from 90 (-1 pF) to 934 (+1 pF), and 0 pF gives 512 after one flagged decision.
The convert bench prints each value's code, error, decisions and flag. Rows other than those of the specification
(the detector mismatch rows, the idle power, the model's missing codes, the DAC rows, the controller's
cosimulation and transistor rows, and the low-supply rows) are the project's own. Power is a row at tt only, and
the ff_hot figure is given because leakage at 85 C dominates it.

The noise estimate is the first stage's .noise integrated over its integration window, with the latch's noise at
hand-off, its shot noise while it discharges before regeneration, and the ramps' reset kT/C, added in quadrature.
The latch terms are referred to the input by a measured sensitivity: a charge moved between the latch outputs just
after precharge releases, and the trip point found again by bisection (1/53 of the output step at tt, 1/37 at
ff_hot). A decision takes 1.43 pJ at tt on the extracted core.

The model agrees with the transistors within 1 LSB at each corner. It is fitted noiseless to noiseless
transients, and the values that differ by one code lie within a few tenths of an LSB of a transition or of a
flag boundary. The model's INL comes from the DAC weights of each mismatch sample of the schematic, measured on
transistors, and the saving sweep converts 10,000 inputs over plus and minus 1 pF with the comparator's
measured noise and window (measured 5.66% of the bit cycles saved against 5.65% from the saving equation of the
reference thesis on power-efficient SAR algorithms, section 3.2.2, Eq. 3-1, for the window of 0.57 LSB that
the model's fit measured at tt). `make inl` and `make mts-saving`
repeat these and add them to `records/`.

The whole converter was also run at the six crossings, outside CI (`make crossings-convert` on commit 5df2eb7,
with the conversion settings and the controller of this run, recorded in `records/crossings_convert.csv`): every
value converted in order, none was run again, and the code error after the endpoint fit was 0.5 to 0.875 LSB
against the 1.5 LSB limit, the worst at c to f, as on 382e247 before the changes. Analog power at 10 kS/s there
was 0.257 to 0.865 uW, the highest at d (ff, 1.32 V, 85 C).

The controller has one clock gate at the `clk` pin and nothing else on the free-running clock, and behind it
gates for the sequence, the count, the search, each pair of trial bits and the result, so that a trial bit is
clocked only on the edges where it can change: when the bit above it is decided, when it is decided itself,
and at the edge that returns it to mid code at the end of a conversion. It takes 26.8 pJ a conversion period at
the typical Liberty (49.2 pJ before), with 23 hold-fix delay gates and 10 buffers among 228 cells. At the slow
Liberty (1.08 V, 125 C) it takes 0.379 uW at 10 kS/s, 204 nW of it leakage, at the typical 0.268 uW (45 nW) and
at the fast (1.32 V, -40 C) 0.376 uW (100 nW). The Liberty corners are not the analog corners, so the
`controller_cells` bench simulates the routed netlist on the kit's standard-cell transistors at tt, ss_cold and
ff_hot (table above): at ff_hot it idles at 2.46 uW, which is why the next stage puts its state logic behind a
switched supply. That bench reads `spice/sar_controller_cells.sp`, generated from the flow's results by
`scripts/controller_netlist.py`; the flow bench writes it again from its own routed netlist and fails if the two
differ.

Not run in CI: the whole converter at the crossings (above) and over mismatch beyond the offset bench (`make mc`,
five samples at tt, recorded in `records/mismatch_convert.csv`), and the detector over mismatch at crossings
other than b.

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
make model        # fits the model at CORNER (default tt) and compares it with nine transistor conversions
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

### Model

`rtl/cdc_model.sv` is a real-number model of `cdc_analog` for the chip's top-level simulations. Each sense node
is a charge balance, avdd (sensor + offset + switched capacitance) / (sensor + rest), where the switched
capacitance is the sum of the DAC bit weights and the trim weight at the present code and trim. The comparator
compares the two nodes against its trip point with Gaussian noise, and the detector flags a decision whose
input lies between its two measured boundaries. The model bench (`make model CORNER=tt`) fits every parameter
at one corner from short block simulations on the same netlists that the other benches use:

| parameters | block simulation |
|---|---|
| offset and rest capacitance of each side | excitation, DAC and core, at -1 and +1 pF, each held at its balance code and read 8 us after excite |
| ten bit weights and the trim weight of each side | the same network at 0 pF, each bit toggled from code 512 and back, then trim +60 and -60 |
| trip point, flag boundaries below and above it | the detector bench's own search on the sensor difference (trip point to 0.008 LSB, flag boundaries to 0.02 LSB) |
| noise | the noise bench, an estimate from .noise |

It then converts the nine values on transistors, each in its own ngspice process, runs the model in Icarus on
the same values and at trim -60 and +60, and prints the largest code difference. The comparison runs the model
without noise, because ngspice's devices are silent in a transient. A value that lands within a few tenths of an
LSB of a transition can come out one code apart, so the agreement is 1 LSB at each corner rather than 0.

The controller's testbench (`benches/logic_tb.sv`) runs around the model with the parameters in
`tests/cases/model_parameters_tt.txt`, written by the model bench at tt.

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
| `cdc_model` | real-number model of `cdc_analog` for top-level simulation, with parameters fitted at a corner by the model bench |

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
| `benches/` | ngspice decks and command benches, with the converter fixture and the controller's d_cosim subcircuit, the model bench and its Icarus runner, the controller's self-checking testbench and reset test |
| `meas/` | measurement code (endpoint fit, power, bisection, trim, drift, noise terms, the core's netlist as the benches see it, the model's fit and runs, linearity and the metastable-then-set saving), tested in `tests/` |
| `signoff/` | the converter's configuration with the locked limits, the crossings, mismatch and low-supply configurations, the drawn core's configuration, and the pending list |
| `doc/` | the datasheet and its plots, the design review tables, the design failures met, and the core's layout picture |
