# ----------------------------------------------------------------------------
# eye.test : eye measurement on records with known eyes
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]

# scratch files under build/, out of the tree
configure -tmpdir [file join [file dirname $here] build tests]

source [file join $here synth.tcl]
source [file join $here .. scripts eye.tcl]

set ui      4e-9
set start   100e-9
set bits    [prbs::prbs7 254]
set record  [file join [temporaryDirectory] eye_record.txt]
set stimulus [file join [temporaryDirectory] eye_stimulus.inc]
set script  [file join $here .. scripts eye.tcl]

# command-line runs take their timing from a stimulus made by the generator
exec tclsh [file join $here .. scripts prbs7_pwl.tcl] -name eye_stimulus -start $start -bits [llength $bits] > $stimulus
set grid    [expr {1.0 / $eye::steps}]

proc measure_record {points} {
    global ui start bits record
    synth::write $record [list vdiff $points]
    set table [wave::read $record]
    set result [eye::measure [wave::column $table time] [wave::column $table vdiff] $bits $start $ui [expr {3 * $ui}]]
    return [list [lindex $result 0] [expr {1000 * [lindex $result 1]}]]
}

# Within one delay step in width and 1 mV in height
proc near {measured width height} {
    global grid
    lassign $measured got_width got_height
    if {abs($got_width - $width) <= $grid && abs($got_height - $height) <= 1.0} {
        return ok
    }
    return "width $got_width height $got_height"
}

# Bit indices of an isolated one (010) and an isolated zero (101)
proc isolated {bit} {
    global bits
    set found {}
    for {set index 1} {$index < [llength $bits] - 1} {incr index} {
        if {[lindex $bits $index] == $bit && [lindex $bits $index-1] != $bit && [lindex $bits $index+1] != $bit} {
            lappend found $index
        }
    }
    return $found
}

# clean and skewed eyes
test eye-clean {full-swing NRZ gives twice the amplitude and a full UI} -body {
    near [measure_record [synth::nrz $bits $start $ui 0.2 1.3e-9 0.5e-9]] 1.0 400.0
} -result ok

test eye-skew {rising edges 1 ns late close a quarter of the UI} -body {
    near [measure_record [synth::nrz $bits $start $ui 0.2 1.3e-9 0.5e-9 1e-9]] 0.75 400.0
} -result ok

test eye-offset {a 100 mV offset on 2 ns edges moves the crossings 1 ns apart} -body {
    set points {}
    foreach point [synth::nrz $bits $start $ui 0.2 1.3e-9 2e-9] {
        lappend points [list [lindex $point 0] [expr {[lindex $point 1] + 0.1}]]
    }
    near [measure_record $points] 0.75 400.0
} -result ok

# worst one and zero in both orders
test eye-weak-one-early {an isolated one at 0.1 V early in the record} -body {
    set index [lindex [isolated 1] 0]
    near [measure_record [synth::nrz $bits $start $ui 0.2 1.3e-9 0.5e-9 0 [dict create $index 0.1]]] \
        [expr {1.0 - 2 * 0.0833e-9 / $ui}] 300.0
} -result ok

test eye-weak-one-late {an isolated one at 0.1 V late in the record} -body {
    set index [lindex [isolated 1] end]
    near [measure_record [synth::nrz $bits $start $ui 0.2 1.3e-9 0.5e-9 0 [dict create $index 0.1]]] \
        [expr {1.0 - 2 * 0.0833e-9 / $ui}] 300.0
} -result ok

test eye-zero-then-one {a high zero early and a weak one late} -body {
    set zero [lindex [isolated 0] 0]
    set one [lindex [isolated 1] end]
    near [measure_record [synth::nrz $bits $start $ui 0.2 1.3e-9 0.5e-9 0 [dict create $zero -0.1 $one 0.15]]] \
        [expr {1.0 - 2 * 0.0833e-9 / $ui}] 250.0
} -result ok

test eye-one-then-zero {a weak one early and a high zero late} -body {
    set one [lindex [isolated 1] 0]
    set zero [lindex [isolated 0] end]
    near [measure_record [synth::nrz $bits $start $ui 0.2 1.3e-9 0.5e-9 0 [dict create $one 0.15 $zero -0.1]]] \
        [expr {1.0 - 2 * 0.0833e-9 / $ui}] 250.0
} -result ok

# inverted output
test eye-inverted {an inverted record has no eye} -body {
    lassign [measure_record [synth::nrz $bits $start $ui -0.2 1.3e-9 0.5e-9]] width height
    list $width [expr {$height < 0}]
} -result {0.0 1}

# bad inputs
test eye-missing {a missing record fails} -body {
    exec tclsh $script [file join [temporaryDirectory] none.txt] -stimulus $stimulus
} -returnCodes error -match glob -result {*missing*}

test eye-garbled {a garbled line fails} -body {
    exec tclsh $script [file join $here cases garbled_wave.txt] -stimulus $stimulus
} -returnCodes error -match glob -result {*not a number*}

test eye-no-header {a record without vector names fails} -body {
    exec tclsh $script [file join $here cases headerless_wave.txt] -stimulus $stimulus
} -returnCodes error -match glob -result {*no header*}

test eye-short {a record that ends early fails} -body {
    synth::write $record [list vdiff [synth::nrz [lrange $bits 0 99] $start $ui 0.2 1.3e-9 0.5e-9]]
    exec tclsh $script $record -stimulus $stimulus
} -returnCodes error -match glob -result {*ends before*}

test eye-cli {the command prints both figures} -body {
    synth::write $record [list vdiff [synth::nrz $bits $start $ui 0.2 1.3e-9 0.5e-9]]
    exec tclsh $script $record -stimulus $stimulus
} -match regexp -result {width_ui = 1\.0000\nheight_mv = 400\.\d+}

test eye-no-stimulus-option {a missing -stimulus fails} -body {
    exec tclsh $script [file join $here cases garbled_wave.txt]
} -returnCodes error -match glob -result {*usage*}

test eye-stimulus-missing {a stimulus file that is not there fails} -body {
    synth::write $record [list vdiff [synth::nrz $bits $start $ui 0.2 1.3e-9 0.5e-9]]
    exec tclsh $script $record -stimulus [file join [temporaryDirectory] none.inc]
} -returnCodes error -match glob -result {*stimulus*missing*}

test eye-late-stimulus {a stimulus four bits late, beyond the delay sweep, finds no eye} -body {
    synth::write $record [list vdiff [synth::nrz [prbs::prbs7 270] $start $ui 0.2 1.3e-9 0.5e-9]]
    set late [file join [temporaryDirectory] late_stimulus.inc]
    exec tclsh [file join $here .. scripts prbs7_pwl.tcl] -name late -start [expr {$start + 4 * $ui}] -bits [llength $bits] > $late
    exec tclsh $script $record -stimulus $late
} -match regexp -result {width_ui = 0\.0000\n}

test eye-odd-option {an option without a value fails} -body {
    exec tclsh $script [file join $here cases garbled_wave.txt] -stimulus
} -returnCodes error -match glob -result {*has no value*}

removeFile eye_record.txt
removeFile eye_stimulus.inc
removeFile late_stimulus.inc
cleanupTests
