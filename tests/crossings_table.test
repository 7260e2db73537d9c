# ===========================================================================
# crossings_table.test - corner-crossing record table
# ===========================================================================
package require tcltest
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases crossings]
source [file join $here .. scripts crossings_table.tcl]

test crossings-1 {figures land under their own columns} -body {
    set rows [crossings::table $cases hot]
    set header [lindex $rows 0]
    set row [lindex $rows 1]
    list [lindex $row [lsearch $header input_gain_error_pct]] \
         [lindex $row [lsearch $header pm_fr_deg]] \
         [lindex $row [lsearch $header vbcg_pm_lp_deg]]
} -result {2.5 58.25 93}

test crossings-2 {a figure the run did not print reads none} -body {
    set rows [crossings::table $cases hot]
    lindex [lindex $rows 1] [lsearch [lindex $rows 0] pm_lp_deg]
} -result none

test crossings-3 {a missing run fails} -body {
    crossings::table $cases {hot cold}
} -returnCodes error -match glob -result {crossings: cannot read *cold*}

test crossings-4 {a garbled figure fails} -body {
    crossings::table $cases garbled
} -returnCodes error -match glob -result {*not a number}

test crossings-5 {table rows follow the corner order} -body {
    lmap row [lrange [crossings::table $cases {hot hot}] 1 end] {lindex $row 0}
} -result {hot hot}

test crossings-6 {loop figures come from its post log, not the deck's log} -body {
    set rows [crossings::table $cases hot]
    lindex [lindex $rows 1] [lsearch [lindex $rows 0] pm_fr_deg]
} -result 58.25

test crossings-7 {a loop run without its post log fails} -body {
    crossings::table $cases nopost
} -returnCodes error -match glob -result {crossings: cannot read *nopost*post.log}

cleanupTests
