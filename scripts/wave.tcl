# ----------------------------------------------------------------------------
# wave.tcl : waveform tables written by ngspice wrdata
# ----------------------------------------------------------------------------

namespace eval wave {}

# Read a table written with wr_singlescale and wr_vecnames: one header line
# of vector names, then one row of numbers a time point. Returns a dict of
# column name to list of values. Any line that is not all numbers fails.
proc wave::read {path} {
    if {![file readable $path]} {
        error "waveform file $path is missing"
    }
    set channel [open $path r]
    set lines [split [string trim [::read $channel]] "\n"]
    close $channel

    set names [string tolower [string trim [lindex $lines 0]]]
    if {[llength $names] < 2} {
        error "waveform file $path has no header of vector names"
    }
    foreach name $names {
        dict set table $name {}
    }

    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [string trim $line]
        if {[llength $values] != [llength $names]} {
            error "waveform file $path, line $row: [llength $values] values for [llength $names] columns"
        }
        foreach name $names value $values {
            if {![regexp $number $value]} {
                error "waveform file $path, line $row: '$value' is not a number"
            }
            dict lappend table $name $value
        }
    }
    if {$row < 3} {
        error "waveform file $path holds no time points"
    }
    return $table
}

proc wave::column {table name} {
    set name [string tolower $name]
    if {![dict exists $table $name]} {
        error "waveform has no column $name (has [dict keys $table])"
    }
    return [dict get $table $name]
}

# Linear interpolation in a sorted time list
proc wave::at {times values time} {
    set last [expr {[llength $times] - 1}]
    if {$time < [lindex $times 0] || $time > [lindex $times $last]} {
        error "time $time lies outside the waveform"
    }
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Times at which a column crosses the threshold upwards
proc wave::rises {times values threshold} {
    set found {}
    set previous [lindex $values 0]
    set previousTime [lindex $times 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$previous < $threshold && $value >= $threshold} {
            lappend found [expr {$previousTime + ($threshold - $previous) * ($time - $previousTime) / ($value - $previous)}]
        }
        set previous $value
        set previousTime $time
    }
    return $found
}
