foreach library $::env(LIBERTY) {
  read_liberty $library
}
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# CHECKS
report_parasitic_annotation -report_unannotated
check_setup -verbose
report_checks -path_delay max -fields {slew cap fanout} -digits 3
report_checks -path_delay min -fields {slew cap fanout} -digits 3

# FIGURES
set corner $::env(CORNER)
set figures [open $::env(FIGURES) w]
puts $figures "clock_period_ns = [format %g [get_property [get_clocks clk] period]]"
foreach {name side} {setup max hold min} {
  set slack [worst_slack -$side]
  # An empty timing graph gives an infinite slack, which must not pass as a figure.
  if {![string is double -strict $slack] || abs($slack) > 1e3} {
    error "no $name slack at the $corner corner"
  }
  puts $figures [format "%s_slack_%s_ns = %.3f" $name $corner $slack]
}
close $figures
