# ===========================================================================
# all.tcl - runs every tcltest suite, holds failures against the miss list
# ===========================================================================
set here [file dirname [file normalize [info script]]]

# Listed misses
set listed {}
set missFile [file join $here misses]
if {[file exists $missFile]} {
    set channel [open $missFile r]
    foreach line [split [read $channel] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        lappend listed [lindex $line 0]
    }
    close $channel
}

# Suites, one process each
set passed 0
set failed {}
set broken {}
foreach suite [lsort [glob -nocomplain -directory $here *.test]] {
    set name [file rootname [file tail $suite]]
    set status [catch {exec [info nameofexecutable] $suite -verbose e 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend broken $name
        continue
    }
    incr passed $pass
    foreach {-> test} [regexp -all -inline {==== (\S+) .*? FAILED} $output] {
        lappend failed $name.$test
    }
    if {$fail > 0 && [llength [lsearch -all -glob $failed $name.*]] != $fail} {
        lappend broken $name
    }
}

# Verdict
set unexpected {}
foreach test $failed {
    if {$test ni $listed} {
        lappend unexpected $test
    }
}
foreach test $failed {
    if {$test in $listed} {
        puts "listed miss: $test"
    }
}
foreach test $unexpected {
    puts "FAILED: $test"
}
foreach name $broken {
    puts "BROKEN: suite $name did not report its count"
}
puts "[expr {$passed}] passed, [llength $failed] failed"
exit [expr {[llength $unexpected] + [llength $broken] > 0}]
