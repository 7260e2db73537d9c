v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -400 0 0 {name=p1 lab=iref}
C {devices/ipin.sym} -200 -370 0 0 {name=p2 lab=mode}
C {devices/ipin.sym} -200 -340 0 0 {name=p3 lab=range}
C {devices/opin.sym} -200 -310 0 0 {name=p4 lab=vbcg}
C {devices/iopin.sym} -200 -280 0 0 {name=p5 lab=ibg1}
C {devices/iopin.sym} -200 -250 0 0 {name=p6 lab=ibg2}
C {devices/iopin.sym} -200 -220 0 0 {name=p7 lab=ibl1}
C {devices/iopin.sym} -200 -190 0 0 {name=p8 lab=ibl2}
C {devices/iopin.sym} -200 -160 0 0 {name=p9 lab=ibi}
C {devices/iopin.sym} -200 -130 0 0 {name=p10 lab=ibd}
C {devices/iopin.sym} -200 -100 0 0 {name=p11 lab=ibc}
C {devices/opin.sym} -200 -70 0 0 {name=p12 lab=vbp}
C {devices/opin.sym} -200 -40 0 0 {name=p13 lab=vbpc}
C {devices/opin.sym} -200 -10 0 0 {name=p14 lab=vbn}
C {devices/opin.sym} -200 20 0 0 {name=p15 lab=vbnc}
C {devices/iopin.sym} -200 50 0 0 {name=p16 lab=vdd}
C {devices/iopin.sym} -200 80 0 0 {name=p17 lab=vss}
T {bias.sch - cascode mirror bank and DAC reference} 100 60 0 0 0.5 0.5 {}
T {Pin decoding} 60 180 0 0 0.35 0.35 {}
C {sky130_stdcells/inv_1.sym} 100 300 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 60 300 0 0 {name=l1 sig_type=std_logic lab=mode}
C {devices/lab_pin.sym} 140 300 0 1 {name=l2 sig_type=std_logic lab=modeb}
C {sky130_stdcells/inv_1.sym} 420 300 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 380 300 0 0 {name=l3 sig_type=std_logic lab=range}
C {devices/lab_pin.sym} 460 300 0 1 {name=l4 sig_type=std_logic lab=rangeb}
C {sky130_stdcells/nand2_1.sym} 740 300 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 680 280 0 0 {name=l5 sig_type=std_logic lab=modeb}
C {devices/lab_pin.sym} 680 320 0 0 {name=l6 sig_type=std_logic lab=range}
C {devices/lab_pin.sym} 800 300 0 1 {name=l7 sig_type=std_logic lab=dacx4}
C {sky130_stdcells/inv_1.sym} 1060 300 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l8 sig_type=std_logic lab=dacx4}
C {devices/lab_pin.sym} 1100 300 0 1 {name=l9 sig_type=std_logic lab=dacx4b}
C {sky130_stdcells/nor2_1.sym} 1380 300 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1320 280 0 0 {name=l10 sig_type=std_logic lab=modeb}
C {devices/lab_pin.sym} 1320 320 0 0 {name=l11 sig_type=std_logic lab=range}
C {devices/lab_pin.sym} 1440 300 0 1 {name=l12 sig_type=std_logic lab=dacx16}
C {sky130_stdcells/inv_1.sym} 1700 300 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1660 300 0 0 {name=l13 sig_type=std_logic lab=dacx16}
C {devices/lab_pin.sym} 1740 300 0 1 {name=l14 sig_type=std_logic lab=dacx16b}
C {sky130_stdcells/nor2_1.sym} 100 560 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 40 540 0 0 {name=l15 sig_type=std_logic lab=mode}
C {devices/lab_pin.sym} 40 580 0 0 {name=l16 sig_type=std_logic lab=rangeb}
C {devices/lab_pin.sym} 160 560 0 1 {name=l17 sig_type=std_logic lab=dacq}
C {sky130_stdcells/inv_1.sym} 420 560 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 380 560 0 0 {name=l18 sig_type=std_logic lab=dacq}
C {devices/lab_pin.sym} 460 560 0 1 {name=l19 sig_type=std_logic lab=dacqb}
T {Reference input, cascode gate on the iref pin} 60 700 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 820 0 0 {name=R1 L=19 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 790 0 1 {name=l20 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 100 850 0 1 {name=l21 sig_type=std_logic lab=gr}
C {devices/lab_pin.sym} 80 820 0 0 {name=l22 sig_type=std_logic lab=vss}
T {20k, IR drop sets the mirror Vds} 20 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 820 0 0 {name=M1 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 790 0 1 {name=l23 sig_type=std_logic lab=gr}
C {devices/lab_pin.sym} 440 850 0 1 {name=l24 sig_type=std_logic lab=ref0}
C {devices/lab_pin.sym} 400 820 0 0 {name=l25 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 440 820 0 1 {name=l26 sig_type=std_logic lab=vss}
T {cascode, lvt for headroom} 340 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 820 0 0 {name=M2 L=4 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 790 0 1 {name=l27 sig_type=std_logic lab=ref0}
C {devices/lab_pin.sym} 760 850 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 820 0 0 {name=l29 sig_type=std_logic lab=gr}
C {devices/lab_pin.sym} 760 820 0 1 {name=l30 sig_type=std_logic lab=vss}
T {two 5 uA units, long L for matching} 660 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 820 0 0 {name=M3 L=4 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 790 0 1 {name=l31 sig_type=std_logic lab=ref0}
C {devices/lab_pin.sym} 1080 850 0 1 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1040 820 0 0 {name=l33 sig_type=std_logic lab=gmode}
C {devices/lab_pin.sym} 1080 820 0 1 {name=l34 sig_type=std_logic lab=vss}
T {low-power units} 980 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 820 0 0 {name=M4 L=4 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 790 0 1 {name=l35 sig_type=std_logic lab=ref0}
C {devices/lab_pin.sym} 1400 850 0 1 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1360 820 0 0 {name=l37 sig_type=std_logic lab=gmode}
C {devices/lab_pin.sym} 1400 820 0 1 {name=l38 sig_type=std_logic lab=vss}
T {low-power units} 1300 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 820 0 0 {name=M5 L=4 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 790 0 1 {name=l39 sig_type=std_logic lab=ref0}
C {devices/lab_pin.sym} 1720 850 0 1 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 820 0 0 {name=l41 sig_type=std_logic lab=gmode}
C {devices/lab_pin.sym} 1720 820 0 1 {name=l42 sig_type=std_logic lab=vss}
T {low-power units} 1620 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1080 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 1050 0 1 {name=l43 sig_type=std_logic lab=gr}
C {devices/lab_pin.sym} 120 1110 0 1 {name=l44 sig_type=std_logic lab=gmode}
C {devices/lab_pin.sym} 80 1080 0 0 {name=l45 sig_type=std_logic lab=mode}
C {devices/lab_pin.sym} 120 1080 0 1 {name=l46 sig_type=std_logic lab=vss}
T {gate switch, static} 20 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1080 0 0 {name=M7 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 1050 0 1 {name=l47 sig_type=std_logic lab=gmode}
C {devices/lab_pin.sym} 440 1110 0 1 {name=l48 sig_type=std_logic lab=gr}
C {devices/lab_pin.sym} 400 1080 0 0 {name=l49 sig_type=std_logic lab=modeb}
C {devices/lab_pin.sym} 440 1080 0 1 {name=l50 sig_type=std_logic lab=vdd}
T {gate switch, static} 340 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 1080 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 1050 0 1 {name=l51 sig_type=std_logic lab=gmode}
C {devices/lab_pin.sym} 760 1110 0 1 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 1080 0 0 {name=l53 sig_type=std_logic lab=modeb}
C {devices/lab_pin.sym} 760 1080 0 1 {name=l54 sig_type=std_logic lab=vss}
T {off clamp} 660 1130 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1060 1080 0 0 {name=C1 gnd=vss value=10f m=1}
C {devices/lab_pin.sym} 1060 1070 0 1 {name=l55 sig_type=std_logic lab=gr}
T {Bias sinks} 60 1220 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1340 0 0 {name=M10 L=4 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1310 0 1 {name=l56 sig_type=std_logic lab=s_g1}
C {devices/lab_pin.sym} 120 1370 0 1 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 1340 0 0 {name=l58 sig_type=std_logic lab=gr}
C {devices/lab_pin.sym} 120 1340 0 1 {name=l59 sig_type=std_logic lab=vss}
T {2 units} 20 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1340 0 0 {name=M11 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 1310 0 1 {name=l60 sig_type=std_logic lab=ibg1}
C {devices/lab_pin.sym} 440 1370 0 1 {name=l61 sig_type=std_logic lab=s_g1}
C {devices/lab_pin.sym} 400 1340 0 0 {name=l62 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 440 1340 0 1 {name=l63 sig_type=std_logic lab=vss}
T {cascode, lvt for headroom} 340 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 1340 0 0 {name=M12 L=4 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 1310 0 1 {name=l64 sig_type=std_logic lab=s_g2}
C {devices/lab_pin.sym} 760 1370 0 1 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 1340 0 0 {name=l66 sig_type=std_logic lab=gr}
C {devices/lab_pin.sym} 760 1340 0 1 {name=l67 sig_type=std_logic lab=vss}
T {2 units} 660 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 1340 0 0 {name=M13 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1080 1310 0 1 {name=l68 sig_type=std_logic lab=ibg2}
C {devices/lab_pin.sym} 1080 1370 0 1 {name=l69 sig_type=std_logic lab=s_g2}
C {devices/lab_pin.sym} 1040 1340 0 0 {name=l70 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1080 1340 0 1 {name=l71 sig_type=std_logic lab=vss}
T {cascode} 980 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1340 0 0 {name=M14 L=8 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1310 0 1 {name=l72 sig_type=std_logic lab=s_i}
C {devices/lab_pin.sym} 1400 1370 0 1 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1360 1340 0 0 {name=l74 sig_type=std_logic lab=gr}
C {devices/lab_pin.sym} 1400 1340 0 1 {name=l75 sig_type=std_logic lab=vss}
T {half unit, sets idle currents only} 1300 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 1340 0 0 {name=M15 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 1310 0 1 {name=l76 sig_type=std_logic lab=ibi}
C {devices/lab_pin.sym} 1720 1370 0 1 {name=l77 sig_type=std_logic lab=s_i}
C {devices/lab_pin.sym} 1680 1340 0 0 {name=l78 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1720 1340 0 1 {name=l79 sig_type=std_logic lab=vss}
T {cascode} 1620 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1600 0 0 {name=M16 L=4 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1570 0 1 {name=l80 sig_type=std_logic lab=s_l1}
C {devices/lab_pin.sym} 120 1630 0 1 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 1600 0 0 {name=l82 sig_type=std_logic lab=gr}
C {devices/lab_pin.sym} 120 1600 0 1 {name=l83 sig_type=std_logic lab=vss}
T {1 unit} 20 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1600 0 0 {name=M17 L=0.5 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 1570 0 1 {name=l84 sig_type=std_logic lab=ibl1}
C {devices/lab_pin.sym} 440 1630 0 1 {name=l85 sig_type=std_logic lab=s_l1}
C {devices/lab_pin.sym} 400 1600 0 0 {name=l86 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 440 1600 0 1 {name=l87 sig_type=std_logic lab=vss}
T {cascode} 340 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 1600 0 0 {name=M18 L=4 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 1570 0 1 {name=l88 sig_type=std_logic lab=s_l2}
C {devices/lab_pin.sym} 760 1630 0 1 {name=l89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 1600 0 0 {name=l90 sig_type=std_logic lab=gr}
C {devices/lab_pin.sym} 760 1600 0 1 {name=l91 sig_type=std_logic lab=vss}
T {1 unit} 660 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 1600 0 0 {name=M19 L=0.5 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1080 1570 0 1 {name=l92 sig_type=std_logic lab=ibl2}
C {devices/lab_pin.sym} 1080 1630 0 1 {name=l93 sig_type=std_logic lab=s_l2}
C {devices/lab_pin.sym} 1040 1600 0 0 {name=l94 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1080 1600 0 1 {name=l95 sig_type=std_logic lab=vss}
T {cascode} 980 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1600 0 0 {name=M20 L=8 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1570 0 1 {name=l96 sig_type=std_logic lab=s_d}
C {devices/lab_pin.sym} 1400 1630 0 1 {name=l97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1360 1600 0 0 {name=l98 sig_type=std_logic lab=gr}
C {devices/lab_pin.sym} 1400 1600 0 1 {name=l99 sig_type=std_logic lab=vss}
T {half unit} 1300 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 1600 0 0 {name=M21 L=0.5 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 1570 0 1 {name=l100 sig_type=std_logic lab=ibd}
C {devices/lab_pin.sym} 1720 1630 0 1 {name=l101 sig_type=std_logic lab=s_d}
C {devices/lab_pin.sym} 1680 1600 0 0 {name=l102 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1720 1600 0 1 {name=l103 sig_type=std_logic lab=vss}
T {cascode} 1620 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1860 0 0 {name=M22 L=4 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1830 0 1 {name=l104 sig_type=std_logic lab=s_c}
C {devices/lab_pin.sym} 120 1890 0 1 {name=l105 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 1860 0 0 {name=l106 sig_type=std_logic lab=gr}
C {devices/lab_pin.sym} 120 1860 0 1 {name=l107 sig_type=std_logic lab=vss}
T {1 unit} 20 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1860 0 0 {name=M23 L=0.5 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 1830 0 1 {name=l108 sig_type=std_logic lab=ibc}
C {devices/lab_pin.sym} 440 1890 0 1 {name=l109 sig_type=std_logic lab=s_c}
C {devices/lab_pin.sym} 400 1860 0 0 {name=l110 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 440 1860 0 1 {name=l111 sig_type=std_logic lab=vss}
T {cascode} 340 1910 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 740 1860 0 0 {name=C2 gnd=vss value=10f m=1}
C {devices/lab_pin.sym} 740 1850 0 1 {name=l112 sig_type=std_logic lab=ibg1}
C {devices/parax_cap.sym} 1060 1860 0 0 {name=C3 gnd=vss value=10f m=1}
C {devices/lab_pin.sym} 1060 1850 0 1 {name=l113 sig_type=std_logic lab=ibg2}
C {devices/parax_cap.sym} 1380 1860 0 0 {name=C4 gnd=vss value=10f m=1}
C {devices/lab_pin.sym} 1380 1850 0 1 {name=l114 sig_type=std_logic lab=ibi}
C {devices/parax_cap.sym} 1700 1860 0 0 {name=C5 gnd=vss value=10f m=1}
C {devices/lab_pin.sym} 1700 1850 0 1 {name=l115 sig_type=std_logic lab=ibl1}
C {devices/parax_cap.sym} 100 2120 0 0 {name=C6 gnd=vss value=10f m=1}
C {devices/lab_pin.sym} 100 2110 0 1 {name=l116 sig_type=std_logic lab=ibl2}
C {devices/parax_cap.sym} 420 2120 0 0 {name=C7 gnd=vss value=10f m=1}
C {devices/lab_pin.sym} 420 2110 0 1 {name=l117 sig_type=std_logic lab=ibd}
C {devices/parax_cap.sym} 740 2120 0 0 {name=C8 gnd=vss value=10f m=1}
C {devices/lab_pin.sym} 740 2110 0 1 {name=l118 sig_type=std_logic lab=ibc}
T {DAC reference, IFS/4} 60 3040 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 3160 0 0 {name=M50 L=4 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 3130 0 1 {name=l172 sig_type=std_logic lab=s_r}
C {devices/lab_pin.sym} 120 3190 0 1 {name=l173 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 3160 0 0 {name=l174 sig_type=std_logic lab=gx4}
C {devices/lab_pin.sym} 120 3160 0 1 {name=l175 sig_type=std_logic lab=vss}
T {2 units, both specified modes} 20 3210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 3160 0 0 {name=M51 L=4 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 3130 0 1 {name=l176 sig_type=std_logic lab=s_r}
C {devices/lab_pin.sym} 440 3190 0 1 {name=l177 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 3160 0 0 {name=l178 sig_type=std_logic lab=gq}
C {devices/lab_pin.sym} 440 3160 0 1 {name=l179 sig_type=std_logic lab=vss}
T {half unit, mode 0 range 1 only} 340 3210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 3160 0 0 {name=M52 L=4 W=30 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 3130 0 1 {name=l180 sig_type=std_logic lab=s_r}
C {devices/lab_pin.sym} 760 3190 0 1 {name=l181 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 3160 0 0 {name=l182 sig_type=std_logic lab=gx16}
C {devices/lab_pin.sym} 760 3160 0 1 {name=l183 sig_type=std_logic lab=vss}
T {6 units, mode 1 range 0 only} 660 3210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 3160 0 0 {name=M53 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1080 3130 0 1 {name=l184 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1080 3190 0 1 {name=l185 sig_type=std_logic lab=s_r}
C {devices/lab_pin.sym} 1040 3160 0 0 {name=l186 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1080 3160 0 1 {name=l187 sig_type=std_logic lab=vss}
T {cascode} 980 3210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 3160 0 0 {name=M54 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1400 3130 0 1 {name=l188 sig_type=std_logic lab=gr}
C {devices/lab_pin.sym} 1400 3190 0 1 {name=l189 sig_type=std_logic lab=gx4}
C {devices/lab_pin.sym} 1360 3160 0 0 {name=l190 sig_type=std_logic lab=dacx4}
C {devices/lab_pin.sym} 1400 3160 0 1 {name=l191 sig_type=std_logic lab=vss}
T {gate switch, static} 1300 3210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 3160 0 0 {name=M55 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 3130 0 1 {name=l192 sig_type=std_logic lab=gx4}
C {devices/lab_pin.sym} 1720 3190 0 1 {name=l193 sig_type=std_logic lab=gr}
C {devices/lab_pin.sym} 1680 3160 0 0 {name=l194 sig_type=std_logic lab=dacx4b}
C {devices/lab_pin.sym} 1720 3160 0 1 {name=l195 sig_type=std_logic lab=vdd}
T {gate switch, static} 1620 3210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 3420 0 0 {name=M56 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 3390 0 1 {name=l196 sig_type=std_logic lab=gx4}
C {devices/lab_pin.sym} 120 3450 0 1 {name=l197 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 3420 0 0 {name=l198 sig_type=std_logic lab=dacx4b}
C {devices/lab_pin.sym} 120 3420 0 1 {name=l199 sig_type=std_logic lab=vss}
T {off clamp} 20 3470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 3420 0 0 {name=M57 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 3390 0 1 {name=l200 sig_type=std_logic lab=gr}
C {devices/lab_pin.sym} 440 3450 0 1 {name=l201 sig_type=std_logic lab=gx16}
C {devices/lab_pin.sym} 400 3420 0 0 {name=l202 sig_type=std_logic lab=dacx16}
C {devices/lab_pin.sym} 440 3420 0 1 {name=l203 sig_type=std_logic lab=vss}
T {gate switch, static} 340 3470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 3420 0 0 {name=M58 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 760 3390 0 1 {name=l204 sig_type=std_logic lab=gx16}
C {devices/lab_pin.sym} 760 3450 0 1 {name=l205 sig_type=std_logic lab=gr}
C {devices/lab_pin.sym} 720 3420 0 0 {name=l206 sig_type=std_logic lab=dacx16b}
C {devices/lab_pin.sym} 760 3420 0 1 {name=l207 sig_type=std_logic lab=vdd}
T {gate switch, static} 660 3470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 3420 0 0 {name=M59 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 3390 0 1 {name=l208 sig_type=std_logic lab=gx16}
C {devices/lab_pin.sym} 1080 3450 0 1 {name=l209 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1040 3420 0 0 {name=l210 sig_type=std_logic lab=dacx16b}
C {devices/lab_pin.sym} 1080 3420 0 1 {name=l211 sig_type=std_logic lab=vss}
T {off clamp} 980 3470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 3420 0 0 {name=M70 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1400 3390 0 1 {name=l212 sig_type=std_logic lab=gr}
C {devices/lab_pin.sym} 1400 3450 0 1 {name=l213 sig_type=std_logic lab=gq}
C {devices/lab_pin.sym} 1360 3420 0 0 {name=l214 sig_type=std_logic lab=dacq}
C {devices/lab_pin.sym} 1400 3420 0 1 {name=l215 sig_type=std_logic lab=vss}
T {gate switch, static} 1300 3470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 3420 0 0 {name=M71 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 3390 0 1 {name=l216 sig_type=std_logic lab=gq}
C {devices/lab_pin.sym} 1720 3450 0 1 {name=l217 sig_type=std_logic lab=gr}
C {devices/lab_pin.sym} 1680 3420 0 0 {name=l218 sig_type=std_logic lab=dacqb}
C {devices/lab_pin.sym} 1720 3420 0 1 {name=l219 sig_type=std_logic lab=vdd}
T {gate switch, static} 1620 3470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 3680 0 0 {name=M72 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 3650 0 1 {name=l220 sig_type=std_logic lab=gq}
C {devices/lab_pin.sym} 120 3710 0 1 {name=l221 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 3680 0 0 {name=l222 sig_type=std_logic lab=dacqb}
C {devices/lab_pin.sym} 120 3680 0 1 {name=l223 sig_type=std_logic lab=vss}
T {off clamp} 20 3730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 420 3680 0 0 {name=R2 L=19 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 3650 0 1 {name=l224 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 420 3710 0 1 {name=l225 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 400 3680 0 0 {name=l226 sig_type=std_logic lab=vss}
T {20k, P cascode headroom} 340 3730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 3680 0 0 {name=M60 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 760 3650 0 1 {name=l227 sig_type=std_logic lab=rp}
C {devices/lab_pin.sym} 760 3710 0 1 {name=l228 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 720 3680 0 0 {name=l229 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 760 3680 0 1 {name=l230 sig_type=std_logic lab=vdd}
T {cascode, wide for low Vsg} 660 3730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 3680 0 0 {name=M61 L=6 W=18 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1080 3650 0 1 {name=l231 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 3710 0 1 {name=l232 sig_type=std_logic lab=rp}
C {devices/lab_pin.sym} 1040 3680 0 0 {name=l233 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1080 3680 0 1 {name=l234 sig_type=std_logic lab=vdd}
T {P unit, same as the DAC source} 980 3730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 3680 0 0 {name=M62 L=6 W=18 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1400 3650 0 1 {name=l235 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1400 3710 0 1 {name=l236 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} 1360 3680 0 0 {name=l237 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1400 3680 0 1 {name=l238 sig_type=std_logic lab=vdd}
T {P unit copy} 1300 3730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 3680 0 0 {name=M63 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 3650 0 1 {name=l239 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} 1720 3710 0 1 {name=l240 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1680 3680 0 0 {name=l241 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1720 3680 0 1 {name=l242 sig_type=std_logic lab=vdd}
T {cascode} 1620 3730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 3940 0 0 {name=R3 L=19 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 3910 0 1 {name=l243 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 100 3970 0 1 {name=l244 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 80 3940 0 0 {name=l245 sig_type=std_logic lab=vss}
T {20k, N cascode headroom} 20 3990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 3940 0 0 {name=M64 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 3910 0 1 {name=l246 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 440 3970 0 1 {name=l247 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 400 3940 0 0 {name=l248 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 440 3940 0 1 {name=l249 sig_type=std_logic lab=vss}
T {cascode} 340 3990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 3940 0 0 {name=M65 L=6 W=7.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 3910 0 1 {name=l250 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 760 3970 0 1 {name=l251 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 3940 0 0 {name=l252 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 760 3940 0 1 {name=l253 sig_type=std_logic lab=vss}
T {N unit, same as the DAC sink} 660 3990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 3940 0 0 {name=M66 L=5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1080 3910 0 1 {name=l254 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 3970 0 1 {name=l255 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1040 3940 0 0 {name=l256 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1080 3940 0 1 {name=l257 sig_type=std_logic lab=vdd}
T {decoupling} 980 3990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 3940 0 0 {name=M67 L=5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1400 3910 0 1 {name=l258 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1400 3970 0 1 {name=l259 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1360 3940 0 0 {name=l260 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1400 3940 0 1 {name=l261 sig_type=std_logic lab=vdd}
T {decoupling} 1300 3990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 3940 0 0 {name=M68 L=5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 3910 0 1 {name=l262 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 3970 0 1 {name=l263 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 3940 0 0 {name=l264 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1720 3940 0 1 {name=l265 sig_type=std_logic lab=vss}
T {decoupling} 1620 3990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 4200 0 0 {name=M69 L=5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 4170 0 1 {name=l266 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 4230 0 1 {name=l267 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 4200 0 0 {name=l268 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 120 4200 0 1 {name=l269 sig_type=std_logic lab=vss}
T {decoupling} 20 4250 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 420 4200 0 0 {name=C10 gnd=vss value=10f m=1}
C {devices/lab_pin.sym} 420 4190 0 1 {name=l270 sig_type=std_logic lab=vbp}
C {devices/parax_cap.sym} 740 4200 0 0 {name=C11 gnd=vss value=10f m=1}
C {devices/lab_pin.sym} 740 4190 0 1 {name=l271 sig_type=std_logic lab=vbpc}
C {devices/parax_cap.sym} 1060 4200 0 0 {name=C12 gnd=vss value=10f m=1}
C {devices/lab_pin.sym} 1060 4190 0 1 {name=l272 sig_type=std_logic lab=vbn}
C {devices/parax_cap.sym} 1380 4200 0 0 {name=C13 gnd=vss value=10f m=1}
C {devices/lab_pin.sym} 1380 4190 0 1 {name=l273 sig_type=std_logic lab=vbnc}
T {vbcg, replica common-gate source held at vref} 60 2260 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 2380 0 0 {name=R30 L=372 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 2350 0 0 {name=l3001 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 2410 0 0 {name=l3002 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 80 2380 0 0 {name=l3003 sig_type=std_logic lab=vss}
T {3:1 divider, a quarter of vdd on vref} 140 2370 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 420 2380 0 0 {name=R31 L=124 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 2350 0 0 {name=l3004 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 420 2410 0 0 {name=l3005 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 2380 0 0 {name=l3006 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 740 2380 0 0 {name=M30 L=4 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 2350 0 0 {name=l3007 sig_type=std_logic lab=s_v}
C {devices/lab_pin.sym} 760 2410 0 0 {name=l3008 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 2380 0 0 {name=l3009 sig_type=std_logic lab=gr}
C {devices/lab_pin.sym} 760 2380 0 0 {name=l3010 sig_type=std_logic lab=vss}
T {1 unit, scales with mode} 780 2370 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 2380 0 0 {name=M31 L=0.5 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1080 2350 0 0 {name=l3011 sig_type=std_logic lab=vpr}
C {devices/lab_pin.sym} 1080 2410 0 0 {name=l3012 sig_type=std_logic lab=s_v}
C {devices/lab_pin.sym} 1040 2380 0 0 {name=l3013 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1080 2380 0 0 {name=l3014 sig_type=std_logic lab=vss}
T {cascode} 1100 2370 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 2380 0 0 {name=M32 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 2350 0 0 {name=l3015 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1400 2410 0 0 {name=l3016 sig_type=std_logic lab=vpr}
C {devices/lab_pin.sym} 1360 2380 0 0 {name=l3017 sig_type=std_logic lab=vpr}
C {devices/lab_pin.sym} 1400 2380 0 0 {name=l3018 sig_type=std_logic lab=vdd}
T {P reference of the replica and amplifier} 1420 2370 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 2380 0 0 {name=M33 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 2350 0 0 {name=l3019 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 2410 0 0 {name=l3020 sig_type=std_logic lab=srep}
C {devices/lab_pin.sym} 1680 2380 0 0 {name=l3021 sig_type=std_logic lab=vpr}
C {devices/lab_pin.sym} 1720 2380 0 0 {name=l3022 sig_type=std_logic lab=vdd}
T {1 unit into the replica} 1740 2370 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 2380 0 0 {name=M41 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 2350 0 0 {name=l3101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2040 2410 0 0 {name=l3102 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 2000 2380 0 0 {name=l3103 sig_type=std_logic lab=vpr}
C {devices/lab_pin.sym} 2040 2380 0 0 {name=l3104 sig_type=std_logic lab=vdd}
T {1 unit into vref, M32 geometry so the ratio holds in both modes} 2060 2370 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 2380 0 0 {name=M42 L=2 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 2350 0 0 {name=l3105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2360 2410 0 0 {name=l3106 sig_type=std_logic lab=vlp}
C {devices/lab_pin.sym} 2320 2380 0 0 {name=l3107 sig_type=std_logic lab=vpr}
C {devices/lab_pin.sym} 2360 2380 0 0 {name=l3108 sig_type=std_logic lab=vdd}
T {3 more units in low power, where vpr carries a quarter} 2380 2370 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2660 2380 0 0 {name=M43 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2680 2350 0 0 {name=l3109 sig_type=std_logic lab=vlp}
C {devices/lab_pin.sym} 2680 2410 0 0 {name=l3110 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 2640 2380 0 0 {name=l3111 sig_type=std_logic lab=modeb}
C {devices/lab_pin.sym} 2680 2380 0 0 {name=l3112 sig_type=std_logic lab=vdd}
T {low-power switch, minimum size} 2700 2370 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 2640 0 0 {name=M34 L=0.35 W=4.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 2610 0 0 {name=l3023 sig_type=std_logic lab=srep}
C {devices/lab_pin.sym} 120 2670 0 0 {name=l3024 sig_type=std_logic lab=drep}
C {devices/lab_pin.sym} 80 2640 0 0 {name=l3025 sig_type=std_logic lab=vbcg}
C {devices/lab_pin.sym} 120 2640 0 0 {name=l3026 sig_type=std_logic lab=srep}
T {MCG finger at the MCG density, 5 uA at 4.4 um} 140 2630 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 2640 0 0 {name=M35 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 2610 0 0 {name=l3027 sig_type=std_logic lab=drep}
C {devices/lab_pin.sym} 440 2670 0 0 {name=l3028 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 2640 0 0 {name=l3029 sig_type=std_logic lab=drep}
C {devices/lab_pin.sym} 440 2640 0 0 {name=l3030 sig_type=std_logic lab=vss}
T {holds the replica drain near the MCG drain} 460 2630 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 2640 0 0 {name=M36 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 2610 0 0 {name=l3031 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 2670 0 0 {name=l3032 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 720 2640 0 0 {name=l3033 sig_type=std_logic lab=vpr}
C {devices/lab_pin.sym} 760 2640 0 0 {name=l3034 sig_type=std_logic lab=vdd}
T {half unit, amplifier tail} 780 2630 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 2640 0 0 {name=M37 L=2 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1080 2610 0 0 {name=l3035 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1080 2670 0 0 {name=l3036 sig_type=std_logic lab=amir}
C {devices/lab_pin.sym} 1040 2640 0 0 {name=l3037 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1080 2640 0 0 {name=l3038 sig_type=std_logic lab=tail}
T {input on vref} 1100 2630 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 2640 0 0 {name=M38 L=2 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1400 2610 0 0 {name=l3039 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1400 2670 0 0 {name=l3040 sig_type=std_logic lab=vbcg}
C {devices/lab_pin.sym} 1360 2640 0 0 {name=l3041 sig_type=std_logic lab=srep}
C {devices/lab_pin.sym} 1400 2640 0 0 {name=l3042 sig_type=std_logic lab=tail}
T {input on the replica source} 1420 2630 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2900 0 0 {name=M39 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 2870 0 0 {name=l3043 sig_type=std_logic lab=amir}
C {devices/lab_pin.sym} 120 2930 0 0 {name=l3044 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 2900 0 0 {name=l3045 sig_type=std_logic lab=amir}
C {devices/lab_pin.sym} 120 2900 0 0 {name=l3046 sig_type=std_logic lab=vss}
T {mirror load} 140 2890 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2900 0 0 {name=M40 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 2870 0 0 {name=l3047 sig_type=std_logic lab=vbcg}
C {devices/lab_pin.sym} 440 2930 0 0 {name=l3048 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 2900 0 0 {name=l3049 sig_type=std_logic lab=amir}
C {devices/lab_pin.sym} 440 2900 0 0 {name=l3050 sig_type=std_logic lab=vss}
T {mirror load, output on vbcg} 460 2890 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 2900 0 0 {name=C9 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 740 2870 0 0 {name=l3051 sig_type=std_logic lab=vbcg}
C {devices/lab_pin.sym} 740 2930 0 0 {name=l3052 sig_type=std_logic lab=vss}
T {dominant pole of the replica loop, 1.9 pF} 780 2890 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 2520 2560 0 0 {name=C14 gnd=vss value=3f m=1}
C {devices/lab_pin.sym} 2520 2550 0 1 {name=l3201 sig_type=std_logic lab=vlp}
T {wiring} 2440 2610 0 0 0.2 0.2 {}
