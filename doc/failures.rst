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

Model bench converting the convert bench's nine values again
   Run B spent 28.3 core-minutes on the model bench, which fitted the model at each corner and then converted
   the nine values on transistors that the convert bench had just converted in the same run. The convert bench
   now runs the fit's static levels, the window search and the noise bench beside its own eleven conversions
   and compares the model with those, so the model bench is gone and the agreement row reads
   ``convert.agreement_lsb``. At tt on one machine with no other load, the old model and convert benches took
   8.6 and 6.2 core-minutes and the new convert bench 10.4, with the same codes, the same fitted parameters
   and the same agreement of 1 LSB (``signoff sim`` of each bench on 54f4a23 and on this change, before the
   detector's stand-in below).

Conversions that ran on after their code was taken
   The offset and drift benches and the low-supply configuration read only the code, yet each conversion ran on
   to 19 us for the convert bench's charge and idle windows. They now end at 14.1 us, half a microsecond after
   ``done``, and their tables have no charge or idle current. One conversion at 0.25 pF and tt took 33.4 s of
   CPU against 34.8 s before (4%), with the same code, decisions and flag. At 0 pF a nominal conversion ends on
   its first, flagged decision, and it took 12.8 s against 12.2 s, no saving within the machine's scatter.

Whole DAC in the detector and noise benches
   The detector bench's transients and the noise bench's frame simulated the whole DAC (204 MOS) beside the
   excitation (32) and the extracted core (129), although the DAC sits at code 512 and trim 0 there and only dac0
   steps. Both now instantiate ``dac_network`` from ``benches/dac_network.inc`` in its place, with the same ports.
   It keeps every unit capacitor and both bridge capacitors in the order of ``dac``, the wire loads on the sense
   and LSB nodes, the reset, excite and dac0 input buffers, the LSB-node reset switches, and the dac0 gates of both
   sides. At this code every other bottom plate rests on a rail or moves once at excite, and a simulation of the
   whole DAC agreed with the netlist on which. On sense_p dac9 falls, dac8, dac7 and dac5 rise and dac6 rests high.
   On sense_n dac9 rests high, dac8, dac7 and dac5 rest low and dac6 falls. On lsb_p dac4 to dac1 and trim6 rise
   and trim5 to trim0 rest low, and on lsb_n trim5 to trim0 rise while dac4 to dac1 and trim6 rest low. The plates
   of each such group share one driver, 44 MOS in all. A transient of the detector bench and the noise bench's
   frame now simulate 205 MOS instead of 365. The noise bench's 33 trip decks and its ``.noise`` deck simulate the
   core alone (129 MOS), as before. ``tests/test_dac_network.py`` reads both netlists, finds from the transistors
   what each bottom plate does at this code, and checks the capacitance on each node group by group within 0.1%.

   Three things had to be kept that the plain reading leaves out. Tying the resting plates straight to the rails
   moved the sense-node difference at code 512 by 2.5 uV (0.005 LSB) at tt, nearly all of it before excite, because
   the drivers' on-resistance sets how the charge divides while the reset switches open. One transistor of the
   drivers' summed width on each resting group brought that to 0.14 uV. The lower transistor of the p-side dac9
   gate takes its gate from the n-side dac9 plate, which sensor drive kicks 0.17 V above avdd at excite. A single
   pull-down sized at tt therefore fell 0.24 ns late at crossing f and 0.14 ns early at ff_hot, and the stand-in
   now keeps that series pair with the same gate, so the edge stays within 15 ps of the DAC's at tt, ss_cold,
   ff_hot and f. The other moving groups have one inverter each, sized so that the group is halfway within 10 ps of
   the charge-weighted mean of its plates at tt and within 70 ps at the other three, and 48 fF and 3 fF on
   excite_inv and excite_buf stand for the gates left out. Last, the mismatch runs load the kit's ``_mismatch``
   capacitor sections, so every unit of the DAC draws its own 1%/sqrt(area) factor, and ngspice draws mismatch in
   netlist order, even for lines in a false ``.if`` branch. A stand-in with fewer draws would give the units and
   the core other values under the same seed. The stand-in keeps the units as single instances in the DAC's order
   and lists the 160 transistors that it leaves out in a branch that is never built. With a mismatch seed at tt the
   sense-node difference at code 512 came out at -442.36 uV with the DAC and -442.12 uV with the stand-in. Lumping
   each group into one capacitor of the same area and edge would have saved another 1 s of 5.5 s in a transient,
   but with other draws, so it was not done.

   The old figures come from a worktree of 54f4a23 and the new ones from the working tree with the stand-in, on
   2fdcec4 (the earlier copy of 3c60142), whose changes do not reach these two benches. Each was run from the tree's root as ``signoff sim
   signoff/noowattcapsar.toml detector --corner tt --out build/v/det_tt`` (likewise for ``noise``, ``ss_cold`` and
   ``ff_hot``), ``signoff sim signoff/noowattcapsar_crossings.toml detector --corner a --out build/v/det_a``
   (likewise for ``noise`` and b to f) and ``signoff sim signoff/noowattcapsar_mismatch.toml detector --corner b
   --samples 10 -j 1 --out build/v/det_mm_b``. Every trip point lies within 0.0054 LSB of the old one and every
   flag boundary within 0.0172 LSB, inside the search's resolution of 0.008 and 0.02 LSB. Where a boundary moved by
   more than 0.005 LSB, the old and new searches had closed on it from different sides, and in every case the two
   final brackets share an interval. The detector's LSB agrees within 0.02 uV except at crossing f, where it is
   0.35 uV (0.07%) lower and the trip point 0.005 LSB lower. At f the sense nodes still move by 20 uV in the last 4
   ns before the latch pulse, and the two networks already differ by 2 uV before excite. A 1 ns maximum step alone
   moves the old LSB at f by 3.4 uV. The noise figure agrees within 0.0002 LSB rms and 0.06 uV at every corner, and
   its LSB within the 0.1 uV that it prints.

   ============  ===============  =================  ===============  ===============  ==========  ========
   Detector      LSB (uV)         Trip (LSB)         Below (LSB)      Above (LSB)      Transients  CPU (s)
   ============  ===============  =================  ===============  ===============  ==========  ========
   tt            503.50 / 503.50  -0.2848 / -0.2833  0.2627 / 0.2631  0.3169 / 0.3188  9 / 9       107 / 48
   ss_cold       473.31 / 473.32  -0.2125 / -0.2132  0.3613 / 0.3612  0.3905 / 0.3905  11 / 11     107 / 59
   ff_hot        522.17 / 522.16  -0.5255 / -0.5238  0.2752 / 0.2753  0.3736 / 0.3741  11 / 11     97 / 57
   a             426.82 / 426.82  -0.5773 / -0.5763  0.4251 / 0.4242  0.5412 / 0.5407  13 / 13     118 / 66
   b             581.84 / 581.84  -0.2171 / -0.2143  0.1788 / 0.1787  0.2113 / 0.2099  10 / 10     103 / 57
   c             424.84 / 424.83  -0.1039 / -0.1042  0.3385 / 0.3385  0.3678 / 0.3678  11 / 11     112 / 57
   d             581.45 / 581.46  -0.6101 / -0.6085  0.2799 / 0.2820  0.3714 / 0.3575  12 / 12     111 / 59
   e             524.47 / 524.46  -0.2797 / -0.2803  0.1805 / 0.1783  0.2309 / 0.2179  10 / 11     87 / 53
   f             472.11 / 471.76  -0.3835 / -0.3889  0.4797 / 0.4798  0.5582 / 0.5609  11 / 11     93 / 63
   b, sample 1   583.05 / 583.06  2.9217 / 2.9244    0.2460 / 0.2632  0.2751 / 0.2748  11 / 13
   b, sample 2   584.79 / 584.78  -3.4536 / -3.4491  0.1509 / 0.1527  0.1724 / 0.1879  13 / 13
   b, sample 3   580.03 / 580.03  0.2755 / 0.2784    0.2091 / 0.2094  0.2884 / 0.2882  12 / 12
   b, sample 4   581.88 / 581.88  4.2933 / 4.2952    0.1582 / 0.1584  0.2157 / 0.2161  13 / 13
   b, sample 5   581.27 / 581.28  2.1066 / 2.1101    0.1461 / 0.1357  0.1819 / 0.1762  11 / 11
   b, sample 6   581.05 / 581.03  -2.7044 / -2.7046  0.1579 / 0.1577  0.1824 / 0.1662  12 / 11
   b, sample 7   582.04 / 582.04  -1.0344 / -1.0331  0.2310 / 0.2306  0.2749 / 0.2760  14 / 14
   b, sample 8   586.23 / 586.23  -4.3733 / -4.3711  0.2672 / 0.2677  0.3135 / 0.3138  13 / 13
   b, sample 9   580.76 / 580.75  -8.9903 / -8.9870  0.1371 / 0.1353  0.1881 / 0.1900  14 / 13
   b, sample 10  582.43 / 582.44  -0.0420 / -0.0375  0.2278 / 0.2280  0.2769 / 0.2675  11 / 8
   ============  ===============  =================  ===============  ===============  ==========  ========

   =======  ===============  ===============  =============  =======
   Noise    Noise (LSB rms)  Noise (uV)       LSB (uV)       CPU (s)
   =======  ===============  ===============  =============  =======
   tt       0.2331 / 0.2331  116.74 / 116.74  500.8 / 500.8  92 / 63
   ss_cold  0.1842 / 0.1842  87.14 / 87.14    473.2 / 473.1  74 / 60
   ff_hot   0.3064 / 0.3064  160.60 / 160.60  524.2 / 524.2  59 / 52
   a        0.3792 / 0.3792  162.71 / 162.71  429.1 / 429.1  58 / 57
   b        0.1551 / 0.1551  90.23 / 90.23    581.7 / 581.6  77 / 60
   c        0.2117 / 0.2117  89.92 / 89.92    424.7 / 424.7  77 / 59
   d        0.2661 / 0.2661  155.29 / 155.29  583.5 / 583.6  66 / 50
   e        0.2080 / 0.2079  108.44 / 108.44  521.4 / 521.5  54 / 48
   f        0.2822 / 0.2824  133.44 / 133.50  472.8 / 472.7  68 / 71
   =======  ===============  ===============  =============  =======

   Each pair is old / new. CPU is the user and system time of the whole ``signoff sim`` run, including about 1 s to
   extract the core. The old runs went two at a time and the new ones three, beside other work, so a single value
   may be off by a third. The ten mismatch samples took 1145 s old (124 transients) and 639 s new (121). Run side
   by side as a pair, the detector bench at tt took 83.9 s old and 49.5 s new, 9 transients each, and the noise
   bench 67.5 s and 62.7 s (``--out build/v/det_tt_pair`` and ``build/v/noise_tt_pair`` in each tree). The
   detector's first deck alone took 5.9 s against 3.4 s and the noise frame 8.3 s against 4.9 s. The noise bench
   gains little because nearly all of its CPU is in the core's trip decks.

CI inside its budget
   With the model bench folded into the convert bench, the offset, drift and low-supply conversions ended once
   their code is taken, and the detector and noise benches on the DAC's stand-in, the clean-clone run of a1bd776
   (run C) passed every configuration in 18 min 0 s on 8 cores and took 126.7 core-minutes (user 7539.9 s and
   system 59.6 s from ``time``), inside the budget of 150 and 1.7 over the target of 125 that the bench targets
   add up to. The README's CPU table gives each bench's target beside its measure. The detector's mismatch
   samples missed their target most (22.6 against 19 core-minutes), because the stand-in leaves the core, whose
   devices do most of the work while the latch decides, as it was. A clean-clone run of 9f1b72b held to two cores
   (``taskset -c 0,1``), where ``make test`` runs the configurations one after another, passed every
   configuration in 57 min 19 s and took 111.2 core-minutes, inside the 120 minutes that a CI run may last.
   These three commits were an earlier copy of the stage that was not kept in the history; it was committed again
   from the same files as 3c60142 and 3e32352. Run F, a clean-clone run of 3e32352 made while two other design
   jobs ran simulations on the machine, passed every configuration in 24 min 40 s and took 161.5 core-minutes,
   each sampled bench about 20% dearer than in run C, so the budget holds only on a machine without other load.
