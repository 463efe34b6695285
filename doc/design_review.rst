Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand calculation, and again by a second
reading after the first cut of the plan. Each finding below changed the plan or the benches. No limit of the
specification was eased. The last column names the bench or run that now covers the finding, and the rows marked
"not yet" are on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - A plain inverter chain follows drive current at full swing, while the latch time constant follows gm near
       mid supply. The ratio moves by about 1.9 from ss_cold to ff_hot, so a chain tuned at one corner flags up to
       2 LSB or under 0.02 LSB at the other, and both detector rows fail.
     - The delay line is made of stages that regenerate like the latch (the latch's own devices and load, released
       with a large built-in imbalance), so its delay counts in the latch time constant at every corner. C1 below
       replaced that line by a replica of the latch itself.
     - detector bench at tt, ss_cold and ff_hot and at the six crossings, and 10 mismatch samples at tt, on the
       extracted core
   * - R2
     - serious
     - Starting the race from a gate on the first-stage ramp adds the gate's threshold over the ramp slope to the
       window, 6 to 12 latch time constants, and a few fF of wiring move the boundary from 0.09 to 1 LSB.
     - The race starts from the latch's own nodes as they leave reset (``regen``).
     - detector bench on the extracted core at every corner and crossing
   * - R3
     - serious
     - A flagged decision keeps its trial code, so an input up to the threshold below a code comes out one code
       high. A threshold of 0.8 LSB gives 1.6 LSB after the endpoint fit.
     - The threshold is designed to 0.22 LSB and held between 0.1 and 0.5 LSB. The code error budget is 0.88 LSB
       of quantization with that rounding plus 0.4 LSB for the DAC.
     - convert bench at every corner, printing each value's decisions and flag; the model's saving sweep (mts
       bench) at tt
   * - R4
     - serious
     - Noise of an integrating first stage grows faster with temperature than the LSB, so a comparator sized at
       ss_cold misses 0.5 LSB at ff_hot and at the ff, 85 C, 1.08 V, bcs crossing.
     - Noise is designed to 0.2 mV rms at 85 C with about 45 fF on each first-stage output.
     - noise bench at every corner and at the six crossings
   * - R5
     - serious
     - The bridge's LSB nodes touch only capacitor plates, so the operating point is singular. Reset to avss
       instead, trim -60 and the low DAC bits can pull a node far below its switch, which then leaks the charge.
     - The DAC takes ``reset``. The LSB nodes are held at avss in reset and open with the sense nodes. The reset
       states of the LSB and trim arrays keep every LSB node between avss and avdd for any code and trim.
     - dac bench (LSB-node extremes over trim -60 and +60 at codes near 0 and 1023); convert bench at trim -60
       and +60
   * - R6
     - minor
     - With the trim array the DAC loads each sense node with 1.05 pF. With a smaller baseline the lower sense
       node starts the search under 0.05 V at ss_cold, and a one-sided sensor drives it below avss.
     - Baseline 1.15 pF, DAC 1.05 pF, and the test values are 2 pF plus and minus half the difference. The gain's
       dependence on the sensor common mode goes in the datasheet.
     - convert bench at ss_cold at -1 and +1 pF
   * - R7
     - minor
     - At exactly zero input the comparator sits at mid supply for the rest of the half cycle and draws 15 to
       60 pJ of crowbar current, more than a whole conversion's budget.
     - The core drops its own latch at once on ``meta``.
     - per-conversion energy printed by the convert bench at 0 pF
   * - R8
     - minor
     - The controller's 15 pJ budget misses the clock gate and leakage. From the typical Liberty file it is about
       25 pJ a conversion.
     - 25 pJ budgeted, with the code register clocked once a conversion.
     - flow bench (controller power from the routed netlist with the activity of one conversion period); the
       first routed controller took 67 pJ a conversion and was cut to 49 pJ (see the failure notes)
   * - R9
     - minor
     - A bench that holds only the first stage or only the core cannot measure the LSB in its own run, and an
       assumed step misjudges a boundary near 0.1 LSB.
     - Every bench that states a figure in LSB carries the sense-node network and measures the LSB in its run.
     - noise and detector benches
   * - S1
     - serious
     - The first noise estimate covered only the first stage. Latch nodes of 5 fF and both stages' reset kT/C add
       about 0.18 and 0.06 mV at the input, which turns 0.38 LSB into 0.53 LSB at ff_hot.
     - The noise bench adds the latch's noise at hand-off and both stages' reset kT/C in quadrature. The latch
       term is taken at the latch nodes and referred to the input through the gain from the input to those
       nodes, measured in the same run (44 to 97). C4 below replaced that referral by a measured sensitivity.
     - noise bench
   * - S2
     - serious
     - Near the trip point every decision is flagged and the core drops its latch, so a bisection on
       ``decision`` finds a flag boundary instead of the trip point. Taking the middle of the flagged region hides
       an asymmetric window.
     - The core has its own ``drop`` pin, joined to ``meta`` in the analog top. The detector bench holds it low to
       find the trip point and joins it for the flag boundaries.
     - detector bench
   * - S3
     - serious
     - The trim pin had no stated sign, so a user could double an offset instead of cancelling it, and no row
       checked the trim away from zero or at its ends.
     - The code rises 1 LSB for each trim step. The convert bench also converts at trim -60 and +60 and counts a
       wrong shift as a function fault.
     - convert bench; model bench (the model converts 0 pF at trim -60 and +60 and prints the shift)

