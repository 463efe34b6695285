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
                    +------------+      | |  |  (regenerative delay  |<-drop--+  |     Verilator in
                    +-------------------+ |  |  line racing ready)   |           |     ngspice)
   dac[9:0] ------->| 5+5 bridge DAC p/n  |-+  +-----------------------+           |
   trim[6:0] ------>| and trim array      |                latch <----------------+
                    +---------------------+
```

## Results

Every figure below is from the schematic (transistors with estimated wire loads; no block is drawn yet) and
from the run named beside it. Nothing here comes from an extracted layout or from the model, which are not
built yet.

RESULTS_TABLE

Rows that are not met, and parts that are not built yet, are listed in `signoff/pending` with their reasons.

## Setting up

The project needs the tools of this workplace's chip machine on the PATH: ngspice 45 with XSPICE and d_cosim,
Verilator, Python 3 with numpy and pytest, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the sign-off
command that judges every row. `signoff` is a tool the project needs and does not contain. Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list.

```
make typ      # whole converter at the typical corner: codes, error in LSB and analog power
make test     # the project's tests, then signoff run on signoff/noowattcapsar.toml (what CI calls)
```

`make corners` repeats the converter run at ss_cold and ff_hot, and `make mc` runs the offset bench over the
fixed-seed mismatch run of its row. `.ci/run` installs the packages and calls `make test`.

## Design

DESIGN_SECTION

## Files

| path | contents |
|---|---|
| `spice/` | one subcircuit a file: `excitation`, `dac` (written by `generate_dac.py`), `comparator`, `detector`, `cdc_core`, and the analog top `cdc_analog` |
| `rtl/` | `sar_controller.sv` and its cosimulation wrapper `sar_cosim.sv` |
| `benches/` | ngspice decks and command benches, with the converter fixture and the controller's d_cosim subcircuit |
| `meas/` | measurement code (endpoint fit, power, bisection, trim and drift), tested in `tests/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the design review table and the design failures met |
