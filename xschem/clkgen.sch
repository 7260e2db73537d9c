v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkgen - phase gating and selects from kit standard cells} 0 -260 0 0 0.5 0.5 {}
C {devices/ipin.sym} 0 -180 0 0 {name=p1 lab=ph_c}
C {devices/ipin.sym} 100 -180 0 0 {name=p2 lab=ph_f}
C {devices/ipin.sym} 200 -180 0 0 {name=p3 lab=ph_h}
C {devices/ipin.sym} 300 -180 0 0 {name=p4 lab=mode}
C {devices/opin.sym} 400 -180 0 0 {name=p5 lab=ca}
C {devices/opin.sym} 500 -180 0 0 {name=p6 lab=cab}
C {devices/opin.sym} 600 -180 0 0 {name=p7 lab=fa}
C {devices/opin.sym} 700 -180 0 0 {name=p8 lab=fab}
C {devices/opin.sym} 800 -180 0 0 {name=p9 lab=cb}
C {devices/opin.sym} 900 -180 0 0 {name=p10 lab=cbb}
C {devices/opin.sym} 1000 -180 0 0 {name=p11 lab=fb}
C {devices/opin.sym} 1100 -180 0 0 {name=p12 lab=fbb}
C {devices/opin.sym} 1200 -180 0 0 {name=p13 lab=park}
C {devices/opin.sym} 1300 -180 0 0 {name=p14 lab=parkb}
C {devices/opin.sym} 1400 -180 0 0 {name=p15 lab=sel}
C {devices/opin.sym} 1500 -180 0 0 {name=p16 lab=selb}
C {devices/opin.sym} 1600 -180 0 0 {name=p17 lab=strobe}
C {devices/opin.sym} 1700 -180 0 0 {name=p18 lab=lp}
C {devices/opin.sym} 1800 -180 0 0 {name=p19 lab=lpb}
C {devices/iopin.sym} 1900 -180 0 0 {name=p20 lab=vdd}
C {devices/iopin.sym} 2000 -180 0 0 {name=p21 lab=vss}
T {Cell select} 0 -40 0 0 0.3 0.3 {}
C {sky130_stdcells/dfxbp_1.sym} 200 60 0 0 {name=xtoggle VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 110 50 0 0 {name=l22 sig_type=std_logic lab=ph_h}
C {devices/lab_pin.sym} 110 70 0 0 {name=l23 sig_type=std_logic lab=cseln}
C {devices/lab_pin.sym} 290 50 0 1 {name=l24 sig_type=std_logic lab=csel}
C {devices/lab_pin.sym} 290 70 0 1 {name=l25 sig_type=std_logic lab=cseln}
T {toggles at the rise of ph_h, no reset: either start state is a valid half} 140 88 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxbp_1.sym} 700 60 0 0 {name=xretime VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 610 50 0 0 {name=l26 sig_type=std_logic lab=ph_c}
C {devices/lab_pin.sym} 610 70 0 0 {name=l27 sig_type=std_logic lab=csel}
C {devices/lab_pin.sym} 790 50 0 1 {name=l28 sig_type=std_logic lab=selq}
C {devices/lab_pin.sym} 790 70 0 1 {name=l29 sig_type=std_logic lab=selqn}
T {retimes csel at the rise of ph_c, 5.75 ns setup in FR} 640 88 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 1100 20 0 0 {name=xsel VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1060 20 0 0 {name=l30 sig_type=std_logic lab=selqn}
C {devices/lab_pin.sym} 1140 20 0 1 {name=l31 sig_type=std_logic lab=sel}
T {inv_4: input and DAC steering gates plus the bitclk pin, about 60 fF} 1040 48 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 1100 140 0 0 {name=xselb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1060 140 0 0 {name=l32 sig_type=std_logic lab=selq}
C {devices/lab_pin.sym} 1140 140 0 1 {name=l33 sig_type=std_logic lab=selb}
T {inv_4: same load as sel} 1040 168 0 0 0.2 0.2 {}
T {Gate ca} 0 230 0 0 0.3 0.3 {}
C {sky130_stdcells/nand2_1.sym} 200 300 0 0 {name=xca_n VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 140 280 0 0 {name=l34 sig_type=std_logic lab=ph_c}
C {devices/lab_pin.sym} 140 320 0 0 {name=l35 sig_type=std_logic lab=csel}
C {devices/lab_pin.sym} 260 300 0 1 {name=l36 sig_type=std_logic lab=nca}
T {nand2_1: drives one inv_4 and one inv_1} 140 328 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 500 270 0 0 {name=xca VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 460 270 0 0 {name=l37 sig_type=std_logic lab=nca}
C {devices/lab_pin.sym} 540 270 0 1 {name=l38 sig_type=std_logic lab=ca}
T {inv_4: switch gates of both cores, 2 x 15 to 20 fF, plus 15 fF wiring} 440 298 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 500 360 0 0 {name=xca_i VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 460 360 0 0 {name=l39 sig_type=std_logic lab=nca}
C {devices/lab_pin.sym} 540 360 0 1 {name=l40 sig_type=std_logic lab=ica}
C {sky130_stdcells/inv_4.sym} 800 360 0 0 {name=xcab VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 360 0 0 {name=l41 sig_type=std_logic lab=ica}
C {devices/lab_pin.sym} 840 360 0 1 {name=l42 sig_type=std_logic lab=cab}
T {inv_4: complement, same load, one inv_1 later} 740 388 0 0 0.2 0.2 {}
T {Gate fa} 0 450 0 0 0.3 0.3 {}
C {sky130_stdcells/nand2_1.sym} 200 520 0 0 {name=xfa_n VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 140 500 0 0 {name=l43 sig_type=std_logic lab=ph_f}
C {devices/lab_pin.sym} 140 540 0 0 {name=l44 sig_type=std_logic lab=csel}
C {devices/lab_pin.sym} 260 520 0 1 {name=l45 sig_type=std_logic lab=nfa}
T {nand2_1: drives one inv_4 and one inv_1} 140 548 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 500 490 0 0 {name=xfa VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 460 490 0 0 {name=l46 sig_type=std_logic lab=nfa}
C {devices/lab_pin.sym} 540 490 0 1 {name=l47 sig_type=std_logic lab=fa}
T {inv_4: switch gates of both cores, 2 x 15 to 20 fF, plus 15 fF wiring} 440 518 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 500 580 0 0 {name=xfa_i VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 460 580 0 0 {name=l48 sig_type=std_logic lab=nfa}
C {devices/lab_pin.sym} 540 580 0 1 {name=l49 sig_type=std_logic lab=ifa}
C {sky130_stdcells/inv_4.sym} 800 580 0 0 {name=xfab VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 580 0 0 {name=l50 sig_type=std_logic lab=ifa}
C {devices/lab_pin.sym} 840 580 0 1 {name=l51 sig_type=std_logic lab=fab}
T {inv_4: complement, same load, one inv_1 later} 740 608 0 0 0.2 0.2 {}
T {Gate cb} 0 670 0 0 0.3 0.3 {}
C {sky130_stdcells/nand2_1.sym} 200 740 0 0 {name=xcb_n VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 140 720 0 0 {name=l52 sig_type=std_logic lab=ph_c}
C {devices/lab_pin.sym} 140 760 0 0 {name=l53 sig_type=std_logic lab=cseln}
C {devices/lab_pin.sym} 260 740 0 1 {name=l54 sig_type=std_logic lab=ncb}
T {nand2_1: drives one inv_4 and one inv_1} 140 768 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 500 710 0 0 {name=xcb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 460 710 0 0 {name=l55 sig_type=std_logic lab=ncb}
C {devices/lab_pin.sym} 540 710 0 1 {name=l56 sig_type=std_logic lab=cb}
T {inv_4: switch gates of both cores, 2 x 15 to 20 fF, plus 15 fF wiring} 440 738 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 500 800 0 0 {name=xcb_i VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 460 800 0 0 {name=l57 sig_type=std_logic lab=ncb}
C {devices/lab_pin.sym} 540 800 0 1 {name=l58 sig_type=std_logic lab=icb}
C {sky130_stdcells/inv_4.sym} 800 800 0 0 {name=xcbb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 800 0 0 {name=l59 sig_type=std_logic lab=icb}
C {devices/lab_pin.sym} 840 800 0 1 {name=l60 sig_type=std_logic lab=cbb}
T {inv_4: complement, same load, one inv_1 later} 740 828 0 0 0.2 0.2 {}
T {Gate fb} 0 890 0 0 0.3 0.3 {}
C {sky130_stdcells/nand2_1.sym} 200 960 0 0 {name=xfb_n VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 140 940 0 0 {name=l61 sig_type=std_logic lab=ph_f}
C {devices/lab_pin.sym} 140 980 0 0 {name=l62 sig_type=std_logic lab=cseln}
C {devices/lab_pin.sym} 260 960 0 1 {name=l63 sig_type=std_logic lab=nfb}
T {nand2_1: drives one inv_4 and one inv_1} 140 988 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 500 930 0 0 {name=xfb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 460 930 0 0 {name=l64 sig_type=std_logic lab=nfb}
C {devices/lab_pin.sym} 540 930 0 1 {name=l65 sig_type=std_logic lab=fb}
T {inv_4: switch gates of both cores, 2 x 15 to 20 fF, plus 15 fF wiring} 440 958 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 500 1020 0 0 {name=xfb_i VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 460 1020 0 0 {name=l66 sig_type=std_logic lab=nfb}
C {devices/lab_pin.sym} 540 1020 0 1 {name=l67 sig_type=std_logic lab=ifb}
C {sky130_stdcells/inv_4.sym} 800 1020 0 0 {name=xfbb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 1020 0 0 {name=l68 sig_type=std_logic lab=ifb}
C {devices/lab_pin.sym} 840 1020 0 1 {name=l69 sig_type=std_logic lab=fbb}
T {inv_4: complement, same load, one inv_1 later} 740 1048 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 1100 930 0 0 {name=xstrobe VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1060 930 0 0 {name=l70 sig_type=std_logic lab=nfb}
C {devices/lab_pin.sym} 1140 930 0 1 {name=l71 sig_type=std_logic lab=strobe}
T {inv_2: comparator latch clock, about 15 fF; equals fb} 1040 958 0 0 0.2 0.2 {}
T {Park} 0 1110 0 0 0.3 0.3 {}
C {sky130_stdcells/nor2_1.sym} 200 1180 0 0 {name=xpark_n VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 140 1160 0 0 {name=l72 sig_type=std_logic lab=ph_c}
C {devices/lab_pin.sym} 140 1200 0 0 {name=l73 sig_type=std_logic lab=ph_f}
C {devices/lab_pin.sym} 260 1180 0 1 {name=l74 sig_type=std_logic lab=npark}
T {nor2_1: no pair samples while both phases are low} 140 1208 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 500 1150 0 0 {name=xparkb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 460 1150 0 0 {name=l75 sig_type=std_logic lab=npark}
C {devices/lab_pin.sym} 540 1150 0 1 {name=l76 sig_type=std_logic lab=parkb}
T {inv_4: gga parking switches of both integrators} 440 1178 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 500 1240 0 0 {name=xpark_i VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 460 1240 0 0 {name=l77 sig_type=std_logic lab=npark}
C {devices/lab_pin.sym} 540 1240 0 1 {name=l78 sig_type=std_logic lab=ipark}
C {sky130_stdcells/inv_4.sym} 800 1240 0 0 {name=xpark VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 1240 0 0 {name=l79 sig_type=std_logic lab=ipark}
C {devices/lab_pin.sym} 840 1240 0 1 {name=l80 sig_type=std_logic lab=park}
T {inv_4: same load as parkb} 740 1268 0 0 0.2 0.2 {}
T {Low-power select} 0 1330 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_2.sym} 200 1400 0 0 {name=xlpb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 1400 0 0 {name=l81 sig_type=std_logic lab=mode}
C {devices/lab_pin.sym} 240 1400 0 1 {name=l82 sig_type=std_logic lab=lpb}
T {inv_2: static, gate capacitor switches of both cores} 140 1428 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 500 1400 0 0 {name=xlp VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 460 1400 0 0 {name=l83 sig_type=std_logic lab=lpb}
C {devices/lab_pin.sym} 540 1400 0 1 {name=l84 sig_type=std_logic lab=lp}
T {inv_2: static} 440 1428 0 0 0.2 0.2 {}
