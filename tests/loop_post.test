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

cleanupTests
