Design failures
===============

Each entry is a failure met while the design was built, with its cause and the fix that went in.

Controller and cosimulation
---------------------------

Cosimulation library named ``.so``
   vlnggen names its output after the first ``.v`` file and passes over ``.sv`` files, so it wrote a hidden
   file called ``.so``. The Makefile now links the sources into ``build/cosim`` under ``.v`` names and passes
   ``-sv``.

DAC code 0 after reset
   With ``rst_n`` low from time 0, Verilator saw no falling edge, so the registers started at zero and the DAC
   left reset at code 0 instead of mid code. The library is built with ``--x-initial-edge``.

Reset check failing near time 0
   For the first fraction of a nanosecond the bridges show the operating point's zeros, not the reset state.
   The controller bench judges the reset outputs from 0.1 us on.

Stale outputs in a second transient
   ngspice's Verilator shim keeps the last output bits in a static table that survives ``reset`` and only sends
   bits that differ from it, so a second transient started with ``reset`` and ``dac9`` low. The wrapper holds
   its output vector at zero until the first rising clock edge and sends ``reset`` and ``dac9`` inverted, so the
   zero vector is the reset state, and the include file inverts them back. Each transient must start with
   ``rst_n`` low.

Whole converter
---------------

Second conversion of a deck never started
   The first whole-converter deck changed the sensor pair with ``alter`` between transients. The controller's
   cosimulation only starts cleanly after ``reset``, and ``reset`` undoes ``alter``, so every conversion after
   the first never began. The sensor pair and the trim are now parameters, changed with ``alterparam`` before
   ``reset``.

Operating point failing in mismatch samples
   Fourteen of the thirty offset samples, and the drift run at ff and -20 C, stopped with "timestep too small"
   at the operating point, because the dynamic latches have no unique DC state once mismatch is drawn. Every
   conversion transient now starts from power-up with all nodes at 0 V (``uic``), while ``rst_n`` holds the
   controller and the analog blocks in reset.

Time step failure in a conversion
   At tt, 1.08 V, 27 C, a corner inside the specification's range that no configuration held, the conversion of
   -0.5 pF stopped with "timestep too small" 18 ns into its last latch pulse, while the latch's stack nodes fell
   through 0.7 V and before ``regen`` fired. In ``make mc`` on 23489cd, mismatch sample 3 at tt and 1.2 V stopped
   with the same message at 7.01 us in its conversion at trim -60. The waveforms at 1.08 V are smooth up to the
   stop, and the same deck with other step settings, or with the trapezoidal rule, converted -0.5 pF to 301 with
   a flag, as at 1.2 V, so the stop is numerical. The runner now converts a stopped run again, first with a 5 ns
   maximum step, trtol 1 and reltol 2e-5, then with the trapezoidal rule. A run that still stops fails its bench,
   and every conversion bench prints its retries. The convert bench's rows also run at tt, 1.08 V, 27 C in a
   configuration of their own.

Solver tolerances that changed a conversion
   To shorten the conversions, the solver's tolerances were loosened one at a time. trtol 3 and above lost the
   detector's flag at -0.25 pF at tt against a run at reltol 1e-5 (407 flagged there, 406 unflagged with trtol 3
   or 7), so trtol stays at 2. A chgtol of 1e-13 gave a wrong code (320 after 4 decisions for 301), and an abstol
   of 1e-11 stopped the conversion of -0.25 pF at tt with "timestep too small" at 9.01 us. Only vntol was raised,
   to 1e-5, which left every code, flag, energy and idle figure unchanged at tt, ss_cold, ff_hot and 1.08 V.

Excitation and DAC
------------------

Trim acting the wrong way
   The first trim arrangement lowered the code for a positive trim. The inverted trim plates were swapped, which
   also removed the need for an extra reset state.

Sense node leaking at ff_hot
   A single reset switch let the sense-node difference drift by 0.40 LSB over a conversion at ff_hot. A longer
   channel makes it worse in this PDK (0.29 nA at 0.13 um against 4 nA at 0.7 um, at ff and 85 C), so each reset
   switch is now a pair of minimum devices in series whose middle node is pulled to avdd once reset is low. The
   drift is now 0.03 LSB.

LSB-node kick on full-scale steps
   A full-scale code step kicked a bridge LSB node to 1.215 V and -10 mV, because the weak drivers of the 32 and
   64 unit trim groups let their plates move. Those drivers were widened to 4 um and 1 um, which holds the node
   between -1.5 mV and 1.15 V.

Sense-node level at ff_hot
   The reset states of the LSB and trim plates first added 63 units of common-mode charge, which put the sense
   nodes at 0.316 V at ff_hot, above the 0.3 V budget. The MSB reset states were chosen again to null that
   charge, which gives 0.298 V.

