* A transistor line with a parameter that is not a number
.subckt pair x g vss
X0 x g vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=wide ps=4.58 w=1 l=0.5
.ends
