# ===========================================================================
# mod_post.test - modulator densities, states, power and start-up
# ===========================================================================
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts mod_post.tcl]
set cases [file join [file dirname [info script]] cases]

# The records come from cases/mod_cases.tcl, which lists their states
# clock by clock.
proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance * max(1.0, abs($b))}
}

proc setup {{name mod_setup.txt}} {
    modpost::settings [file join $::cases $name] {full_scale start period settle resettle measure}
}

proc record {{name mod_wave.txt}} {
    wave::read [file join $::cases $name]
}

proc figure {data name {settings ""}} {
    if {$settings eq ""} {
        set settings [setup]
    }
    dict get [modpost::measure $data $settings] $name
}

# Scales one column of a record.
proc scaled {data name factor} {
    dict set data $name [lmap value [dict get $data $name] {expr {$factor * $value}}]
    return $data
}

# Inverts a logic column about the 1.8 V supply.
proc inverted {data name} {
    dict set data $name [lmap value [dict get $data $name] {expr {1.8 - $value}}]
    return $data
}

set base [record]

# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

test densities {6 of 8 ones at +iin, 2 of 8 at -iin} -body {
    list [figure $base dens_pos] [figure $base dens_neg] [figure $base dens_diff]
} -result {0.75 0.25 0.5}

test states {largest state is y1 = -1.5 FS at clock 5} -body {
    near [figure $base state_max_fs] 1.5
} -result 1

test states-full-scale {low-power full scale quadruples the ratio} -body {
    set settings [dict replace [setup] full_scale 10e-6]
    near [figure $base state_max_fs $settings] 6.0
} -result 1

test power {0.5 mA at 1.8 V inside both windows, 2 mA outside} -body {
    near [figure $base power_mw] 0.9
} -result 1

test ready {last state above 2 FS at 243.5 ns, supply at 90 % at 90 ns} -body {
    figure $base ready_cycles
} -result 3

test sign-match {every bit follows y1/4 + y2/2} -body {
    figure $base sign_match
} -result 1.0

test run-directory {all figures from a run folder, with CPU time and points} -setup {
    set directory [makeDirectory modrun]
    foreach name {mod_setup.txt mod_wave.txt mod_usage.txt} {
        file copy -force [file join $cases $name] $directory
    }
} -body {
    set result [modpost::run $directory]
    list [dict get $result dens_diff] [dict get $result cpu_s] \
        [near [dict get $result points_per_clock] [expr {44000 / 22.448}]]
} -cleanup {
    removeDirectory modrun
} -result {0.5 12.5 1}

# ---------------------------------------------------------------------------
# Signs and edges
# ---------------------------------------------------------------------------

test sign-swapped {monitor currents of the wrong sign disagree with every bit} -body {
    set data [scaled [scaled $base imon1 -1] imon2 -1]
    list [figure $data sign_match] [near [figure $data state_max_fs] 1.5]
} -result {0.0 1}

test sign-swapped-one {mon2 alone of the wrong sign} -body {
    expr {[figure [scaled $base imon2 -1] sign_match] < 0.9}
} -result 1

test edge-fine-start {reading at the start of the fine sub-phase sees the coarse value} -body {
    # Inverting ph_f turns its falling edges into the rising ones.
    near [figure [inverted $base phf] state_max_fs] 1.9
} -result 1

test edge-bitclk {bits taken at the B half edge are the complements} -body {
    # Inverting bitclk swaps the halves, so every sample falls where the bit
    # is not valid. One clock fewer fits the record: settle 2, measure 7.
    set data [inverted $base bitclk]
    set settings [dict replace [setup] measure 7]
    list [near [figure $data dens_pos $settings] [expr {2 / 7.0}]] \
        [near [figure $data dens_neg $settings] [expr {5 / 7.0}]]
} -result {1 1}