Comparator and detector
-----------------------

Regeneration start depending on the input
   ``regen`` was first taken from the latch outputs. At ss_cold a hanging latch's outputs sit near any output
   gate's trip point at 1.08 V, so the race started late and by an amount that depended on the input. ``regen``
   now comes from a NAND on the latch's stack nodes, which are precharged high.

Delay line too fast at ff_hot
   Replica stages with short channels ran at 0.75 of their tt delay at ff_hot, while the comparator's window
   moved only to 0.84 (an inverter chain gave 0.66). The flag boundary would have landed near 1 LSB at ff_hot.
   The first two stages now have long input channels (L = 1 um), which slow them at ff_hot as the comparator's
   hand-off slows.

Noise over the limit at ff_hot
   With about 45 fF on each first-stage output the noise estimate was 0.55 LSB at ff_hot, because the input pair
   sits in moderate inversion (gm/I of 8 to 15), not weak inversion. The tail current was halved, the input
   length shortened and the integration capacitance doubled to about 95 fF a node.

Operating point of the core benches
   The operating point of the whole front end stopped with "trouble with node drive_p" at some inputs and
   corners. The detector bench starts from power-up (``uic``) with a 20 ns supply ramp, and the noise deck's
   operating points converge with ``rshunt=1e12``. The noise deck prints no figure when its operating point
   falls back to a transient one.

Timestep too small during a decision
   At ss_cold a few detector runs stopped with "timestep too small" while the latch resolved. The bench repeats
   a failed run once at a 1 ns maximum step.

Race decided by the time step
   With a 5 ns maximum step the detector bench flagged inputs up to 1.07 LSB below the trip point at tt but not
   a decision 0.02 LSB from it, and rerunning single decisions at a 0.02 ns step turned several outcomes round.
   The race between ``ready`` and the replica is settled by tens of picoseconds, which the step control did not
   resolve. The deck now carries a source that drives nothing and has a breakpoint every 0.1 ns while the latch
   decides. Four decisions near the boundaries came out as at 0.02 ns with breakpoints every 0.05, 0.1 and
   0.2 ns, and a run takes 6 to 8 s instead of 140 s.

Detector window over the ranges
   Run at the crossings of supply, temperature and process, the first detector flagged from 0.037 LSB (ss,
   1.32 V, -20 C) to 1.23 LSB (ff, 1.32 V, 85 C). Its delay line started at ``regen`` and ran at full swing,
   while the comparator after ``regen`` still discharged its outputs at a current set by the rising ramps, so
   the two sides of the race followed different quantities. The comparator latch now has a foot that ``regen``
   closes, so after ``regen`` it regenerates from a fixed drive, and the detector is a copy of that latch
   released by the same edge with its foot split 2 to 1.

Detector window over mismatch
   A replica latch released by the ramps themselves (explored in a deck of the core alone driven from voltage
   sources, not kept) tracked the corners better than the delay line, but six mismatch samples at tt put it
   between 0.09 and 1.7 LSB, because its start hangs on the threshold of its own input devices and the ramps
   move only a few millivolts in one latch time constant. The next replica was released by ``regen`` but kept
   input devices on both ramps, so that its stack nodes started where the comparator's were. On the extracted
   core its ten mismatch samples gave 0.076 to 0.64 LSB, and sample 4 missed the 0.1 LSB row. The input
   devices were taken out of the replica, which leaves nothing in it that the ramps drive. The ten samples
   then gave 0.199 to 0.481 LSB in the run of the README's results.

Replica slowed by its load wiring
   The schematic's replica had five extra inverter loads on each output to set the window. Drawn, their gates
   hang on long tracks, and the extracted core flagged only from 0.03 to 0.11 LSB over the nine corners. Two
   loads set the window near 0.3 LSB on the extracted core.

Noise at the fast, hot, low-supply crossing
   With the latch's shot noise during its discharge added and the latch terms referred by the measured trip
   shift, the noise was 0.527 LSB at ff, 1.08 V, 85 C with bcs capacitors and 0.432 LSB at ff_hot. The input
   pair already works near its gm/I limit, so the first-stage noise falls only as the square root of the
   integration capacitance. The integration capacitors went from 73.5 fF to 150 fF and the input devices from
   8 um to 12 um wide, which gives 0.408 LSB at that crossing for 0.37 pJ more a decision at tt.

Noise trip runs stopping at ff_hot
   The noise bench's trip runs on the core alone stopped with "timestep too small" near the trip point at a
   5 ns and again at a 1 ns maximum step. They run at 0.2 ns and repeat once at 0.05 ns.

