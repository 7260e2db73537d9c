# ===========================================================================
# finepair_post.test - fine-pair record measurement
# ===========================================================================
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts finepair_post.tcl]
set cases [file join [file dirname [info script]] cases]

# Synthetic record: 250 clocks of 62.5 ns. fa falls at 25 ns of each clock,
# fb at 56.25 ns. ia is held at k nA after the k-th A fall and jumps to
# -5 uA while fa is high; ib is held at -2 uA throughout.
proc record {clocks} {
    set time {}
    set fas {}
    set fbs {}
    set ia {}
    set ib {}
    for {set k 0} {$k < $clocks} {incr k} {
        set t0 [expr {$k * 62.5e-9}]
        foreach {offset a b} {0 0 0  13e-9 1.8 0  24.9e-9 1.8 0  25.1e-9 0 0
                              44e-9 0 1.8  56.1e-9 0 1.8  56.4e-9 0 0} {
            lappend time [expr {$t0 + $offset}]
            lappend fas $a
            lappend fbs $b
            lappend ia [expr {$a > 1 ? -5e-6 : ($offset > 25e-9 ? ($k + 1) * 1e-9 : $k * 1e-9)}]
            lappend ib -2e-6
        }
    }
    return [dict create time $time fas $fas fbs $fbs ia $ia ib $ib]
}

test measure-known {largest, first and last averages} -body {
    set result [finepair::measure [record 250] {start 0 period 62.5e-9}]
    list [dict get $result finepair_clocks] \
        [format %.3f [dict get $result finepair_max_ua]] \
        [format %.4f [dict get $result finepair_first_ua]] \
        [format %.4f [dict get $result finepair_last_ua]]
} -result {249 2.000 1.0252 1.1002}

test measure-start {fine sub-phases before start are left out} -body {
    set result [finepair::measure [record 250] {start 2.5e-6 period 62.5e-9}]
    list [dict get $result finepair_clocks] \
        [format %.3f [dict get $result finepair_max_ua]] \
        [format %.5f [dict get $result finepair_first_ua]] \
        [format %.5f [dict get $result finepair_last_ua]]
} -result {209 2.000 1.04525 1.10025}

test measure-sign {a negative held current counts by its size} -body {
    set data [record 250]
    dict set data ib [lmap v [dict get $data ib] {expr {-$v}}]
    format %.3f [dict get [finepair::measure $data {start 0 period 62.5e-9}] finepair_max_ua]
} -result 2.000

test measure-edge {reading at the rise instead of the fall would see -5 uA} -body {
    set data [record 250]
    set ia [dict get $data ia]
    dict set data ib [lrepeat [llength $ia] 0.0]
    format %.3f [dict get [finepair::measure $data {start 0 period 62.5e-9}] finepair_max_ua]
} -result 0.250

test measure-short {too few fine sub-phases fail} -body {
    finepair::measure [record 150] {start 0 period 62.5e-9}
} -returnCodes error -match glob -result {*need at least 200*}

test measure-column {a missing column fails} -body {
    set data [record 250]
    dict unset data ib
    finepair::measure $data {start 0 period 62.5e-9}
} -returnCodes error -match glob -result {*no column ib*}

test settings-missing {a missing setup file fails} -body {
    finepair::settings [file join $cases no_such_finepair_setup.txt]
} -returnCodes error -match glob -result {*cannot read*}

test settings-garbled {a garbled setup line fails} -body {
    finepair::settings [file join $cases offset_setup_garbled.txt]
} -returnCodes error -match glob -result {*garbled*}

cleanupTests