Review of the first cut
-----------------------

The first cut met every built row at the three locked corners. Its short benches were then run at the crossings
of the specification's ranges and over a short mismatch run of the core, and the findings below came out of
those runs. The crossings are kept as corners of a configuration of their own.

.. list-table::
   :header-rows: 1
   :widths: 6 8 14 58

   * - Crossing
     - Process
     - Supply and temperature
     - Resistors and capacitors
   * - a
     - ff
     - 1.08 V, 85 C
     - bcs
   * - b
     - ss
     - 1.32 V, -20 C
     - wcs
   * - c
     - ss
     - 1.08 V, -20 C
     - bcs
   * - d
     - ff
     - 1.32 V, 85 C
     - wcs
   * - e
     - ff
     - 1.32 V, -20 C
     - bcs
   * - f
     - ss
     - 1.08 V, 85 C
     - wcs

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - serious
     - The flag boundary moved from 0.037 LSB at b to 1.23 LSB at d. The comparator still discharged its
       outputs after ``regen`` at a current set by the rising ramps, while the delay line ran at full swing, so
       the two sides of the race followed different quantities.
     - The latch gets a foot that ``regen`` closes, and the detector is a copy of that latch released by the same
       edge with a 2 to 1 foot. Both sides then regenerate from the same start with the same devices.
     - detector bench at tt, ss_cold and ff_hot (main configuration) and at a to f (crossings configuration),
       on the extracted core
   * - C2
     - serious
     - Over five mismatch samples at tt the boundary moved 1.6 times down and 2.2 times up, and one sample gave
       0.092 LSB.
     - The replica's imbalance is a 2 to 1 foot, large against its own offset, and the race starts from the
       comparator's own ``regen``, so the thresholds of the input devices do not enter.
     - detector rows over 10 fixed-seed mismatch samples at tt, every sample held, on the extracted core
   * - C3
     - serious
     - The noise was 0.508 LSB at a, and the estimate left out the latch's own noise while it discharges before
       regeneration.
     - The bench adds the discharge term. The integration capacitors went to 150 fF and the input devices to
       12 um, so a is at about 0.4 LSB.
     - noise bench at the three corners and at a to f
   * - C4
     - minor
     - The latch terms of the noise were referred through the gain to the latch nodes, an assumption that the
       row depended on.
     - The bench measures the sensitivity: a charge moved between ``out_p`` and ``out_n`` just after precharge
       releases, and the trip point found again by bisection.
     - noise bench, which prints the sensitivity at every corner
   * - C5
     - minor
     - At b the noise deck stopped with "timestep too small" and printed no figure.
     - Each run is repeated once with a shorter maximum step.
     - noise bench at b
   * - C6
     - minor
     - A one-sided sensor bows 47.5 LSB and pulls a sense node below avss, the gain falls 2.2% per 0.1 pF of
       common mode, and the trim's sign is easy to get wrong.
     - Notes for the datasheet.
     - datasheet, application notes (bow and gain change from the model fitted at tt)
   * - C7
     - minor
     - Idle leakage is 485 nW at ff_hot, so the analog supply alone is 0.81 uW there.
     - Power at every corner, with leakage by block, goes in the datasheet.
     - convert bench at every corner, leakage bench (idle power by block) at every corner, datasheet
   * - C8
     - minor
     - The drift rows did not say how drift is taken, and come from corners where nothing is trimmed.
     - Both rows name the measure and the corners without mismatch.
     - datasheet and README drift rows (run K)

