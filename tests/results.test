# ----------------------------------------------------------------------------
# results.test : README results table copy
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here   [file dirname [file normalize [info script]]]

# scratch files under build/, out of the tree
configure -tmpdir [file join [file dirname $here] build tests]

set script [file join $here .. scripts results.tcl]

proc write {name text} {
    set path [file join [temporaryDirectory] $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set header "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"

set config [write config.toml "\[\[spec\]\]\nname   = \"gain\"\nfigure = \"cell.gain_db\"\nmin    = 12\nabout  = \"Gain\"\n\n\[\[spec\]\]\nname   = \"swing\"\nfigure = \"cell.swing_mv\"\nabout  = \"Swing\"\n"]

test results-copy {the table replaces whatever stood between the markers, with each row's figure} -body {
    set table [write table.md "${header}| Swing | at least 500 | 700 | mV | tt | 700 | 900 | met on the schematic |\n| Gain | at least 12 | 12.5 | dB | ff_hot | 12.5 | 16.7 | met on the schematic |\n"]
    set readme [write readme.md "# Title\n<!-- results begin -->\nold row\n<!-- results end -->\nafter\n"]
    exec tclsh $script $table $readme $config
    set channel [open $readme r]
    set text [read $channel]
    close $channel
    list [string match "*| Gain | cell.gain_db | at least 12 | 12.5 |*" $text] [string match "*| Swing | cell.swing_mv | at least 500 |*" $text] \
        [string match "*old row*" $text] [string match "*\nafter\n" $text]
} -result {1 1 0 1}

test results-unknown-row {a row that no configuration describes fails} -body {
    set table [write table.md "${header}| Speed | at least 1 | 2 | GHz | tt | 2 | 2 | met on the schematic |\n"]
    exec tclsh $script $table [write readme.md "<!-- results begin -->\n<!-- results end -->\n"] $config
} -returnCodes error -match glob -result {*no \[\[spec\]\] row is about 'Speed'*}

test results-missing {a missing table fails} -body {
    exec tclsh $script [file join [temporaryDirectory] none.md] [write readme.md "<!-- results begin -->\n<!-- results end -->\n"]
} -returnCodes error -match glob -result {*no results table*}

test results-garbled {a table without the header fails} -body {
    exec tclsh $script [write table.md "row = 1\n"] [write readme.md "<!-- results begin -->\n<!-- results end -->\n"]
} -returnCodes error -match glob -result {*results header*}

test results-no-markers {a README without markers fails} -body {
    exec tclsh $script [write table.md "${header}| Gain | b | c | d | e | f | g | h |\n"] [write readme.md "# Title\n"] $config
} -returnCodes error -match glob -result {*no results markers*}

foreach name {config.toml table.md readme.md} {
    removeFile $name
}
cleanupTests
