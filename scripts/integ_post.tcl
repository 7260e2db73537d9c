# ===========================================================================
# integ_post.tcl - integrator gain, settling and fine-phase end
# ===========================================================================
source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval integ {}

# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

# Setup file of "key value ..." lines; every key in required must be there
# and every value must be a number.
proc integ::setup {path required} {
    if {![file readable $path]} {
        error "integ: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set result [dict create]
    foreach line [split $text "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        set values [lrange $fields 1 end]
        if {[llength $values] == 0} {
            error "integ: $path: '[lindex $fields 0]' has no value"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                error "integ: $path: '$value' is not a number"
            }
        }
        dict set result [lindex $fields 0] $values
    }
    foreach key $required {
        if {![dict exists $result $key]} {
            error "integ: $path has no '$key'"
        }
    }
    return $result
}

proc integ::column {data name} {
    if {![dict exists $data $name]} {
        error "integ: the waveform has no column '$name'"
    }
    return [dict get $data $name]
}

# ---------------------------------------------------------------------------
# Timing
# ---------------------------------------------------------------------------

# Start times of the A halves (sel high in mid-half) from start to the end of
# the record, in order.
proc integ::a_halves {times sel start half level} {
    set result {}
    set end [lindex $times end]
    set count [expr {int(floor($start / $half + 0.5))}]
    while {1} {
        set t0 [expr {$count * $half}]
        if {$t0 + $half > $end} {
            break
        }
        if {[wave::at $times $sel [expr {$t0 + 0.5 * $half}]] > 0.5 * $level} {
            lappend result $t0
        }
        incr count
    }
    if {[llength $result] == 0} {
        error "integ: sel is never high after $start"
    }
    return $result
}

# First fall of a gate through level inside [t0, t1].
proc integ::fall {times values t0 t1 level} {
    foreach t [wave::crossings $times $values $level fall] {
        if {$t > $t0 && $t < $t1} {
            return $t
        }
    }
    error "integ: no fall through $level between $t0 and $t1"
}