Review of the detector redesign
-------------------------------

The change of detector was reviewed before it was drawn by a reviewer who had no part in it and had only the
requirements, the plan and the circuit. The reviewer worked cases by hand and in a testbench of the core alone
(sense nodes of 4.55 pF, ``meta`` fed back to ``drop``, 5 ps maximum step, mismatch on the detector only). The
circuit reviewed still had input devices on both ramps in the replica and five extra loads on each side. Zero
input at every corner, inputs of 5 to 300 mV, a decision that resolves just as ``meta`` is set, the reset and
precharge of every node, the offset budget and the core's idle leakage were worked through without a fault.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - N1
     - serious
     - The replica's own mismatch outweighs its 2 to 1 foot. Over 60 replica mismatch samples at f, 3 flagged
       an input of 1 LSB. One of 30 samples at c put the boundary near 0.006 LSB. Per sigma of offset the replica's
       input devices, cross pair and feet each move its delay by 7 to 12 ps, against 33 to 150 ps of comparator
       time per e-fold of input.
     - The replica's input devices were removed, so no device that the ramps drive is left in the replica. The
       devices of the cross pair and feet were not enlarged.
     - detector rows over 10 fixed-seed samples at tt on the extracted core, every sample held. The reviewer's
       60-sample runs at c, e and f were not repeated on the changed circuit.
   * - N2
     - serious
     - The nominal boundary spreads 3.2 times over the corners and crossings (0.20 to 0.64 LSB on that
       schematic). The gain from the input to the latch at ``regen`` sets it, and supply moves it most. Above
       0.5 LSB the plan's code-error budget no longer holds: 1.3 plus 0.4 LSB by hand at f, against 1.5 LSB.
     - No change of circuit. On the extracted core the window is inside 0.1 to 1 LSB at all nine corners and
       crossings. The code-error row is held at tt, ss_cold and ff_hot by the convert bench. The whole converter
       at the six crossings (``make crossings-convert``, outside CI) converted every value in order with a code
       error of 0.5 to 0.875 LSB, 0.875 at f, so the hand estimate was pessimistic.
     - detector bench at the nine corners and crossings; convert bench at the three corners; the crossings
       sweep, recorded in ``records/crossings_convert.csv``
   * - N3
     - serious
     - A 50 ps maximum step reads the boundary 15 to 30% low (198 uV at tt at 10, 5 and 2 ps, 150 uV at 50 ps),
       because the latch takes 33 to 55 ps per e-fold of input.
     - The detector bench puts a breakpoint every 10 ps from 0.3 ns before ``regen`` to 2 ns after it, and
       every 0.5 ns elsewhere while the latch decides.
     - detector bench
   * - N4
     - minor
     - A decision takes 1.08 pJ at tt against 2.5 pJ a conversion in the plan. The ramps take 0.42 pC of the
       0.9 pC, and 0.21 pC is crowbar at the falling edge of ``latch``, when the stack nodes are precharged while
       the ramps are still high.
     - Not changed. The analog power row holds at tt. A device in series with the input devices, opened by
       ``enable``, would remove the crowbar and is left for a later revision.
     - convert bench (analog power at tt)

Review of the power phase
-------------------------

