# ----------------------------------------------------------------------------
# values.tcl : rows of a sign-off run's spec/values.csv
# ----------------------------------------------------------------------------

namespace eval values {}

# One {row where value} a line after the header. The place column is
# quoted where it holds a comma ("tt, 3sigma of 30 samples").
proc values::read {path} {
    if {![file readable $path]} {
        error "values file $path is missing"
    }
    set channel [open $path r]
    set lines [split [string trim [::read $channel]] "\n"]
    close $channel
    set found {}
    foreach line [lrange $lines 1 end] {
        if {![regexp {^([^,]+),("[^"]*"|[^,]*),([^,]*),} $line -> name where value]} {
            error "values file $path: cannot read '$line'"
        }
        lappend found [list $name [string trim $where \"] $value]
    }
    return $found
}
