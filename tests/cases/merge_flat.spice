* Flat extraction of a made-up cell: three fingers of one mirror device
* drawn in alternating order, a finger of another width, a resistor and a
* coupling capacitor
.subckt pair x g vdd vss
X0 x g vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.58 ps=4.58 w=1 l=0.5
X1 vss g x vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.145 ps=1.29 w=1 l=0.5
X2 x g vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.29
+ as=0.29 ps=2.58 w=1 l=0.5
X3 x g vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=0.5
X4 g vdd sky130_fd_pr__res_high_po_0p35 l=20
C0 x vss 1.5f
.ends
