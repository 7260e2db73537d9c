# ===========================================================================
# mod_cases.tcl - writes the synthetic modulator records for mod_post.test
# ===========================================================================
# tclsh tests/cases/mod_cases.tcl regenerates mod_wave*.txt beside this file.
# Full-rate timing, 20 clocks (settle 2, measure 8), A halves on even halves.
# Monitors and bit hold their true value only around the sampling instants
# and show other values elsewhere, so a script that reads at the wrong edge
# or in the wrong half gets a different answer.

set directory [file dirname [file normalize [info script]]]

set half       31.25e-9
set fullScale  40e-6
set junk       1.9
set stop       [expr {44 * $half + 28e-9}]

# States in FS per clock 1 to 20
set y1 {0.2 2.5 0.5 0.4 -1.5 0.3 -0.2 0.6 0.1 0.2 3.0 -0.5 -0.4 0.8 -0.3 -0.5 -0.2 -1.0 -0.1 -0.2}
set y2 {0.1 -1.5 0.3 0.2 0.5 0.4 -0.3 1.2 0.2 0.1 0.0 -0.2 -0.2 0.1 -0.6 0.4 -0.4 0.3 -0.1 -0.1}

# ---------------------------------------------------------------------------
# Piecewise-linear signals
# ---------------------------------------------------------------------------

# Adds a step of value from t0 to t1 (0.3 ns edges) to a list of segments.
proc segment {name t0 t1 value} {
    upvar 1 segments segments
    dict lappend segments $name [list $t0 $t1 $value]
}

# Segments of one signal never overlap, so adjacent ones blend linearly.
proc level {segments name base t} {
    set value $base
    foreach piece [dict get $segments $name] {
        lassign $piece t0 t1 v
        set rise [expr {min(1.0, max(0.0, ($t - $t0 + 0.15e-9) / 0.3e-9))}]
        set fall [expr {min(1.0, max(0.0, ($t1 + 0.15e-9 - $t) / 0.3e-9))}]
        set value [expr {$value + ($v - $base) * min($rise, $fall)}]
    }
    return $value
}

proc record {path variant} {
    global half fullScale junk stop y1 y2

    set segments [dict create]
    foreach name {bitclk phf bit imon1 imon2 idd vx1 vx2} {
        dict set segments $name {}
    }
    for {set h 0} {$h <= 44} {incr h} {
        set s [expr {$h * $half}]
        segment phf [expr {$s + 12.75e-9}] [expr {$s + 24.75e-9}] 1.8
        if {$h % 2 == 0} {
            segment bitclk [expr {$s + 0.4e-9}] [expr {$s + $half + 0.4e-9}] 1.8
        }
    }

    # Clock k: A half 2k+2, B half 2k+3
    for {set k 1} {$k <= 20} {incr k} {
        set a [expr {$k - 1}]
        set sB [expr {(2 * $k + 3) * $half}]
        set sNext [expr {(2 * $k + 4) * $half}]
        set first [lindex $y1 $a]
        set second [lindex $y2 $a]
        set bit [expr {$first / 4.0 + $second / 2.0 > 0}]
        set shown [expr {$bit ? 1.8 : 0.0}]
        set other [expr {$bit ? 0.0 : 1.8}]
        segment bit [expr {$sB + 15e-9}] [expr {$sNext + 12e-9}] $shown
        segment bit [expr {$sNext + 12e-9}] [expr {$sNext + $half + 15e-9}] $other
        segment imon1 [expr {$sB + 13.5e-9}] [expr {$sB + 30.5e-9}] [expr {$first * $fullScale / 4}]
        segment imon2 [expr {$sNext + 13.5e-9}] [expr {$sNext + 30.5e-9}] [expr {-$second * $fullScale / 4}]
    }
    # Readings before clock 1 see zero states
    segment imon1 [expr {3 * $half + 13.5e-9}] [expr {3 * $half + 30.5e-9}] 0.0
    segment imon2 [expr {4 * $half + 13.5e-9}] [expr {4 * $half + 30.5e-9}] 0.0

    # Supply current: 0.5 mA in the measured windows, 2 mA elsewhere
    foreach {first last} {3 11 13 21} {
        set t0 [expr {(2 * $first + 2) * $half + 0.4e-9 - 5e-9}]
        set t1 [expr {(2 * $last + 2) * $half + 0.4e-9 + 5e-9}]
        segment idd $t0 $t1 0.5e-3
    }

    # Summing nodes: x1 low until 130 ns, then the variant's upset of x2
    segment vx1 130e-9 $stop 0.9
    switch -- $variant {
        late  { segment vx2 [expr {11 * $half + 20e-9}] [expr {11 * $half + 28e-9}] 1.0 }
        early { segment vx2 [expr {5 * $half + 20e-9}] [expr {5 * $half + 28e-9}] 1.0 }
        never { segment vx2 [expr {23 * $half + 20e-9}] [expr {23 * $half + 28e-9}] 1.0 }
    }

    # Sample every signal at the union of its corners
    set times [list 0.0 100e-9 $stop]
    dict for {name pieces} $segments {
        foreach piece $pieces {
            lassign $piece t0 t1
            foreach t [list $t0 $t1] {
                foreach offset {-0.15e-9 0.15e-9} {
                    set corner [expr {$t + $offset}]
                    if {$corner > 0 && $corner < $stop} {
                        lappend times $corner
                    }
                }
            }
        }
    }
    set times [lsort -real -unique $times]

    set bases {bitclk 0.0 phf 0.0 bit 0.0 imon1 0 imon2 0 idd 2e-3 vx1 0.7 vx2 0.9}
    dict set bases imon1 [expr {$junk * $fullScale / 4}]
    dict set bases imon2 [expr {$junk * $fullScale / 4}]

    set channel [open $path w]
    puts $channel [format "%-20s %-20s %-20s %-20s %-20s %-20s %-20s %-20s %-20s %s" \
        time bitclk bit phf vdd idd imon1 imon2 vx1 vx2]
    foreach t $times {
        set vdd [expr {min(1.8, 1.8 * $t / 100e-9)}]
        set row [list $t]
        foreach name {bitclk bit phf} {
            lappend row [level $segments $name [dict get $bases $name] $t]
        }
        lappend row $vdd
        foreach name {idd imon1 imon2 vx1 vx2} {
            lappend row [level $segments $name [dict get $bases $name] $t]
        }
        puts $channel [join [lmap value $row {format " %.12e" $value}] " "]
    }
    close $channel
}

record [file join $directory mod_wave.txt] base
record [file join $directory mod_wave_late.txt] late
record [file join $directory mod_wave_early.txt] early
record [file join $directory mod_wave_never.txt] never
