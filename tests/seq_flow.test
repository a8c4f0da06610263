# ----------------------------------------------------------------------------
# seq_flow.test : report reading of the sequencer's flow script
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]

# scratch files under build/, out of the tree
configure -tmpdir [file join [file dirname $here] build tests]

source [file join $here .. scripts seq_flow.tcl]

proc case {name} {
    return [file join $::here cases $name]
}

proc slacks {args} {
    set corners [dict create]
    foreach {corner name} $args {
        dict set corners $corner [seqflow::read_slacks [case $name]]
    }
    return $corners
}

set empty_report [makeFile "" seq_route_empty.rpt]

# ============================================================================
# Slacks
# ============================================================================

test seq-slacks-read {both worst slacks of one corner} -body {
    seqflow::read_slacks [case seq_timing_slow.log]
} -result {setup 9.3800 hold 0.4196}

test seq-slacks-negative {a violated path reads negative} -body {
    seqflow::read_slacks [case seq_timing_negative.log]
} -result {setup -0.2150 hold 0.0312}

# The slow corner has the lower setup slack and the fast one the lower hold
# slack, so each worst must come from a different file.
test seq-worst-slow-first {worst over the corners, slow read first} -body {
    set corners [slacks slow seq_timing_slow.log fast seq_timing_fast.log]
    list [seqflow::worst $corners setup] [seqflow::worst $corners hold]
} -result {{9.3800 slow} {0.1478 fast}}

test seq-worst-fast-first {worst over the corners, fast read first} -body {
    set corners [slacks fast seq_timing_fast.log slow seq_timing_slow.log]
    list [seqflow::worst $corners setup] [seqflow::worst $corners hold]
} -result {{9.3800 slow} {0.1478 fast}}

test seq-worst-swapped {the same reports under swapped corners} -body {
    set corners [slacks slow seq_timing_fast.log fast seq_timing_slow.log]
    list [seqflow::worst $corners setup] [seqflow::worst $corners hold]
} -result {{9.3800 fast} {0.1478 slow}}

test seq-worst-negative {a negative slack at either corner wins} -body {
    set first  [slacks slow seq_timing_negative.log fast seq_timing_fast.log]
    set second [slacks slow seq_timing_fast.log fast seq_timing_negative.log]
    list [seqflow::worst $first setup] [seqflow::worst $second setup]
} -result {{-0.2150 slow} {-0.2150 fast}}

test seq-worst-none {no corner timed} -body {
    seqflow::worst [dict create] setup
} -returnCodes error -result {no corner timed}

test seq-slacks-missing {a missing report fails} -body {
    seqflow::read_slacks [case seq_timing_absent.log]
} -returnCodes error -match glob -result {missing report *}

test seq-slacks-garbled {a slack line without its value fails} -body {
    seqflow::read_slacks [case seq_timing_garbled.log]
} -returnCodes error -match glob -result {expected one 'worst slack min' line *}

test seq-slacks-truncated {a report cut before the hold slack fails} -body {
    seqflow::read_slacks [case seq_timing_truncated.log]
} -returnCodes error -match glob -result {expected one 'worst slack min' line *}

test seq-slacks-unconstrained {OpenSTA's mark for no path fails} -body {
    seqflow::read_slacks [case seq_timing_unconstrained.log]
} -returnCodes error -match glob -result {*has no constrained path}

test seq-slacks-not-a-number {a word where the slack stands fails} -body {
    seqflow::read_slacks [makeFile "worst slack max INF\nworst slack min 0.1" seq_timing_word.log]
} -returnCodes error -match glob -result {*not a number}

test seq-slacks-twice {two reports run together fail} -body {
    set text "worst slack max 1.0\nworst slack min 0.1\nworst slack max 2.0\nworst slack min 0.2"
    seqflow::read_slacks [makeFile $text seq_timing_twice.log]
} -returnCodes error -match glob -result {expected one 'worst slack max' line *found 2}

# ============================================================================
# Route violations
# ============================================================================

test seq-route-clean {the last iteration counts, not the first} -body {
    seqflow::read_route_violations [case seq_route_clean.log] $empty_report
} -result {router 0 antenna 0}

test seq-route-left {violations and antenna nets left at the end} -body {
    seqflow::read_route_violations [case seq_route_left.log] $empty_report
} -result {router 3 antenna 1}

test seq-route-report {a report with entries outweighs a clean log} -body {
    seqflow::read_route_violations [case seq_route_clean.log] [case seq_route_drc.rpt]
} -result {router 2 antenna 0}

test seq-route-unfinished {a router that never completed fails} -body {
    seqflow::read_route_violations [case seq_route_unfinished.log] $empty_report
} -returnCodes error -match glob -result {detailed routing did not complete *}

test seq-route-garbled {a last count that cannot be read fails} -body {
    seqflow::read_route_violations [case seq_route_garbled.log] $empty_report
} -returnCodes error -match glob -result {cannot read the count *}

test seq-route-no-antenna {a log without the antenna check fails} -body {
    set text "\[INFO DRT-0199\]   Number of violations = 0.\n\[INFO DRT-0198\] Complete detail routing."
    seqflow::read_route_violations [makeFile $text seq_route_no_antenna.log] $empty_report
} -returnCodes error -match glob -result {no ANT-0002 line *}

test seq-route-missing-log {a missing route log fails} -body {
    seqflow::read_route_violations [case seq_route_absent.log] $empty_report
} -returnCodes error -match glob -result {missing report *}

test seq-route-missing-report {a missing DRC report fails} -body {
    seqflow::read_route_violations [case seq_route_clean.log] [case seq_route_absent.rpt]
} -returnCodes error -match glob -result {missing report *}

# ============================================================================
# DRC of the GDS and the total
# ============================================================================

test seq-drc-clean {an empty item list} -body {
    seqflow::read_drc [case seq_drc_clean.lyrdb]
} -result 0

test seq-drc-markers {each marker counts} -body {
    seqflow::read_drc [case seq_drc_markers.lyrdb]
} -result 2

test seq-drc-truncated {a database cut off in its item list fails} -body {
    seqflow::read_drc [case seq_drc_truncated.lyrdb]
} -returnCodes error -match glob -result {no complete item list *}

test seq-drc-missing {a missing database fails} -body {
    seqflow::read_drc [case seq_drc_absent.lyrdb]
} -returnCodes error -match glob -result {missing report *}

test seq-total {every kind adds to the total} -body {
    seqflow::route_total {router 3 antenna 1 gds_drc 2}
} -result 6

test seq-total-clean {a clean block totals zero} -body {
    seqflow::route_total {router 0 antenna 0 gds_drc 0}
} -result 0

test seq-total-garbled {a count that is no whole number fails} -body {
    seqflow::route_total {router 0 antenna {} gds_drc 0}
} -returnCodes error -result {antenna violations read ''}

test seq-total-empty {no count at all fails} -body {
    seqflow::route_total {}
} -returnCodes error -result {no violation count read}

cleanupTests
