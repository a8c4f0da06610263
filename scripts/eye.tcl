#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# eye.tcl : eye width and height of a PRBS7 record
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] wave.tcl]
source [file join [file dirname [info script]] prbs.tcl]
source [file join [file dirname [info script]] options.tcl]

namespace eval eye {
    variable steps 64
}

# Inner opening at one sampling delay, with bit k sampled at
# start + k*ui + delay. Returns {lowest_one highest_zero}, or {} where the
# record ends first.
proc eye::levels {times values bits start ui delay} {
    set lowest_one Inf
    set highest_zero -Inf
    set end [lindex $times end]
    set index 0
    foreach bit $bits {
        set time [expr {$start + $index * $ui + $delay}]
        incr index
        if {$time > $end} {
            return {}
        }
        set value [wave::at $times $values $time]
        if {$bit} {
            set lowest_one [expr {min($lowest_one, $value)}]
        } else {
            set highest_zero [expr {max($highest_zero, $value)}]
        }
    }
    return [list $lowest_one $highest_zero]
}

# Sweeps the delay over max_delay in ui/steps and returns {width_ui height_v}.
# The height is the largest inner opening. The width is the longest run of
# delays at which every one lies above and every zero below the slicer's
# 0 V threshold, so a wrong bit alignment, closed everywhere, adds nothing.
proc eye::measure {times values bits start ui max_delay} {
    variable steps
    set step [expr {$ui / $steps}]
    set count [expr {int(round($max_delay / $step))}]
    set height -Inf
    set run 0
    set longest 0
    for {set index 0} {$index < $count} {incr index} {
        set levels [levels $times $values $bits $start $ui [expr {$index * $step}]]
        if {$levels eq ""} {
            error "the record ends before the last bit at delay [expr {$index * $step}]"
        }
        lassign $levels lowest_one highest_zero
        set height [expr {max($height, $lowest_one - $highest_zero)}]
        if {$lowest_one > 0 && $highest_zero < 0} {
            incr run
            if {$index == 0 || $index == $count - 1} {
                error "the open eye touches the end of the delay sweep; widen -max_delay"
            }
        } else {
            set run 0
        }
        set longest [expr {max($longest, $run)}]
    }
    return [list [expr {min(1.0, $longest / double($steps))}] $height]
}

proc eye::main {arguments} {
    set path [lindex $arguments 0]
    set options [options::parse {-stimulus "" -bits 254 -max_delay 3 -signal vdiff} [lrange $arguments 1 end] \
                     "eye.tcl FILE -stimulus FILE ?-bits N? ?-max_delay UI? ?-signal NAME?"]
    set timing [prbs::timing [dict get $options -stimulus]]
    set ui [dict get $timing ui]
    set table [wave::read $path]
    set times [wave::column $table time]
    set values [wave::column $table [dict get $options -signal]]
    set bits [prbs::prbs7 [dict get $options -bits]]
    lassign [measure $times $values $bits [dict get $timing pattern_start] $ui \
                 [expr {[dict get $options -max_delay] * $ui}]] width height
    puts [format "width_ui = %.4f" $width]
    puts [format "height_mv = %.2f" [expr {$height * 1000.0}]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {eye::main $argv} message]} {
        puts stderr "eye.tcl: $message"
        exit 1
    }
}
