# ----------------------------------------------------------------------------
# schematic_bench.test : a deck run with every block from its schematic
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

configure -tmpdir [file join $root build tests]
file mkdir [temporaryDirectory]

source [file join $root scripts schematic_bench.tcl]

set deck [file join $root bench offset.sp]
set text [schematic_bench::deck_text $deck [list [file join $root cells tia.spice]] \
    /run/header.spice /run/cells.spice {vdd 1.62}]
set lines [split $text "\n"]

test title-first {the deck's title stays its first line} -body {
    lindex $lines 0
} -result {offset : residual output offset in the dark, loop closed}

test header-netlist-schematics {signoff's header and netlist, then the drawn blocks' schematics} -body {
    lrange $lines 1 3
} -result [list ".include /run/header.spice" ".include /run/cells.spice" ".include [file join $root cells tia.spice]"]

test relative-includes {the deck's own includes become absolute} -body {
    lsearch -inline -all $lines ".include*lomfiberfrontend.spice"
} -result [list ".include [file join $root cells lomfiberfrontend.spice]"]

test corner-supply {the deck's supply takes the corner's value} -body {
    lsearch -inline -all -regexp $lines {^\.param vdd}
} -result {{.param vdd = 1.62}}

test figures-read {each named figure is read from the log} -body {
    schematic_bench::figures "ngspice\nvos_mv = -1.282901000e+00\nlight_raw = 0\n" {vos_mv light_raw}
} -result {vos_mv -1.282901000e+00 light_raw 0}

test figures-missing {a figure that the log does not give fails} -body {
    schematic_bench::figures "vos = -1.2e-3\n" vos_mv
} -returnCodes error -result {the log gives no value for vos_mv}

test figures-garbled {a figure that is no number fails} -body {
    schematic_bench::figures "vos_mv = nan\n" vos_mv
} -returnCodes error -result {the log gives no value for vos_mv}

test outside-signoff {run outside signoff, the bench fails on its environment} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    set code [catch {schematic_bench::main [list -deck $deck -schematics [file join $root cells tia.spice] -print vos_mv]} message]
    array set ::env $saved
    list $code $message
} -result {1 {SIGNOFF_HEADER is not set; run this bench under signoff}}

cleanupTests
