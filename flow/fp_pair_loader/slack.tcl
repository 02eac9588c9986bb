# Slack of the routed pair loader at one corner, with its own parasitics and a 5 % derate

set corner $env(LOADER_CORNER)

read_liberty $env(LOADER_LIBERTY)
read_db $env(LOADER_ODB)

# Parasitics
# The platform has one set of extraction rules, so the slow corner takes them 11 % up and the
# fast corner 11 % down, for maximum and minimum RC.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $env(LOADER_RCX_RULES)
set factor $env(LOADER_RC_FACTOR)
adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
write_spef $env(LOADER_SPEF)
read_spef $env(LOADER_SPEF)

set ::clock_tree_built 1
read_sdc $env(LOADER_SDC)
set_propagated_clock [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# An unconstrained check comes back as a huge slack, which must not pass as a figure.
foreach {check min_max} {setup -max hold -min} {
  set slack [worst_slack $min_max]
  if {![string is double -strict $slack] || abs($slack) > 1e6} {
    puts stderr "ERROR: no $check slack at the $corner corner ($slack)"
    exit 1
  }
  puts [format "%s_slack_%s_ns = %.4f" $check $corner $slack]
}

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
