v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -200 -370 0 0 {name=p2 lab=strobe}
C {devices/opin.sym} -200 -340 0 0 {name=p3 lab=bit}
C {devices/opin.sym} -200 -310 0 0 {name=p4 lab=bitb}
C {devices/ipin.sym} -200 -280 0 0 {name=p5 lab=vbcg}
C {devices/iopin.sym} -200 -250 0 0 {name=p6 lab=ibc}
C {devices/iopin.sym} -200 -220 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -200 -190 0 0 {name=p8 lab=vss}
T {cmp.sch - clocked current comparator} 100 60 0 0 0.5 0.5 {}
T {Bias termination and replica} 60 180 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 300 0 0 {name=M1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 270 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 330 0 1 {name=l2 sig_type=std_logic lab=ibc}
C {devices/lab_pin.sym} 80 300 0 0 {name=l3 sig_type=std_logic lab=ibc}
C {devices/lab_pin.sym} 120 300 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {ibc, 5 uA} 20 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 300 0 0 {name=M2 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 270 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 330 0 1 {name=l6 sig_type=std_logic lab=vgc}
C {devices/lab_pin.sym} 400 300 0 0 {name=l7 sig_type=std_logic lab=ibc}
C {devices/lab_pin.sym} 440 300 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {replica, 1.25 uA} 340 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 300 0 0 {name=M3 L=0.35 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 760 270 0 1 {name=l9 sig_type=std_logic lab=vgc}
C {devices/lab_pin.sym} 760 330 0 1 {name=l10 sig_type=std_logic lab=rc}
C {devices/lab_pin.sym} 720 300 0 0 {name=l11 sig_type=std_logic lab=vgc}
C {devices/lab_pin.sym} 760 300 0 1 {name=l12 sig_type=std_logic lab=vss}
T {replica of M5, an eighth} 660 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 300 0 0 {name=M4 L=0.35 W=14 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1080 270 0 1 {name=l13 sig_type=std_logic lab=rc}
C {devices/lab_pin.sym} 1080 330 0 1 {name=l14 sig_type=std_logic lab=cpr}
C {devices/lab_pin.sym} 1040 300 0 0 {name=l15 sig_type=std_logic lab=vbcg}
C {devices/lab_pin.sym} 1080 300 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {replica of M6, an eighth} 980 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 300 0 0 {name=M18 L=1 W=1.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1400 270 0 1 {name=l17 sig_type=std_logic lab=cpr}
C {devices/lab_pin.sym} 1400 330 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1360 300 0 0 {name=l19 sig_type=std_logic lab=cpr}
C {devices/lab_pin.sym} 1400 300 0 1 {name=l20 sig_type=std_logic lab=vss}
T {eighth of M9, cpr sits where cp idles} 1300 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 300 0 0 {name=M19 L=1 W=1.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 270 0 1 {name=l21 sig_type=std_logic lab=cnr}
C {devices/lab_pin.sym} 1720 330 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l23 sig_type=std_logic lab=cpr}
C {devices/lab_pin.sym} 1720 300 0 1 {name=l24 sig_type=std_logic lab=vss}
T {copies the replica current into cnr} 1620 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 560 0 0 {name=M20 L=0.5 W=3.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 530 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 590 0 1 {name=l26 sig_type=std_logic lab=cnr}
C {devices/lab_pin.sym} 80 560 0 0 {name=l27 sig_type=std_logic lab=cnr}
C {devices/lab_pin.sym} 120 560 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {eighth of M7, cnr sits where cn idles} 20 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 560 0 0 {name=M30 L=5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 530 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 590 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 560 0 0 {name=l31 sig_type=std_logic lab=vgc}
C {devices/lab_pin.sym} 440 560 0 1 {name=l32 sig_type=std_logic lab=vss}
T {decoupling} 340 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 560 0 0 {name=M31 L=5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 530 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 760 590 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 560 0 0 {name=l35 sig_type=std_logic lab=rc}
C {devices/lab_pin.sym} 760 560 0 1 {name=l36 sig_type=std_logic lab=vss}
T {decoupling, rc is also the cascode gate} 660 610 0 0 0.2 0.2 {}
T {Class AB common-gate input, 10 uA idle} 60 700 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 820 0 0 {name=M5 L=0.35 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 790 0 1 {name=l37 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 120 850 0 1 {name=l38 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 80 820 0 0 {name=l39 sig_type=std_logic lab=vgc}
C {devices/lab_pin.sym} 120 820 0 1 {name=l40 sig_type=std_logic lab=vss}
T {wide, keeps in within 100 mV at 40 uA} 20 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 820 0 0 {name=M6 L=0.35 W=112 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 790 0 1 {name=l41 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 440 850 0 1 {name=l42 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 400 820 0 0 {name=l43 sig_type=std_logic lab=vbcg}
C {devices/lab_pin.sym} 440 820 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {wide, keeps in within 100 mV at 40 uA} 340 870 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 740 820 0 0 {name=C1 gnd=vss value=10f m=1}
C {devices/lab_pin.sym} 740 810 0 1 {name=l45 sig_type=std_logic lab=in}
T {Folds into the latch, 1:4, and their idle twins on b} 60 960 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1080 0 0 {name=M7 L=0.5 W=30 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 1050 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 1110 0 1 {name=l47 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 80 1080 0 0 {name=l48 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 120 1080 0 1 {name=l49 sig_type=std_logic lab=vdd}
T {In diode} 20 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1080 0 0 {name=M8 L=0.5 W=7.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 1050 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 1110 0 1 {name=l51 sig_type=std_logic lab=k}
C {devices/lab_pin.sym} 400 1080 0 0 {name=l52 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 440 1080 0 1 {name=l53 sig_type=std_logic lab=vdd}
T {In/4 into a} 340 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 1080 0 0 {name=M17 L=0.35 W=7.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 760 1050 0 1 {name=l54 sig_type=std_logic lab=k}
C {devices/lab_pin.sym} 760 1110 0 1 {name=l55 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 720 1080 0 0 {name=l56 sig_type=std_logic lab=rc}
C {devices/lab_pin.sym} 760 1080 0 1 {name=l57 sig_type=std_logic lab=vdd}
T {cascode, M8 sees the Vsd of M7} 660 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 1080 0 0 {name=M9 L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1080 1050 0 1 {name=l58 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 1080 1110 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1040 1080 0 0 {name=l60 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 1080 1080 0 1 {name=l61 sig_type=std_logic lab=vss}
T {Ip diode} 980 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 1080 0 0 {name=M10 L=1 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1400 1050 0 1 {name=l62 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1400 1110 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1360 1080 0 0 {name=l64 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 1400 1080 0 1 {name=l65 sig_type=std_logic lab=vss}
T {Ip/4 out of a} 1300 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 1080 0 0 {name=M21 L=0.5 W=7.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 1050 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 1110 0 1 {name=l67 sig_type=std_logic lab=kb}
C {devices/lab_pin.sym} 1680 1080 0 0 {name=l68 sig_type=std_logic lab=cnr}
C {devices/lab_pin.sym} 1720 1080 0 1 {name=l69 sig_type=std_logic lab=vdd}
T {idle copy of M8 on b} 1620 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1340 0 0 {name=M22 L=0.35 W=7.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 1310 0 1 {name=l70 sig_type=std_logic lab=kb}
C {devices/lab_pin.sym} 120 1370 0 1 {name=l71 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 80 1340 0 0 {name=l72 sig_type=std_logic lab=rc}
C {devices/lab_pin.sym} 120 1340 0 1 {name=l73 sig_type=std_logic lab=vdd}
T {cascode} 20 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1340 0 0 {name=M23 L=1 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 1310 0 1 {name=l74 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 440 1370 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 1340 0 0 {name=l76 sig_type=std_logic lab=cpr}
C {devices/lab_pin.sym} 440 1340 0 1 {name=l77 sig_type=std_logic lab=vss}
T {idle copy of M10 on b} 340 1390 0 0 0.2 0.2 {}
T {Regenerative latch, reset while strobe is low} 60 1480 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1600 0 0 {name=M11 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 1570 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 1630 0 1 {name=l79 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 80 1600 0 0 {name=l80 sig_type=std_logic lab=ibc}
C {devices/lab_pin.sym} 120 1600 0 1 {name=l81 sig_type=std_logic lab=vdd}
T {load, 2.5 uA, sets the slew after regeneration} 20 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1600 0 0 {name=M12 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 1570 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 1630 0 1 {name=l83 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 400 1600 0 0 {name=l84 sig_type=std_logic lab=ibc}
C {devices/lab_pin.sym} 440 1600 0 1 {name=l85 sig_type=std_logic lab=vdd}
T {load, 2.5 uA} 340 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 1600 0 0 {name=M13 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 760 1570 0 1 {name=l86 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 760 1630 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 1600 0 0 {name=l88 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 760 1600 0 1 {name=l89 sig_type=std_logic lab=vss}
T {cross pair, half width at half current} 660 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 1600 0 0 {name=M14 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1080 1570 0 1 {name=l90 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1080 1630 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1040 1600 0 0 {name=l92 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1080 1600 0 1 {name=l93 sig_type=std_logic lab=vss}
T {matches M13} 980 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 1600 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1400 1570 0 1 {name=l94 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1400 1630 0 1 {name=l95 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1360 1600 0 0 {name=l96 sig_type=std_logic lab=strobeb}
C {devices/lab_pin.sym} 1400 1600 0 1 {name=l97 sig_type=std_logic lab=vss}
T {reset} 1300 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 1600 0 0 {name=M16 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 1570 0 1 {name=l98 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1720 1630 0 1 {name=l99 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1680 1600 0 0 {name=l100 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 1720 1600 0 1 {name=l101 sig_type=std_logic lab=vdd}
T {reset} 1620 1650 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 100 1860 0 0 {name=C2 gnd=vss value=3f m=1}
C {devices/lab_pin.sym} 100 1850 0 1 {name=l102 sig_type=std_logic lab=a}
C {devices/parax_cap.sym} 420 1860 0 0 {name=C3 gnd=vss value=3f m=1}
C {devices/lab_pin.sym} 420 1850 0 1 {name=l103 sig_type=std_logic lab=b}
C {sky130_stdcells/inv_1.sym} 740 1860 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 700 1860 0 0 {name=l104 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 780 1860 0 1 {name=l105 sig_type=std_logic lab=strobeb}
T {Output latch} 60 2000 0 0 0.35 0.35 {}
C {sky130_stdcells/nand2_1.sym} 100 2120 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 40 2100 0 0 {name=l106 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 40 2140 0 0 {name=l107 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 160 2120 0 1 {name=l108 sig_type=std_logic lab=set_n}
C {sky130_stdcells/nand2_1.sym} 420 2120 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 2100 0 0 {name=l109 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 360 2140 0 0 {name=l110 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 480 2120 0 1 {name=l111 sig_type=std_logic lab=reset_n}
C {sky130_stdcells/nand2_1.sym} 740 2120 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 680 2100 0 0 {name=l112 sig_type=std_logic lab=set_n}
C {devices/lab_pin.sym} 680 2140 0 0 {name=l113 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 800 2120 0 1 {name=l114 sig_type=std_logic lab=q}
C {sky130_stdcells/nand2_1.sym} 1060 2120 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1000 2100 0 0 {name=l115 sig_type=std_logic lab=reset_n}
C {devices/lab_pin.sym} 1000 2140 0 0 {name=l116 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1120 2120 0 1 {name=l117 sig_type=std_logic lab=qb}
C {sky130_stdcells/inv_2.sym} 1380 2120 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1340 2120 0 0 {name=l118 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1420 2120 0 1 {name=l119 sig_type=std_logic lab=bit}
C {sky130_stdcells/inv_2.sym} 1700 2120 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1660 2120 0 0 {name=l120 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1740 2120 0 1 {name=l121 sig_type=std_logic lab=bitb}
C {devices/parax_cap.sym} 100 2380 0 0 {name=C4 gnd=vss value=5f m=1}
C {devices/lab_pin.sym} 100 2370 0 1 {name=l122 sig_type=std_logic lab=bit}
C {devices/parax_cap.sym} 420 2380 0 0 {name=C5 gnd=vss value=5f m=1}
C {devices/lab_pin.sym} 420 2370 0 1 {name=l123 sig_type=std_logic lab=bitb}
T {a and b idle at one Vgs while strobe is low, below the nand threshold, so neither side can set the output latch before it regenerates.} 100 -560 0 0 0.2 0.2 {}
