# ----------------------------------------------------------------------------
# slack.tcl   Routed packetizer timed at one Liberty corner
# ----------------------------------------------------------------------------

read_liberty $::env(FLOW_LIBERTY)
read_db      $::env(FLOW_RESULTS)/6_final.odb

# Port budgets follow the extracted tree, and the SPEF is read again after
# the SDC because a load set after it is timed wrongly until then.
set ::clock_tree_built 1
read_spef $::env(FLOW_RESULTS)/6_final.spef
read_sdc  $::env(PACKETIZER_SDC)
read_spef $::env(FLOW_RESULTS)/6_final.spef

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

if {![check_setup -verbose]} {
    error "the constraints leave paths unclocked or unconstrained"
}
report_parasitic_annotation -report_unannotated
report_checks -path_delay max -group_path_count 3 -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap input_pins} -digits 3

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

foreach {name side} {setup max hold min} {
    set slack [sta::time_sta_ui [sta::worst_slack_cmd $side]]
    if {abs($slack) > 1e6} {
        error "no $name path was timed"
    }
    puts [format "%s_slack = %.4f" $name $slack]
}
