#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# seq_flow.tcl : sequencer through the stock flow, routed and timed
# ----------------------------------------------------------------------------

namespace eval seqflow {
    variable root    [file normalize [file join [file dirname [info script]] ..]]
    variable config  [file join $root flow sequencer config.mk]
    variable sdc     [file join $root flow sequencer constraint.sdc]
    variable timing  [file join $root scripts seq_timing.tcl]
    variable work    [file join $root build seq_flow]
    variable threads 2

    # Wire parasitics of each corner against the nominal extraction
    variable rc_scale {slow 1.10 fast 0.90}
}

# ============================================================================
# Report reading
# ============================================================================

proc seqflow::read_text {path} {
    if {![file isfile $path]} {
        error "missing report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc seqflow::number {text what path} {
    if {![string is double -strict $text] || [string match -nocase *inf* $text]
            || [string match -nocase *nan* $text]} {
        error "$what in $path reads '$text', not a number"
    }
    return $text
}

# Worst setup and hold slack from OpenSTA's report_worst_slack lines. A
# slack of 1e29 or more is OpenSTA's mark for no constrained path.
proc seqflow::read_slacks {path} {
    set text [read_text $path]
    set slacks [dict create]
    foreach {key type} {setup max hold min} {
        set found [regexp -all -inline -line "^worst slack $type (\\S+)\\s*$" $text]
        if {[llength $found] != 2} {
            error "expected one 'worst slack $type' line in $path, found [expr {[llength $found] / 2}]"
        }
        set value [number [lindex $found 1] "worst slack $type" $path]
        if {abs($value) >= 1e29} {
            error "worst slack $type in $path has no constrained path"
        }
        dict set slacks $key $value
    }
    return $slacks
}

# The count on the last line of the log that carries tag. A last line that
# does not read as a whole number fails, and is never skipped.
proc seqflow::last_count {text tag pattern path} {
    set lines [lsearch -all -inline -glob [split $text \n] "*$tag*"]
    if {[llength $lines] == 0} {
        error "no $tag line in $path"
    }
    set line [lindex $lines end]
    if {![regexp $pattern $line -> count] || ![string is integer -strict $count]} {
        error "cannot read the count of '[string trim $line]' in $path"
    }
    return $count
}

# The detailed router's last violation count, the entries of its DRC
# report and the antenna check's last net count. The larger of the first
# two is taken, so that a report and a log that disagree never pass.
proc seqflow::read_route_violations {log report} {
    set text [read_text $log]
    if {![regexp {Complete detail routing} $text]} {
        error "detailed routing did not complete in $log"
    }
    set routed  [last_count $text DRT-0199 {Number of violations = (\S+?)\.?\s*$} $log]
    set antenna [last_count $text ANT-0002 {Found (\S+) net violations} $log]
    set entries [llength [regexp -all -line -inline {^\s*violation type:} [read_text $report]]]
    return [dict create router [expr {max($routed, $entries)}] antenna $antenna]
}

# Markers in KLayout's report database of the GDS. A database cut off
# before its item list closes fails.
proc seqflow::read_drc {path} {
    set text [read_text $path]
    if {![regexp {<report-database>} $text]
            || ![regexp {</items>\s*</report-database>\s*$|<items/>\s*</report-database>\s*$} $text]} {
        error "no complete item list in $path"
    }
    return [llength [regexp -all -inline {<item>} $text]]
}

# Every kind of violation counts against the routed block.
proc seqflow::route_total {violations} {
    set total 0
    dict for {kind count} $violations {
        if {![string is integer -strict $count] || $count < 0} {
            error "$kind violations read '$count'"
        }
        incr total $count
    }
    if {[dict size $violations] == 0} {
        error "no violation count read"
    }
    return $total
}

# Least value of key over a dict of corners, with the corner that gave it.
proc seqflow::worst {corners key} {
    set least ""
    set where ""
    dict for {corner slacks} $corners {
        set value [dict get $slacks $key]
        if {$least eq "" || $value < $least} {
            set least $value
            set where $corner
        }
    }
    if {$least eq ""} {
        error "no corner timed"
    }
    return [list $least $where]
}

# ============================================================================
# Flow
# ============================================================================

proc seqflow::tail {path {lines 30}} {
    if {[catch {read_text $path} text]} {
        return ""
    }
    return [join [lrange [split [string trimright $text] \n] end-[expr {$lines - 1}] end] \n]
}

# The flow's Makefile is named with -f from the work folder rather than
# entered with -C, so that whatever its tools write into the folder they
# run in stays under build/.
proc seqflow::make_arguments {} {
    variable config
    variable work
    variable threads
    return [list -f [file join $::env(FLOW_HOME) Makefile] DESIGN_CONFIG=$config \
                WORK_HOME=[file join $work orfs] NUM_CORES=$threads]
}

# Values of the flow's own variables, so that corners and paths are read
# from config.mk and never written twice.
proc seqflow::flow_variables {names} {
    set targets {}
    foreach name $names {
        lappend targets print-$name
    }
    set output [exec -ignorestderr make -s {*}[make_arguments] {*}$targets]
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+): (.*)$} $line -> name value]} {
            dict set values $name [string trim $value]
        }
    }
    foreach name $names {
        if {![dict exists $values $name] || [dict get $values $name] eq ""} {
            error "the flow gives no value for $name"
        }
    }
    return $values
}

