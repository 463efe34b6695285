# Port budgets against the built tree
set ::clock_tree_built 1
read_sdc $::env(CONTROLLER_SDC)

# Gated clocks without trees
# The tree builder puts a root and leaf buffers under every clock gate, even one that clocks two
# registers. Where a gate can drive all its sinks within the Liberty fanout limit, those buffers
# are removed again: each would toggle on every edge of its gate, and a buffered gate clocks its
# registers later than an unbuffered one, which costs hold buffers on the paths between them.
proc tree_below {pin} {
  set buffers {}
  set sinks 0
  foreach load [get_pins -of_objects [get_nets -of_objects $pin] -filter "direction == input"] {
    set cell [get_cells -of_objects $load]
    if {[string match clkbuf_* [get_full_name $cell]]} {
      lassign [tree_below [get_pins -of_objects $cell -filter "direction == output"]] below count
      lappend buffers $cell {*}$below
      incr sinks $count
    } else {
      incr sinks
    }
  }
  return [list $buffers $sinks]
}

# The buffers are handed over as objects. remove_buffers takes name patterns, which the bracketed
# names defeat, and with no instance at all it removes every buffer in the design.
foreach gate [get_cells -filter "ref_name == sg13g2_lgcp_1" *] {
  lassign [tree_below [get_pins -of_objects $gate -filter "direction == output"]] buffers sinks
  if {[llength $buffers] && $sinks <= 8} {
    puts "[get_full_name $gate] drives its $sinks sinks alone, removing [llength $buffers] tree buffers"
    rsz::remove_buffers_cmd $buffers
  }
}
estimate_parasitics -placement

repair_timing_helper
detailed_placement
