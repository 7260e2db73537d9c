v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=out}
C {devices/iopin.sym} -200 -370 0 0 {name=p2 lab=dump}
C {devices/ipin.sym} -200 -340 0 0 {name=p3 lab=bit}
C {devices/ipin.sym} -200 -310 0 0 {name=p4 lab=bitb}
C {devices/ipin.sym} -200 -280 0 0 {name=p5 lab=sel}
C {devices/ipin.sym} -200 -250 0 0 {name=p6 lab=selb}
C {devices/ipin.sym} -200 -220 0 0 {name=p7 lab=range}
C {devices/ipin.sym} -200 -190 0 0 {name=p8 lab=vbp}
C {devices/ipin.sym} -200 -160 0 0 {name=p9 lab=vbpc}
C {devices/ipin.sym} -200 -130 0 0 {name=p10 lab=vbn}
C {devices/ipin.sym} -200 -100 0 0 {name=p11 lab=vbnc}
C {devices/iopin.sym} -200 -70 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -200 -40 0 0 {name=p13 lab=vss}
T {dac.sch - cascoded one-bit current DAC} 100 60 0 0 0.5 0.5 {}
T {Steering decode} 60 180 0 0 0.35 0.35 {}
C {sky130_stdcells/nand2_1.sym} 100 300 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 40 280 0 0 {name=l1 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 40 320 0 0 {name=l2 sig_type=std_logic lab=bitb}
C {devices/lab_pin.sym} 160 300 0 1 {name=l3 sig_type=std_logic lab=p_dump}
C {sky130_stdcells/inv_1.sym} 420 300 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 380 300 0 0 {name=l4 sig_type=std_logic lab=p_dump}
C {devices/lab_pin.sym} 460 300 0 1 {name=l5 sig_type=std_logic lab=p_out}
C {sky130_stdcells/nand2_1.sym} 740 300 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 680 280 0 0 {name=l6 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 680 320 0 0 {name=l7 sig_type=std_logic lab=bit}
C {devices/lab_pin.sym} 800 300 0 1 {name=l8 sig_type=std_logic lab=n_dump}
C {sky130_stdcells/inv_1.sym} 1060 300 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l9 sig_type=std_logic lab=n_dump}
C {devices/lab_pin.sym} 1100 300 0 1 {name=l10 sig_type=std_logic lab=n_out}
T {P source, IFS} 60 440 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 560 0 0 {name=M1 L=6 W=18 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 530 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 590 0 1 {name=l12 sig_type=std_logic lab=ps}
C {devices/lab_pin.sym} 80 560 0 0 {name=l13 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 120 560 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {unit, 108 um2, separate for matching} 20 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 560 0 0 {name=M2 L=6 W=18 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 530 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 590 0 1 {name=l16 sig_type=std_logic lab=ps}
C {devices/lab_pin.sym} 400 560 0 0 {name=l17 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 440 560 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {unit} 340 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 560 0 0 {name=M3 L=6 W=18 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 760 530 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 590 0 1 {name=l20 sig_type=std_logic lab=ps}
C {devices/lab_pin.sym} 720 560 0 0 {name=l21 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 760 560 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {unit} 660 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 560 0 0 {name=M4 L=6 W=18 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1080 530 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 590 0 1 {name=l24 sig_type=std_logic lab=ps}
C {devices/lab_pin.sym} 1040 560 0 0 {name=l25 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1080 560 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {unit} 980 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 560 0 0 {name=M5 L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1400 530 0 1 {name=l27 sig_type=std_logic lab=ps}
C {devices/lab_pin.sym} 1400 590 0 1 {name=l28 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 1360 560 0 0 {name=l29 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1400 560 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {cascode} 1300 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 560 0 0 {name=M6 L=0.35 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 530 0 1 {name=l31 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 1720 590 0 1 {name=l32 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1680 560 0 0 {name=l33 sig_type=std_logic lab=p_dump}
C {devices/lab_pin.sym} 1720 560 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {to out, bit 0 in the A half} 1620 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 820 0 0 {name=M7 L=0.35 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 790 0 1 {name=l35 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 120 850 0 1 {name=l36 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 80 820 0 0 {name=l37 sig_type=std_logic lab=p_out}
C {devices/lab_pin.sym} 120 820 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {to dump} 20 870 0 0 0.2 0.2 {}
T {N sink, IFS} 60 960 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1080 0 0 {name=M10 L=6 W=7.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1050 0 1 {name=l39 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 120 1110 0 1 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 1080 0 0 {name=l41 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 120 1080 0 1 {name=l42 sig_type=std_logic lab=vss}
T {unit, 45 um2, separate for matching} 20 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1080 0 0 {name=M11 L=6 W=7.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1050 0 1 {name=l43 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 440 1110 0 1 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 1080 0 0 {name=l45 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 440 1080 0 1 {name=l46 sig_type=std_logic lab=vss}
T {unit} 340 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 1080 0 0 {name=M12 L=6 W=7.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 1050 0 1 {name=l47 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 760 1110 0 1 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 1080 0 0 {name=l49 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 760 1080 0 1 {name=l50 sig_type=std_logic lab=vss}
T {unit} 660 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 1080 0 0 {name=M13 L=6 W=7.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 1050 0 1 {name=l51 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 1080 1110 0 1 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1040 1080 0 0 {name=l53 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1080 1080 0 1 {name=l54 sig_type=std_logic lab=vss}
T {unit} 980 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 1080 0 0 {name=M14 L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1400 1050 0 1 {name=l55 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 1400 1110 0 1 {name=l56 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 1360 1080 0 0 {name=l57 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1400 1080 0 1 {name=l58 sig_type=std_logic lab=vss}
T {cascode} 1300 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 1080 0 0 {name=M15 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 1050 0 1 {name=l59 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1720 1110 0 1 {name=l60 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 1680 1080 0 0 {name=l61 sig_type=std_logic lab=n_out}
C {devices/lab_pin.sym} 1720 1080 0 1 {name=l62 sig_type=std_logic lab=vss}
T {from out, bit 1 in the A half} 1620 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1340 0 0 {name=M16 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 1310 0 1 {name=l63 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 120 1370 0 1 {name=l64 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 80 1340 0 0 {name=l65 sig_type=std_logic lab=n_dump}
C {devices/lab_pin.sym} 120 1340 0 1 {name=l66 sig_type=std_logic lab=vss}
T {from dump} 20 1390 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 420 1340 0 0 {name=C1 gnd=vss value=10f m=1}
C {devices/lab_pin.sym} 420 1330 0 1 {name=l67 sig_type=std_logic lab=out}
C {devices/parax_cap.sym} 740 1340 0 0 {name=C2 gnd=vss value=10f m=1}
C {devices/lab_pin.sym} 740 1330 0 1 {name=l68 sig_type=std_logic lab=dump}
C {devices/parax_cap.sym} 1060 1340 0 0 {name=C3 gnd=vss value=3f m=1}
C {devices/lab_pin.sym} 1060 1330 0 1 {name=l69 sig_type=std_logic lab=ps}
C {devices/parax_cap.sym} 1380 1340 0 0 {name=C4 gnd=vss value=3f m=1}
C {devices/lab_pin.sym} 1380 1330 0 1 {name=l70 sig_type=std_logic lab=ns}