Several decisions in one detector transient
   To cut the detector bench's CPU, five latch pulses 150 ns apart were run in one transient with the sensor
   drives stepped between them. The comparator does not forget a decision: after the first pulse ``regen`` came
   0.27 ns earlier, still 0.24 ns earlier with 640 ns between pulses, and two pulses at the same sense difference
   (-141.7 uV) decided opposite ways after a high and after a low decision. The latch growth 0.2 ns after
   ``regen`` differed by about 0.025 LSB at the input. Every run of the search is still a fresh transient of one
   latch pulse, and the search takes fewer of them instead (see Checks).

Detector runs without fine breakpoints
   Without the 10 ps breakpoints around ``regen`` the decision at -0.6641 fF flipped, so the trip point moved by
   more than 0.01 fF. The breakpoints stay.

Trip secant falling back to halving
   In mismatch sample 1 at tt the latch's offset held the early growth against the final decision, so the first
   secant on the growth pointed the wrong way and the search fell back to halving. The secant now takes only
   times at which both runs' growth already has the sign of their decision.

Layout of the core
------------------

Offset of the first drawn core
   The first drawn core tripped at -1.74 mV against about 0 on the schematic, so it decided 1 at -0.5 mV on its
   own bench. Its ramp_p node carried 2.6 fF more wiring than ramp_n and sat next to the ``latch`` and
   ``enable_b`` spines (4.7 fF against none). Each fF of static imbalance moved the trip point by about 0.5 mV,
   and coupling to a net that switches as integration starts did about as much. The first stage was redrawn as
   mirror halves: the input devices are split into fingers in the order A B B A B A A B, the ramp tracks run over
   equal lengths next to each other, the ramps reach the detector on short spines beside the middle, and no other
   net's spine runs next to one ramp only. A second clock spine on the other side of the latch cell evens out the
   coupling of ``enable`` to the stack nodes, which had moved the trip point by a further 0.75 mV. The drawn core
   now trips within 0.1 mV of the schematic at tt.

Model and logic
---------------

Model span at ss_cold
   The first model fit read the sense nodes at -1 and +1 pF one microsecond after excite, and the model's span came
   out 0.5% wider than the transistor conversions at ss_cold: 110 and 914 against 112 and 912, so the model
   missed the agreement row by 2 LSB there while it agreed within 1 LSB at tt and ff_hot. The sense-node
   difference printed at each decision of the transistor conversion at -1 pF lay 1.4 mV above the fitted model
   at the first decision and about 0.5 mV above it from the fourth on, so the nodes were still settling when the
   fit read them. A level read at code 512 also sat 0.2 V from balance, where the input pair's gate capacitance
   is different. The fit now holds each sensor value at its balance code for the corner and reads it 8 us after
   excite, with the controller's reset and excite timing, and the same decisions then lie within 0.2 mV of the
   model.

Controller power above the total budget
   The first routed controller took 0.671 uW at 10 kS/s, which with 0.343 uW of analog power missed the 1 uW
   goal. Three clock buffers of the default size on the free-running clock took 0.155 uW, the result clock gate's
   latch toggled every cycle while idle (0.044 uW), and eight flip-flops held a decision count that follows from
   the code. The tree is now built from the smallest buffers, the result gate sits behind the state gate, and
   the count is decoded from ``code`` and ``mts``. The routed controller takes 0.492 uW.

Port buffers and a keyword as an instance name
   The first try at one clock gate at the pin set ``DONT_BUFFER_PORTS`` to 0, which is the flow's default and
   buffers every port. It is 1. The same try named the integrated gate's instance ``cell``, a Verilog keyword, so
   Icarus rejected the file with ``SYNTHESIS`` defined. The instance is ``integrated``.

Trial bits on several gated clocks in Verilator
   With each trial bit behind a gate of its own, Verilator took the bits of one vector driven on different gated
   clocks as multiply driven, which is an error, and ``make cosim`` failed. The trial register is kept in pairs,
   one register a gate, and the result in ``code_high`` and ``code_low``.

Clock buffers under every gate
   The clock-tree tool put a root buffer and leaf buffers under every gated clock, even for two sinks (24
   buffers), and their delay then needed hold buffers. ``post_cts.tcl`` removes the tree buffers under each gate
   that can drive its sinks alone (fanout 8 or less). ``remove_buffers`` cannot take names with brackets, and
   given no instances it removed all 57 buffers of a test copy, so the instances go to
   ``rsz::remove_buffers_cmd`` by object.

