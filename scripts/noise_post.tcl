# ===========================================================================
# noise_post.tcl - sampled noise of integ1 by block
# ===========================================================================

namespace eval noise {
    # Instances of the noise bench and the names their figures carry
    variable blocks {xgga gga xcore core xin input_stage xdac dac xbias bias}
    # Largest share by which the blocks' sum may miss the total
    variable tolerance 0.02
}

# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

# Integrated noise printed by ngspice in a noise plot, "name = value" a line
proc noise::read {path} {
    if {![file readable $path]} {
        error "noise: cannot read $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set result [dict create]
    set number 0
    foreach line [split $text "\n"] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]
            || ![string is double -strict $value]} {
            error "noise: $path line $number is not 'name = number'"
        }
        dict set result $name $value
    }
    if {![dict exists $result onoise_total]} {
        error "noise: $path has no onoise_total"
    }
    return $result
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

# Device totals of the output noise: names under onoise_total whose parent,
# the name less its last part, is no entry itself. ngspice adds the parts of
# a device (id, 1overf, thermal) after a dot or an underscore.
proc noise::devices {values} {
    set result [dict create]
    dict for {name value} $values {
        if {$name eq "onoise_total" || ![string match onoise_total* $name]} {
            continue
        }
        if {[regexp {^(.*)[._][a-z0-9]+$} $name -> parent]
            && $parent ne "onoise_total" && [dict exists $values $parent]} {
            continue
        }
        dict set result $name $value
    }
    return $result
}

# Root sum of squares of the device noise of each block, and of the bench's
# own elements under "bench"
proc noise::blocks {values} {
    variable blocks
    set squares [dict create]
    dict for {name value} [devices $values] {
        set block bench
        foreach part [lrange [split [string range $name 12 end] .] 1 end] {
            if {[string index $part 0] eq "x"} {
                set block [expr {[dict exists $blocks $part] ? [dict get $blocks $part] : [string range $part 1 end]}]
                break
            }
        }
        if {![dict exists $squares $block]} {
            dict set squares $block 0.0
        }
        dict set squares $block [expr {[dict get $squares $block] + $value * $value}]
    }
    set result [dict create]
    set sum 0.0
    dict for {block square} $squares {
        dict set result $block [expr {sqrt($square)}]
        set sum [expr {$sum + $square}]
    }
    return [list $result [expr {sqrt($sum)}]]
}

proc noise::main {directory} {
    variable tolerance
    foreach mode {fr lp} {
        set values [read [file join $directory noise_${mode}_devices.txt]]
        set total [dict get $values onoise_total]
        lassign [blocks $values] parts sum
        if {$total <= 0 || abs($sum - $total) > $tolerance * $total} {
            error [format "noise: %s devices sum to %.4g of a total of %.4g" $mode $sum $total]
        }
        foreach block [lsort [dict keys $parts]] {
            puts [format "noise_%s_%s_na = %.2f" $mode $block [expr {1e9 * [dict get $parts $block]}]]
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "noise_post: SIGNOFF_DIR is not set"
        exit 1
    }
    noise::main $::env(SIGNOFF_DIR)
}
