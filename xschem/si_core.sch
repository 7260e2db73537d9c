v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {si_core.sch - class AB S2I memory pairs with copies} 0 -320 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -200 0 0 {name=p1 lab=x}
C {devices/ipin.sym} 80 -200 0 0 {name=p2 lab=gn}
C {devices/ipin.sym} 160 -200 0 0 {name=p3 lab=gp}
C {devices/ipin.sym} 240 -200 0 0 {name=p4 lab=vrn}
C {devices/ipin.sym} 320 -200 0 0 {name=p5 lab=vrp}
C {devices/ipin.sym} 400 -200 0 0 {name=p6 lab=ca}
C {devices/ipin.sym} 480 -200 0 0 {name=p7 lab=cab}
C {devices/ipin.sym} 560 -200 0 0 {name=p8 lab=fa}
C {devices/ipin.sym} 640 -200 0 0 {name=p9 lab=fab}
C {devices/ipin.sym} 720 -200 0 0 {name=p10 lab=cb}
C {devices/ipin.sym} 800 -200 0 0 {name=p11 lab=cbb}
C {devices/ipin.sym} 880 -200 0 0 {name=p12 lab=fb}
C {devices/ipin.sym} 960 -200 0 0 {name=p13 lab=fbb}
C {devices/opin.sym} 1040 -200 0 0 {name=p14 lab=oa1}
C {devices/opin.sym} 1120 -200 0 0 {name=p15 lab=oa2}
C {devices/opin.sym} 1200 -200 0 0 {name=p16 lab=ob1}
C {devices/opin.sym} 1280 -200 0 0 {name=p17 lab=ob2}
C {devices/ipin.sym} 1360 -200 0 0 {name=p18 lab=lp}
C {devices/ipin.sym} 1440 -200 0 0 {name=p19 lab=lpb}
C {devices/iopin.sym} 1520 -200 0 0 {name=p20 lab=vdd}
C {devices/iopin.sym} 1600 -200 0 0 {name=p21 lab=vss}
T {Pair ac} 0 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MNac L=0.5 W=24 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l22 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l24 sig_type=std_logic lab=nac}
C {devices/lab_pin.sym} 20 0 0 0 {name=l25 sig_type=std_logic lab=vss}
T {W 24: carries Iq + 2 FS at the gn the gga reaches, ss cold} 40 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 150 0 0 {name=MPac L=0.35 W=12 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 180 0 0 {name=l27 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -20 150 0 0 {name=l28 sig_type=std_logic lab=pac}
C {devices/lab_pin.sym} 20 150 0 0 {name=l29 sig_type=std_logic lab=vdd}
T {L 0.35 minimum for lvt PMOS, W for Iq + 2 FS} 40 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=SNac L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l30 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 320 30 0 0 {name=l31 sig_type=std_logic lab=nac}
C {devices/lab_pin.sym} 280 0 0 0 {name=l32 sig_type=std_logic lab=ca}
C {devices/lab_pin.sym} 320 0 0 0 {name=l33 sig_type=std_logic lab=vss}
T {Ron x gate C well above crossover} 340 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=DNac L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 120 0 0 {name=l34 sig_type=std_logic lab=nac}
C {devices/lab_pin.sym} 320 180 0 0 {name=l35 sig_type=std_logic lab=nac}
C {devices/lab_pin.sym} 280 150 0 0 {name=l36 sig_type=std_logic lab=cab}
C {devices/lab_pin.sym} 320 150 0 0 {name=l37 sig_type=std_logic lab=vss}
T {half-size dummy} 340 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=SPac L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 0 {name=l38 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 320 330 0 0 {name=l39 sig_type=std_logic lab=pac}
C {devices/lab_pin.sym} 280 300 0 0 {name=l40 sig_type=std_logic lab=cab}
C {devices/lab_pin.sym} 320 300 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 450 0 0 {name=DPac L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 420 0 0 {name=l42 sig_type=std_logic lab=pac}
C {devices/lab_pin.sym} 320 480 0 0 {name=l43 sig_type=std_logic lab=pac}
C {devices/lab_pin.sym} 280 450 0 0 {name=l44 sig_type=std_logic lab=ca}
C {devices/lab_pin.sym} 320 450 0 0 {name=l45 sig_type=std_logic lab=vdd}
T {half-size dummy} 340 440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 150 890 0 0 {name=l70 sig_type=std_logic lab=nac}
C {devices/lab_pin.sym} 200 890 0 0 {name=l71 sig_type=std_logic lab=pac}
T {Pair af} 700 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 0 {name=MNaf L=0.5 W=24 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l72 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 720 30 0 0 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 0 0 0 {name=l74 sig_type=std_logic lab=naf}
C {devices/lab_pin.sym} 720 0 0 0 {name=l75 sig_type=std_logic lab=vss}
T {W 24: carries Iq + 2 FS at the gn the gga reaches, ss cold} 740 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 150 0 0 {name=MPaf L=0.35 W=12 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 120 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 180 0 0 {name=l77 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 680 150 0 0 {name=l78 sig_type=std_logic lab=paf}
C {devices/lab_pin.sym} 720 150 0 0 {name=l79 sig_type=std_logic lab=vdd}
T {L 0.35 minimum for lvt PMOS, W for Iq + 2 FS} 740 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=SNaf L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l80 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l81 sig_type=std_logic lab=naf}
C {devices/lab_pin.sym} 980 0 0 0 {name=l82 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l83 sig_type=std_logic lab=vss}
T {Ron x gate C well above crossover} 1040 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 150 0 0 {name=DNaf L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 120 0 0 {name=l84 sig_type=std_logic lab=naf}
C {devices/lab_pin.sym} 1020 180 0 0 {name=l85 sig_type=std_logic lab=naf}
C {devices/lab_pin.sym} 980 150 0 0 {name=l86 sig_type=std_logic lab=fab}
C {devices/lab_pin.sym} 1020 150 0 0 {name=l87 sig_type=std_logic lab=vss}
T {half-size dummy} 1040 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=SPaf L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l88 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l89 sig_type=std_logic lab=paf}
C {devices/lab_pin.sym} 980 300 0 0 {name=l90 sig_type=std_logic lab=fab}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 450 0 0 {name=DPaf L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 420 0 0 {name=l92 sig_type=std_logic lab=paf}
C {devices/lab_pin.sym} 1020 480 0 0 {name=l93 sig_type=std_logic lab=paf}
C {devices/lab_pin.sym} 980 450 0 0 {name=l94 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 1020 450 0 0 {name=l95 sig_type=std_logic lab=vdd}
T {half-size dummy} 1040 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 900 0 0 {name=RNaf L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 870 0 0 {name=l120 sig_type=std_logic lab=vrn}
C {devices/lab_pin.sym} 1020 930 0 0 {name=l121 sig_type=std_logic lab=naf}
C {devices/lab_pin.sym} 980 900 0 0 {name=l122 sig_type=std_logic lab=ca}
C {devices/lab_pin.sym} 1020 900 0 0 {name=l123 sig_type=std_logic lab=vss}
T {fine reset to the replica} 1040 890 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1050 0 0 {name=RPaf L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1020 0 0 {name=l124 sig_type=std_logic lab=vrp}
C {devices/lab_pin.sym} 1020 1080 0 0 {name=l125 sig_type=std_logic lab=paf}
C {devices/lab_pin.sym} 980 1050 0 0 {name=l126 sig_type=std_logic lab=cab}
C {devices/lab_pin.sym} 1020 1050 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 850 890 0 0 {name=l128 sig_type=std_logic lab=naf}
C {devices/lab_pin.sym} 900 890 0 0 {name=l129 sig_type=std_logic lab=paf}
T {Pair bc} 1400 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=MNbc L=0.5 W=24 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l130 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l132 sig_type=std_logic lab=nbc}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l133 sig_type=std_logic lab=vss}
T {W 24: carries Iq + 2 FS at the gn the gga reaches, ss cold} 1440 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 150 0 0 {name=MPbc L=0.35 W=12 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 120 0 0 {name=l134 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 180 0 0 {name=l135 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1380 150 0 0 {name=l136 sig_type=std_logic lab=pbc}
C {devices/lab_pin.sym} 1420 150 0 0 {name=l137 sig_type=std_logic lab=vdd}
T {L 0.35 minimum for lvt PMOS, W for Iq + 2 FS} 1440 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=SNbc L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l138 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l139 sig_type=std_logic lab=nbc}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l140 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l141 sig_type=std_logic lab=vss}
T {Ron x gate C well above crossover} 1740 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 150 0 0 {name=DNbc L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 120 0 0 {name=l142 sig_type=std_logic lab=nbc}
C {devices/lab_pin.sym} 1720 180 0 0 {name=l143 sig_type=std_logic lab=nbc}
C {devices/lab_pin.sym} 1680 150 0 0 {name=l144 sig_type=std_logic lab=cbb}
C {devices/lab_pin.sym} 1720 150 0 0 {name=l145 sig_type=std_logic lab=vss}
T {half-size dummy} 1740 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 300 0 0 {name=SPbc L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 270 0 0 {name=l146 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1720 330 0 0 {name=l147 sig_type=std_logic lab=pbc}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l148 sig_type=std_logic lab=cbb}
C {devices/lab_pin.sym} 1720 300 0 0 {name=l149 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 450 0 0 {name=DPbc L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 420 0 0 {name=l150 sig_type=std_logic lab=pbc}
C {devices/lab_pin.sym} 1720 480 0 0 {name=l151 sig_type=std_logic lab=pbc}
C {devices/lab_pin.sym} 1680 450 0 0 {name=l152 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 1720 450 0 0 {name=l153 sig_type=std_logic lab=vdd}
T {half-size dummy} 1740 440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1550 890 0 0 {name=l178 sig_type=std_logic lab=nbc}
C {devices/lab_pin.sym} 1600 890 0 0 {name=l179 sig_type=std_logic lab=pbc}
T {Pair bf} 2100 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 0 0 0 {name=MNbf L=0.5 W=24 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l180 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l181 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l182 sig_type=std_logic lab=nbf}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l183 sig_type=std_logic lab=vss}
T {W 24: carries Iq + 2 FS at the gn the gga reaches, ss cold} 2140 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 150 0 0 {name=MPbf L=0.35 W=12 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 120 0 0 {name=l184 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 180 0 0 {name=l185 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2080 150 0 0 {name=l186 sig_type=std_logic lab=pbf}
C {devices/lab_pin.sym} 2120 150 0 0 {name=l187 sig_type=std_logic lab=vdd}
T {L 0.35 minimum for lvt PMOS, W for Iq + 2 FS} 2140 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=SNbf L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l188 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l189 sig_type=std_logic lab=nbf}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l190 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l191 sig_type=std_logic lab=vss}
T {Ron x gate C well above crossover} 2440 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 150 0 0 {name=DNbf L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 120 0 0 {name=l192 sig_type=std_logic lab=nbf}
C {devices/lab_pin.sym} 2420 180 0 0 {name=l193 sig_type=std_logic lab=nbf}
C {devices/lab_pin.sym} 2380 150 0 0 {name=l194 sig_type=std_logic lab=fbb}
C {devices/lab_pin.sym} 2420 150 0 0 {name=l195 sig_type=std_logic lab=vss}
T {half-size dummy} 2440 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 300 0 0 {name=SPbf L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 270 0 0 {name=l196 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 2420 330 0 0 {name=l197 sig_type=std_logic lab=pbf}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l198 sig_type=std_logic lab=fbb}
C {devices/lab_pin.sym} 2420 300 0 0 {name=l199 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 450 0 0 {name=DPbf L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 420 0 0 {name=l200 sig_type=std_logic lab=pbf}
C {devices/lab_pin.sym} 2420 480 0 0 {name=l201 sig_type=std_logic lab=pbf}
C {devices/lab_pin.sym} 2380 450 0 0 {name=l202 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 2420 450 0 0 {name=l203 sig_type=std_logic lab=vdd}
T {half-size dummy} 2440 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 900 0 0 {name=RNbf L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 870 0 0 {name=l228 sig_type=std_logic lab=vrn}
C {devices/lab_pin.sym} 2420 930 0 0 {name=l229 sig_type=std_logic lab=nbf}
C {devices/lab_pin.sym} 2380 900 0 0 {name=l230 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 2420 900 0 0 {name=l231 sig_type=std_logic lab=vss}
T {fine reset to the replica} 2440 890 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1050 0 0 {name=RPbf L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1020 0 0 {name=l232 sig_type=std_logic lab=vrp}
C {devices/lab_pin.sym} 2420 1080 0 0 {name=l233 sig_type=std_logic lab=pbf}
C {devices/lab_pin.sym} 2380 1050 0 0 {name=l234 sig_type=std_logic lab=cbb}
C {devices/lab_pin.sym} 2420 1050 0 0 {name=l235 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2250 890 0 0 {name=l236 sig_type=std_logic lab=nbf}
C {devices/lab_pin.sym} 2300 890 0 0 {name=l237 sig_type=std_logic lab=pbf}
T {Copy oa1} 0 1420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1500 0 0 {name=QNCa1 L=0.5 W=6 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l238 sig_type=std_logic lab=oa1}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l239 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l240 sig_type=std_logic lab=nac}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l241 sig_type=std_logic lab=vss}
T {1:4 of the coarse pair} 40 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1650 0 0 {name=QPCa1 L=0.35 W=3 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1620 0 0 {name=l242 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1680 0 0 {name=l243 sig_type=std_logic lab=oa1}
C {devices/lab_pin.sym} -20 1650 0 0 {name=l244 sig_type=std_logic lab=pac}
C {devices/lab_pin.sym} 20 1650 0 0 {name=l245 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1500 0 0 {name=QNFa1 L=0.5 W=6 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1470 0 0 {name=l246 sig_type=std_logic lab=oa1}
C {devices/lab_pin.sym} 320 1530 0 0 {name=l247 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l248 sig_type=std_logic lab=naf}
C {devices/lab_pin.sym} 320 1500 0 0 {name=l249 sig_type=std_logic lab=vss}
T {1:4 of the fine pair} 340 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1650 0 0 {name=QPFa1 L=0.35 W=3 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1620 0 0 {name=l250 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 1680 0 0 {name=l251 sig_type=std_logic lab=oa1}
C {devices/lab_pin.sym} 280 1650 0 0 {name=l252 sig_type=std_logic lab=paf}
C {devices/lab_pin.sym} 320 1650 0 0 {name=l253 sig_type=std_logic lab=vdd}
T {Copy oa2} 700 1420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 1500 0 0 {name=QNCa2 L=0.5 W=6 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1470 0 0 {name=l254 sig_type=std_logic lab=oa2}
C {devices/lab_pin.sym} 720 1530 0 0 {name=l255 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 1500 0 0 {name=l256 sig_type=std_logic lab=nac}
C {devices/lab_pin.sym} 720 1500 0 0 {name=l257 sig_type=std_logic lab=vss}
T {1:4 of the coarse pair} 740 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1650 0 0 {name=QPCa2 L=0.35 W=3 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1620 0 0 {name=l258 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 1680 0 0 {name=l259 sig_type=std_logic lab=oa2}
C {devices/lab_pin.sym} 680 1650 0 0 {name=l260 sig_type=std_logic lab=pac}
C {devices/lab_pin.sym} 720 1650 0 0 {name=l261 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1500 0 0 {name=QNFa2 L=0.5 W=6 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 1470 0 0 {name=l262 sig_type=std_logic lab=oa2}
C {devices/lab_pin.sym} 1020 1530 0 0 {name=l263 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 1500 0 0 {name=l264 sig_type=std_logic lab=naf}
C {devices/lab_pin.sym} 1020 1500 0 0 {name=l265 sig_type=std_logic lab=vss}
T {1:4 of the fine pair} 1040 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1650 0 0 {name=QPFa2 L=0.35 W=3 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 1620 0 0 {name=l266 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 1680 0 0 {name=l267 sig_type=std_logic lab=oa2}
C {devices/lab_pin.sym} 980 1650 0 0 {name=l268 sig_type=std_logic lab=paf}
C {devices/lab_pin.sym} 1020 1650 0 0 {name=l269 sig_type=std_logic lab=vdd}
T {Copy ob1} 1400 1420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1500 0 0 {name=QNCb1 L=0.5 W=6 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1470 0 0 {name=l270 sig_type=std_logic lab=ob1}
C {devices/lab_pin.sym} 1420 1530 0 0 {name=l271 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 1500 0 0 {name=l272 sig_type=std_logic lab=nbc}
C {devices/lab_pin.sym} 1420 1500 0 0 {name=l273 sig_type=std_logic lab=vss}
T {1:4 of the coarse pair} 1440 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1650 0 0 {name=QPCb1 L=0.35 W=3 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1620 0 0 {name=l274 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 1680 0 0 {name=l275 sig_type=std_logic lab=ob1}
C {devices/lab_pin.sym} 1380 1650 0 0 {name=l276 sig_type=std_logic lab=pbc}
C {devices/lab_pin.sym} 1420 1650 0 0 {name=l277 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 1500 0 0 {name=QNFb1 L=0.5 W=6 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 1470 0 0 {name=l278 sig_type=std_logic lab=ob1}
C {devices/lab_pin.sym} 1720 1530 0 0 {name=l279 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 1500 0 0 {name=l280 sig_type=std_logic lab=nbf}
C {devices/lab_pin.sym} 1720 1500 0 0 {name=l281 sig_type=std_logic lab=vss}
T {1:4 of the fine pair} 1740 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 1650 0 0 {name=QPFb1 L=0.35 W=3 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 1620 0 0 {name=l282 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 1680 0 0 {name=l283 sig_type=std_logic lab=ob1}
C {devices/lab_pin.sym} 1680 1650 0 0 {name=l284 sig_type=std_logic lab=pbf}
C {devices/lab_pin.sym} 1720 1650 0 0 {name=l285 sig_type=std_logic lab=vdd}
T {Copy ob2} 2100 1420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 1500 0 0 {name=QNCb2 L=0.5 W=6 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 1470 0 0 {name=l286 sig_type=std_logic lab=ob2}
C {devices/lab_pin.sym} 2120 1530 0 0 {name=l287 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2080 1500 0 0 {name=l288 sig_type=std_logic lab=nbc}
C {devices/lab_pin.sym} 2120 1500 0 0 {name=l289 sig_type=std_logic lab=vss}
T {1:4 of the coarse pair} 2140 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1650 0 0 {name=QPCb2 L=0.35 W=3 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 1620 0 0 {name=l290 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 1680 0 0 {name=l291 sig_type=std_logic lab=ob2}
C {devices/lab_pin.sym} 2080 1650 0 0 {name=l292 sig_type=std_logic lab=pbc}
C {devices/lab_pin.sym} 2120 1650 0 0 {name=l293 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 1500 0 0 {name=QNFb2 L=0.5 W=6 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 1470 0 0 {name=l294 sig_type=std_logic lab=ob2}
C {devices/lab_pin.sym} 2420 1530 0 0 {name=l295 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2380 1500 0 0 {name=l296 sig_type=std_logic lab=nbf}
C {devices/lab_pin.sym} 2420 1500 0 0 {name=l297 sig_type=std_logic lab=vss}
T {1:4 of the fine pair} 2440 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 1650 0 0 {name=QPFb2 L=0.35 W=3 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 1620 0 0 {name=l298 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 1680 0 0 {name=l299 sig_type=std_logic lab=ob2}
C {devices/lab_pin.sym} 2380 1650 0 0 {name=l300 sig_type=std_logic lab=pbf}
C {devices/lab_pin.sym} 2420 1650 0 0 {name=l301 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=CNac model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 0 {name=l2001 sig_type=std_logic lab=nac}
C {devices/lab_pin.sym} 0 330 0 0 {name=l2002 sig_type=std_logic lab=vss}
T {gate C to vss, the N memory source} 40 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 450 0 0 {name=CPac model=cap_mim_m3_1 W=9.8 L=9.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 420 0 0 {name=l2003 sig_type=std_logic lab=pac}
C {devices/lab_pin.sym} 0 480 0 0 {name=l2004 sig_type=std_logic lab=vdd}
T {gate C to vdd, the P memory source} 40 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=LNac model=cap_mim_m3_1 W=17.9 L=17.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 0 {name=l2005 sig_type=std_logic lab=nac}
C {devices/lab_pin.sym} 0 630 0 0 {name=l2006 sig_type=std_logic lab=lpnac}
T {low-power gate C, 1.8 x pair gate C} 40 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=KNac L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 0 {name=l2007 sig_type=std_logic lab=lpnac}
C {devices/lab_pin.sym} 320 630 0 0 {name=l2008 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 600 0 0 {name=l2009 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 320 600 0 0 {name=l2010 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 750 0 0 {name=LPac model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 720 0 0 {name=l2011 sig_type=std_logic lab=pac}
C {devices/lab_pin.sym} 0 780 0 0 {name=l2012 sig_type=std_logic lab=lppac}
T {low-power gate C} 40 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 750 0 0 {name=KPac L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 720 0 0 {name=l2013 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 780 0 0 {name=l2014 sig_type=std_logic lab=lppac}
C {devices/lab_pin.sym} 280 750 0 0 {name=l2015 sig_type=std_logic lab=lpb}
C {devices/lab_pin.sym} 320 750 0 0 {name=l2016 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 300 0 0 {name=CNaf model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 270 0 0 {name=l2017 sig_type=std_logic lab=naf}
C {devices/lab_pin.sym} 700 330 0 0 {name=l2018 sig_type=std_logic lab=vss}
T {gate C to vss, the N memory source} 740 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 450 0 0 {name=CPaf model=cap_mim_m3_1 W=9.8 L=9.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 420 0 0 {name=l2019 sig_type=std_logic lab=paf}
C {devices/lab_pin.sym} 700 480 0 0 {name=l2020 sig_type=std_logic lab=vdd}
T {gate C to vdd, the P memory source} 740 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 600 0 0 {name=LNaf model=cap_mim_m3_1 W=17.9 L=17.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 570 0 0 {name=l2021 sig_type=std_logic lab=naf}
C {devices/lab_pin.sym} 700 630 0 0 {name=l2022 sig_type=std_logic lab=lpnaf}
T {low-power gate C, 1.8 x pair gate C} 740 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=KNaf L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l2023 sig_type=std_logic lab=lpnaf}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l2024 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 600 0 0 {name=l2025 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l2026 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 750 0 0 {name=LPaf model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 720 0 0 {name=l2027 sig_type=std_logic lab=paf}
C {devices/lab_pin.sym} 700 780 0 0 {name=l2028 sig_type=std_logic lab=lppaf}
T {low-power gate C} 740 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 750 0 0 {name=KPaf L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 720 0 0 {name=l2029 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 780 0 0 {name=l2030 sig_type=std_logic lab=lppaf}
C {devices/lab_pin.sym} 980 750 0 0 {name=l2031 sig_type=std_logic lab=lpb}
C {devices/lab_pin.sym} 1020 750 0 0 {name=l2032 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 300 0 0 {name=CNbc model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 270 0 0 {name=l2033 sig_type=std_logic lab=nbc}
C {devices/lab_pin.sym} 1400 330 0 0 {name=l2034 sig_type=std_logic lab=vss}
T {gate C to vss, the N memory source} 1440 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 450 0 0 {name=CPbc model=cap_mim_m3_1 W=9.8 L=9.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 420 0 0 {name=l2035 sig_type=std_logic lab=pbc}
C {devices/lab_pin.sym} 1400 480 0 0 {name=l2036 sig_type=std_logic lab=vdd}
T {gate C to vdd, the P memory source} 1440 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 600 0 0 {name=LNbc model=cap_mim_m3_1 W=17.9 L=17.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 570 0 0 {name=l2037 sig_type=std_logic lab=nbc}
C {devices/lab_pin.sym} 1400 630 0 0 {name=l2038 sig_type=std_logic lab=lpnbc}
T {low-power gate C, 1.8 x pair gate C} 1440 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 600 0 0 {name=KNbc L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 570 0 0 {name=l2039 sig_type=std_logic lab=lpnbc}
C {devices/lab_pin.sym} 1720 630 0 0 {name=l2040 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 600 0 0 {name=l2041 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 1720 600 0 0 {name=l2042 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 750 0 0 {name=LPbc model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 720 0 0 {name=l2043 sig_type=std_logic lab=pbc}
C {devices/lab_pin.sym} 1400 780 0 0 {name=l2044 sig_type=std_logic lab=lppbc}
T {low-power gate C} 1440 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 750 0 0 {name=KPbc L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 720 0 0 {name=l2045 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 780 0 0 {name=l2046 sig_type=std_logic lab=lppbc}
C {devices/lab_pin.sym} 1680 750 0 0 {name=l2047 sig_type=std_logic lab=lpb}
C {devices/lab_pin.sym} 1720 750 0 0 {name=l2048 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 300 0 0 {name=CNbf model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 270 0 0 {name=l2049 sig_type=std_logic lab=nbf}
C {devices/lab_pin.sym} 2100 330 0 0 {name=l2050 sig_type=std_logic lab=vss}
T {gate C to vss, the N memory source} 2140 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 450 0 0 {name=CPbf model=cap_mim_m3_1 W=9.8 L=9.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 420 0 0 {name=l2051 sig_type=std_logic lab=pbf}
C {devices/lab_pin.sym} 2100 480 0 0 {name=l2052 sig_type=std_logic lab=vdd}
T {gate C to vdd, the P memory source} 2140 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 600 0 0 {name=LNbf model=cap_mim_m3_1 W=17.9 L=17.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 570 0 0 {name=l2053 sig_type=std_logic lab=nbf}
C {devices/lab_pin.sym} 2100 630 0 0 {name=l2054 sig_type=std_logic lab=lpnbf}
T {low-power gate C, 1.8 x pair gate C} 2140 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=KNbf L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 570 0 0 {name=l2055 sig_type=std_logic lab=lpnbf}
C {devices/lab_pin.sym} 2420 630 0 0 {name=l2056 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l2057 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 2420 600 0 0 {name=l2058 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 750 0 0 {name=LPbf model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 720 0 0 {name=l2059 sig_type=std_logic lab=pbf}
C {devices/lab_pin.sym} 2100 780 0 0 {name=l2060 sig_type=std_logic lab=lppbf}
T {low-power gate C} 2140 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 750 0 0 {name=KPbf L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 720 0 0 {name=l2061 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 780 0 0 {name=l2062 sig_type=std_logic lab=lppbf}
C {devices/lab_pin.sym} 2380 750 0 0 {name=l2063 sig_type=std_logic lab=lpb}
C {devices/lab_pin.sym} 2420 750 0 0 {name=l2064 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 300 0 0 {name=TPac L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l2501 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 620 330 0 0 {name=l2502 sig_type=std_logic lab=pac}
C {devices/lab_pin.sym} 580 300 0 0 {name=l2503 sig_type=std_logic lab=ca}
C {devices/lab_pin.sym} 620 300 0 0 {name=l2504 sig_type=std_logic lab=vss}
T {N half of the P gate switch, conducts where gp is low at the cold corners} 640 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 300 0 0 {name=TPaf L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 270 0 0 {name=l2505 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1320 330 0 0 {name=l2506 sig_type=std_logic lab=paf}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l2507 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 1320 300 0 0 {name=l2508 sig_type=std_logic lab=vss}
T {N half of the P gate switch, conducts where gp is low at the cold corners} 1340 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 300 0 0 {name=TPbc L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l2509 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l2510 sig_type=std_logic lab=pbc}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l2511 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l2512 sig_type=std_logic lab=vss}
T {N half of the P gate switch, conducts where gp is low at the cold corners} 2040 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 300 0 0 {name=TPbf L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 270 0 0 {name=l2513 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 2720 330 0 0 {name=l2514 sig_type=std_logic lab=pbf}
C {devices/lab_pin.sym} 2680 300 0 0 {name=l2515 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 2720 300 0 0 {name=l2516 sig_type=std_logic lab=vss}
T {N half of the P gate switch, conducts where gp is low at the cold corners} 2740 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 450 0 0 {name=TDac L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 420 0 0 {name=l2601 sig_type=std_logic lab=pac}
C {devices/lab_pin.sym} 620 480 0 0 {name=l2602 sig_type=std_logic lab=pac}
C {devices/lab_pin.sym} 580 450 0 0 {name=l2603 sig_type=std_logic lab=cab}
C {devices/lab_pin.sym} 620 450 0 0 {name=l2604 sig_type=std_logic lab=vss}
T {half-size dummy of the N half} 640 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 450 0 0 {name=TDaf L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 420 0 0 {name=l2605 sig_type=std_logic lab=paf}
C {devices/lab_pin.sym} 1320 480 0 0 {name=l2606 sig_type=std_logic lab=paf}
C {devices/lab_pin.sym} 1280 450 0 0 {name=l2607 sig_type=std_logic lab=fab}
C {devices/lab_pin.sym} 1320 450 0 0 {name=l2608 sig_type=std_logic lab=vss}
T {half-size dummy of the N half} 1340 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 450 0 0 {name=TDbc L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 420 0 0 {name=l2609 sig_type=std_logic lab=pbc}
C {devices/lab_pin.sym} 2020 480 0 0 {name=l2610 sig_type=std_logic lab=pbc}
C {devices/lab_pin.sym} 1980 450 0 0 {name=l2611 sig_type=std_logic lab=cbb}
C {devices/lab_pin.sym} 2020 450 0 0 {name=l2612 sig_type=std_logic lab=vss}
T {half-size dummy of the N half} 2040 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 450 0 0 {name=TDbf L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 420 0 0 {name=l2613 sig_type=std_logic lab=pbf}
C {devices/lab_pin.sym} 2720 480 0 0 {name=l2614 sig_type=std_logic lab=pbf}
C {devices/lab_pin.sym} 2680 450 0 0 {name=l2615 sig_type=std_logic lab=fbb}
C {devices/lab_pin.sym} 2720 450 0 0 {name=l2616 sig_type=std_logic lab=vss}
T {half-size dummy of the N half} 2740 440 0 0 0.15 0.15 {}
