# ===========================================================================
# crossings_table.tcl - corner-crossing figures as a table
# ===========================================================================
namespace eval crossings {
    # Figures kept in the record, by bench
    variable figures {
        blocks     {input_gain_error_pct vbcg_fr_v iin_pin_fr_v cmp_in_fr_v
                    dac_imbalance_fr_ua cmp_wrong_fr}
        loop       {pm_fr_deg pm_lp_deg}
        clkgen     {bitclk_edges_lp bitclk_expected_lp fine_end_fr_ns}
        bias_vbcg  {vbcg_pm_fr_deg vbcg_pm_lp_deg}
    }

    # Where each bench prints them: the deck itself or its post script
    variable logs {
        blocks     run.log
        loop       post.log
        clkgen     run.log
        bias_vbcg  run.log
    }
}

# Figures printed as "name = number" in one run log
proc crossings::read_log {path} {
    if {![file readable $path]} {
        error "crossings: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set values {}
    foreach line [split $text "\n"] {
        if {[regexp {^([a-z][a-z0-9_]*) = (\S+)$} [string trim $line] -> name value]} {
            if {![string is double -strict $value]} {
                error "crossings: $path: '$name' is '$value', not a number"
            }
            dict set values $name $value
        }
    }
    return $values
}

# One row per corner; a figure the run did not print reads "none"
proc crossings::table {directory corners} {
    variable figures
    variable logs
    set header {Corner}
    dict for {bench names} $figures {
        foreach name $names {
            lappend header $name
        }
    }
    set rows [list $header]
    foreach corner $corners {
        set row [list $corner]
        dict for {bench names} $figures {
            set log [file join $directory $corner spec $bench $corner [dict get $logs $bench]]
            set values [read_log $log]
            foreach name $names {
                if {[dict exists $values $name]} {
                    lappend row [format %.4g [dict get $values $name]]
                } else {
                    lappend row none
                }
            }
        }
        lappend rows $row
    }
    return $rows
}

# reStructuredText list-table
proc crossings::rst {rows} {
    set lines {".. list-table::" "   :header-rows: 1" ""}
    foreach row $rows {
        set first 1
        foreach cell $row {
            lappend lines [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    return [join $lines "\n"]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: crossings_table.tcl DIRECTORY CORNER ..."
        exit 2
    }
    if {[catch {puts [crossings::rst [crossings::table [lindex $argv 0] [lrange $argv 1 end]]]} message]} {
        puts stderr $message
        exit 1
    }
}
