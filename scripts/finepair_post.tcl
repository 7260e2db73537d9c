# ===========================================================================
# finepair_post.tcl - fine-pair current held after each fine sub-phase
# ===========================================================================
source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval finepair {
    # Read the held value this long after the fine gate has fallen
    variable delay 2e-9
    # Clocks averaged at each end of the record
    variable span 100
}

proc finepair::settings {path} {
    if {![file readable $path]} {
        error "finepair: cannot read $path"
    }
    set channel [open $path r]
    set result [dict create]
    foreach line [split [string trim [read $channel]] "\n"] {
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            close $channel
            error "finepair: garbled line '$line' in $path"
        }
        dict set result {*}$line
    }
    close $channel
    foreach name {start period} {
        if {![dict exists $result $name]} {
            error "finepair: $path lacks $name"
        }
    }
    return $result
}

# Held fine-pair currents after each fall of the gate waveform
proc finepair::held {data gate current start level} {
    variable delay
    set times [dict get $data time]
    set result {}
    foreach fall [wave::crossings $times [dict get $data $gate] $level fall] {
        set t [expr {$fall + $delay}]
        if {$fall > $start && $t <= [lindex $times end]} {
            lappend result [wave::at $times [dict get $data $current] $t]
        }
    }
    return $result
}

proc finepair::average {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + abs($value)}]
    }
    return [expr {$sum / [llength $values]}]
}

proc finepair::measure {data settings} {
    variable span
    foreach name {time fas fbs ia ib} {
        if {![dict exists $data $name]} {
            error "finepair: no column $name"
        }
    }
    set level [expr {0.5 * [tcl::mathfunc::max {*}[dict get $data fas]]}]
    set start [dict get $settings start]
    set a [held $data fas ia $start $level]
    set b [held $data fbs ib $start $level]
    set count [expr {min([llength $a], [llength $b])}]
    if {$count < 2 * $span} {
        error "finepair: $count fine sub-phases read, need at least [expr {2 * $span}]"
    }
    set both [concat $a $b]
    set largest [tcl::mathfunc::max {*}[lmap value $both {expr {abs($value)}}]]
    set first [concat [lrange $a 0 $span-1] [lrange $b 0 $span-1]]
    set last [concat [lrange $a end-[expr {$span - 1}] end] [lrange $b end-[expr {$span - 1}] end]]
    return [dict create \
        finepair_clocks $count \
        finepair_max_ua [expr {1e6 * $largest}] \
        finepair_first_ua [expr {1e6 * [average $first]}] \
        finepair_last_ua [expr {1e6 * [average $last]}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "finepair_post: SIGNOFF_DIR is not set"
        exit 1
    }
    set directory $::env(SIGNOFF_DIR)
    set settings [finepair::settings [file join $directory finepair_setup.txt]]
    set data [wave::read [file join $directory finepair_wave.txt]]
    dict for {name value} [finepair::measure $data $settings] {
        puts [format "%s = %.6g" $name $value]
    }
}
