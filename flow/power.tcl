# Routed controller at one Liberty corner, with the activity of one conversion period

foreach liberty $::env(LIBERTY) {
  read_liberty $liberty
}
read_db $::env(ODB)

read_spef $::env(SPEF)
set ::clock_tree_built 1
read_sdc $::env(SDC)
read_spef $::env(SPEF)

read_vcd -scope activity_tb/dut $::env(VCD)
report_activity_annotation
report_power -digits 6
