# ===========================================================================
# offset_cases.tcl - writes the synthetic offset records for offset_post.test
# ===========================================================================
# tclsh tests/cases/offset_cases.tcl regenerates offset_wave*.txt beside this
# file. Full-rate timing, A halves on even halves, one clock more than the
# bits listed. y1 steps by the offset plus 40 uA against the bit in every A
# half. mon1 shows y1/4 only around the end of the fine sub-phase of the B
# half, and zero elsewhere.

set directory [file dirname [file normalize [info script]]]

set half    31.25e-9
set pattern {1 0 0 1 0 1 1 0 1 0 0 1}

# Segments of one signal never overlap, so adjacent ones blend linearly.
proc level {pieces base t} {
    set value $base
    foreach piece $pieces {
        lassign $piece t0 t1 v
        set rise [expr {min(1.0, max(0.0, ($t - $t0 + 0.15e-9) / 0.3e-9))}]
        set fall [expr {min(1.0, max(0.0, ($t1 + 0.15e-9 - $t) / 0.3e-9))}]
        set value [expr {$value + ($v - $base) * min($rise, $fall)}]
    }
    return $value
}

proc record {path offset bits} {
    global half

    set count [llength $bits]
    set stop [expr {(2 * $count + 5) * $half - 3e-9}]
    set segments [dict create bitclk {} phf {} bit {} imon1 {}]
    for {set h 0} {$h <= 2 * $count + 4} {incr h} {
        set s [expr {$h * $half}]
        dict lappend segments phf [list [expr {$s + 12.75e-9}] [expr {$s + 24.75e-9}] 1.8]
        if {$h % 2 == 0} {
            dict lappend segments bitclk [list [expr {$s + 0.4e-9}] [expr {$s + $half + 0.4e-9}] 1.8]
        }
    }

    # Clock k: A half 2k+2, B half 2k+3; the bit of clock k is set in the B
    # half before it.
    set y1 0.0
    for {set k 1} {$k <= $count} {incr k} {
        set bit [lindex $bits [expr {$k - 1}]]
        set y1 [expr {$y1 + $offset + ($bit ? -40e-6 : 40e-6)}]
        set sB [expr {(2 * $k + 3) * $half}]
        set set [expr {(2 * $k + 1) * $half + 15e-9}]
        dict lappend segments bit [list $set [expr {$set + 2 * $half}] [expr {$bit ? 1.8 : 0.0}]]
        dict lappend segments imon1 [list [expr {$sB + 13.5e-9}] [expr {$sB + 30.5e-9}] [expr {$y1 / 4}]]
    }

    set times [list 0.0 100e-9 $stop]
    dict for {name pieces} $segments {
        foreach piece $pieces {
            foreach t [lrange $piece 0 1] {
                foreach offset {-0.15e-9 0.15e-9} {
                    set corner [expr {$t + $offset}]
                    if {$corner > 0 && $corner < $stop} {
                        lappend times $corner
                    }
                }
            }
        }
    }

    set channel [open $path w]
    puts $channel [format "%-20s %-20s %-20s %-20s %-20s %s" time bitclk bit phf vdd imon1]
    foreach t [lsort -real -unique $times] {
        set row [list $t]
        foreach name {bitclk bit phf} {
            lappend row [level [dict get $segments $name] 0.0 $t]
        }
        lappend row [expr {min(1.8, 1.8 * $t / 100e-9)}]
        lappend row [level [dict get $segments imon1] 0.0 $t]
        puts $channel [join [lmap value $row {format " %.12e" $value}] " "]
    }
    close $channel
}

record [file join $directory offset_wave.txt] 3e-6 $pattern
record [file join $directory offset_wave_negative.txt] -2e-6 $pattern
record [file join $directory offset_wave_late.txt] 3e-6 [linsert $pattern 0 0]
record [file join $directory offset_wave_shifted.txt] 3e-6 [concat [lrange $pattern 1 end] 1]
