# ===========================================================================
# integ_post.test - integrator gain, settling and fine-phase end
# ===========================================================================
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts integ_post.tcl]
set cases [file join [file dirname [info script]] cases]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# ---------------------------------------------------------------------------
# Arithmetic
# ---------------------------------------------------------------------------
test gain-known {19.6 uA up at +20 uA, 19.6 uA down at -20 uA, one clock each} -body {
    near [integ::gain 5e-6 24.6e-6 5e-6 1 20e-6] 0.98 1e-9
} -result 1

test gain-sign {an integrator of the wrong sign gives a negative gain} -body {
    near [integ::gain 24.6e-6 5e-6 24.6e-6 1 20e-6] -0.98 1e-9
} -result 1

test gain-clocks {two clocks a run halve the gain of the same readings} -body {
    near [integ::gain 5e-6 24.6e-6 5e-6 2 20e-6] 0.49 1e-9
} -result 1

test gain-empty {a run without input fails} -body {
    integ::gain 0 1 0 2 0
} -returnCodes error -match glob -result {*needs clocks and iin*}

test residual-geometric {halving steps leave the last step} -body {
    near [integ::residual 1.0 0.5 0.25] 0.25 1e-12
} -result 1

test residual-ringing {alternating steps of ratio -1/2} -body {
    near [integ::residual 1.0 -0.5 0.25] [expr {0.75 * 0.5 / 1.5}] 1e-12
} -result 1

test residual-growing {a sequence that grows counts its movement} -body {
    near [integ::residual 0.0 1.0 3.0] 3.0 1e-12
} -result 1

test residual-slow-tail {a tail that shrinks by 5 % a spacing counts its movement} -body {
    near [integ::residual 0.0 1.0 1.95] 1.95 1e-12
} -result 1

test residual-drifting {a steady ramp counts its movement, not a flag} -body {
    near [integ::residual 5e-6 4e-6 3e-6] 2e-6 1e-15
} -result 1

# ---------------------------------------------------------------------------
# Timing on a synthetic record: halves of 10 ns from 20 ns, A halves even,
# fine gates fall at 8.0 ns (A) and 8.2 ns (B) after ph_c
# ---------------------------------------------------------------------------
test halves-even {A halves from start} -body {
    set data [wave::read [file join $cases integ_wave.txt]]
    set starts [integ::a_halves [dict get $data time] [dict get $data sela] 20e-9 10e-9 1.8]
    lmap t $starts {format %.1f [expr {$t * 1e9}]}
} -result {20.0 40.0 60.0 80.0}

test halves-odd {A halves when clkgen powers up the other way} -body {
    set data [wave::read [file join $cases integ_wave_odd.txt]]
    set starts [integ::a_halves [dict get $data time] [dict get $data sela] 20e-9 10e-9 1.8]
    lmap t $starts {format %.1f [expr {$t * 1e9}]}
} -result {30.0 50.0 70.0 90.0}

test halves-none {sel never high fails} -body {
    integ::a_halves {0 1e-8 2e-8 3e-8} {0 0 0 0} 0 1e-8 1.8
} -returnCodes error -match glob -result {*never high*}

test fine-end-worst {the later B-half fall is the worst, not a rise} -body {
    set data [wave::read [file join $cases integ_wave.txt]]
    set value [integ::fine_end [dict get $data time] [dict get $data phcs] \
        [dict get $data fas] [dict get $data fbs] [dict get $data sela] 20e-9 10e-9 1.8]
    near $value 8.2e-9 0.005e-9
} -result 1

test fine-end-a-late {an A half that ends later is the worst} -body {
    set data [wave::read [file join $cases integ_wave_alate.txt]]
    set value [integ::fine_end [dict get $data time] [dict get $data phcs] \
        [dict get $data fas] [dict get $data fbs] [dict get $data sela] 20e-9 10e-9 1.8]
    near $value 8.3e-9 0.005e-9
} -result 1

# ---------------------------------------------------------------------------
# Whole post on the synthetic records: exp(-t / 1 ns) from 4.5 ns, read
# 0.5 ns ahead of the 90 % fall at 8.02 ns, leaves exp(-3.02) = 4.880 % of
# 40 uA; the other step (0.5 ns) is far smaller, first in one order and then
# in the other
# ---------------------------------------------------------------------------
test main-figures {known gain, settling and fine end} -body {
    integ::main [file join $cases integ_setup.txt] [file join $cases integ_wave.txt]
} -match glob -output {*gain_error_pct = 2.0000*settle_error_pct = 4.8801*fine_end_ns = 8.200*}

test main-swapped {the worst step is found in the other order} -body {
    integ::main [file join $cases integ_setup.txt] [file join $cases integ_wave_swapped.txt]
} -match glob -output {*settle_error_pct = 4.8801*}

test main-odd {same figures when the A halves are odd} -body {
    integ::main [file join $cases integ_setup.txt] [file join $cases integ_wave_odd.txt]
} -match glob -output {*gain_error_pct = 2.0000*settle_error_pct = 4.8801*fine_end_ns = 8.200*}

test main-a-late {the figures take the later A fine end} -body {
    integ::main [file join $cases integ_setup.txt] [file join $cases integ_wave_alate.txt]
} -match glob -output {*fine_end_ns = 8.300*}

test main-missing {a missing waveform fails} -body {
    integ::main [file join $cases integ_setup.txt] [file join $cases integ_none.txt]
} -returnCodes error -match glob -result {*cannot read*}

