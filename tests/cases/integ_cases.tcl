# ===========================================================================
# integ_cases.tcl - writes the synthetic integrator records
# ===========================================================================
# tclsh tests/cases/integ_cases.tcl regenerates integ_wave*.txt and
# integ_setup*.txt beside this file. Halves of 10 ns over 100 ns, measured
# from 20 ns. ph_c rises at the start of every half, and the fine gate of
# the cell that samples in that half rises at 4.5 ns and falls at 8.0 ns
# (A) or 8.2 ns (B), all with 0.2 ns edges. y1 shows its value only in the
# A halves and zero in the B halves. ia steps by 40 uA in the third and
# fourth A halves from 20 ns and settles exponentially from 4.5 ns into each.
# A supply step at 93 ns raises ia by 0.3 uA and lowers y1 by 0.5 uA over
# 0.2 ns; 90 to 100 ns is a B half (A holds) in the even records and an A
# half (B holds) in the odd one.

set directory [file dirname [file normalize [info script]]]

# Times in integer ps
set half      10000
set stop      100000
set startHalf 2
set edge      200
set grid      500
set fine      40
set vdd       1.8
set step      40e-6

# y1 in the A halves from 20 ns: +20 uA, then -20 uA, a clock each, at a
# gain of 0.98
set readings {5e-6 24.6e-6 5e-6 5e-6}

# Supply step: time in ps, jumps of ia and y1
set supplyStep 93000
set supplyA    0.3e-6
set supplyB    -0.5e-6

# Sub-phases within a half
set phcRise   0
set phcFall   3500
set fineRise  4500
set fineFallA 8000
set fineFallB 8200

# ---------------------------------------------------------------------------
# Signals
# ---------------------------------------------------------------------------

# Adds a pulse of value that starts rising at t0 and starts falling at t1.
proc pulse {name t0 t1 value} {
    upvar 1 pulses pulses
    dict lappend pulses $name [list $t0 $t1 $value]
}

# Pulses of one signal never overlap, so they simply add.
proc level {pulses name t} {
    global edge
    set value 0.0
    foreach piece [dict get $pulses $name] {
        lassign $piece t0 t1 v
        set rise [expr {min(1.0, max(0.0, double($t - $t0) / $edge))}]
        set fall [expr {min(1.0, max(0.0, double($t1 + $edge - $t) / $edge))}]
        set value [expr {$value + $v * min($rise, $fall)}]
    }
    return $value
}

# Sum of the settling steps started so far, each {start tau} in ps.
proc current {steps t} {
    global step
    set value 0.0
    foreach piece $steps {
        lassign $piece start tau
        if {$t > $start} {
            set value [expr {$value + $step * (1.0 - exp(-double($t - $start) / $tau))}]
        }
    }
    return $value
}

# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

# parity 0 puts the A halves on even halves, 1 on odd ones. taus holds the
# settling time constants of the two steps in ps. fallA moves the fall of the
# A fine gate.
proc record {path parity taus {fallA ""}} {
    global half stop startHalf edge grid fine vdd readings
    global phcRise phcFall fineRise fineFallA fineFallB
    global supplyStep supplyA supplyB
    if {$fallA eq ""} {
        set fallA $fineFallA
    }

    set pulses [dict create sela {} fas {} fbs {} phcs {} y1 {}]
    set count [expr {$stop / $half}]
    for {set h 0} {$h < $count} {incr h} {
        set t0 [expr {$h * $half}]
        set isA [expr {$h % 2 == $parity}]
        pulse phcs [expr {$t0 + $phcRise}] [expr {$t0 + $phcFall}] $vdd
        if {$isA} {
            pulse sela $t0 [expr {$t0 + $half}] $vdd
            pulse fas [expr {$t0 + $fineRise}] [expr {$t0 + $fallA}] $vdd
        } else {
            pulse fbs [expr {$t0 + $fineRise}] [expr {$t0 + $fineFallB}] $vdd
        }
    }

    # A halves from start. The settling spans are sampled every 40 ps from
    # the start of the half, so the readings at 5.52, 6.52 and 7.52 ns land
    # on record points and linear interpolation adds nothing to the residual.
    set steps {}
    set times [list 0 $stop]
    for {set k 0} {$k < [llength $readings]} {incr k} {
        set t0 [expr {($startHalf + $parity + 2 * $k) * $half}]
        pulse y1 $t0 [expr {$t0 + $half}] [lindex $readings $k]
        if {$k >= 2} {
            set start [expr {$t0 + $fineRise}]
            lappend steps [list $start [lindex $taus [expr {$k - 2}]]]
            lappend times $start
            set t [expr {$t0 + ($fineRise / $fine + 1) * $fine}]
            for {} {$t <= $t0 + $half} {incr t $fine} {
                lappend times $t
            }
        }
    }

    # Time points: a coarse grid, every corner and the settling spans
    for {set t 0} {$t <= $stop} {incr t $grid} {
        lappend times $t
    }
    lappend times $supplyStep [expr {$supplyStep + $edge}]
    dict for {name pieces} $pulses {
        foreach piece $pieces {
            lassign $piece t0 t1
            foreach t [list $t0 [expr {$t0 + $edge}] $t1 [expr {$t1 + $edge}]] {
                if {$t <= $stop} {
                    lappend times $t
                }
            }
        }
    }

    set names {time sela fas fbs phcs x1s ia y1}
    set channel [open $path w]
    puts $channel [join [lmap name $names {format " %-16s" $name}] ""]
    foreach t [lsort -integer -unique $times] {
        set row [list [expr {$t * 1e-12}]]
        foreach name {sela fas fbs phcs} {
            lappend row [level $pulses $name $t]
        }
        set jump [expr {min(1.0, max(0.0, double($t - $supplyStep) / $edge))}]
        lappend row [expr {$vdd / 2}] \
            [expr {[current $steps $t] + $jump * $supplyA}] \
            [expr {[level $pulses y1 $t] + $jump * $supplyB}]
        puts $channel [join [lmap value $row {format " % .9e" $value}] ""]
    }
    close $channel
}

# ---------------------------------------------------------------------------
# Setup files
# ---------------------------------------------------------------------------

proc setup {path lines} {
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
}

set common {"start 20e-9" "period 20e-9" "clocks 4" "vdd 1.8" "gain 0 1 2"
    "window 2e-9" "settle 1e-9 0.5e-9" "supply 93e-9 97e-9 1e-9"}
setup [file join $directory integ_setup.txt] \
    [concat $common {"iin 20e-6" "steps 2 3" "stepsize 40e-6"}]
setup [file join $directory integ_setup_garbled.txt] \
    [concat $common {"iin 20e-6 uA" "steps 2 3" "stepsize 40e-6"}]
setup [file join $directory integ_setup_nosteps.txt] \
    [concat $common {"iin 20e-6"}]

# Settling of 0.5 ns and 1 ns, in both orders
record [file join $directory integ_wave.txt] 0 {500 1000}
record [file join $directory integ_wave_odd.txt] 1 {500 1000}
record [file join $directory integ_wave_swapped.txt] 0 {1000 500}

# A fine gate falling 0.1 ns after the B one, so the worst fine end is an A
# half's
record [file join $directory integ_wave_alate.txt] 0 {500 1000} 8300
