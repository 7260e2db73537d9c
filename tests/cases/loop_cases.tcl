# ===========================================================================
# loop_cases.tcl - writes the synthetic loop gain records
# ===========================================================================
# tclsh tests/cases/loop_cases.tcl regenerates loop_*.txt beside this file.
# Each record is T = gain / ((1 + jf/low)(1 + jf/high)) in dB and in
# continuous degrees, 40 points a decade from 10 kHz to 10 GHz. With a gain
# of 1000, low at 100 kHz and high at 100 MHz the loop crosses over at
# 78.615 MHz with 51.900 deg of margin. Moving high to 200 MHz and 300 MHz
# gives 65.6 and 72.4 deg at higher crossovers. A gain of 10^6 with high at
# 1 THz stays at 20 dB at 10 GHz and never crosses over.

set directory [file dirname [file normalize [info script]]]

set pi [expr {acos(-1.0)}]

# Frequency grid
set fstart  1e4
set decades 6
set perDecade 40

# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

# turn adds a constant phase in degrees, 180 for positive feedback.
proc record {path gain low high {turn 0.0}} {
    global pi fstart decades perDecade

    set channel [open $path w]
    puts $channel [join [lmap name {frequency tdb tph} {format " %-15s" $name}] ""]
    for {set k 0} {$k <= $decades * $perDecade} {incr k} {
        set f [expr {$fstart * pow(10.0, double($k) / $perDecade)}]
        set magnitude [expr {$gain / (hypot(1.0, $f / $low) * hypot(1.0, $f / $high))}]
        set degrees [expr {$turn - (atan($f / $low) + atan($f / $high)) * 180.0 / $pi}]
        set row [list $f [expr {20.0 * log10($magnitude)}] $degrees]
        puts $channel [join [lmap value $row {format " % .8e" $value}] ""]
    }
    close $channel
}

proc file_at {name} {
    global directory
    return [file join $directory loop_$name.txt]
}

# Known answer, wrong sign, gain below 0 dB
record [file_at twopole] 1000 1e5 1e8
record [file_at positive] 1000 1e5 1e8 180.0
record [file_at lowgain] 0.5 1e5 1e8

# Held states of 72.4, 51.9 and 65.6 deg, then the first two swapped
record [file_at ordera_zero] 1000 1e5 3e8
record [file_at ordera_plus] 1000 1e5 1e8
record [file_at ordera_minus] 1000 1e5 2e8
record [file_at orderb_zero] 1000 1e5 1e8
record [file_at orderb_plus] 1000 1e5 3e8
record [file_at orderb_minus] 1000 1e5 2e8

# Gain that never falls through 0 dB inside the record
record [file_at nocross] 1e6 1e5 1e12

# A whole run in loop_main/: in FR the +2 FS case never crosses over and the
# +2.5 FS clamp case sits below 0 dB; in LP every case crosses and -2 FS is
# the worst, while its +2.5 FS clamp case has less margin still
set main [file join $directory loop_main]
file mkdir $main
foreach {name gain high} {
    fr_zero    1000 3e8
    fr_plus    1e6  1e12
    fr_minus   1000 2e8
    fr_plus25  0.5  1e8
    fr_minus25 1000 1e8
    lp_zero    1000 2e8
    lp_plus    1000 3e8
    lp_minus   1000 1e8
    lp_plus25  1000 5e7
    lp_minus25 0.5  1e8
} {
    record [file join $main loop_$name.txt] $gain 1e5 $high
}

# No phase column
set channel [open [file_at nophase] w]
puts $channel [join [lmap name {frequency tdb} {format " %-15s" $name}] ""]
foreach {f gain} {1e4 20.0 1e5 -20.0} {
    puts $channel [format " % .8e % .8e" $f $gain]
}
close $channel
