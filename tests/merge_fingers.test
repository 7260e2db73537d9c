# ===========================================================================
# merge_fingers.test - merged extraction of parallel fingers
# ===========================================================================
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts merge_fingers.tcl]
set cases [file join [file dirname [info script]] cases]

proc read_case {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc device_line {text name} {
    foreach line [split $text "\n"] {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    return ""
}

# Fingers X0 to X2: drain-side areas 0.29 + 0.145 (X1 reversed) + 0.145,
# source-side 0.58 + 0.58 + 0.29, so means of 0.193333 and 0.483333; the
# perimeters follow the same sides
test merge-known {three fingers in alternating order become one device} -body {
    device_line [merge::netlist [read_case merge_flat.spice]] X0
} -result {X0 x g vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.193333 as=0.483333 pd=1.72 ps=3.91333 w=1 l=0.5 m=3 mult=3}

test merge-total {ngspice's total on x equals the sum over fingers} -body {
    set line [device_line [merge::netlist [read_case merge_flat.spice]] X0]
    regexp { ad=(\S+) } $line -> ad
    format %.3f [expr {3 * $ad}]
} -result 0.580

test merge-width {a finger of another width stays its own device} -body {
    device_line [merge::netlist [read_case merge_flat.spice]] X3
} -result {X3 x g vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 as=0.29 pd=2.58 ps=2.58 w=2 l=0.5}

test merge-removed {merged fingers leave the netlist} -body {
    set text [merge::netlist [read_case merge_flat.spice]]
    list [device_line $text X1] [device_line $text X2]
} -result {{} {}}

test merge-others {resistor and subcircuit lines pass unchanged, a capacitor keeps its nets} -body {
    set text [merge::netlist [read_case merge_flat.spice]]
    list [device_line $text X4] [device_line $text C0] [device_line $text .ends]
} -result {{X4 g vdd sky130_fd_pr__res_high_po_0p35 l=20} {C0 vss x 1.5f} .ends}

test merge-weighted {a device that already has m counts m times} -body {
    set text "X0 a g b b sky130_fd_pr__nfet_01v8 ad=1 as=2 pd=3 ps=4 w=1 l=1 m=2\n"
    append text "X1 b g a b sky130_fd_pr__nfet_01v8 ad=5 as=6 pd=7 ps=8 w=1 l=1"
    merge::netlist $text
} -result {X0 a g b b sky130_fd_pr__nfet_01v8 ad=2.66667 as=3 pd=4.66667 ps=5 w=1 l=1 m=3 mult=3}

test merge-garbled {a parameter that is not a number fails} -body {
    merge::netlist [read_case merge_garbled.spice]
} -returnCodes error -match glob -result {merge: parameter as of X0 is not a number*}

test merge-empty {a netlist with no transistor fails} -body {
    merge::netlist [read_case merge_nodevice.spice]
} -returnCodes error -result {merge: no transistor in the netlist}

test merge-missing {a missing input fails} -body {
    merge::convert [file join $cases no_such.spice] [file join [temporaryDirectory] out.spice]
} -returnCodes error -match glob -result {merge: cannot read*}

test merge-nolength {a transistor without l fails} -body {
    merge::netlist "X0 a g b b sky130_fd_pr__nfet_01v8 ad=1 as=2 w=1"
} -returnCodes error -result {merge: X0 has no l}

test merge-capacitors {capacitors come out in one order whatever order they come in} -body {
    set device "X0 a g b b sky130_fd_pr__nfet_01v8 ad=1 as=2 pd=3 ps=4 w=1 l=1"
    set one [merge::netlist "C7 x vss 1.5f\n$device\nC2 gn gp 20f\nC9 vdd a 0.7f"]
    set other [merge::netlist "C0 vdd a 0.7f\nC1 gp gn 20f\n$device\nC5 x vss 1.5f"]
    list [expr {$one eq $other}] [split $one "\n"]
} -result {1 {{C0 a vdd 0.7f} {C1 gn gp 20f} {C2 vss x 1.5f} {X0 a g b b sky130_fd_pr__nfet_01v8 ad=1 as=2 pd=3 ps=4 w=1 l=1}}}

cleanupTests
