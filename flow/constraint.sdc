# sar_controller constraints (ns, pF)

source /opt/signoff/sdc.tcl

# bit clock
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# derates, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Chip side
# start and the results go to and from chip logic on the same clock, so their budgets count from
# the registers' mean clock arrival. rst_n is asynchronous in the RTL, but it is released while
# start is low, when both clock gates are shut, so its recovery and removal checks against clk
# are pessimistic and are kept.
set outside [at_mean_arrival clk]

set_input_delay {*}$outside -max 200 [get_ports {start rst_n}]
set_input_delay {*}$outside -min 0 [get_ports {start rst_n}]

set_output_delay {*}$outside -max 200 [get_ports {code[*] decisions[*] done mts}]
set_output_delay {*}$outside -min 0 [get_ports {code[*] decisions[*] done mts}]

# Analog core
# The core has no clock of its own. It follows latch, which is the state clock inverted one gate
# after the state gate at the pin, so these ports count from clk at the pin. latch rises at the
# falling edge, and the comparator and the detector settle within 100 ns of it. Both outputs hold
# until latch falls after the capturing edge, which is never before clk rises at the pin.
set_input_delay -clock clk -max 600 [get_ports {decision meta}]
set_input_delay -clock clk -min 0 [get_ports {decision meta}]

# The DAC, reset and excite are taken by the core when latch rises, and we leave 300 ns of the
# half cycle before it to the DAC and the sense nodes. latch itself is timed as clock-as-data.
set_output_delay -clock clk -clock_fall -max 300 [get_ports {reset excite latch dac[*]}]
set_output_delay -clock clk -clock_fall -min 0 [get_ports {reset excite latch dac[*]}]

# Clock gates
# Each gate is the kit's integrated cell (sg13g2_lgcp_1), whose setup and hold checks on the
# enable come with its Liberty, so they need no constraint here.

# Latch gate
# latch is strobe & ~state_clk in one cell, which OpenSTA does not take for a clock gate. strobe
# may only move while the state clock is high there, or latch glitches, so a data check holds the
# clock's rise at the gate ahead of strobe. The gate is the one cell in the fanin of latch with a
# clock on one input and none on the other. With ideal clocks the check only sees the
# uncertainty, so it is set once the tree is built.
proc latch_gate {} {
  foreach cell [get_fanin -to [get_ports latch] -only_cells -flat] {
    set clocked {}
    set plain {}
    foreach pin [get_pins -of_objects $cell -filter "direction == input"] {
      if {[llength [get_property $pin clocks]]} {
        lappend clocked $pin
      } else {
        lappend plain $pin
      }
    }
    if {[llength $clocked] == 1 && [llength $plain] == 1} {
      return [list $clocked $plain]
    }
  }
  error "no gate of clk and strobe found ahead of port latch"
}

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  lassign [latch_gate] gate_clock gate_strobe
  set_data_check -from $gate_strobe -rise_to $gate_clock -setup 0
}
