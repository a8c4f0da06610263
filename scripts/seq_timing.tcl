# ----------------------------------------------------------------------------
# seq_timing.tcl : routed sequencer timed at one corner
# ----------------------------------------------------------------------------

foreach name {SEQ_RESULTS SEQ_CORNER SEQ_LIBERTY SEQ_SDC SEQ_RULES SEQ_RC_SCALE SEQ_OUT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "seq_timing.tcl: $name is not set"
        exit 1
    }
}

set results $::env(SEQ_RESULTS)
set corner  $::env(SEQ_CORNER)
set scale   $::env(SEQ_RC_SCALE)
set out     $::env(SEQ_OUT)

# ============================================================================
# Design and parasitics
# ============================================================================

read_db [file join $results 6_final.odb]
foreach liberty $::env(SEQ_LIBERTY) {
    read_liberty $liberty
}
read_sdc $::env(SEQ_SDC)
set_propagated_clock [all_clocks]

# The platform's extraction rules hold one nominal corner, so the slow
# corner scales every resistance and capacitance up and the fast one down.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SEQ_RULES)
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
set spef [file join $out $corner.spef]
write_spef $spef
read_spef  $spef

# ============================================================================
# Checks
# ============================================================================

# An unclocked register or unconstrained endpoint would leave paths out of
# the worst slack, so it stops the run.
if {![check_setup -verbose]} {
    puts stderr "seq_timing.tcl: check_setup found untimed paths at $corner"
    exit 1
}
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
