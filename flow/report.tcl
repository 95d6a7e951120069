# Timing of the routed encoder at the slow and fast corners, with the SDC's
# derate and the extracted parasitics, for pundel/flow.py

set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

puts "== clocks"
report_clock_properties

# RST_N has no input delay on purpose (see the SDC), so that one check is left out.
puts "== check_setup"
check_setup -verbose -no_output_delay -multiple_clock -no_clock -unconstrained_endpoints -loops -generated_clocks

foreach corner {slow fast} {
  puts "== setup $corner"
  report_checks -path_delay max -scenes $corner -format slack_only -digits 3
  puts "== hold $corner"
  report_checks -path_delay min -scenes $corner -format slack_only -digits 3
}

foreach corner {slow fast} {
  puts "== paths $corner"
  report_checks -path_delay min_max -scenes $corner -fields {slew cap} -digits 3
}
