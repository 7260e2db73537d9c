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
C {devices/iopin.sym} 720 -200 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} 800 -200 0 0 {name=p11 lab=vss}
T {Common-gate input} 0 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MCG L=0.35 W=35 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vbcg}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=x}
T {own well on x, so x sits near 0.9 V at vbcg 0.5 V} 40 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MSX L=2 W=32 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 30 0 0 {name=l6 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 sig_type=std_logic lab=ibg}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {4:1 of ibg, 40 uA of drive for slewing} 440 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MBD L=2 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 30 0 0 {name=l10 sig_type=std_logic lab=ibg}
C {devices/lab_pin.sym} 780 0 0 0 {name=l11 sig_type=std_logic lab=ibg}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {ibg termination, reference of every P mirror} 840 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNS L=2 W=32 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l15 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {16:1 of MND, equal to the x source} 1240 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=MBM L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 180 0 0 {name=l18 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} -20 150 0 0 {name=l19 sig_type=std_logic lab=ibg}
C {devices/lab_pin.sym} 20 150 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {one finger of ibg, 2.5 uA} 40 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=MND L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 120 0 0 {name=l21 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 420 180 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 150 0 0 {name=l23 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 420 150 0 0 {name=l24 sig_type=std_logic lab=vss}
T {sink reference} 440 140 0 0 0.15 0.15 {}
T {Output limit} 0 470 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 550 0 0 {name=MSER L=0.5 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 520 0 0 {name=l25 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 20 580 0 0 {name=l26 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} -20 550 0 0 {name=l27 sig_type=std_logic lab=vgh}
C {devices/lab_pin.sym} 20 550 0 0 {name=l28 sig_type=std_logic lab=vss}
T {5 uA/um at 40 uA, cuts off as gn reaches hn} 40 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 550 0 0 {name=MPR L=2 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 520 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 580 0 0 {name=l30 sig_type=std_logic lab=vgh}
C {devices/lab_pin.sym} 380 550 0 0 {name=l31 sig_type=std_logic lab=ibg}
C {devices/lab_pin.sym} 420 550 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {10 uA, equal to ibg} 440 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 550 0 0 {name=MSR L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 520 0 0 {name=l33 sig_type=std_logic lab=vgh}
C {devices/lab_pin.sym} 820 580 0 0 {name=l34 sig_type=std_logic lab=hn}
C {devices/lab_pin.sym} 780 550 0 0 {name=l35 sig_type=std_logic lab=vgh}
C {devices/lab_pin.sym} 820 550 0 0 {name=l36 sig_type=std_logic lab=vss}
T {MSER density} 840 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 550 0 0 {name=MHN L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 520 0 0 {name=l37 sig_type=std_logic lab=hn}
C {devices/lab_pin.sym} 1220 580 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 550 0 0 {name=l39 sig_type=std_logic lab=hn}
C {devices/lab_pin.sym} 1220 550 0 0 {name=l40 sig_type=std_logic lab=vss}
T {one N memory finger at 5 uA/um, N near 120 uA} 1240 540 0 0 0.15 0.15 {}
T {Replica of the memory pair at Iq} 0 870 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 950 0 0 {name=MLM L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 920 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 980 0 0 {name=l42 sig_type=std_logic lab=vrn}
C {devices/lab_pin.sym} -20 950 0 0 {name=l43 sig_type=std_logic lab=ibg}
C {devices/lab_pin.sym} 20 950 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {one finger of ibg, 2.5 uA} 40 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 950 0 0 {name=MRN L=0.5 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 920 0 0 {name=l45 sig_type=std_logic lab=vrn}
C {devices/lab_pin.sym} 420 980 0 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 950 0 0 {name=l47 sig_type=std_logic lab=vrn}
C {devices/lab_pin.sym} 420 950 0 0 {name=l48 sig_type=std_logic lab=vss}
T {1:6 of the N memory at 2.5 uA} 440 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 950 0 0 {name=MRP L=0.35 W=6 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 920 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 980 0 0 {name=l50 sig_type=std_logic lab=vrp}
C {devices/lab_pin.sym} 780 950 0 0 {name=l51 sig_type=std_logic lab=vrp}
C {devices/lab_pin.sym} 820 950 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {ibl termination, 1.5 x the 1:3 width for its lower Vsd} 840 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 950 0 0 {name=CRN L=4 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 920 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 980 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 950 0 0 {name=l55 sig_type=std_logic lab=vrn}
C {devices/lab_pin.sym} 1220 950 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {holds vrn through resets and parking} 1240 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=CRP L=4 W=30 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l59 sig_type=std_logic lab=vrp}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l60 sig_type=std_logic lab=vss}
T {holds vrp through resets and parking} 40 1090 0 0 0.15 0.15 {}
T {Level shift and parking} 0 1420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=SGN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l61 sig_type=std_logic lab=vrn}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l62 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l63 sig_type=std_logic lab=park}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=SGP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l65 sig_type=std_logic lab=vrp}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l66 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l67 sig_type=std_logic lab=parkb}
C {devices/lab_pin.sym} 420 1500 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1500 0 0 {name=CLS model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1470 0 0 {name=l69 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1000 1530 0 0 {name=l70 sig_type=std_logic lab=gn}
T {3 x the P gate load, so gp follows gn} 1040 1490 0 0 0.15 0.15 {}
