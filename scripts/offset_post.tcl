# ===========================================================================
# offset_post.tcl - first-integrator offset from the y1 drift
# ===========================================================================
source [file join [file dirname [file normalize [info script]]] mod_post.tcl]

namespace eval offsetpost {
    # DAC bit of clocks 1 to 8, repeated; zero mean over any 8 clocks
    variable pattern {1 0 0 1 0 1 1 0}
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

proc offsetpost::measure {data settings} {
    variable pattern

    set times  [modpost::column $data time]
    set clocks [expr {int([dict get $settings clocks])}]
    set first  [expr {int([dict get $settings first])}]
    set last   [expr {int([dict get $settings last])}]
    if {$first < 1 || $last <= $first || $last > $clocks} {
        error "settings: readings at clocks $first and $last of $clocks"
    }

    set vddFinal [lindex [modpost::column $data vdd] end]
    if {$vddFinal < 1.0} {
        error "supply: final value $vddFinal V"
    }
    set level [expr {0.5 * $vddFinal}]
    set rises [modpost::clockEdges $data $level [dict get $settings start] \
        [expr {$clocks + 1}] [expr {$clocks + 2}] [dict get $settings period]]
    set falls [wave::crossings $times [modpost::column $data phf] $level fall]

    # Clock 1 is the first of the first two clocks after start from which
    # the bench's bit follows the pattern in every A half.
    set bits [modpost::column $data bit]
    set shift ""
    foreach candidate {0 1} {
        set match 1
        for {set k 0} {$k < $clocks && $match} {incr k} {
            set edge [lindex $rises [expr {$candidate + $k}]]
            if {$edge eq ""} {
                set match 0
                break
            }
            set t [modpost::fineEnd $data $falls $level $edge A]
            set bit [expr {[wave::at $times $bits $t] > $level}]
            if {$bit != [lindex $pattern [expr {$k % [llength $pattern]}]]} {
                set match 0
            }
        }
        if {$match} {
            set shift $candidate
            break
        }
    }
    if {$shift eq ""} {
        error "pattern: the bit follows 1001 0110 from neither of the first two clocks"
    }

    set y {}
    foreach k [list $first $last] {
        set t [modpost::fineEnd $data $falls $level [lindex $rises [expr {$shift + $k - 1}]] B]
        lappend y [modpost::state $data $t y1]
    }
    set drift [expr {([lindex $y 1] - [lindex $y 0]) / ($last - $first)}]
    return [dict create offset_ua [expr {1e6 * abs($drift)}] drift_ua [expr {1e6 * $drift}]]
}

# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

proc offsetpost::run {directory} {
    set settings [modpost::settings [file join $directory offset_setup.txt] \
        {start period clocks first last}]
    return [measure [wave::read [file join $directory offset_wave.txt]] $settings]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "offset_post: SIGNOFF_DIR is not set"
        exit 1
    }
    dict for {name value} [offsetpost::run $::env(SIGNOFF_DIR)] {
        puts [format "%s = %.6g" $name $value]
    }
}
