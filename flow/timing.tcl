# Routed host port and self-test at one corner, for flow/run_flow.py

set corner $::env(FLOW_CORNER)
define_corners $corner
foreach library $::env(FLOW_LIBERTY) {
  read_liberty -corner $corner $library
}
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
# The platform's extraction rules hold a single RC corner, so the slow and fast
# corners read the same SPEF.
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

# Every port but the clocks must be timed
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks

puts "flow timing corner $corner"
report_checks -path_delay max -corner $corner -format full_clock_expanded -digits 4
report_checks -path_delay min -corner $corner -format full_clock_expanded -digits 4

# The worst setup and hold path of each kind, so that a kind that is not timed shows
foreach {kind from to} {
  csb_gate     {}                                  {port.csb_gate/B}
  soc_inputs   {req we addr[*] wdata[*] bist_start} {}
  reset        {rst_n}                             {}
  macro_output {q[*]}                              {}
  macro_inputs {}                                  {web a[*] d[*]}
  soc_outputs  {}                                  {rdata[*] rvalid bist_busy bist_done bist_pass bist_fail_*}
} {
  puts "flow paths $kind"
  set ends {}
  if {$from ne {}} { lappend ends -from [get_ports $from] }
  if {$to eq {port.csb_gate/B}} {
    lappend ends -to [get_pins $to]
  } elseif {$to ne {}} {
    lappend ends -to [get_ports $to]
  }
  report_checks -path_delay min_max -corner $corner -format end -digits 4 {*}$ends
}

# CSB's latency at its falling edge, which must come from the routed clock tree
puts "flow csb latency"
report_checks -to [get_ports web] -path_delay max -corner $corner -format full -digits 4

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Delays of the routed netlist at this corner, for the gate-level reset bench
write_sdf -corner $corner -digits 4 $::env(FLOW_SDF)