The plan for power over the whole range (architecture, section "Power over the whole range") was read by one
reviewer with the specification, the built design and its benches, and the findings were checked by runs. The
controller's routed netlist of the signed-off design was simulated on the kit's standard-cell transistors in
ngspice (304 cells, 36 of them hold-fix delay gates and 59 buffers), idle after a reset, with the bit clock
running and held: 127 and 61 nW at tt, 56 and 5 nW at ss_cold, 579 and 483 nW at ff and 27 C, 483 and 412 nW at
tt and 85 C, 3028 and 2924 nW at ff, 1.32 V and 85 C. Rows marked "next stage" are built with the switched
supplies and are on the pending list until then.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P1
     - serious
     - Under 1 uW at every corner fails at ff_hot and at crossings a and d on leakage alone. The controller leaks
       2.9 uW at ff, 1.32 V, 85 C and 0.41 uW at tt and 85 C, and the plan's 1.5 uW at ff_hot had taken the fast
       Liberty, which is at -40 C. Clock gating does nothing for leakage, and the core's 106 nW sat outside the
       planned header.
     - The controller is measured on transistors at the analog corners first (this stage). Its state logic and
       the analog drivers go behind headers, off between conversions (next stage).
     - controller_cells bench, the routed netlist on the kit's standard-cell transistors at tt, ss_cold and
       ff_hot (idle with the clock running and held, energy of a conversion), printed against the 300 nW budget;
       the switched supplies and the total power at every corner are the next stage's (pending)
   * - P2
     - serious
     - Three budget lines could not be reached by the measures named. Stopping the first stage at ``regen``
       saves at most 0.36 pJ a decision, gating the free-running clock and clocking the trial bits only where they
       change saves about 18 pJ of the controller's 49, not 24, and the DAC line named no measure.
     - Budgets revised: core 11 pJ, controller 32 pJ at the typical Liberty, DAC 6 pJ, analog 22 pJ.
     - flow bench: 26.8 pJ a conversion period at the typical Liberty (49.2 before), with power and leakage at
       the slow, typical and fast Liberty; convert bench (analog energy at the three corners). The core's and the
       drives' budgets are the next stage's (pending)
   * - P3
     - serious
     - A header that is off between conversions leaves every node that rests high (both baseline drives, the
       p-side MSB plates that rest high, the n-side plates on the ``dac9`` buffer, both reset buffers) without a
       driver. Restoring them at every wake-up costs about 4.9 pJ, and a gated reset buffer lets the sense and LSB
       nodes float for the whole idle, which then take about 1 us to settle after a 0.5 V kick.
     - The reset buffers, the reset-switch gates and the nodes that rest high stay on the always-on supply, and
       the header wakes at ``start``, a cycle before reset opens.
     - next stage (pending): a conversion after a long idle against one right after another; leakage bench by
       block
   * - P4
     - serious
     - CI at 150 core-minutes with every row kept had not been accounted. Whole-converter conversions (108 to 120
       at 54 to 85 s each) and the detector's searches (about 100 core-minutes) were nearly all of about 300.
     - The CPU of a conversion was cut by about a third (50 ns maximum step, the bit clock stopped after
       ``done``, trtol 2, vntol 1e-5), the detector's bisection was replaced by a secant on the latch growth and
       estimates from the race against the replica (9 to 15 transients for 29), and the model bench takes its
       window from the same search. Clean-clone runs then took 190.6 and 232.9 core-minutes. The next stage
       folded the model bench into the convert bench, so the nine values are converted once a corner, and ran
       the detector and noise benches on a stand-in of the DAC's network with 44 MOS in place of 204.
     - the README's table of CPU by configuration and bench, each against its target, from a clean-clone run of
       ``.ci/run``
   * - P5
     - serious
     - The trial register changes on three edges, not two, because it returns to mid code at the edge that ends
       a conversion. Clocked only where a bit is decided, it would start the next conversion at the last result
       (after +1 pF at code 934, an input at code 600 loses bit 9 and ends 88 LSB or more out).
     - Each trial bit's clock gate is also enabled at ``finishing``.
     - logic bench: two conversions back to back, large then small (1.00 then 0.21 pF, and 0.95 then -0.40
       pF), which must try code 512 first and end at the model's code; the planted fault that drops the enable
       at ``finishing`` fails that row
   * - P6
     - minor
     - Charge recycling between the rising and falling drives of a side pushes the sense node to -35 to -67 mV
       for 1.5 to 2.5 pF sensors, and to -120 to -148 mV if the join is much faster than the sensor's 2 kOhm
       branch. At ff_hot the reset switch then leaks a different current on each side, about 0.07 LSB per 100 ns
       joined.
     - The join is kept under 50 ns with an edge of about 20 ns, and the lowest sense-node level at ff_hot is
       printed.
     - next stage (pending): convert bench in the low-energy setting at ff_hot

The reviewer also found sound: the recycled drive energy (about 4.9 pJ), moving only the trim units that the
word needs, ``latch = strobe & ~gated clock`` with the gate at the pin, and stopping the first stage at
``regen``, which moves no charge onto the sense nodes and leaves the window and the race unchanged.
