# ----------------------------------------------------------------------------
# synth.tcl : synthetic NRZ records with known eyes
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] .. scripts prbs.tcl]

namespace eval synth {}

# NRZ of the given bits from start, ui per bit, levels +/-amplitude, linear
# edges of rise seconds centred on delay after each boundary. Rising edges
# come late by skew. Overrides maps a bit index to its own level.
proc synth::nrz {bits start ui amplitude delay rise {skew 0} {overrides {}}} {
    set points [list [list 0.0 [expr {-$amplitude}]]]
    set level [expr {-$amplitude}]
    set index 0
    foreach bit $bits {
        set target [expr {$bit ? $amplitude : -$amplitude}]
        if {[dict exists $overrides $index]} {
            set target [dict get $overrides $index]
        }
        set centre [expr {$start + $index * $ui + $delay + ($target > $level ? $skew : 0)}]
        lappend points [list [expr {$centre - $rise / 2}] $level]
        lappend points [list [expr {$centre + $rise / 2}] $target]
        set level $target
        incr index
    }
    lappend points [list [expr {$start + ($index + 4) * $ui}] $level]
    return $points
}

# Writes a wrdata-style table; columns is a list of name and point list
# pairs, each resampled on the union of their times.
proc synth::write {path columns} {
    set times {}
    foreach {name points} $columns {
        foreach point $points {
            lappend times [lindex $point 0]
        }
    }
    set times [lsort -real -unique $times]
    set channel [open $path w]
    set names {time}
    foreach {name points} $columns {
        lappend names $name
    }
    puts $channel $names
    foreach time $times {
        set row [list $time]
        foreach {name points} $columns {
            lappend row [value $points $time]
        }
        puts $channel $row
    }
    close $channel
}

proc synth::value {points time} {
    set previous [lindex $points 0]
    foreach point $points {
        lassign $point t v
        if {$t >= $time} {
            lassign $previous t0 v0
            if {$t == $t0} {
                return $v
            }
            return [expr {$v0 + ($v - $v0) * ($time - $t0) / ($t - $t0)}]
        }
        set previous $point
    }
    return [lindex $points end 1]
}

# A logic level stepping from 0 to vdd at rise and back at fall
proc synth::step {vdd rise {fall 1.0}} {
    return [list [list 0.0 0.0] [list $rise 0.0] [list [expr {$rise + 1e-10}] $vdd] \
                [list $fall $vdd] [list [expr {$fall + 1e-10}] 0.0] [list 1.0 0.0]]
}
