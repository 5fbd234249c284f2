# Routed controller at one library corner
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# Report the worst slacks
puts "nssar_flow: corner $::env(FLOW_CORNER)"
puts "nssar_flow: setup"
report_worst_slack -max -digits 4
puts "nssar_flow: hold"
report_worst_slack -min -digits 4

# Report the size
puts "nssar_flow: area"
report_design_area
report_cell_usage

# Report the power
# Nets default to 0.1 toggles a cycle, the static inputs to none, and cmp to 0.25 (8 decisions in a 16-cycle frame, each a change with even odds).
# A VCD of the routed netlist replaces these rates, and the gated clocks then run only in their enabled cycles.
if {$::env(FLOW_POWER)} {
  if {$::env(FLOW_VCD) ne ""} {
    read_vcd -scope $::env(FLOW_VCD_SCOPE) $::env(FLOW_VCD)
    report_activity_annotation
  } else {
    set_power_activity -global -activity 0.1 -duty 0.5
    set_power_activity -input -activity 0.0
    set_power_activity -input_ports [get_ports cmp] -activity 0.25 -duty 0.5
  }
  puts "nssar_flow: power"
  report_power -digits 6
}

# Show the critical paths
report_checks -path_delay max -fields {slew cap} -digits 3
report_checks -path_delay min -fields {slew cap} -digits 3
check_setup -verbose
puts "nssar_flow: electrical"
report_check_types -max_slew -max_capacitance -max_fanout -violators
