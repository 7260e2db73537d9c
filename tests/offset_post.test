# ===========================================================================
# offset_post.test - first-integrator offset from the y1 drift
# ===========================================================================
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts offset_post.tcl]
set cases [file join [file dirname [info script]] cases]

# The records come from cases/offset_cases.tcl: y1 = 12 uA at clock 4 and
# 36 uA at clock 12 for +3 uA, -8 uA and -24 uA for -2 uA.
proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance * max(1.0, abs($b))}
}

proc setup {{name offset_setup.txt}} {
    modpost::settings [file join $::cases $name] {start period clocks first last}
}

proc record {{name offset_wave.txt}} {
    wave::read [file join $::cases $name]
}

proc figure {data name {settings ""}} {
    if {$settings eq ""} {
        set settings [setup]
    }
    dict get [offsetpost::measure $data $settings] $name
}

proc scaled {data name factor} {
    dict set data $name [lmap value [dict get $data $name] {expr {$factor * $value}}]
    return $data
}

proc inverted {data name} {
    dict set data $name [lmap value [dict get $data $name] {expr {1.8 - $value}}]
    return $data
}

set base [record]

# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

test offset-positive {+3 uA per clock} -body {
    list [near [figure $base offset_ua] 3.0] [near [figure $base drift_ua] 3.0]
} -result {1 1}

test offset-negative {-2 uA per clock: y1 falls, the offset stays positive} -body {
    set data [record offset_wave_negative.txt]
    list [near [figure $data offset_ua] 2.0] [near [figure $data drift_ua] -2.0]
} -result {1 1}

test offset-span {clocks 4 to 8 give the same drift over a 4-clock span} -body {
    # y1 is 24 uA at clock 8.
    near [figure $base offset_ua [dict replace [setup] last 8]] 3.0
} -result 1

test run-directory {figures from a run folder} -setup {
    set directory [makeDirectory offsetrun]
    foreach name {offset_setup.txt offset_wave.txt} {
        file copy -force [file join $cases $name] $directory
    }
} -body {
    near [dict get [offsetpost::run $directory] offset_ua] 3.0
} -cleanup {
    removeDirectory offsetrun
} -result 1

# ---------------------------------------------------------------------------
# Signs and edges
# ---------------------------------------------------------------------------

test sign-swapped {mon1 of the wrong sign turns the drift over} -body {
    set data [scaled $base imon1 -1]
    list [near [figure $data offset_ua] 3.0] [near [figure $data drift_ua] -3.0]
} -result {1 1}

test copy-ratio {a 1:2 reading would halve y1; the copy is 1:4} -body {
    near [figure [scaled $base imon1 2] offset_ua] 6.0
} -result 1

test edge-fine-start {reading at the start of the fine sub-phase sees nothing} -body {
    # Inverting ph_f turns its falling edges into the rising ones, where mon1
    # shows zero in this record.
    figure [inverted $base phf] offset_ua
} -result 0.0

test edge-half {with the halves swapped, mon1 is read in the A half} -body {
    # The late record keeps enough clocks once bitclk is inverted; the bit
    # set in each B half then looks like the pattern one clock early.
    figure [inverted [record offset_wave_late.txt] bitclk] offset_ua
} -result 0.0

test pattern-late {a pattern that starts on clock 2 is aligned on} -body {
    # y1 = 55 uA at the fourth and 79 uA at the twelfth clock of the pattern
    near [figure [record offset_wave_late.txt] drift_ua] 3.0
} -result 1

test pattern-shifted {a pattern entered at its second bit fails} -body {
    figure [record offset_wave_shifted.txt] offset_ua
} -returnCodes error -match glob -result {*pattern*neither*}

# ---------------------------------------------------------------------------
# Bad inputs
# ---------------------------------------------------------------------------

test missing-wave {a missing record fails} -body {
    record no_such_wave.txt
} -returnCodes error -match glob -result {*cannot read*}

test missing-run {a run folder without settings fails} -setup {
    set directory [makeDirectory offsetempty]
    file copy -force [file join $cases offset_wave.txt] $directory
} -body {
    offsetpost::run $directory
} -cleanup {
    removeDirectory offsetempty
} -returnCodes error -match glob -result {*cannot read*}

test garbled-settings {a malformed number fails} -body {
    setup offset_setup_garbled.txt
} -returnCodes error -match glob -result {*garbled*}

test missing-column {a record without mon1 fails} -body {
    figure [dict remove $base imon1] offset_ua
} -returnCodes error -match glob -result {*no column imon1*}

test wrong-clocks {a record two clocks short fails} -body {
    figure $base offset_ua [setup offset_setup_clocks.txt]
} -returnCodes error -match glob -result {*13 bitclk edges*expected 15 to 16*}

test wrong-readings {a reading past the record fails} -body {
    figure $base offset_ua [dict replace [setup] last 13]
} -returnCodes error -match glob -result {*readings at clocks 4 and 13 of 12*}

cleanupTests
