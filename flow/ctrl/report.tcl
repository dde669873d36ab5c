# ----------------------------------------------------------------------------
# report.tcl  worst slack of the routed block, slow and fast
# ----------------------------------------------------------------------------

define_corners slow fast
read_liberty -corner slow $::env(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $::env(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

read_db   $::env(RESULTS_DIR)/6_final.odb
read_sdc  flow/ctrl/constraint.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# ---- paths ----

check_setup -verbose

foreach corner {slow fast} {
    report_checks -path_delay max -corner $corner -format full_clock_expanded -digits 3
    report_checks -path_delay min -corner $corner -format full_clock_expanded -digits 3
}
report_check_types -max_slew -max_capacitance -max_fanout -violators

# ---- worst slack ----

set setup_worst {}
set hold_worst  {}
foreach corner {slow fast} {
    set setup [sta::worst_slack -max -corner $corner]
    set hold  [sta::worst_slack -min -corner $corner]
    # An unconstrained design reports a slack of about 1e30.
    if {abs($setup) > 1e6 || abs($hold) > 1e6} {
        error "no constrained path at the $corner corner"
    }
    puts [format "corner %-4s setup %8.3f ns  hold %8.3f ns" $corner $setup $hold]
    if {$setup_worst eq {} || $setup < $setup_worst} { set setup_worst $setup }
    if {$hold_worst  eq {} || $hold  < $hold_worst}  { set hold_worst  $hold }
}

puts [format "setup_slack_ns = %.4f" $setup_worst]
puts [format "hold_slack_ns = %.4f"  $hold_worst]
