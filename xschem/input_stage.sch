v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=iin}
C {devices/iopin.sym} -200 -370 0 0 {name=p2 lab=x1}
C {devices/iopin.sym} -200 -340 0 0 {name=p3 lab=ob}
C {devices/iopin.sym} -200 -310 0 0 {name=p4 lab=x2}
C {devices/iopin.sym} -200 -280 0 0 {name=p5 lab=m1}
C {devices/iopin.sym} -200 -250 0 0 {name=p6 lab=m2}
C {devices/iopin.sym} -200 -220 0 0 {name=p7 lab=mon1}
C {devices/iopin.sym} -200 -190 0 0 {name=p8 lab=mon2}
C {devices/iopin.sym} -200 -160 0 0 {name=p9 lab=dump}
C {devices/ipin.sym} -200 -130 0 0 {name=p10 lab=sel}
C {devices/ipin.sym} -200 -100 0 0 {name=p11 lab=selb}
C {devices/ipin.sym} -200 -70 0 0 {name=p12 lab=test}
C {devices/ipin.sym} -200 -40 0 0 {name=p13 lab=vbcg}
C {devices/iopin.sym} -200 -10 0 0 {name=p14 lab=ibi}
C {devices/iopin.sym} -200 20 0 0 {name=p15 lab=ibd}
C {devices/iopin.sym} -200 50 0 0 {name=p16 lab=vdd}
C {devices/iopin.sym} -200 80 0 0 {name=p17 lab=vss}
T {input_stage.sch - common-gate input, steering and dump node} 100 60 0 0 0.5 0.5 {}
T {Bias termination and replica} 60 180 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 300 0 0 {name=M1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 270 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 330 0 1 {name=l2 sig_type=std_logic lab=ibi}
C {devices/lab_pin.sym} 80 300 0 0 {name=l3 sig_type=std_logic lab=ibi}
C {devices/lab_pin.sym} 120 300 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {ibi, 2.5 uA} 20 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 300 0 0 {name=M2 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 270 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 330 0 1 {name=l6 sig_type=std_logic lab=vgi}
C {devices/lab_pin.sym} 400 300 0 0 {name=l7 sig_type=std_logic lab=ibi}
C {devices/lab_pin.sym} 440 300 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {replica, about 1.25 uA} 340 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 300 0 0 {name=M3 L=0.35 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 760 270 0 1 {name=l9 sig_type=std_logic lab=vgi}
C {devices/lab_pin.sym} 760 330 0 1 {name=l10 sig_type=std_logic lab=ri}
C {devices/lab_pin.sym} 720 300 0 0 {name=l11 sig_type=std_logic lab=vgi}
C {devices/lab_pin.sym} 760 300 0 1 {name=l12 sig_type=std_logic lab=vss}
T {replica of M5, a third} 660 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 300 0 0 {name=M4 L=0.35 W=14 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1080 270 0 1 {name=l13 sig_type=std_logic lab=ri}
C {devices/lab_pin.sym} 1080 330 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1040 300 0 0 {name=l15 sig_type=std_logic lab=vbcg}
C {devices/lab_pin.sym} 1080 300 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {replica of M6, a third} 980 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 300 0 0 {name=M40 L=5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 270 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1400 330 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1360 300 0 0 {name=l19 sig_type=std_logic lab=ri}
C {devices/lab_pin.sym} 1400 300 0 1 {name=l20 sig_type=std_logic lab=vss}
T {decoupling, ri is also the cascode gate} 1300 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 300 0 0 {name=M47 L=5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 270 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 330 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l23 sig_type=std_logic lab=vgi}
C {devices/lab_pin.sym} 1720 300 0 1 {name=l24 sig_type=std_logic lab=vss}
T {decoupling} 1620 350 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 100 560 0 0 {name=C1 gnd=vss value=5f m=1}
C {devices/lab_pin.sym} 100 550 0 1 {name=l25 sig_type=std_logic lab=ri}
T {The replica is a third of M5 and M6 at a third of their current, so the input pair idles at 3.75 uA with iin at the level of ri.} 100 -560 0 0 0.2 0.2 {}
T {Class AB common-gate input} 60 700 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 820 0 0 {name=M5 L=0.35 W=15 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 790 0 1 {name=l26 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 120 850 0 1 {name=l27 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} 80 820 0 0 {name=l28 sig_type=std_logic lab=vgi}
C {devices/lab_pin.sym} 120 820 0 1 {name=l29 sig_type=std_logic lab=vss}
T {N common gate} 20 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 820 0 0 {name=M6 L=0.35 W=42 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 790 0 1 {name=l30 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} 440 850 0 1 {name=l31 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 400 820 0 0 {name=l32 sig_type=std_logic lab=vbcg}
C {devices/lab_pin.sym} 440 820 0 1 {name=l33 sig_type=std_logic lab=vdd}
T {P common gate, 0.09 uA/um at vbcg} 340 870 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 740 820 0 0 {name=C2 gnd=vss value=10f m=1}
C {devices/lab_pin.sym} 740 810 0 1 {name=l34 sig_type=std_logic lab=iin}
T {Folds, Ip to the P output} 60 960 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1080 0 0 {name=M43 L=0.35 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 1050 0 1 {name=l35 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 120 1110 0 1 {name=l36 sig_type=std_logic lab=k7}
C {devices/lab_pin.sym} 80 1080 0 0 {name=l37 sig_type=std_logic lab=ri}
C {devices/lab_pin.sym} 120 1080 0 1 {name=l38 sig_type=std_logic lab=vss}
T {input cascode, M7 and M8 see one Vds} 20 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1080 0 0 {name=M7 L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 1050 0 1 {name=l39 sig_type=std_logic lab=k7}
C {devices/lab_pin.sym} 440 1110 0 1 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 1080 0 0 {name=l41 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 440 1080 0 1 {name=l42 sig_type=std_logic lab=vss}
T {Ip mirror, area for matching} 340 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 1080 0 0 {name=M8 L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 760 1050 0 1 {name=l43 sig_type=std_logic lab=k1}
C {devices/lab_pin.sym} 760 1110 0 1 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 1080 0 0 {name=l45 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 760 1080 0 1 {name=l46 sig_type=std_logic lab=vss}
T {matches M7} 660 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 1080 0 0 {name=M41 L=0.35 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1080 1050 0 1 {name=l47 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1080 1110 0 1 {name=l48 sig_type=std_logic lab=k1}
C {devices/lab_pin.sym} 1040 1080 0 0 {name=l49 sig_type=std_logic lab=ri}
C {devices/lab_pin.sym} 1080 1080 0 1 {name=l50 sig_type=std_logic lab=vss}
T {cascode} 980 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 1080 0 0 {name=M44 L=0.35 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1400 1050 0 1 {name=l51 sig_type=std_logic lab=k9}
C {devices/lab_pin.sym} 1400 1110 0 1 {name=l52 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1360 1080 0 0 {name=l53 sig_type=std_logic lab=ri}
C {devices/lab_pin.sym} 1400 1080 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {input cascode} 1300 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 1080 0 0 {name=M9 L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 1050 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 1110 0 1 {name=l56 sig_type=std_logic lab=k9}
C {devices/lab_pin.sym} 1680 1080 0 0 {name=l57 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1720 1080 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {45 uA peak} 1620 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1340 0 0 {name=M10 L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 1310 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 1370 0 1 {name=l60 sig_type=std_logic lab=po}
C {devices/lab_pin.sym} 80 1340 0 0 {name=l61 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 120 1340 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {matches M9} 20 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1340 0 0 {name=M11 L=0.35 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 1310 0 1 {name=l63 sig_type=std_logic lab=po}
C {devices/lab_pin.sym} 440 1370 0 1 {name=l64 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 400 1340 0 0 {name=l65 sig_type=std_logic lab=ri}
C {devices/lab_pin.sym} 440 1340 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {cascode at ri, about 0.9 V} 340 1390 0 0 0.2 0.2 {}
T {Folds, In to the N output} 60 1480 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1600 0 0 {name=M45 L=0.35 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 1570 0 1 {name=l67 sig_type=std_logic lab=k12}
C {devices/lab_pin.sym} 120 1630 0 1 {name=l68 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 80 1600 0 0 {name=l69 sig_type=std_logic lab=ri}
C {devices/lab_pin.sym} 120 1600 0 1 {name=l70 sig_type=std_logic lab=vdd}
T {input cascode} 20 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1600 0 0 {name=M12 L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 1570 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 1630 0 1 {name=l72 sig_type=std_logic lab=k12}
C {devices/lab_pin.sym} 400 1600 0 0 {name=l73 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 440 1600 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {In mirror} 340 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 1600 0 0 {name=M13 L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 760 1570 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 1630 0 1 {name=l76 sig_type=std_logic lab=k2}
C {devices/lab_pin.sym} 720 1600 0 0 {name=l77 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 760 1600 0 1 {name=l78 sig_type=std_logic lab=vdd}
T {matches M12} 660 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 1600 0 0 {name=M42 L=0.35 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1080 1570 0 1 {name=l79 sig_type=std_logic lab=k2}
C {devices/lab_pin.sym} 1080 1630 0 1 {name=l80 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1040 1600 0 0 {name=l81 sig_type=std_logic lab=ri}
C {devices/lab_pin.sym} 1080 1600 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {cascode} 980 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 1600 0 0 {name=M46 L=0.35 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1400 1570 0 1 {name=l83 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1400 1630 0 1 {name=l84 sig_type=std_logic lab=k14}
C {devices/lab_pin.sym} 1360 1600 0 0 {name=l85 sig_type=std_logic lab=ri}
C {devices/lab_pin.sym} 1400 1600 0 1 {name=l86 sig_type=std_logic lab=vss}
T {input cascode} 1300 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1600 0 0 {name=M14 L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1570 0 1 {name=l87 sig_type=std_logic lab=k14}
C {devices/lab_pin.sym} 1720 1630 0 1 {name=l88 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 1600 0 0 {name=l89 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1720 1600 0 1 {name=l90 sig_type=std_logic lab=vss}
T {standard Vt matches better, q2 has headroom} 1620 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1860 0 0 {name=M15 L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1830 0 1 {name=l91 sig_type=std_logic lab=no}
C {devices/lab_pin.sym} 120 1890 0 1 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 1860 0 0 {name=l93 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 120 1860 0 1 {name=l94 sig_type=std_logic lab=vss}
T {matches M14} 20 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1860 0 0 {name=M16 L=0.35 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 1830 0 1 {name=l95 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 440 1890 0 1 {name=l96 sig_type=std_logic lab=no}
C {devices/lab_pin.sym} 400 1860 0 0 {name=l97 sig_type=std_logic lab=ri}
C {devices/lab_pin.sym} 440 1860 0 1 {name=l98 sig_type=std_logic lab=vss}
T {cascode at ri} 340 1910 0 0 0.2 0.2 {}
T {Input steering} 60 2000 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 2120 0 0 {name=M17 L=0.35 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 2090 0 1 {name=l99 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 120 2150 0 1 {name=l100 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 80 2120 0 0 {name=l101 sig_type=std_logic lab=selb}
C {devices/lab_pin.sym} 120 2120 0 1 {name=l102 sig_type=std_logic lab=vdd}
T {A half} 20 2170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 2120 0 0 {name=M18 L=0.35 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 2090 0 1 {name=l103 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 440 2150 0 1 {name=l104 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 400 2120 0 0 {name=l105 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 440 2120 0 1 {name=l106 sig_type=std_logic lab=vdd}
T {B half} 340 2170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 2120 0 0 {name=M19 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 760 2090 0 1 {name=l107 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 760 2150 0 1 {name=l108 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 720 2120 0 0 {name=l109 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 760 2120 0 1 {name=l110 sig_type=std_logic lab=vss}
T {A half} 660 2170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 2120 0 0 {name=M20 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1080 2090 0 1 {name=l111 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 1080 2150 0 1 {name=l112 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 1040 2120 0 0 {name=l113 sig_type=std_logic lab=selb}
C {devices/lab_pin.sym} 1080 2120 0 1 {name=l114 sig_type=std_logic lab=vss}
T {B half} 980 2170 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1380 2120 0 0 {name=C3 gnd=vss value=10f m=1}
C {devices/lab_pin.sym} 1380 2110 0 1 {name=l115 sig_type=std_logic lab=x1}
T {ob1 to x2 in the A half} 60 2260 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 2380 0 0 {name=M21 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 2350 0 1 {name=l116 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 120 2410 0 1 {name=l117 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 80 2380 0 0 {name=l118 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 120 2380 0 1 {name=l119 sig_type=std_logic lab=vss}
T {ob1 gate, 20 uA peak} 20 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 2380 0 0 {name=M22 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 2350 0 1 {name=l120 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 440 2410 0 1 {name=l121 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 400 2380 0 0 {name=l122 sig_type=std_logic lab=selb}
C {devices/lab_pin.sym} 440 2380 0 1 {name=l123 sig_type=std_logic lab=vdd}
T {ob1 gate} 340 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 2380 0 0 {name=M23 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 760 2350 0 1 {name=l124 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 760 2410 0 1 {name=l125 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 720 2380 0 0 {name=l126 sig_type=std_logic lab=selb}
C {devices/lab_pin.sym} 760 2380 0 1 {name=l127 sig_type=std_logic lab=vss}
T {ob1 gate} 660 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 2380 0 0 {name=M24 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1080 2350 0 1 {name=l128 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 1080 2410 0 1 {name=l129 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 1040 2380 0 0 {name=l130 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 1080 2380 0 1 {name=l131 sig_type=std_logic lab=vdd}
T {ob1 gate} 980 2430 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1380 2380 0 0 {name=C4 gnd=vss value=10f m=1}
C {devices/lab_pin.sym} 1380 2370 0 1 {name=l132 sig_type=std_logic lab=ob}
C {devices/parax_cap.sym} 1700 2380 0 0 {name=C5 gnd=vss value=10f m=1}
C {devices/lab_pin.sym} 1700 2370 0 1 {name=l133 sig_type=std_logic lab=x2}
T {Monitors} 60 2520 0 0 0.35 0.35 {}
C {sky130_stdcells/inv_1.sym} 100 2640 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 60 2640 0 0 {name=l134 sig_type=std_logic lab=test}
C {devices/lab_pin.sym} 140 2640 0 1 {name=l135 sig_type=std_logic lab=testb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 2640 0 0 {name=M25 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 2610 0 1 {name=l136 sig_type=std_logic lab=mon1}
C {devices/lab_pin.sym} 440 2670 0 1 {name=l137 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 400 2640 0 0 {name=l138 sig_type=std_logic lab=test}
C {devices/lab_pin.sym} 440 2640 0 1 {name=l139 sig_type=std_logic lab=vss}
T {monitor gate, static} 340 2690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 2640 0 0 {name=M26 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 760 2610 0 1 {name=l140 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 760 2670 0 1 {name=l141 sig_type=std_logic lab=mon1}
C {devices/lab_pin.sym} 720 2640 0 0 {name=l142 sig_type=std_logic lab=testb}
C {devices/lab_pin.sym} 760 2640 0 1 {name=l143 sig_type=std_logic lab=vdd}
T {monitor gate, static} 660 2690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 2640 0 0 {name=M27 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1080 2610 0 1 {name=l144 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 1080 2670 0 1 {name=l145 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 1040 2640 0 0 {name=l146 sig_type=std_logic lab=testb}
C {devices/lab_pin.sym} 1080 2640 0 1 {name=l147 sig_type=std_logic lab=vss}
T {monitor gate, static} 980 2690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 2640 0 0 {name=M28 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1400 2610 0 1 {name=l148 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 1400 2670 0 1 {name=l149 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 1360 2640 0 0 {name=l150 sig_type=std_logic lab=test}
C {devices/lab_pin.sym} 1400 2640 0 1 {name=l151 sig_type=std_logic lab=vdd}
T {monitor gate, static} 1300 2690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 2640 0 0 {name=M29 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 2610 0 1 {name=l152 sig_type=std_logic lab=mon2}
C {devices/lab_pin.sym} 1720 2670 0 1 {name=l153 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 1680 2640 0 0 {name=l154 sig_type=std_logic lab=test}
C {devices/lab_pin.sym} 1720 2640 0 1 {name=l155 sig_type=std_logic lab=vss}
T {monitor gate, static} 1620 2690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 2900 0 0 {name=M30 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 2870 0 1 {name=l156 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 120 2930 0 1 {name=l157 sig_type=std_logic lab=mon2}
C {devices/lab_pin.sym} 80 2900 0 0 {name=l158 sig_type=std_logic lab=testb}
C {devices/lab_pin.sym} 120 2900 0 1 {name=l159 sig_type=std_logic lab=vdd}
T {monitor gate, static} 20 2950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 2900 0 0 {name=M31 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 2870 0 1 {name=l160 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 440 2930 0 1 {name=l161 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 400 2900 0 0 {name=l162 sig_type=std_logic lab=testb}
C {devices/lab_pin.sym} 440 2900 0 1 {name=l163 sig_type=std_logic lab=vss}
T {monitor gate, static} 340 2950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 2900 0 0 {name=M32 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 760 2870 0 1 {name=l164 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 760 2930 0 1 {name=l165 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 720 2900 0 0 {name=l166 sig_type=std_logic lab=test}
C {devices/lab_pin.sym} 760 2900 0 1 {name=l167 sig_type=std_logic lab=vdd}
T {monitor gate, static} 660 2950 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1060 2900 0 0 {name=C6 gnd=vss value=10f m=1}
C {devices/lab_pin.sym} 1060 2890 0 1 {name=l168 sig_type=std_logic lab=m1}
C {devices/parax_cap.sym} 1380 2900 0 0 {name=C7 gnd=vss value=10f m=1}
C {devices/lab_pin.sym} 1380 2890 0 1 {name=l169 sig_type=std_logic lab=m2}
C {devices/parax_cap.sym} 1700 2900 0 0 {name=C8 gnd=vss value=20f m=1}
C {devices/lab_pin.sym} 1700 2890 0 1 {name=l170 sig_type=std_logic lab=mon1}
C {devices/parax_cap.sym} 100 3160 0 0 {name=C9 gnd=vss value=20f m=1}
C {devices/lab_pin.sym} 100 3150 0 1 {name=l171 sig_type=std_logic lab=mon2}
T {Dump node} 60 3300 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 3420 0 0 {name=M33 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 3390 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 3450 0 1 {name=l173 sig_type=std_logic lab=ibd}
C {devices/lab_pin.sym} 80 3420 0 0 {name=l174 sig_type=std_logic lab=ibd}
C {devices/lab_pin.sym} 120 3420 0 1 {name=l175 sig_type=std_logic lab=vdd}
T {ibd, 2.5 uA} 20 3470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 3420 0 0 {name=M34 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 3390 0 1 {name=l176 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 3450 0 1 {name=l177 sig_type=std_logic lab=vgd}
C {devices/lab_pin.sym} 400 3420 0 0 {name=l178 sig_type=std_logic lab=ibd}
C {devices/lab_pin.sym} 440 3420 0 1 {name=l179 sig_type=std_logic lab=vdd}
T {replica, 1.25 uA} 340 3470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 3420 0 0 {name=M35 L=0.35 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 760 3390 0 1 {name=l180 sig_type=std_logic lab=vgd}
C {devices/lab_pin.sym} 760 3450 0 1 {name=l181 sig_type=std_logic lab=rd}
C {devices/lab_pin.sym} 720 3420 0 0 {name=l182 sig_type=std_logic lab=vgd}
C {devices/lab_pin.sym} 760 3420 0 1 {name=l183 sig_type=std_logic lab=vss}
T {replica of M37, a quarter} 660 3470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 3420 0 0 {name=M36 L=0.35 W=14 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1080 3390 0 1 {name=l184 sig_type=std_logic lab=rd}
C {devices/lab_pin.sym} 1080 3450 0 1 {name=l185 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1040 3420 0 0 {name=l186 sig_type=std_logic lab=vbcg}
C {devices/lab_pin.sym} 1080 3420 0 1 {name=l187 sig_type=std_logic lab=vdd}
T {replica of M38, a quarter} 980 3470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 3420 0 0 {name=M37 L=0.35 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1400 3390 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1400 3450 0 1 {name=l189 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 1360 3420 0 0 {name=l190 sig_type=std_logic lab=vgd}
C {devices/lab_pin.sym} 1400 3420 0 1 {name=l191 sig_type=std_logic lab=vss}
T {4 x replica, 5 uA idle} 1300 3470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 3420 0 0 {name=M38 L=0.35 W=56 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 3390 0 1 {name=l192 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 1720 3450 0 1 {name=l193 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 3420 0 0 {name=l194 sig_type=std_logic lab=vbcg}
C {devices/lab_pin.sym} 1720 3420 0 1 {name=l195 sig_type=std_logic lab=vdd}
T {4 x replica} 1620 3470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 3680 0 0 {name=M39 L=5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 3650 0 1 {name=l196 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 3710 0 1 {name=l197 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 3680 0 0 {name=l198 sig_type=std_logic lab=vgd}
C {devices/lab_pin.sym} 120 3680 0 1 {name=l199 sig_type=std_logic lab=vss}
T {decoupling} 20 3730 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 420 3680 0 0 {name=C10 gnd=vss value=20f m=1}
C {devices/lab_pin.sym} 420 3670 0 1 {name=l200 sig_type=std_logic lab=dump}
