# ===========================================================================
# noise_post.test - sampled noise of integ1 by block
# ===========================================================================
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts noise_post.tcl]
set cases [file join [file dirname [info script]] cases]

# noise_run holds, in FR, gga 30 nA (its id and 1overf parts not counted
# again), core 24 and 32 nA (40 nA), a bias resistor of 12 nA with its
# thermal part and the bench's rbit at 1 nA, 51.43 nA in all; in LP gga
# 10 nA and the input stage 5 nA. noise_total claims 60 nA in FR.

test blocks-known {root sum of squares by block, parts left out} -body {
    lassign [noise::blocks [noise::read [file join $cases noise_run noise_fr_devices.txt]]] parts sum
    list [lmap block {gga core bias bench} {format %.2f [expr {1e9 * [dict get $parts $block]}]}] \
        [format %.2f [expr {1e9 * $sum}]]
} -result {{30.00 40.00 12.00 1.00} 51.43}

test blocks-names {instances map to block names} -body {
    lassign [noise::blocks [noise::read [file join $cases noise_run noise_lp_devices.txt]]] parts
    lsort [dict keys $parts]
} -result {gga input_stage}

test main-known {figures of both modes} -body {
    noise::main [file join $cases noise_run]
} -output "noise_fr_bench_na = 1.00
noise_fr_bias_na = 12.00
noise_fr_core_na = 40.00
noise_fr_gga_na = 30.00
noise_lp_gga_na = 10.00
noise_lp_input_stage_na = 5.00
"

test main-total {devices that miss the total fail} -body {
    noise::main [file join $cases noise_total]
} -returnCodes error -match glob -result {*fr devices sum to 5.143e-08 of a total of 6e-08*}

test main-missing {a run without its records fails} -body {
    noise::main [file join $cases noise_none]
} -returnCodes error -match glob -result {*cannot read*}

test read-garbled {a line with a unit fails} -body {
    noise::read [file join $cases noise_garbled.txt]
} -returnCodes error -match glob -result {*line 2 is not 'name = number'*}

test read-no-total {a record without onoise_total fails} -body {
    noise::read [file join $cases noise_nototal.txt]
} -returnCodes error -match glob -result {*has no onoise_total*}

cleanupTests
