# ----------------------------------------------------------------------------
# prbs.tcl : PRBS7 sequence shared by stimulus and measurements
# ----------------------------------------------------------------------------

namespace eval prbs {}

# x^7 + x^6 + 1, register seeded with all ones
proc prbs::prbs7 {count} {
    set state 0x7f
    set bits {}
    for {set index 0} {$index < $count} {incr index} {
        set bit [expr {(($state >> 6) ^ ($state >> 5)) & 1}]
        set state [expr {(($state << 1) | $bit) & 0x7f}]
        lappend bits $bit
    }
    return $bits
}
