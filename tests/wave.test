# ===========================================================================
# wave.test - waveform reader and sampling
# ===========================================================================
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts wave.tcl]
set cases [file join [file dirname [info script]] cases]

proc near {a b {tolerance 1e-12}} {
    expr {abs($a - $b) <= $tolerance * max(1.0, abs($b))}
}

test read-columns {names and values} -body {
    set data [wave::read [file join $cases wave_ramp.txt]]
    list [dict keys $data] [lindex [dict get $data v(a)] 2] [llength [dict get $data time]]
} -result {{time v(a) i(vx)} 2.000000000000e+00 4}

test read-missing {a missing file fails} -body {
    wave::read [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {*cannot read*}

test read-garbled {a garbled number fails} -body {
    wave::read [file join $cases wave_garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

test read-ragged {a short row fails} -body {
    wave::read [file join $cases wave_ragged.txt]
} -returnCodes error -match glob -result {*fields*}

test read-noheader {a file without names fails} -body {
    wave::read [file join $cases wave_noheader.txt]
} -returnCodes error -match glob -result {*no header*}

test at-interpolates {halfway on the rising ramp} -body {
    set data [wave::read [file join $cases wave_ramp.txt]]
    near [wave::at [dict get $data time] [dict get $data v(a)] 1.5e-9] 1.5
} -result 1

test at-outside {a time past the end fails} -body {
    wave::at {0 1} {0 1} 2
} -returnCodes error -match glob -result {*outside*}

test mean-step {average of a current step over the whole record} -body {
    set data [wave::read [file join $cases wave_ramp.txt]]
    # 1 uA for 1 ns, a ramp to 3 uA over 1 ns, then 3 uA for 1 ns: 6 fC over 3 ns
    near [wave::mean [dict get $data time] [dict get $data i(vx)] 0 3e-9] 2e-6
} -result 1

test mean-window {average of part of the ramp} -body {
    near [wave::mean {0 1 2} {0 1 2} 0.5 1.5] 1.0
} -result 1

test mean-empty {a reversed window fails} -body {
    wave::mean {0 1 2} {0 1 2} 1.5 0.5
} -returnCodes error -match glob -result {*empty window*}

test crossings-rise {rising crossing only} -body {
    set data [wave::read [file join $cases wave_ramp.txt]]
    set rises [wave::crossings [dict get $data time] [dict get $data v(a)] 0.5 rise]
    list [llength $rises] [near [lindex $rises 0] 0.5e-9]
} -result {1 1}

test crossings-fall {falling crossing only, not the rising one} -body {
    set data [wave::read [file join $cases wave_ramp.txt]]
    set falls [wave::crossings [dict get $data time] [dict get $data v(a)] 0.5 fall]
    list [llength $falls] [near [lindex $falls 0] 2.75e-9]
} -result {1 1}

test crossings-edge {an unknown edge fails} -body {
    wave::crossings {0 1} {0 1} 0.5 both
} -returnCodes error -match glob -result {*rise or fall*}

cleanupTests
