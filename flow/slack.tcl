# ----------------------------------------------------------------------------
# slack.tcl : routed chivra_duty slack at one corner
# ----------------------------------------------------------------------------
foreach name {CORNER_NAME LIBERTY ODB SPEF SDC} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "slack.tcl needs $name in the environment"
    }
}

# ----------------------------------------------------------------------------
# design
# ----------------------------------------------------------------------------
read_liberty $::env(LIBERTY)
read_db      $::env(ODB)
read_sdc     $::env(SDC)
set_propagated_clock [all_clocks]
read_spef    $::env(SPEF)

# ----------------------------------------------------------------------------
# checks
# ----------------------------------------------------------------------------
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# OpenSTA gives a huge slack where no path is constrained. The figure reader
# refuses it, so an unconstrained design never passes.
set setup [worst_slack -max]
set hold  [worst_slack -min]
puts [format "slack %s setup %.4f" $::env(CORNER_NAME) $setup]
puts [format "slack %s hold %.4f"  $::env(CORNER_NAME) $hold]
