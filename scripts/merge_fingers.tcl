# ===========================================================================
# merge_fingers.tcl - parallel fingers of an extracted cell into one device
# ===========================================================================
# Fingers merge when model, gate, body, width and length agree and their
# drain and source join the same two nets in either order. The merged device
# carries the mean junction area and perimeter of its fingers with m and mult
# equal to their count: ngspice multiplies the areas by m again, and the
# kit's mismatch term divides by sqrt(l*w*mult).
#
# Magic writes the coupling capacitors in an order that changes from run to
# run, and the order moves ngspice's solution by enough to flip a marginal
# latch decision, so they are written sorted by their nets and renumbered.

namespace eval merge {
    variable parameters {ad as pd ps}
}

# Logical lines, continuations joined
proc merge::lines {text} {
    set result {}
    foreach line [split $text "\n"] {
        if {[string index $line 0] eq "+" && [llength $result] > 0} {
            lset result end "[lindex $result end] [string range $line 1 end]"
        } else {
            lappend result $line
        }
    }
    return $result
}

proc merge::is_transistor {line} {
    return [regexp -nocase {^x\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+\S*fet\S*} $line]
}

# One transistor line as a dict: name, nets, model, parameters in order
proc merge::device {line} {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] < 6} {
        error "merge: garbled device '$line'"
    }
    lassign $words name drain gate source body model
    set values [dict create]
    foreach word [lrange $words 6 end] {
        if {![regexp {^([A-Za-z_]+)=(\S+)$} $word -> key value]} {
            error "merge: garbled parameter '$word' in '$line'"
        }
        set key [string tolower $key]
        if {![string is double -strict $value]} {
            error "merge: parameter $key of $name is not a number: '$value'"
        }
        dict set values $key $value
    }
    foreach key {w l} {
        if {![dict exists $values $key]} {
            error "merge: $name has no $key"
        }
    }
    return [dict create name $name drain $drain gate $gate source $source \
        body $body model $model values $values]
}

proc merge::key {device} {
    dict with device {
        set ends [lsort [list $drain $source]]
        return [list $model $gate $body {*}$ends [dict get $values w] [dict get $values l]]
    }
}

# Netlist text in, merged netlist text out
proc merge::netlist {text} {
    variable parameters
    set order {}
    set groups [dict create]
    set output {}
    set seen 0
    set capacitors {}
    foreach line [lines $text] {
        if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> first second value]} {
            if {[llength $capacitors] == 0} {
                lappend output [list capacitors {}]
            }
            lappend capacitors [list {*}[lsort [list $first $second]] $value]
            continue
        }
        if {![is_transistor $line]} {
            lappend output [list line $line]
            continue
        }
        set device [device $line]
        incr seen
        set key [key $device]
        set count 1
        if {[dict exists $device values m]} {
            set count [dict get $device values m]
        }
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create first $device count 0 \
                ad 0.0 as 0.0 pd 0.0 ps 0.0]
            lappend output [list group $key]
        }
        set group [dict get $groups $key]
        set first [dict get $group first]

        # a finger drawn the other way round adds its drain to the source side
        set swapped [expr {[dict get $device drain] ne [dict get $first drain]}]
        foreach parameter $parameters {
            set value 0.0
            if {[dict exists $device values $parameter]} {
                set value [dict get $device values $parameter]
            }
            if {$swapped} {
                set parameter [string map {d s s d} $parameter]
            }
            dict set group $parameter [expr {[dict get $group $parameter] + $count * $value}]
        }
        dict set group count [expr {[dict get $group count] + $count}]
        dict set groups $key $group
    }
    if {$seen == 0} {
        error "merge: no transistor in the netlist"
    }

    set result {}
    foreach entry $output {
        lassign $entry kind value
        if {$kind eq "line"} {
            lappend result $value
            continue
        }
        if {$kind eq "capacitors"} {
            set index 0
            foreach capacitor [lsort -dictionary $capacitors] {
                lappend result "C$index [join $capacitor { }]"
                incr index
            }
            continue
        }
        set group [dict get $groups $value]
        set first [dict get $group first]
        set count [dict get $group count]
        set words [list [dict get $first name] [dict get $first drain] [dict get $first gate] \
            [dict get $first source] [dict get $first body] [dict get $first model]]
        foreach parameter $parameters {
            lappend words [format "%s=%.6g" $parameter [expr {[dict get $group $parameter] / $count}]]
        }
        dict for {parameter number} [dict get $first values] {
            if {$parameter in $parameters || $parameter in {m mult}} {
                continue
            }
            lappend words "$parameter=$number"
        }
        if {$count != 1} {
            lappend words [format "m=%g" $count] [format "mult=%g" $count]
        }
        lappend result [join $words " "]
    }
    return [join $result "\n"]
}

proc merge::convert {input output} {
    if {![file readable $input]} {
        error "merge: cannot read $input"
    }
    set channel [open $input r]
    set text [read $channel]
    close $channel
    set merged [netlist $text]
    set channel [open $output w]
    puts $channel "* Written by scripts/merge_fingers.tcl from [file tail $input]"
    puts $channel $merged
    close $channel
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 2} {
        puts stderr "usage: merge_fingers.tcl FLAT.spice MERGED.spice"
        exit 1
    }
    if {[catch {merge::convert {*}$::argv} message]} {
        puts stderr $message
        exit 1
    }
}
