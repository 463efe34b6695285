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
       with a large built-in imbalance), so its delay counts in the latch time constant at every corner.
     - detector bench at tt, ss_cold and ff_hot; the crossings and a short core mismatch run are not run yet
   * - R2
     - serious
     - Starting the race from a gate on the first-stage ramp adds the gate's threshold over the ramp slope to the
       window, 6 to 12 latch time constants, and a few fF of wiring move the boundary from 0.09 to 1 LSB.
     - The race starts from the latch's own nodes as they leave reset (``regen``).
     - detector bench on the schematic at every corner; the extracted core is not drawn yet
   * - R3
     - serious
     - A flagged decision keeps its trial code, so an input up to the threshold below a code comes out one code
       high. A threshold of 0.8 LSB gives 1.6 LSB after the endpoint fit.
     - The threshold is designed to 0.22 LSB and held between 0.1 and 0.5 LSB. The code error budget is 0.88 LSB
       of quantization with that rounding plus 0.4 LSB for the DAC.
     - convert bench at every corner, printing each value's decisions and flag; the model sweep is not built yet
   * - R4
     - serious
     - Noise of an integrating first stage grows faster with temperature than the LSB, so a comparator sized at
       ss_cold misses 0.5 LSB at ff_hot and at the ff, 85 C, 1.08 V, bcs crossing.
     - Noise is designed to 0.2 mV rms at 85 C with about 45 fF on each first-stage output.
     - noise bench at every corner; the crossing run is not done yet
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
     - controller power from the routed netlist (not built yet)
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
       nodes, measured in the same run (44 to 97). Referred through the first-stage gain alone (6.6 at ff_hot)
       it would be about 220 uV and the row would fail, so this choice of gain carries the row and is stated
       with the figures.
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
     - convert bench; the model side is not built yet
