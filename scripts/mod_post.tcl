# ===========================================================================
# mod_post.tcl - modulator densities, states, power and start-up
# ===========================================================================
source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval modpost {
    # Summing-node window and state bound that define a settled modulator
    variable nodeLow   0.85
    variable nodeHigh  0.95
    variable stateMax  2.0
    variable copyRatio 4.0
}

# ---------------------------------------------------------------------------
# Input files
# ---------------------------------------------------------------------------

# Reads "name value" lines and returns a dict; every name in required must
# be present and numeric.
proc modpost::settings {path required} {
    if {![file readable $path]} {
        error "settings: cannot read $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel

    set result [dict create]
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        lassign $fields name value
        if {[llength $fields] != 2 || ![string is double -strict $value]} {
            error "settings: $path has a garbled line '$line'"
        }
        dict set result $name $value
    }
    foreach name $required {
        if {![dict exists $result $name]} {
            error "settings: $path lacks $name"
        }
    }
    return $result
}

# CPU time and accepted time points from the output of "rusage all".
proc modpost::usage {path} {
    if {![file readable $path]} {
        error "usage: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set result [dict create]
    foreach {key pattern} {
        cpu_s  {Total analysis time \(seconds\) = (\S+)}
        points {Accepted timepoints = (\S+)}
    } {
        if {![regexp $pattern $text -> value] || ![string is double -strict $value]} {
            error "usage: $path has no $key figure"
        }
        dict set result $key $value
    }
    return $result
}

proc modpost::column {data name} {
    if {![dict exists $data $name]} {
        error "wave: no column $name"
    }
    return [dict get $data $name]
}

# ---------------------------------------------------------------------------
# Clock bookkeeping
# ---------------------------------------------------------------------------

# Rising bitclk edges after start; clock k runs from edge k to edge k+1, so
# its A half comes first. A record holds between least and most edges.
proc modpost::clockEdges {data level start least most period} {
    set rises {}
    foreach t [wave::crossings [column $data time] [column $data bitclk] $level rise] {
        if {$t > $start} {
            lappend rises $t
        }
    }
    if {[llength $rises] < $least || [llength $rises] > $most} {
        error "clocks: [llength $rises] bitclk edges after $start s, expected $least to $most"
    }
    set measured [expr {([lindex $rises end] - [lindex $rises 0]) / ([llength $rises] - 1)}]
    if {abs($measured / $period - 1.0) > 0.01} {
        error "clocks: bitclk period $measured s, expected $period s"
    }
    return $rises
}

# First end of a fine sub-phase after t in the given half (A: bitclk high).
proc modpost::fineEnd {data falls level t half} {
    foreach fall $falls {
        if {$fall <= $t} {
            continue
        }
        set high [expr {[wave::at [column $data time] [column $data bitclk] $fall] > $level}]
        if {$high == ($half eq "A")} {
            return $fall
        }
    }
    error "clocks: no fine sub-phase of an $half half after $t s"
}

# y1 from mon1 in the B half, y2 from mon2 in the A half.
proc modpost::state {data time which} {
    variable copyRatio
    set times [column $data time]
    if {$which eq "y1"} {
        return [expr {$copyRatio * [wave::at $times [column $data imon1] $time]}]
    }
    return [expr {-$copyRatio * [wave::at $times [column $data imon2] $time]}]
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

proc modpost::measure {data settings} {
    variable nodeLow
    variable nodeHigh
    variable stateMax

    set times      [column $data time]
    set supply     [column $data vdd]
    set fullScale  [dict get $settings full_scale]
    set period     [dict get $settings period]
    set settle     [expr {int([dict get $settings settle])}]
    set resettle   [expr {int([dict get $settings resettle])}]
    set window     [expr {int([dict get $settings measure])}]
    set clocks     [expr {$settle + $resettle + 2 * $window}]

    # Levels and edges
    set vddFinal [lindex $supply end]
    if {$vddFinal < 1.0} {
        error "supply: final value $vddFinal V"
    }
    set level [expr {0.5 * $vddFinal}]
    set t90 [lindex [wave::crossings $times $supply [expr {0.9 * $vddFinal}] rise] 0]
    if {$t90 eq ""} {
        error "supply: never reaches 90 %"
    }
    set rises [clockEdges $data $level [dict get $settings start] \
        [expr {$clocks + 1}] [expr {$clocks + 2}] $period]
    set falls [wave::crossings $times [column $data phf] $level fall]

    # Per-clock bit and states
    set bits {}
    set y1 {}
    set y2 {}
    for {set k 0} {$k < $clocks} {incr k} {
        set next [lindex $rises [expr {$k + 1}]]
        set bit [expr {[wave::at $times [column $data bit] $next] > $level}]
        lappend bits $bit
        lappend y1 [state $data [fineEnd $data $falls $level [lindex $rises $k] B] y1]
        lappend y2 [state $data [fineEnd $data $falls $level $next A] y2]
    }

    # Measured windows
    set positive [list $settle [expr {$settle + $window - 1}]]
    set negative [list [expr {$settle + $window + $resettle}] [expr {$clocks - 1}]]
    set result [dict create]
    set largest 0.0
    set agree 0
    set powerSum 0.0
    set powerTime 0.0
    set power [lmap v $supply i [column $data idd] {expr {$v * $i}}]
    foreach name {dens_pos dens_neg} range [list $positive $negative] {
        lassign $range first last
        set ones 0
        for {set k $first} {$k <= $last} {incr k} {
            set bit [lindex $bits $k]
            set a [lindex $y1 $k]
            set b [lindex $y2 $k]
            incr ones $bit
            set largest [expr {max($largest, abs($a), abs($b))}]
            if {($a / 4.0 + $b / 2.0 > 0) == $bit} {
                incr agree
            }
        }
        dict set result $name [expr {double($ones) / ($last - $first + 1)}]

        set t0 [lindex $rises $first]
        set t1 [lindex $rises [expr {$last + 1}]]
        set powerSum [expr {$powerSum + [wave::mean $times $power $t0 $t1] * ($t1 - $t0)}]
        set powerTime [expr {$powerTime + $t1 - $t0}]
    }
    dict set result dens_diff [expr {[dict get $result dens_pos] - [dict get $result dens_neg]}]
    dict set result state_max_fs [expr {$largest / $fullScale}]
    dict set result power_mw [expr {1e3 * $powerSum / $powerTime}]
    dict set result sign_match [expr {double($agree) / (2 * $window)}]

    # Start-up: the last reading out of bounds before the end of the first
    # window marks when the modulator became ready.
    set end [lindex $rises [expr {$settle + $window}]]
    set ready ""
    foreach fall $falls {
        if {$fall <= $t90 || $fall > $end} {
            continue
        }
        if {$ready eq ""} {
            set ready $fall
        }
        set half [expr {[wave::at $times [column $data bitclk] $fall] > $level ? "A" : "B"}]
        set y [state $data $fall [expr {$half eq "A" ? "y2" : "y1"}]]
        set good [expr {abs($y) <= $stateMax * $fullScale}]
        foreach node {vx1 vx2} {
            set v [wave::at $times [column $data $node] $fall]
            if {$v < $nodeLow || $v > $nodeHigh} {
                set good 0
            }
        }
        if {!$good} {
            set ready ""
        }
    }
    if {$ready eq ""} {
        # Never settled: report the whole window plus one clock, so the row fails.
        puts stderr "mod_post: not settled by the end of the first window"
        set ready [expr {$end + $period}]
    }
    dict set result ready_cycles [expr {int(ceil(($ready - $t90) / $period - 1e-9))}]
    return $result
}

# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

proc modpost::run {directory} {
    set settings [settings [file join $directory mod_setup.txt] {full_scale start period settle resettle measure}]
    set data [wave::read [file join $directory mod_wave.txt]]
    set result [measure $data $settings]

    set usage [usage [file join $directory mod_usage.txt]]
    set span [expr {[lindex [column $data time] end] / [dict get $settings period]}]
    dict set result cpu_s [dict get $usage cpu_s]
    dict set result points_per_clock [expr {[dict get $usage points] / $span}]
    return $result
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "mod_post: SIGNOFF_DIR is not set"
        exit 1
    }
    dict for {name value} [modpost::run $::env(SIGNOFF_DIR)] {
        puts [format "%s = %.6g" $name $value]
    }
}