Hold budget of decision and meta
   One try counted the hold budget of ``decision`` and ``meta`` from the registers' mean clock arrival, which
   would have saved about 12 delay gates. How fast the comparator resets after ``latch`` falls is not
   characterised, so the budget counts from ``clk`` at the pin again. Taking ``code`` from ``trial`` instead of
   ``trial_next`` was also tried, and raised the hold gates from 28 to 35 and the energy from 26.8 to 27.6 pJ.

Transistor bench of the controller too slow
   The first bench of the routed netlist on the kit's standard-cell transistors held the step to 1 ns and had not
   finished at tt after more than 5 CPU-minutes. It now runs with a 100 ns maximum step and reltol 1e-3, and
   takes about 4 CPU-minutes a corner. trtol, vntol, abstol, the trapezoidal rule and the integration order
   gained little.

Checks
------

Convert bench past its time limit in CI
   CI on the commit that closed the model failed the spec check after 45 minutes, against 31 to 33 minutes in the
   clean-clone runs before it; the tail of its output that was kept does not name the row. The convert bench ran
   its eleven conversions one after another in a single ngspice process: about 21 minutes a corner on a machine
   running the four configurations side by side, most of the 30 minutes that a bench may take. A clean-clone run
   of that commit, laid out as CI lays it out, on a machine loaded to about 16 runnable processes, had finished
   nine of the eleven conversions at each corner when the bench's 30 minutes ran out. The convert bench now splits
   its conversions into three ngspice processes that run side by side (5.5 minutes at tt, the same table), the
   drift bench runs each conversion in its own process, and the detector bench searches the two flag boundaries
   side by side, so that no bench's longest chain of simulations comes near its limit when the machine is busy. In
   the clean-clone run of 023373c the longest benches took about 15 minutes each with every core busy.

CI past its wall-time aim, then past its CPU budget
   The clean-clone runs of ``.ci/run`` on 8 cores took 30 min 54 s on 382e247, 33 min 24 s on f59c4a6, 39 min
   55 s on 023373c and 39 min 16 s on c81d3e0, every one with all configurations at SIGNOFF PASS and the same
   figures. The time followed the machine more than the scheduling: the cores were busy until the last three
   minutes of a run, and on the machine of the later runs a conversion took 54 s of CPU alone and 68 s with every
   core busy, while 16 conversions side by side took 143 s against 73 s for 8, the same rate. A whole run was
   about 300 core-minutes of simulation, so on a machine of 2 cores it would take about 150 minutes, past the
   120 minutes that a CI run may last. Whole-converter conversions (convert 33, offset 30, drift about 24, model
   27, at 54 to 85 s each) and the detector's bisection (about 27 fresh transients of about 12 s a corner or
   sample) were nearly all of it. Splitting each bench's longest work into ngspice processes side by side (the
   convert bench's eleven conversions into three, the model bench's nine over three beside its window search,
   each drift conversion in its own process, both flag boundaries at once) had kept every bench inside its
   30-minute limit on a busy machine, but it saved no CPU.

   Three rounds of cuts followed, each measured bench by bench against the old figures at tt, ss_cold and ff_hot.
   First, a conversion went from about 73 s to 46 to 51 s of CPU with every code, decision count and flag
   unchanged: a 50 ns maximum step for 10 ns, the bit clock stopped once ``done`` has risen, trtol 2 where
   ngspice had lowered it to 1 for the cosimulation's XSPICE devices, and only the nodes that a bench reads
   saved. The cosimulation itself was under 0.1% of a conversion's CPU and the device models about 75%. Second,
   the detector bench's bisection (29 transients) became a secant on the latch growth for the trip point and
   estimates from the race against the replica for the flag boundaries, each closed to a checked bracket no wider
   than before: 9 to 11 transients at a corner, 10 to 15 in a mismatch sample, the figures within the old
   resolution. Third, vntol 1e-5 (2% fewer iterations), the drift bench's trim search on 0 pF alone, the model
   bench's window from the detector bench's search (9 transients for 20), and a better first flag estimate in
   mismatch samples (73 transients for 76 over six samples). In the same stage the convert bench's rows were
   added at tt, 1.08 V, the detector's mismatch rows at crossing b and the controller's transistor bench, about
   37 core-minutes together in that run. The clean-clone run of 2d6e2f1 then took 190.6 core-minutes (25 min 8 s
   on 8 cores) and that of 5df2eb7, with documents alone changed, 232.9 (30 min 42 s), every bench about 20%
   dearer, so the budget of 150 is not met (pending). Nearly all of what is left is about 125 whole- converter
   conversions at 45 to 55 s each (convert, offset, drift and model) and the detector's 49 searches.