# Every tool writes under the work folder. openroad's GUI library writes to
# XDG_RUNTIME_DIR and KLayout to HOME, so both are pointed there too.
proc seqflow::prepare {} {
    variable work
    if {![info exists ::env(FLOW_HOME)] || $::env(FLOW_HOME) eq ""} {
        set ::env(FLOW_HOME) /opt/orfs/flow
    }
    if {![file isfile [file join $::env(FLOW_HOME) Makefile]]} {
        error "no OpenROAD flow scripts at $::env(FLOW_HOME)"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    foreach tool {make openroad yosys klayout} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on PATH"
        }
    }

    file delete -force $work
    foreach folder {home runtime tmp timing orfs} {
        file mkdir [file join $work $folder]
    }
    file attributes [file join $work runtime] -permissions 0700
    set ::env(HOME)            [file join $work home]
    set ::env(XDG_RUNTIME_DIR) [file join $work runtime]
    set ::env(TMPDIR)          [file join $work tmp]

    # A calling make must not hand its jobs to the flow's own.
    foreach name {MAKEFLAGS MFLAGS} {
        unset -nocomplain ::env($name)
    }
    cd $work
}

proc seqflow::run_flow {} {
    variable work
    set log [file join $work flow.log]
    set start [clock seconds]
    if {[catch {exec make {*}[make_arguments] finish drc >& $log}]} {
        puts stderr [tail $log]
        error "the flow failed, see $log"
    }
    return [expr {[clock seconds] - $start}]
}

proc seqflow::time_corner {corner liberty results rules} {
    variable work
    variable sdc
    variable timing
    variable threads
    variable rc_scale
    if {![dict exists $rc_scale $corner]} {
        error "no parasitic scale for corner $corner"
    }
    set ::env(SEQ_RESULTS)  $results
    set ::env(SEQ_CORNER)   $corner
    set ::env(SEQ_LIBERTY)  $liberty
    set ::env(SEQ_SDC)      $sdc
    set ::env(SEQ_RULES)    $rules
    set ::env(SEQ_RC_SCALE) [dict get $rc_scale $corner]
    set ::env(SEQ_OUT)      [file join $work timing]
    set log [file join $work timing $corner.log]
    if {[catch {exec openroad -no_init -exit -threads $threads $timing >& $log}]} {
        puts stderr [tail $log]
        error "timing at the $corner corner failed, see $log"
    }
    return [read_slacks $log]
}

proc seqflow::main {} {
    prepare
    set names {CORNERS RESULTS_DIR LOG_DIR REPORTS_DIR RCX_RULES}
    set values [flow_variables $names]
    foreach corner [dict get $values CORNERS] {
        lappend names [string toupper $corner]_LIB_FILES
    }
    set values [flow_variables $names]

    set seconds [run_flow]

    set violations [read_route_violations \
                        [file join [dict get $values LOG_DIR] 5_2_route.log] \
                        [file join [dict get $values REPORTS_DIR] 5_route_drc.rpt]]
    dict set violations gds_drc [read_drc [file join [dict get $values REPORTS_DIR] 6_drc.lyrdb]]

    set corners [dict create]
    foreach corner [dict get $values CORNERS] {
        dict set corners $corner [time_corner $corner \
                                      [dict get $values [string toupper $corner]_LIB_FILES] \
                                      [dict get $values RESULTS_DIR] [dict get $values RCX_RULES]]
    }
    foreach corner {slow fast} {
        if {![dict exists $corners $corner]} {
            error "the flow has no $corner corner"
        }
    }

    dict for {corner slacks} $corners {
        puts "setup_slack_${corner}_ns = [dict get $slacks setup]"
        puts "hold_slack_${corner}_ns = [dict get $slacks hold]"
    }
    dict for {kind count} $violations {
        puts "${kind}_violations = $count"
    }
    puts "flow_seconds = $seconds"
    puts "route_violations = [route_total $violations]"
    puts "setup_slack_ns = [lindex [worst $corners setup] 0]"
    puts "hold_slack_ns = [lindex [worst $corners hold] 0]"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {seqflow::main} message]} {
        puts stderr "seq_flow.tcl: $message"
        exit 1
    }
}
