# ===========================================================================
# loop_post.tcl - gga loop crossover and phase margin
# ===========================================================================
source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval loop {
    # Held states judged for the margin rows, and the clamp cases beside them
    variable states {zero plus minus}
    variable clamps {plus25 minus25}
}

# Crossover and phase margin of one loop gain record (columns frequency, tdb
# in dB, tph in degrees and continuous). The loop must be negative feedback
# with gain above 0 dB at the first point; the margin is read at the first
# fall through 0 dB, interpolated in log frequency. A record that the loop
# itself leaves without a margin raises the error code {LOOP CASE}, so that
# only its own row goes without a figure.
proc loop::margin {path} {
    lassign [record $path] frequency gain phase

    if {[lindex $gain 0] <= 0} {
        return -code error -errorcode {LOOP CASE} "loop: $path starts below 0 dB"
    }
    set start [lindex $phase 0]
    set turns [expr {round($start / 360.0)}]
    if {abs($start - 360.0 * $turns) > 45.0} {
        return -code error -errorcode {LOOP CASE} \
            "loop: $path starts at [format %.1f $start] deg, not a negative-feedback loop"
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
    return -code error -errorcode {LOOP CASE} "loop: $path never falls through 0 dB"
}

# Columns of one record: frequency, gain in dB, phase in degrees
proc loop::record {path} {
    set data [wave::read $path]
    foreach name {frequency tdb tph} {
        if {![dict exists $data $name]} {
            error "loop: $path has no column '$name'"
        }
    }
    return [list [dict get $data frequency] [dict get $data tdb] [dict get $data tph]]
}

# Loop gain in dB at the first point of the record
proc loop::low_gain {path} {
    lassign [record $path] frequency gain
    return [lindex $gain 0]
}

# Margin of one case, or {} with a note when the loop leaves it without one
proc loop::case {path} {
    try {
        return [margin $path]
    } trap {LOOP CASE} message {
        puts "no margin: $message"
        return {}
    }
}

# Worst margin and lowest crossover over the held states of one mode. Every
# case prints its own figures; a case without a margin leaves the worst
# empty, so the mode's row has no figure.
proc loop::worst {directory mode} {
    variable states
    set margin {}
    set crossover {}
    set complete 1
    foreach state $states {
        set result [case [file join $directory loop_${mode}_$state.txt]]
        if {$result eq ""} {
            set complete 0
            continue
        }
        lassign $result frequency degrees
        puts [format "fc_%s_%s_mhz = %.2f" $mode $state [expr {$frequency / 1e6}]]
        puts [format "pm_%s_%s_deg = %.2f" $mode $state $degrees]
        lappend margin $degrees
        lappend crossover $frequency
    }
    if {!$complete} {
        return {}
    }
    return [list [tcl::mathfunc::min {*}$margin] [tcl::mathfunc::min {*}$crossover]]
}

# Clamp cases: low-frequency gain always, margin where there is one
proc loop::clamp {directory mode} {
    variable clamps
    foreach state $clamps {
        set path [file join $directory loop_${mode}_$state.txt]
        puts [format "lf_gain_%s_%s_db = %.2f" $mode $state [low_gain $path]]
        set result [case $path]
        if {$result ne ""} {
            lassign $result frequency degrees
            puts [format "fc_%s_%s_mhz = %.2f" $mode $state [expr {$frequency / 1e6}]]
            puts [format "pm_%s_%s_deg = %.2f" $mode $state $degrees]
        }
    }
}

proc loop::main {directory {modes {fr lp}}} {
    foreach mode $modes {
        set result [worst $directory $mode]
        if {$result ne ""} {
            lassign $result margin crossover
            puts [format "fc_%s_mhz = %.2f" $mode [expr {$crossover / 1e6}]]
            puts [format "pm_%s_deg = %.2f" $mode $margin]
        }
        clamp $directory $mode
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "loop_post: SIGNOFF_DIR is not set"
        exit 1
    }
    # An argument names the modes that the deck ran, full rate and low power
    # by default.
    if {$::argc > 0} {
        loop::main $::env(SIGNOFF_DIR) $::argv
    } else {
        loop::main $::env(SIGNOFF_DIR)
    }
}
