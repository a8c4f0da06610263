# ----------------------------------------------------------------------------
# spice.tcl : runs an ngspice deck inside a signoff command bench
# ----------------------------------------------------------------------------
# A command bench gets the models, corner and mismatch seed in
# $SIGNOFF_HEADER and the blocks it lists in $SIGNOFF_NETLIST, and works in
# $SIGNOFF_DIR. ngspice is started there with signoff's own start-up lines,
# which change the results of a plain run.

source [file join [file dirname [info script]] fit.tcl]

namespace eval spice {}

proc spice::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; run this bench under signoff"
    }
    return $::env($name)
}

# Writes text as NAME.sp in the run folder and runs it. Any error or a
# missing output fails; returns the log.
proc spice::simulate {name text outputs} {
    set directory [env SIGNOFF_DIR]
    set channel [open [file join $directory .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $channel
    set channel [open [file join $directory $name.sp] w]
    puts $channel $text
    close $channel
    foreach output $outputs {
        file delete -force [file join $directory $output]
    }
    set status [catch {exec sh -c "cd '$directory' && ngspice -b $name.sp > $name.log 2>&1"} message]
    set channel [open [file join $directory $name.log] r]
    set log [read $channel]
    close $channel
    if {$status} {
        error "ngspice failed on $name.sp: $message"
    }
    foreach line [split $log "\n"] {
        if {[regexp -nocase {^\s*(error|fatal)|singular matrix|timestep too small|simulation\(s\) aborted} $line]} {
            error "ngspice reported in $name.log: [string trim $line]"
        }
    }
    foreach output $outputs {
        if {![file exists [file join $directory $output]]} {
            error "$name.sp did not write $output"
        }
    }
    return $log
}

# A name = value line that a deck echoed into its log
proc spice::logged {log name} {
    if {![regexp -line "^$name = (\\S+)\\s*\$" $log -> value] || ![fit::is_number $value]} {
        error "the log gives no value for $name"
    }
    return $value
}