test main-garbled {a garbled setup fails} -body {
    integ::main [file join $cases integ_setup_garbled.txt] [file join $cases integ_wave.txt]
} -returnCodes error -match glob -result {*not a number*}

test main-incomplete {a setup without steps fails} -body {
    integ::main [file join $cases integ_setup_nosteps.txt] [file join $cases integ_wave.txt]
} -returnCodes error -match glob -result {*no 'steps'*}

test main-short {a step past the record leaves settling without a figure} -body {
    set path [makeFile "start 20e-9\nperiod 20e-9\nvdd 1.8\ngain 0 1 2\niin 20e-6\nsteps 2 7\nstepsize 40e-6\nwindow 2e-9\nsettle 1e-9 0.5e-9\nsupply 93e-9 97e-9 1e-9" integ_short.txt]
    integ::main $path [file join $cases integ_wave.txt]
} -match regexp -output {gain_error_pct = 2\.0000.*no figure: settling: integ: A half 7 is past the record\nfine_end_ns} -result {}

# Lines that main prints, collected in a child interpreter
proc printed {args} {
    set child [interp create]
    interp eval $child [list source [file join [file dirname [info script]] .. scripts integ_post.tcl]]
    interp eval $child {
        rename puts _puts
        proc puts {args} {
            lappend ::lines [lindex $args end]
        }
        set ::lines {}
    }
    interp eval $child [list integ::main {*}$args]
    set lines [interp eval $child {set ::lines}]
    interp delete $child
    return $lines
}

test main-short-no-settle {a settling case that fails prints no settle_error_pct} -body {
    set path [makeFile "start 20e-9\nperiod 20e-9\nvdd 1.8\ngain 0 1 2\niin 20e-6\nsteps 2 7\nstepsize 40e-6\nwindow 2e-9\nsettle 1e-9 0.5e-9\nsupply 93e-9 97e-9 1e-9" integ_short.txt]
    set lines [printed $path [file join $cases integ_wave.txt]]
    list [llength [lsearch -all -glob $lines settle_error_pct*]] \
        [llength [lsearch -all -glob $lines gain_error_pct*]]
} -result {0 1}

# ---------------------------------------------------------------------------
# Supply step: +0.3 uA on ia in a B half of the even records, -0.5 uA on y1
# in the A half of the odd record at the same time
# ---------------------------------------------------------------------------
test supply-a-holds {the A copy is read when the step falls in a B half} -body {
    integ::main [file join $cases integ_setup.txt] [file join $cases integ_wave.txt]
} -match glob -output {*hold_supply_ua = 0.31*}

test supply-b-holds {the B copy is read when the step falls in an A half} -body {
    integ::main [file join $cases integ_setup.txt] [file join $cases integ_wave_odd.txt]
} -match glob -output {*hold_supply_ua = -0.5000*}

test supply-windows {windows that leave the half of the step fail} -body {
    set path [makeFile "start 20e-9\nperiod 20e-9\nvdd 1.8\ngain 0 1 2\niin 20e-6\nsteps 2 3\nstepsize 40e-6\nwindow 2e-9\nsettle 1e-9 0.5e-9\nsupply 93e-9 101e-9 1e-9" integ_wide.txt]
    integ::main $path [file join $cases integ_wave.txt]
} -returnCodes error -match glob -output {*} -result {*supply windows leave the half*}

test supply-incomplete {a supply line without its window fails} -body {
    set path [makeFile "start 20e-9\nperiod 20e-9\nvdd 1.8\ngain 0 1 2\niin 20e-6\nsteps 2 3\nstepsize 40e-6\nwindow 2e-9\nsettle 1e-9 0.5e-9\nsupply 93e-9 97e-9" integ_nowindow.txt]
    integ::main $path [file join $cases integ_wave.txt]
} -returnCodes error -match glob -result {*supply needs step, end and window*}

# ---------------------------------------------------------------------------
# Low-power case and the script's main
# ---------------------------------------------------------------------------
test main-suffix {the low-power case prints under names of its own} -body {
    integ::main [file join $cases integ_setup.txt] [file join $cases integ_wave.txt] _lp
} -match glob -output {*integ_gain_lp = 0.98000*gain_error_lp_pct = 2.0000*settle_error_lp_pct = 4.88012*fine_end_lp_ns = 8.200*hold_supply_lp_ua = 0.31*}

set integ_script [file join [file dirname [file normalize [info script]]] .. scripts integ_post.tcl]

proc run_post {names} {
    global cases integ_script
    set directory [makeDirectory integ_run]
    foreach {target source} $names {
        file copy -force [file join $cases $source] [file join $directory $target]
    }
    set ::env(SIGNOFF_DIR) $directory
    try {
        exec [info nameofexecutable] $integ_script 2>@1
    } finally {
        removeDirectory integ_run
    }
}

test script-both {the script reads the full-rate and the low-power case} -body {
    run_post {integ_setup.txt integ_setup.txt integ_wave.txt integ_wave.txt
        integ_lp_setup.txt integ_setup.txt integ_lp_wave.txt integ_wave_odd.txt}
} -match glob -result {*gain_error_pct = 2.0000*hold_supply_ua = 0.31*gain_error_lp_pct = 2.0000*hold_supply_lp_ua = -0.5000*}

test script-no-lp {a run without its low-power record fails} -body {
    run_post {integ_setup.txt integ_setup.txt integ_wave.txt integ_wave.txt
        integ_lp_setup.txt integ_setup.txt}
} -returnCodes error -match glob -result {*cannot read*}

cleanupTests
