# Read by benches/flow_readout.py. One Liberty corner is loaded per run, so
# every clock's latency comes from that corner alone.
foreach name {REAQ_ODB REAQ_SPEF REAQ_SDC REAQ_LIBERTY REAQ_CORNER} {
  if { ![info exists ::env($name)] } {
    error "$name is not set"
  }
}

read_liberty $::env(REAQ_LIBERTY)
read_db $::env(REAQ_ODB)
read_sdc $::env(REAQ_SDC)
read_spef $::env(REAQ_SPEF)

puts "corner $::env(REAQ_CORNER)"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# SOURCE EDGES
foreach port {clk cclk0 cclk4} {
  puts "arrival port $port"
  report_arrival [get_ports $port] -digits 4
}

# SAMPLING REGISTER
# Synthesis keeps the register's name ahead of a suffix such as $_DFF_P_.
set registers {}
foreach cell [get_cells *] {
  if { [regexp {^quantizer\.sample_[ab]\[[01]\]\$} [get_full_name $cell]] } {
    lappend registers $cell
  }
}
if { [llength $registers] != 4 } {
  error "expected 4 sampling registers, found [llength $registers]"
}
foreach register $registers {
  set name [get_full_name $register]
  puts "arrival data $name"
  report_arrival [get_pins -of_objects $register -filter "direction == input && is_clock == 0"] -digits 4
  puts "arrival clock $name"
  report_arrival [get_pins -of_objects $register -filter "is_clock == 1"] -digits 4
}
puts "end"
