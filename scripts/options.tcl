# ----------------------------------------------------------------------------
# options.tcl : command-line options of the measurement scripts
# ----------------------------------------------------------------------------

namespace eval options {}

# Lays the -key value pairs over the defaults. A default of "" marks an
# option that must be given; usage is the message for a missing one.
proc options::parse {defaults arguments usage} {
    set options $defaults
    if {[llength $arguments] % 2} {
        error "option [lindex $arguments end] has no value"
    }
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "unknown option $key"
        }
        dict set options $key $value
    }
    dict for {key value} $options {
        if {$value eq ""} {
            error "usage: $usage"
        }
    }
    return $options
}
