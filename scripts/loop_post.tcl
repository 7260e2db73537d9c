# ===========================================================================
# loop_post.tcl - gga loop crossover and phase margin
# ===========================================================================
source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval loop {
    variable states {zero plus minus}
}

# Crossover and phase margin of one loop gain record (columns frequency, tdb
# in dB, tph in degrees and continuous). The loop must be negative feedback
# with gain above 0 dB at the first point; the margin is read at the first
# fall through 0 dB, interpolated in log frequency.
proc loop::margin {path} {
    set data [wave::read $path]
    foreach name {frequency tdb tph} {
        if {![dict exists $data $name]} {
            error "loop: $path has no column '$name'"
        }
    }
    set frequency [dict get $data frequency]
    set gain [dict get $data tdb]
    set phase [dict get $data tph]

    if {[lindex $gain 0] <= 0} {
        error "loop: $path starts below 0 dB"
    }
    set start [lindex $phase 0]
    set turns [expr {round($start / 360.0)}]
    if {abs($start - 360.0 * $turns) > 45.0} {
        error "loop: $path starts at [format %.1f $start] deg, not a negative-feedback loop"
    }
    set offset [expr {360.0 * $turns}]

    set last [expr {[llength $frequency] - 1}]
    for {set index 0} {$index < $last} {incr index} {
        set g0 [lindex $gain $index]
        set g1 [lindex $gain [expr {$index + 1}]]
        if {$g0 > 0 && $g1 <= 0} {
            set f0 [lindex $frequency $index]
            set f1 [lindex $frequency [expr {$index + 1}]]
            set p0 [lindex $phase $index]
            set p1 [lindex $phase [expr {$index + 1}]]
            set fraction [expr {$g0 / ($g0 - $g1)}]
            set crossover [expr {$f0 * pow($f1 / $f0, $fraction)}]
            set phase_c [expr {$p0 + $fraction * ($p1 - $p0) - $offset}]
            return [list $crossover [expr {180.0 + $phase_c}]]
        }
    }
    error "loop: $path never falls through 0 dB"
}

# Worst margin and lowest crossover over the held states of one mode.
proc loop::worst {directory mode} {
    variable states
    set margin {}
    set crossover {}
    foreach state $states {
        lassign [margin [file join $directory loop_${mode}_$state.txt]] frequency degrees
        puts [format "fc_%s_%s_mhz = %.2f" $mode $state [expr {$frequency / 1e6}]]
        puts [format "pm_%s_%s_deg = %.2f" $mode $state $degrees]
        lappend margin $degrees
        lappend crossover $frequency
    }
    return [list [tcl::mathfunc::min {*}$margin] [tcl::mathfunc::min {*}$crossover]]
}

proc loop::main {directory} {
    foreach mode {fr lp} {
        lassign [worst $directory $mode] margin crossover
        puts [format "fc_%s_mhz = %.2f" $mode [expr {$crossover / 1e6}]]
        puts [format "pm_%s_deg = %.2f" $mode $margin]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "loop_post: SIGNOFF_DIR is not set"
        exit 1
    }
    loop::main $::env(SIGNOFF_DIR)
}
