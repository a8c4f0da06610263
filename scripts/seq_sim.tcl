#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# seq_sim.tcl : sequencer testbench and reset test in Icarus
# ----------------------------------------------------------------------------

namespace eval seq_sim {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# The one line "name = N" of a run's output, N a count. A missing, repeated
# or garbled line is an error, never a zero.
proc seq_sim::figure {text name} {
    set found {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![regexp "^[string map {. \\.} $name]\\s*=\\s*(.*)\$" $line -> value]} {
            continue
        }
        if {![regexp {^[0-9]+$} $value]} {
            error "garbled line '$line'"
        }
        lappend found [scan $value %d]
    }
    if {[llength $found] == 0} {
        error "no '$name = N' line in the output"
    }
    if {[llength $found] > 1} {
        error "[llength $found] lines give $name"
    }
    return [lindex $found 0]
}

# Runs a tool and returns its output, with stderr folded in. A non-zero exit
# is an error that carries the output.
proc seq_sim::run {args} {
    if {[catch {exec {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "[file tail [lindex $args 0]] exited with status [lindex $code 2]:\n$output"
        }
        if {[lindex $code 0] ne "NONE"} {
            error "[file tail [lindex $args 0]] failed: $output"
        }
    }
    return $output
}

proc seq_sim::compile {work name top sources} {
    set image [file join $work $name.vvp]
    file delete $image
    set output [run iverilog -g2012 -o $image -s $top {*}$sources]
    if {[string trim $output] ne ""} {
        puts $output
    }
    if {![file exists $image]} {
        error "iverilog wrote no $image"
    }
    return $image
}

# The case lines go to the log as they are. The figure is printed once,
# by main. Further arguments go to vvp as plusargs.
proc seq_sim::simulate {work image name args} {
    set output [run vvp -n $image {*}$args]
    set channel [open [file join $work [file rootname [file tail $image]].log] w]
    puts -nonewline $channel $output
    close $channel
    foreach line [split $output \n] {
        if {![regexp "^\\s*$name\\s*=" $line] && [string trim $line] ne ""} {
            puts $line
        }
    }
    return [figure $output $name]
}

proc seq_sim::main {} {
    variable root
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set work $::env(SIGNOFF_DIR)
    } else {
        set work [file join $root build seq_sim]
    }
    file mkdir $work

    set rtl      [file join $root rtl sequencer.sv]
    set bench    [file join $root bench seq]
    set detector [file join $bench light_detector_model.sv]
    set model    [lsort [glob -nocomplain -directory [file join $root model] *.sv]]
    if {[llength $model] == 0} {
        error "no receiver model in [file join $root model]"
    }

    set params [file join $bench receiver_params_tt.txt]
    if {![file readable $params]} {
        error "the receiver's parameters $params are missing (make model-params)"
    }

    # logic cases, then the data cases with the receiver model at tt
    set image [compile $work seq_bench seq_bench [list $rtl $detector [file join $bench seq_bench.sv]]]
    set failures [simulate $work $image failures]
    set image [compile $work seq_data seq_bench \
                   [concat -DRECEIVER_MODEL [list $rtl $detector] $model [list [file join $bench seq_bench.sv]]]]
    incr failures [simulate $work $image failures +model_params=$params]

    # reset test
    set image [compile $work seq_reset seq_reset [list $rtl [file join $bench seq_reset.sv]]]
    set unknown [simulate $work $image unknown_outputs]

    puts "failures = $failures"
    puts "unknown_outputs = $unknown"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {seq_sim::main} message]} {
        puts stderr "seq_sim.tcl: $message"
        exit 1
    }
}
