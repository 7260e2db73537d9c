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

# A measurement that the circuit leaves without a value fails with the error
# code {INTEG CASE}, so that only the figures resting on it go missing.
proc integ::fail {message} {
    return -code error -errorcode {INTEG CASE} "integ: $message"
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
        fail "sel is never high after $start"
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
    fail "no fall through $level between $t0 and $t1"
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
            fail "no ph_c rise near $t0"
        }
        set delay [expr {[fall $times $fine $t0 $t1 [expr {0.5 * $level}]] - [lindex $rises 0]}]
        set worst [expr {max($worst, $delay)}]
        incr count
    }
    if {$worst < 0} {
        fail "no whole half after $start"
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

# Change of the held current over a supply step at t_step, read in the half
# that holds t_step: the A copy (ia) in a B half, the B copy (y1) in an A
# half. Both windows must lie inside that half.
proc integ::supply {times sel ia y1 start half level t_step t_after window} {
    set held $ia
    foreach t0 [a_halves $times $sel $start $half $level] {
        if {$t_step >= $t0 && $t_step < $t0 + $half} {
            set held $y1
        }
    }
    set t0 [expr {$start + floor(($t_step - $start) / $half) * $half}]
    if {$t_step - $window < $t0 || $t_after > $t0 + $half || $t_after - $window < $t_step} {
        error "integ: supply windows leave the half from $t0"
    }
    if {$t_after > [lindex $times end]} {
        fail "the supply step is past the record"
    }
    set before [wave::mean $times $held [expr {$t_step - $window}] $t_step]
    set after  [wave::mean $times $held [expr {$t_after - $window}] $t_after]
    return [expr {$after - $before}]
}

# Figure name with the case suffix ahead of the unit
proc integ::name {base unit suffix} {
    return "$base${suffix}_$unit"
}

# Runs one group of figures; a case failure prints a note instead of them
proc integ::group {label script} {
    try {
        uplevel 1 $script
    } trap {INTEG CASE} message {
        puts "no figure: $label: $message"
    }
}

proc integ::main {setup_path wave_path {suffix ""}} {
    set setup [setup $setup_path {start period vdd gain iin steps stepsize window settle supply}]
    set data [wave::read $wave_path]
    set times [column $data time]
    set sel   [column $data sela]
    set fa    [column $data fas]
    set fb    [column $data fbs]
    set phc   [column $data phcs]
    set ia    [column $data ia]
    set y1    [column $data y1]

    set start  [dict get $setup start]
    set half   [expr {[dict get $setup period] / 2.0}]
    set level  [dict get $setup vdd]
    set window [dict get $setup window]
    lassign [dict get $setup settle] spacing guard
    lassign [dict get $setup supply] t_step t_after supply_window
    if {$guard eq "" || $supply_window eq ""} {
        error "integ: $setup_path: settle needs spacing and guard, supply needs step, end and window"
    }
    if {[llength [dict get $setup gain]] != 3} {
        error "integ: gain needs three A halves"
    }

    # gain from ob1 in the A halves
    group "gain$suffix" {
        set a_starts [a_halves $times $sel $start $half $level]
        set readings {}
        foreach index [dict get $setup gain] {
            if {$index >= [llength $a_starts]} {
                fail "A half $index is past the record"
            }
            set t0 [lindex $a_starts $index]
            lappend readings [held $times $y1 $fa $t0 $half $level $window]
        }
        lassign [dict get $setup gain] first second
        set gain [gain {*}$readings [expr {$second - $first}] [dict get $setup iin]]
        puts [format "%s = %.5f" "integ_gain$suffix" $gain]
        puts [format "%s = %.4f" [name gain_error pct $suffix] [expr {100.0 * abs(1.0 - $gain)}]]
    }

    # settling of the stored A current at the end of the fine sub-phase
    group "settling$suffix" {
        set a_starts [a_halves $times $sel $start $half $level]
        set step [dict get $setup stepsize]
        set worst 0.0
        foreach index [dict get $setup steps] {
            if {$index >= [llength $a_starts]} {
                fail "A half $index is past the record"
            }
            set t0 [lindex $a_starts $index]
            set left [settle $times $ia $fa $t0 $half $level $spacing $guard]
            set worst [expr {max($worst, $left)}]
            set before [held $times $ia $fa [lindex $a_starts [expr {$index - 1}]] $half $level $window]
            set after  [held $times $ia $fa $t0 $half $level $window]
            puts [format "%s = %.2f" [name step_${index}_from ua $suffix] [expr {$before * 1e6}]]
            puts [format "%s = %.2f" [name step_${index}_to ua $suffix] [expr {$after * 1e6}]]
            puts [format "%s = %.4f" [name step_${index}_left ua $suffix] [expr {$left * 1e6}]]
        }
        puts [format "%s = %.5f" [name settle_error pct $suffix] [expr {100.0 * $worst / abs($step)}]]
    }

    group "fine end$suffix" {
        set fine_end [fine_end $times $phc $fa $fb $sel $start $half $level]
        puts [format "%s = %.3f" [name fine_end ns $suffix] [expr {$fine_end * 1e9}]]
    }

    group "supply step$suffix" {
        set change [supply $times $sel $ia $y1 $start $half $level $t_step $t_after $supply_window]
        puts [format "%s = %.4f" [name hold_supply ua $suffix] [expr {$change * 1e6}]]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "integ_post: SIGNOFF_DIR is not set"
        exit 1
    }
    set directory $::env(SIGNOFF_DIR)
    integ::main [file join $directory integ_setup.txt] [file join $directory integ_wave.txt]
    integ::main [file join $directory integ_lp_setup.txt] [file join $directory integ_lp_wave.txt] _lp
}