test windows-resettle {a shorter second settle moves only the negative window} -body {
    # settle 1, resettle 2: clocks 2 to 9 at +iin (5 ones, y1 = 2.5 FS at
    # clock 2), clocks 12 to 19 at -iin (2 ones).
    set settings [dict replace [setup] settle 1 resettle 2]
    list [figure $base dens_pos $settings] [figure $base dens_neg $settings] \
        [near [figure $base state_max_fs $settings] 2.5]
} -result {0.625 0.25 1}

# ---------------------------------------------------------------------------
# Worst of, both orders
# ---------------------------------------------------------------------------

test states-y2-largest {y2 scaled by 1.5 exceeds y1: 1.8 FS at clock 8} -body {
    near [figure [scaled $base imon2 1.5] state_max_fs] 1.8
} -result 1

test states-y1-largest {y1 scaled by 1.3 stays ahead: 1.95 FS} -body {
    near [figure [scaled $base imon1 1.3] state_max_fs] 1.95
} -result 1

test ready-node-late {x2 out of range at 368.5 ns, after the state upset} -body {
    figure [record mod_wave_late.txt] ready_cycles
} -result 5

test ready-node-early {x2 out of range at 181 ns, before the state upset} -body {
    figure [record mod_wave_early.txt] ready_cycles
} -result 3

test ready-never {x2 out of range at the last reading of the window} -body {
    figure [record mod_wave_never.txt] ready_cycles
} -result 12

# ---------------------------------------------------------------------------
# Bad inputs
# ---------------------------------------------------------------------------

test missing-wave {a missing record fails} -body {
    record no_such_wave.txt
} -returnCodes error -match glob -result {*cannot read*}

test missing-settings {a missing settings file fails} -body {
    setup no_such_setup.txt
} -returnCodes error -match glob -result {*cannot read*}

test missing-usage {a missing usage file fails} -body {
    modpost::usage [file join $cases no_such_usage.txt]
} -returnCodes error -match glob -result {*cannot read*}

test missing-run {a run folder without the record fails} -setup {
    set directory [makeDirectory modempty]
    file copy -force [file join $cases mod_setup.txt] $directory
} -body {
    modpost::run $directory
} -returnCodes error -cleanup {
    removeDirectory modempty
} -match glob -result {*cannot read*}

test missing-resettle {a run whose settings lack the second settle fails} -setup {
    set directory [makeDirectory modnoresettle]
    file copy -force [file join $cases mod_setup_noresettle.txt] \
        [file join $directory mod_setup.txt]
    foreach name {mod_wave.txt mod_usage.txt} {
        file copy -force [file join $cases $name] $directory
    }
} -body {
    modpost::run $directory
} -returnCodes error -cleanup {
    removeDirectory modnoresettle
} -match glob -result {*lacks resettle*}

test garbled-settings {a word in place of a number fails} -body {
    setup mod_setup_garbled.txt
} -returnCodes error -match glob -result {*garbled*}

test garbled-usage {usage without the analysis time fails} -body {
    modpost::usage [file join $cases mod_usage_garbled.txt]
} -returnCodes error -match glob -result {*cpu_s*}

test garbled-wave {a garbled record fails} -body {
    wave::read [file join $cases wave_garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

test missing-column {a record without imon2 fails} -body {
    figure [dict remove $base imon2] state_max_fs
} -returnCodes error -match glob -result {*no column imon2*}

test settings-lacking {settings without the period fail} -body {
    modpost::settings [file join $cases mod_setup.txt] {period full_scale clocks}
} -returnCodes error -match glob -result {*lacks clocks*}

test wrong-clocks {a record two clocks short fails} -body {
    figure $base dens_diff [setup mod_setup_clocks.txt]
} -returnCodes error -match glob -result {*21 bitclk edges*expected 23 to 24*}

test wrong-period {a bitclk period unlike the settings fails} -body {
    figure $base dens_diff [dict replace [setup] period 50e-9]
} -returnCodes error -match glob -result {*period*}

test no-supply {a record whose supply never rises fails} -body {
    figure [scaled $base vdd 0] dens_diff
} -returnCodes error -match glob -result {*supply*}

cleanupTests
