# ===========================================================================
# wave.tcl - ngspice wrdata reader and waveform sampling
# ===========================================================================
package provide wave 1.0

namespace eval wave {
    namespace export read at mean crossings
}

# Read a file written with wr_singlescale and wr_vecnames set; returns a dict of
# column name to list of values.
proc wave::read {path} {
    if {![file readable $path]} {
        error "wave: cannot read $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set lines [split [string trim $text] "\n"]
    if {[llength $lines] < 2} {
        error "wave: $path holds no data"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2 || [string is double -strict [lindex $names 0]]} {
        error "wave: $path has no header of vector names"
    }
    set columns [lrepeat [llength $names] {}]

    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "wave: $path line $number has [llength $fields] fields, expected [llength $names]"
        }
        set index 0
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "wave: $path line $number: '$field' is not a number"
            }
            lset columns $index end+1 $field
            incr index
        }
    }

    set result [dict create]
    foreach name $names column $columns {
        dict set result $name $column
    }
    return $result
}

# Linear interpolation of values at time t.
proc wave::at {times values t} {
    set last [expr {[llength $times] - 1}]
    if {$last < 1 || $t < [lindex $times 0] || $t > [lindex $times end]} {
        error "wave: time $t is outside the waveform"
    }
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Time average of values over [t0, t1], trapezoidal on the simulator's own points.
proc wave::mean {times values t0 t1} {
    if {$t1 <= $t0} {
        error "wave: empty window $t0 to $t1"
    }
    set sum 0.0
    set previousTime $t0
    set previousValue [at $times $values $t0]
    foreach time $times value $values {
        if {$time <= $t0} {
            continue
        }
        if {$time >= $t1} {
            break
        }
        set sum [expr {$sum + 0.5 * ($value + $previousValue) * ($time - $previousTime)}]
        set previousTime $time
        set previousValue $value
    }
    set endValue [at $times $values $t1]
    set sum [expr {$sum + 0.5 * ($endValue + $previousValue) * ($t1 - $previousTime)}]
    return [expr {$sum / ($t1 - $t0)}]
}

# Times at which values cross level, in the direction edge (rise or fall).
proc wave::crossings {times values level edge} {
    if {$edge ni {rise fall}} {
        error "wave: edge must be rise or fall, not '$edge'"
    }
    set result {}
    set previousTime [lindex $times 0]
    set previousValue [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set rising [expr {$previousValue < $level && $value >= $level}]
        set falling [expr {$previousValue > $level && $value <= $level}]
        if {($edge eq "rise" && $rising) || ($edge eq "fall" && $falling)} {
            set fraction [expr {($level - $previousValue) / double($value - $previousValue)}]
            lappend result [expr {$previousTime + $fraction * ($time - $previousTime)}]
        }
        set previousTime $time
        set previousValue $value
    }
    return $result
}
