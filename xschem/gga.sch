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
C {devices/lab_pin.sym} 20 -30 0 0 {name=l12 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 30 0 0 {name=l13 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} -20 0 0 0 {name=l14 sig_type=std_logic lab=vbf}
C {devices/lab_pin.sym} 20 0 0 0 {name=l15 sig_type=std_logic lab=x}
T {own well on x, x sits one Vsg above vbcg} 40 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 0 0 0 {name=RVB L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l16 sig_type=std_logic lab=vbcg}
C {devices/lab_pin.sym} 400 30 0 0 {name=l17 sig_type=std_logic lab=vbf}
C {devices/lab_pin.sym} 380 0 0 0 {name=l18 sig_type=std_logic lab=vss}
T {own filter on the shared vbcg} 440 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CVB model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l19 sig_type=std_logic lab=vbf}
C {devices/lab_pin.sym} 800 30 0 0 {name=l20 sig_type=std_logic lab=vss}
T {takes the MCG gate kicks, 0.8 pF} 840 -10 0 0 0.15 0.15 {}
T {x source} 0 170 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=MSX L=2 W=32 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 280 0 0 {name=l22 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} -20 250 0 0 {name=l23 sig_type=std_logic lab=ibf}
C {devices/lab_pin.sym} 20 250 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {4:1 of ibg, 40 uA of drive for slewing} 40 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 250 0 0 {name=MSC L=0.5 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 220 0 0 {name=l25 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} 420 280 0 0 {name=l26 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 380 250 0 0 {name=l27 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 420 250 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {cascode, raises the x resistance} 440 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 250 0 0 {name=MBD L=2 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 220 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 280 0 0 {name=l30 sig_type=std_logic lab=ibg}
C {devices/lab_pin.sym} 780 250 0 0 {name=l31 sig_type=std_logic lab=ibg}
C {devices/lab_pin.sym} 820 250 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {ibg termination} 840 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 250 0 0 {name=RIB L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 220 0 0 {name=l33 sig_type=std_logic lab=ibg}
C {devices/lab_pin.sym} 1200 280 0 0 {name=l34 sig_type=std_logic lab=ibf}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l35 sig_type=std_logic lab=vss}
T {ibg filter, pole near 0.7 MHz} 1240 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 250 0 0 {name=CIB L=4 W=30 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 220 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 280 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 250 0 0 {name=l38 sig_type=std_logic lab=ibf}
C {devices/lab_pin.sym} 1620 250 0 0 {name=l39 sig_type=std_logic lab=vdd}
T {1 pF to vdd, the source of every P mirror} 1640 240 0 0 0.15 0.15 {}
T {gn sink} 0 420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MNS L=2 W=32 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l40 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 20 530 0 0 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 500 0 0 {name=l42 sig_type=std_logic lab=nbf}
C {devices/lab_pin.sym} 20 500 0 0 {name=l43 sig_type=std_logic lab=vss}
T {16:1 of MND, equal to the x source} 40 490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 500 0 0 {name=MNC L=0.5 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 0 {name=l44 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 420 530 0 0 {name=l45 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 380 500 0 0 {name=l46 sig_type=std_logic lab=vnc}
C {devices/lab_pin.sym} 420 500 0 0 {name=l47 sig_type=std_logic lab=vss}
T {cascode, keeps gn steps off nb} 440 490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 500 0 0 {name=MBM L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 530 0 0 {name=l49 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 780 500 0 0 {name=l50 sig_type=std_logic lab=ibf}
C {devices/lab_pin.sym} 820 500 0 0 {name=l51 sig_type=std_logic lab=vdd}
T {one finger of ibg, 2.5 uA} 840 490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=MND L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l52 sig_type=std_logic lab=snd}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l54 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l55 sig_type=std_logic lab=vss}
T {sink reference} 1240 490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 500 0 0 {name=MNE L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 470 0 0 {name=l56 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2420 530 0 0 {name=l57 sig_type=std_logic lab=snd}
C {devices/lab_pin.sym} 2380 500 0 0 {name=l58 sig_type=std_logic lab=vnc}
C {devices/lab_pin.sym} 2420 500 0 0 {name=l59 sig_type=std_logic lab=vss}
T {cascode, MND at the Vds of MNS} 2440 490 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 500 0 0 {name=RNB L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 470 0 0 {name=l60 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1600 530 0 0 {name=l61 sig_type=std_logic lab=nbf}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l62 sig_type=std_logic lab=vss}
T {nb filter, pole near 0.7 MHz} 1640 490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 500 0 0 {name=CNB L=4 W=30 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 470 0 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 530 0 0 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l65 sig_type=std_logic lab=nbf}
C {devices/lab_pin.sym} 2020 500 0 0 {name=l66 sig_type=std_logic lab=vss}
T {1 pF to vss, the source of MNS} 2040 490 0 0 0.15 0.15 {}
T {Cascode gates} 0 670 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 750 0 0 {name=MBC L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 780 0 0 {name=l68 sig_type=std_logic lab=vnc}
C {devices/lab_pin.sym} -20 750 0 0 {name=l69 sig_type=std_logic lab=ibf}
C {devices/lab_pin.sym} 20 750 0 0 {name=l70 sig_type=std_logic lab=vdd}
T {one finger of ibg} 40 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 750 0 0 {name=MNB L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 720 0 0 {name=l71 sig_type=std_logic lab=vnc}
C {devices/lab_pin.sym} 420 780 0 0 {name=l72 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 750 0 0 {name=l73 sig_type=std_logic lab=vnc}
C {devices/lab_pin.sym} 420 750 0 0 {name=l74 sig_type=std_logic lab=vss}
T {4 x MNS density, MNS saturated at 0.23 V} 440 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 750 0 0 {name=MNP L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 720 0 0 {name=l75 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 820 780 0 0 {name=l76 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 750 0 0 {name=l77 sig_type=std_logic lab=nbf}
C {devices/lab_pin.sym} 820 750 0 0 {name=l78 sig_type=std_logic lab=vss}
T {one unit of the sink} 840 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 750 0 0 {name=MPB L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 720 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l80 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l81 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l82 sig_type=std_logic lab=vdd}
T {4 x MSX density, MSX keeps 0.3 V} 1240 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 750 0 0 {name=CNC L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 720 0 0 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 780 0 0 {name=l84 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 750 0 0 {name=l85 sig_type=std_logic lab=vnc}
C {devices/lab_pin.sym} 1620 750 0 0 {name=l86 sig_type=std_logic lab=vss}
T {decoupling} 1640 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 750 0 0 {name=CPC L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 720 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 780 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 750 0 0 {name=l89 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 2020 750 0 0 {name=l90 sig_type=std_logic lab=vdd}
T {decoupling} 2040 740 0 0 0.15 0.15 {}
T {Output limit} 0 920 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=MSER L=0.5 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l91 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l92 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l93 sig_type=std_logic lab=vgh}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l94 sig_type=std_logic lab=vss}
T {5 uA/um at 40 uA, cuts off as gn reaches hn} 40 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=MPR L=2 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l96 sig_type=std_logic lab=vgh}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l97 sig_type=std_logic lab=ibf}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l98 sig_type=std_logic lab=vdd}
T {10 uA, equal to ibg} 440 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1000 0 0 {name=MSF L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 0 {name=l99 sig_type=std_logic lab=vgh}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l100 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l101 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l102 sig_type=std_logic lab=vgh}
T {level shift, MSR Vds near that of MSER at the limit} 840 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1000 0 0 {name=MSR L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l103 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l104 sig_type=std_logic lab=hn}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l105 sig_type=std_logic lab=vgh}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l106 sig_type=std_logic lab=vss}
T {MSER density} 1240 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1000 0 0 {name=MHN L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 970 0 0 {name=l107 sig_type=std_logic lab=hn}
C {devices/lab_pin.sym} 1620 1030 0 0 {name=l108 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l109 sig_type=std_logic lab=hn}
C {devices/lab_pin.sym} 1620 1000 0 0 {name=l110 sig_type=std_logic lab=vss}
T {one N memory finger at 5 uA/um} 1640 990 0 0 0.15 0.15 {}
T {Replica of the memory pair at Iq} 0 1170 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1250 0 0 {name=MLM L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1220 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1280 0 0 {name=l112 sig_type=std_logic lab=vrn}
C {devices/lab_pin.sym} -20 1250 0 0 {name=l113 sig_type=std_logic lab=ibf}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l114 sig_type=std_logic lab=vdd}
T {one finger of ibg, 2.5 uA} 40 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1250 0 0 {name=MRN L=0.5 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1220 0 0 {name=l115 sig_type=std_logic lab=vrn}
C {devices/lab_pin.sym} 420 1280 0 0 {name=l116 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 1250 0 0 {name=l117 sig_type=std_logic lab=vrn}
C {devices/lab_pin.sym} 420 1250 0 0 {name=l118 sig_type=std_logic lab=vss}
T {1:6 of the N memory at 2.5 uA} 440 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1250 0 0 {name=CRN L=4 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1220 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 1280 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 1250 0 0 {name=l125 sig_type=std_logic lab=vrn}
C {devices/lab_pin.sym} 1220 1250 0 0 {name=l126 sig_type=std_logic lab=vdd}
T {holds vrn through resets and parking} 1240 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1250 0 0 {name=CRP L=4 W=30 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1220 0 0 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 1280 0 0 {name=l128 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 1250 0 0 {name=l129 sig_type=std_logic lab=vrp}
C {devices/lab_pin.sym} 1620 1250 0 0 {name=l130 sig_type=std_logic lab=vss}
T {holds vrp through resets and parking} 1640 1240 0 0 0.15 0.15 {}
T {Level shift and parking} 0 1420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=SGN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l131 sig_type=std_logic lab=vrn}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l132 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l133 sig_type=std_logic lab=park}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l134 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=SGP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l135 sig_type=std_logic lab=vrp}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l136 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l137 sig_type=std_logic lab=parkb}
C {devices/lab_pin.sym} 420 1500 0 0 {name=l138 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1500 0 0 {name=CLS model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1470 0 0 {name=l139 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1000 1530 0 0 {name=l140 sig_type=std_logic lab=gn}
T {3 x the P gate load, so gp follows gn} 1040 1490 0 0 0.15 0.15 {}
T {P replica loop} 0 1670 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1750 0 0 {name=MRP L=0.35 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1720 0 0 {name=l141 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1780 0 0 {name=l142 sig_type=std_logic lab=rpd}
C {devices/lab_pin.sym} -20 1750 0 0 {name=l143 sig_type=std_logic lab=vrp}
C {devices/lab_pin.sym} 20 1750 0 0 {name=l144 sig_type=std_logic lab=vdd}
T {1:3 of the P memory, drain at the x level} 40 1740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1750 0 0 {name=MCP L=0.35 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1720 0 0 {name=l145 sig_type=std_logic lab=rpd}
C {devices/lab_pin.sym} 420 1780 0 0 {name=l146 sig_type=std_logic lab=rpe}
C {devices/lab_pin.sym} 380 1750 0 0 {name=l147 sig_type=std_logic lab=vbf}
C {devices/lab_pin.sym} 420 1750 0 0 {name=l148 sig_type=std_logic lab=vdd}
T {MCG density, holds rpd near x} 440 1740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1750 0 0 {name=MME L=2 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1720 0 0 {name=l149 sig_type=std_logic lab=rpe}
C {devices/lab_pin.sym} 820 1780 0 0 {name=l150 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 1750 0 0 {name=l151 sig_type=std_logic lab=rpe}
C {devices/lab_pin.sym} 820 1750 0 0 {name=l152 sig_type=std_logic lab=vss}
T {2:1 to MMA} 840 1740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1750 0 0 {name=MMA L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1720 0 0 {name=l153 sig_type=std_logic lab=rph}
C {devices/lab_pin.sym} 1220 1780 0 0 {name=l154 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 1750 0 0 {name=l155 sig_type=std_logic lab=rpe}
C {devices/lab_pin.sym} 1220 1750 0 0 {name=l156 sig_type=std_logic lab=vss}
T {half the replica current against MRF} 1240 1740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1750 0 0 {name=MRF L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1720 0 0 {name=l157 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 1780 0 0 {name=l158 sig_type=std_logic lab=rph}
C {devices/lab_pin.sym} 1580 1750 0 0 {name=l159 sig_type=std_logic lab=ibf}
C {devices/lab_pin.sym} 1620 1750 0 0 {name=l160 sig_type=std_logic lab=vdd}
T {one finger of ibg, sets MRP at Iq / 3} 1640 1740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1750 0 0 {name=MDR L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1720 0 0 {name=l161 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 1780 0 0 {name=l162 sig_type=std_logic lab=vrp}
C {devices/lab_pin.sym} 1980 1750 0 0 {name=l163 sig_type=std_logic lab=rph}
C {devices/lab_pin.sym} 2020 1750 0 0 {name=l164 sig_type=std_logic lab=vdd}
T {carries ibl in triode, 30 mV of Vsd at ff_hot} 2040 1740 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2000 0 0 {name=CCP model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1970 0 0 {name=l165 sig_type=std_logic lab=rph}
C {devices/lab_pin.sym} 0 2030 0 0 {name=l166 sig_type=std_logic lab=rpz}
T {Miller cap, 0.8 pF, 1.4 MHz crossover in low power} 40 1990 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 2000 0 0 {name=RZP L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1970 0 0 {name=l167 sig_type=std_logic lab=rpz}
C {devices/lab_pin.sym} 400 2030 0 0 {name=l168 sig_type=std_logic lab=vrp}
C {devices/lab_pin.sym} 380 2000 0 0 {name=l169 sig_type=std_logic lab=vss}
T {zero under the vrp pole, 80 deg and more} 440 1990 0 0 0.15 0.15 {}
