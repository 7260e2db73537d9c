v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gga.sch - level-shifted grounded-gate amplifier} 0 -320 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -200 0 0 {name=p1 lab=x}
C {devices/opin.sym} 80 -200 0 0 {name=p2 lab=gn}
C {devices/opin.sym} 160 -200 0 0 {name=p3 lab=gp}
C {devices/opin.sym} 240 -200 0 0 {name=p4 lab=vrn}
C {devices/opin.sym} 320 -200 0 0 {name=p5 lab=vrp}
C {devices/ipin.sym} 400 -200 0 0 {name=p6 lab=park}
C {devices/ipin.sym} 480 -200 0 0 {name=p7 lab=parkb}
C {devices/ipin.sym} 560 -200 0 0 {name=p8 lab=vbcg}
C {devices/ipin.sym} 640 -200 0 0 {name=p9 lab=ibg}
C {devices/ipin.sym} 720 -200 0 0 {name=p10 lab=ibl}
C {devices/iopin.sym} 800 -200 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} 880 -200 0 0 {name=p12 lab=vss}
T {Common-gate input} 0 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MCG L=0.35 W=35 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l13 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 30 0 0 {name=l14 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l15 sig_type=std_logic lab=vbcg}
C {devices/lab_pin.sym} 20 0 0 0 {name=l16 sig_type=std_logic lab=x}
T {own well on x, so x sits near 0.9 V at vbcg 0.5 V} 40 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MSX L=2 W=32 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 30 0 0 {name=l18 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 280 0 0 0 {name=l19 sig_type=std_logic lab=ibg}
C {devices/lab_pin.sym} 320 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {4:1 of ibg, 40 uA of drive for slewing} 340 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MBD L=2 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 30 0 0 {name=l22 sig_type=std_logic lab=ibg}
C {devices/lab_pin.sym} 580 0 0 0 {name=l23 sig_type=std_logic lab=ibg}
C {devices/lab_pin.sym} 620 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {ibg termination} 640 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=MNS L=2 W=32 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 120 0 0 {name=l25 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 620 180 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 150 0 0 {name=l27 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 620 150 0 0 {name=l28 sig_type=std_logic lab=vss}
T {8:1 of 5 uA, equal to the x source} 640 140 0 0 0.15 0.15 {}
T {Replica of the memory pair at Iq / 3} 0 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MBL L=2 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 430 0 0 {name=l30 sig_type=std_logic lab=ibl}
C {devices/lab_pin.sym} -20 400 0 0 {name=l31 sig_type=std_logic lab=ibl}
C {devices/lab_pin.sym} 20 400 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {ibl termination} 40 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=MLM L=2 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 430 0 0 {name=l34 sig_type=std_logic lab=vrn}
C {devices/lab_pin.sym} 280 400 0 0 {name=l35 sig_type=std_logic lab=ibl}
C {devices/lab_pin.sym} 320 400 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 550 0 0 {name=MRN L=0.5 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 520 0 0 {name=l37 sig_type=std_logic lab=vrn}
C {devices/lab_pin.sym} 320 580 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 550 0 0 {name=l39 sig_type=std_logic lab=vrn}
C {devices/lab_pin.sym} 320 550 0 0 {name=l40 sig_type=std_logic lab=vss}
T {1:3 of the N memory} 340 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MBM L=2 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 430 0 0 {name=l42 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 580 400 0 0 {name=l43 sig_type=std_logic lab=ibl}
C {devices/lab_pin.sym} 620 400 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 550 0 0 {name=MND L=2 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 520 0 0 {name=l45 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 620 580 0 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 550 0 0 {name=l47 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 620 550 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 550 0 0 {name=MNP L=2 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 520 0 0 {name=l49 sig_type=std_logic lab=vrp}
C {devices/lab_pin.sym} 920 580 0 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 550 0 0 {name=l51 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 920 550 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 400 0 0 {name=MRP L=0.35 W=6 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 430 0 0 {name=l54 sig_type=std_logic lab=vrp}
C {devices/lab_pin.sym} 880 400 0 0 {name=l55 sig_type=std_logic lab=vrp}
C {devices/lab_pin.sym} 920 400 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {wider than 1:3, its Vsd is half the memory's} 940 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=CRN L=4 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l59 sig_type=std_logic lab=vrn}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {holds vrn through resets and parking} 1240 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 550 0 0 {name=CRP L=4 W=30 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 520 0 0 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 580 0 0 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 550 0 0 {name=l63 sig_type=std_logic lab=vrp}
C {devices/lab_pin.sym} 1220 550 0 0 {name=l64 sig_type=std_logic lab=vss}
T {Level shift and parking} 0 700 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=CLS model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 0 {name=l65 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 0 830 0 0 {name=l66 sig_type=std_logic lab=gn}
T {3 x the P gate load, so gp follows gn} 40 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=SGN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 770 0 0 {name=l67 sig_type=std_logic lab=vrn}
C {devices/lab_pin.sym} 320 830 0 0 {name=l68 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 280 800 0 0 {name=l69 sig_type=std_logic lab=park}
C {devices/lab_pin.sym} 320 800 0 0 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 950 0 0 {name=SGP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 920 0 0 {name=l71 sig_type=std_logic lab=vrp}
C {devices/lab_pin.sym} 320 980 0 0 {name=l72 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 280 950 0 0 {name=l73 sig_type=std_logic lab=parkb}
C {devices/lab_pin.sym} 320 950 0 0 {name=l74 sig_type=std_logic lab=vdd}
