# ===========================================================================
# loop_post.test - gga loop crossover and phase margin
# ===========================================================================
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts loop_post.tcl]
set cases [file join [file dirname [info script]] cases]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# T = 1000 / ((1 + jf/100 kHz)(1 + jf/100 MHz)): crossover 78.615 MHz and
# 51.900 deg, solved exactly for this case
test margin-twopole {known two-pole loop} -body {
    lassign [loop::margin [file join $cases loop_twopole.txt]] crossover degrees
    list [near $crossover 78.615e6 0.2e6] [near $degrees 51.900 0.05]
} -result {1 1}

test margin-sign {a positive-feedback loop fails} -body {
    loop::margin [file join $cases loop_positive.txt]
} -returnCodes error -match glob -result {*not a negative-feedback loop*}

test margin-low {a loop below 0 dB fails} -body {
    loop::margin [file join $cases loop_lowgain.txt]
} -returnCodes error -match glob -result {*starts below 0 dB*}

test margin-column {a record without phase fails} -body {
    loop::margin [file join $cases loop_nophase.txt]
} -returnCodes error -match glob -result {*no column 'tph'*}

test margin-nocross {a loop that never falls through 0 dB has no margin} -body {
    loop::margin [file join $cases loop_nocross.txt]
} -returnCodes error -match glob -result {*never falls through 0 dB*}

test margin-nocross-code {a loop without a crossover fails its own case only} -body {
    catch {loop::margin [file join $cases loop_nocross.txt]} message options
    dict get $options -errorcode
} -result {LOOP CASE}

test margin-missing-code {a missing record is no case failure} -body {
    catch {loop::margin [file join $cases loop_none.txt]} message options
    expr {[dict get $options -errorcode] ne {LOOP CASE}}
} -result 1

test low-gain-known {gain at 10 kHz of the two-pole loop} -body {
    near [loop::low_gain [file join $cases loop_twopole.txt]] 59.957 0.001
} -result 1

test margin-missing {a missing record fails} -body {
    loop::margin [file join $cases loop_none.txt]
} -returnCodes error -match glob -result {*cannot read*}

# held states of 72.4, 51.9 and 65.6 deg, then the first two swapped
test worst-first-order {worst margin and lowest crossover, plus worst} -body {
    lassign [loop::worst $cases ordera] degrees crossover
    list [near $degrees 51.900 0.05] [near $crossover 78.615e6 0.2e6]
} -output {*} -match glob -result {1 1}

test worst-second-order {worst margin and lowest crossover, zero worst} -body {
    lassign [loop::worst $cases orderb] degrees crossover
    list [near $degrees 51.900 0.05] [near $crossover 78.615e6 0.2e6]
} -output {*} -match glob -result {1 1}

test worst-missing {a missing held state fails} -body {
    loop::worst $cases nomode
} -returnCodes error -match glob -result {*cannot read*}

test worst-nocross {a held state without a crossover leaves no worst} -body {
    loop::worst [file join $cases loop_main] fr
} -match glob -output {*no margin:*loop_fr_plus.txt never falls*} -result {}

# ---------------------------------------------------------------------------
# The script's main on a whole run in loop_main/: FR +2 FS never crosses, LP
# is complete with -2 FS worst, and the clamp cases print on their own
# ---------------------------------------------------------------------------
proc run_post {directory args} {
    set script [file join [file dirname [info script]] .. scripts loop_post.tcl]
    set ::env(SIGNOFF_DIR) $directory
    set output [exec [info nameofexecutable] $script {*}$args 2>@1]
    set figures [dict create]
    foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    return $figures
}
set loop_script [file join [file dirname [file normalize [info script]]] .. scripts loop_post.tcl]

test main-rows {the failing FR row has no figure, LP has its worst} -body {
    set figures [run_post [file join $cases loop_main]]
    list [dict exists $figures pm_fr_deg] [dict exists $figures fc_fr_mhz] \
        [dict exists $figures pm_fr_plus_deg] [dict get $figures pm_fr_zero_deg] \
        [dict get $figures pm_fr_minus_deg] [dict get $figures pm_lp_deg] \
        [dict get $figures fc_lp_mhz]
} -result {0 0 0 72.43 65.59 51.90 78.61}

test main-clamp {clamp cases print gain, and margin only where they cross} -body {
    set figures [run_post [file join $cases loop_main]]
    list [dict get $figures lf_gain_fr_plus25_db] [dict exists $figures pm_fr_plus25_deg] \
        [dict get $figures lf_gain_fr_minus25_db] [dict get $figures pm_fr_minus25_deg] \
        [dict get $figures pm_lp_plus25_deg] [dict get $figures lf_gain_lp_minus25_db]
} -result {-6.06 0 59.96 51.90 38.76 -6.06}

test main-clamp-apart {a poor clamp case never sets the mode's worst} -body {
    set figures [run_post [file join $cases loop_main]]
    expr {[dict get $figures pm_lp_deg] == [dict get $figures pm_lp_minus_deg]}
} -result 1

test main-modes {the modes named on the command line are read alone} -body {
    set figures [run_post [file join $cases loop_main] lp]
    list [dict exists $figures pm_fr_zero_deg] [dict get $figures pm_lp_deg]
} -result {0 51.90}

test main-missing {a run without its records fails} -body {
    run_post [file join $cases loop_none]
} -returnCodes error -match glob -result {*cannot read*}

test main-unset {the script without SIGNOFF_DIR fails} -body {
    unset -nocomplain ::env(SIGNOFF_DIR)
    exec [info nameofexecutable] $loop_script
} -returnCodes error -match glob -result {*SIGNOFF_DIR is not set*}

cleanupTests