# Worst delay from the bench's ph_c rise to the fall of the fine gate of the
# cell that samples in that half, at half swing, over the halves from start.
proc integ::fine_end {times phc fa fb sel start half level} {
    set a_starts [a_halves $times $sel $start $half $level]
    set worst -1.0
    set count [expr {int(floor($start / $half + 0.5))}]
    set end [lindex $times end]
    while {[expr {($count + 1) * $half}] <= $end} {
        set t0 [expr {$count * $half}]
        set t1 [expr {$t0 + $half}]
        set fine [expr {$t0 in $a_starts ? $fa : $fb}]
        set rises {}
        foreach t [wave::crossings $times $phc [expr {0.5 * $level}] rise] {
            if {$t > $t0 - 0.25 * $half && $t < $t0 + 0.25 * $half} {
                lappend rises $t
            }
        }
        if {[llength $rises] == 0} {
            error "integ: no ph_c rise near $t0"
        }
        set delay [expr {[fall $times $fine $t0 $t1 [expr {0.5 * $level}]] - [lindex $rises 0]}]
        set worst [expr {max($worst, $delay)}]
        incr count
    }
    if {$worst < 0} {
        error "integ: no whole half after $start"
    }
    return $worst
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

# Gain from three readings of y1: before, between and after two runs of the
# same bit pattern at +iin and -iin, each clocks long. The DAC terms cancel.
proc integ::gain {before middle after clocks iin} {
    if {$clocks <= 0 || $iin == 0} {
        error "integ: gain needs clocks and iin"
    }
    set rise [expr {$middle - $before}]
    set drop [expr {$after - $middle}]
    return [expr {($rise - $drop) / (2.0 * $clocks * $iin)}]
}

# Error left in three samples of a settling value taken at equal spacing.
# A contracting sequence is extrapolated to its limit (Aitken) and the
# distance of the last sample from that limit is returned. A sequence that
# shrinks by less than a tenth a spacing holds a tail too slow to be
# extrapolated from inside the window, and one that does not contract has no
# limit, so both return their movement over the two spacings, which is a
# lower bound of the error.
proc integ::residual {first second third} {
    set d1 [expr {double($second) - $first}]
    set d2 [expr {double($third) - $second}]
    if {$d1 == 0.0} {
        return [expr {abs($d2)}]
    }
    set ratio [expr {$d2 / $d1}]
    if {abs($ratio) >= 0.9} {
        return [expr {abs($d1) + abs($d2)}]
    }
    return [expr {abs($d2 * $ratio / (1.0 - $ratio))}]
}

# Mean of values over the window that ends at the fine gate's fall (90 %).
proc integ::held {times values fine t0 half level window} {
    set t_end [fall $times $fine $t0 [expr {$t0 + $half}] [expr {0.9 * $level}]]
    return [wave::mean $times $values [expr {$t_end - $window}] $t_end]
}

# Residual of the stored value at three samples spaced apart, the last one
# guard before the fine gate falls through 90 %. The guard keeps the samples
# ahead of the edges of the gate switches and of parking, whose injection
# would otherwise be read as settling.
proc integ::settle {times values fine t0 half level spacing guard} {
    set t_end [expr {[fall $times $fine $t0 [expr {$t0 + $half}] [expr {0.9 * $level}]] - $guard}]
    set samples {}
    foreach k {2 1 0} {
        lappend samples [wave::at $times $values [expr {$t_end - $k * $spacing}]]
    }
    return [residual {*}$samples]
}

proc integ::main {setup_path wave_path} {
    set setup [setup $setup_path {start period vdd gain iin steps stepsize}]
    set data [wave::read $wave_path]
    set times [column $data time]
    set sel   [column $data sela]
    set fa    [column $data fas]
    set fb    [column $data fbs]
    set phc   [column $data phcs]
    set ia    [column $data ia]
    set y1    [column $data y1]

    set start [dict get $setup start]
    set half  [expr {[dict get $setup period] / 2.0}]
    set level [dict get $setup vdd]
    set a_starts [a_halves $times $sel $start $half $level]

    # gain from ob1 in the A halves
    set readings {}
    foreach index [dict get $setup gain] {
        if {$index >= [llength $a_starts]} {
            error "integ: A half $index is past the record"
        }
        set t0 [lindex $a_starts $index]
        lappend readings [held $times $y1 $fa $t0 $half $level 2e-9]
    }
    if {[llength $readings] != 3} {
        error "integ: gain needs three A halves"
    }
    lassign [dict get $setup gain] first second
    set gain [gain {*}$readings [expr {$second - $first}] [dict get $setup iin]]

    # settling of the stored A current at the end of the fine sub-phase
    set step [dict get $setup stepsize]
    set worst 0.0
    foreach index [dict get $setup steps] {
        if {$index >= [llength $a_starts]} {
            error "integ: A half $index is past the record"
        }
        set t0 [lindex $a_starts $index]
        set left [settle $times $ia $fa $t0 $half $level 1e-9 0.5e-9]
        set worst [expr {max($worst, $left)}]
        set before [held $times $ia $fa [lindex $a_starts [expr {$index - 1}]] $half $level 2e-9]
        set after  [held $times $ia $fa $t0 $half $level 2e-9]
        puts [format "step_%d_from_ua = %.2f" $index [expr {$before * 1e6}]]
        puts [format "step_%d_to_ua = %.2f" $index [expr {$after * 1e6}]]
        puts [format "step_%d_left_ua = %.4f" $index [expr {$left * 1e6}]]
    }

    set fine_end [fine_end $times $phc $fa $fb $sel $start $half $level]

    puts [format "integ_gain = %.5f" $gain]
    puts [format "gain_error_pct = %.4f" [expr {100.0 * abs(1.0 - $gain)}]]
    puts [format "settle_error_pct = %.5f" [expr {100.0 * $worst / abs($step)}]]
    puts [format "fine_end_ns = %.3f" [expr {$fine_end * 1e9}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "integ_post: SIGNOFF_DIR is not set"
        exit 1
    }
    integ::main [file join $::env(SIGNOFF_DIR) integ_setup.txt] \
        [file join $::env(SIGNOFF_DIR) integ_wave.txt]
}
