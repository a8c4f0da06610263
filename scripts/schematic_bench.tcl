#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# schematic_bench.tcl : a bench deck with every block from its schematic
# ----------------------------------------------------------------------------
# signoff runs a deck bench on the drawn blocks' extractions. A row that
# the specification states on the schematic runs its deck here instead, as
# a command bench: signoff's header (models, corner, mismatch seed), its
# netlist of the blocks that the bench lists (schematics), and the
# schematics of the drawn blocks, named on the command line. The deck's
# .param lines that signoff sets (vdd) take the corner's value, its
# relative includes are made absolute, and the figures named by -print are
# passed on as "name = value"; a figure that the log does not give fails.
#
#   tclsh scripts/schematic_bench.tcl -deck bench/offset.sp \
#       -schematics {cells/tia.spice ...} -print {vos_mv light_raw}

source [file join [file dirname [info script]] options.tcl]
source [file join [file dirname [info script]] spice.tcl]

namespace eval schematic_bench {}

# The deck as run: its title, then signoff's header and netlist and the
# drawn blocks' schematics, then its own lines. A name in settings (lower
# case) replaces the value of the deck's .param line of that name.
proc schematic_bench::deck_text {deck schematics header netlist settings} {
    set channel [open $deck r]
    set lines [split [read $channel] "\n"]
    close $channel
    set folder [file dirname [file normalize $deck]]
    set out [list [lindex $lines 0] ".include $header" ".include $netlist"]
    foreach path $schematics {
        lappend out ".include [file normalize $path]"
    }
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)\s*$} $line -> path]} {
            set line ".include [file normalize [file join $folder $path]]"
        } elseif {[regexp -nocase {^\s*\.param\s+(\w+)\s*=} $line -> name]
                  && [dict exists $settings [string tolower $name]]} {
            set line ".param $name = [dict get $settings [string tolower $name]]"
        }
        lappend out $line
    }
    return [join $out "\n"]
}

# The value of each name in the log's "name = value" lines, in order
proc schematic_bench::figures {log names} {
    set result {}
    foreach name $names {
        lappend result $name [spice::logged $log $name]
    }
    return $result
}

proc schematic_bench::main {arguments} {
    set options [options::parse {-deck "" -schematics "" -print ""} $arguments \
        "schematic_bench.tcl -deck DECK -schematics {FILE ...} -print {NAME ...}"]
    set deck [dict get $options -deck]
    foreach path [list $deck {*}[dict get $options -schematics]] {
        if {![file readable $path]} {
            error "$path is missing"
        }
    }
    set text [deck_text $deck [dict get $options -schematics] \
        [spice::env SIGNOFF_HEADER] [spice::env SIGNOFF_NETLIST] \
        [dict create vdd [spice::env SIGNOFF_VDD]]]
    set log [spice::simulate [file rootname [file tail $deck]] $text {}]
    foreach {name value} [figures $log [dict get $options -print]] {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {schematic_bench::main $argv} message]} {
        puts stderr "schematic_bench: $message"
        exit 1
    }
}
