v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=en}
C {ipin.sym} -400 30 0 0 {name=p2 lab=trim0}
C {ipin.sym} -400 60 0 0 {name=p3 lab=trim1}
C {ipin.sym} -400 90 0 0 {name=p4 lab=trim2}
C {ipin.sym} -400 120 0 0 {name=p5 lab=trim3}
C {ipin.sym} -400 150 0 0 {name=p6 lab=trim4}
C {opin.sym} -250 180 0 0 {name=p7 lab=iref}
C {opin.sym} -250 210 0 0 {name=p8 lab=ibc}
C {opin.sym} -250 240 0 0 {name=p9 lab=ibota}
C {opin.sym} -250 270 0 0 {name=p10 lab=ibcmfb}
C {opin.sym} -250 300 0 0 {name=p11 lab=vcm_ref}
C {iopin.sym} -250 330 0 0 {name=p12 lab=vdd}
C {iopin.sym} -250 360 0 0 {name=p13 lab=vss}
C {sky130_stdcells/inv_1.sym} 0 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="logic inversion only, minimum size"}
C {lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=en}
C {lab_pin.sym} 40 0 0 1 {name=l2 sig_type=std_logic lab=enb}
C {sky130_stdcells/inv_1.sym} 320 0 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="logic inversion only, minimum size"}
C {lab_pin.sym} 280 0 0 0 {name=l3 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 360 0 0 1 {name=l4 sig_type=std_logic lab=trimb0}
C {sky130_stdcells/inv_1.sym} 640 0 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="logic inversion only, minimum size"}
C {lab_pin.sym} 600 0 0 0 {name=l5 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 680 0 0 1 {name=l6 sig_type=std_logic lab=trimb1}
C {sky130_stdcells/inv_1.sym} 960 0 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="logic inversion only, minimum size"}
C {lab_pin.sym} 920 0 0 0 {name=l7 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 1000 0 0 1 {name=l8 sig_type=std_logic lab=trimb2}
C {sky130_stdcells/inv_1.sym} 1280 0 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="logic inversion only, minimum size"}
C {lab_pin.sym} 1240 0 0 0 {name=l9 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 1320 0 0 1 {name=l10 sig_type=std_logic lab=trimb3}
C {sky130_stdcells/inv_1.sym} 1600 0 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="logic inversion only, minimum size"}
C {lab_pin.sym} 1560 0 0 0 {name=l11 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 1640 0 0 1 {name=l12 sig_type=std_logic lab=trimb4}
C {sky130_fd_pr/nfet_01v8.sym} 1920 0 0 0 {name=M1 W=80 L=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X comment="unit side of the weak-inversion pair, four fingers"}
C {lab_pin.sym} 1940 -30 0 1 {name=l13 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1900 0 0 0 {name=l14 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1940 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2240 0 0 0 {name=M2 W=80 L=2 nf=4 mult=8 model=nfet_01v8 spiceprefix=X comment="K = 8 side, ln(K) sets the PTAT drop across the resistor"}
C {lab_pin.sym} 2260 -30 0 1 {name=l17 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2220 0 0 0 {name=l18 sig_type=std_logic lab=ng}
C {lab_pin.sym} 2260 30 0 1 {name=l19 sig_type=std_logic lab=nr}
C {lab_pin.sym} 2260 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2560 0 0 0 {name=M3 W=4 L=8 nf=1 mult=4 model=pfet_01v8 spiceprefix=X comment="4 mirror units, near 2.2 uA a branch, the pair's noise falls with the current"}
C {lab_pin.sym} 2580 30 0 1 {name=l21 sig_type=std_logic lab=p1}
C {lab_pin.sym} 2540 0 0 0 {name=l22 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2580 -30 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2880 0 0 0 {name=M4 W=4 L=8 nf=1 mult=4 model=pfet_01v8 spiceprefix=X comment="4 mirror units, matched to M3"}
C {lab_pin.sym} 2900 30 0 1 {name=l25 sig_type=std_logic lab=p2}
C {lab_pin.sym} 2860 0 0 0 {name=l26 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2900 -30 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2900 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=M5 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X comment="lvt cascode, same density as the outputs so M3 sees their drain voltage"}
C {lab_pin.sym} 20 290 0 1 {name=l29 sig_type=std_logic lab=ng}
C {lab_pin.sym} -20 260 0 0 {name=l30 sig_type=std_logic lab=pc}
C {lab_pin.sym} 20 230 0 1 {name=l31 sig_type=std_logic lab=p1}
C {lab_pin.sym} 20 260 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 260 0 0 {name=M6 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X comment="cascode of the diode side"}
C {lab_pin.sym} 340 290 0 1 {name=l33 sig_type=std_logic lab=pg}
C {lab_pin.sym} 300 260 0 0 {name=l34 sig_type=std_logic lab=pc}
C {lab_pin.sym} 340 230 0 1 {name=l35 sig_type=std_logic lab=p2}
C {lab_pin.sym} 340 260 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_generic_nd.sym} 640 260 0 0 {name=R1 W=4 L=89 model=res_generic_nd spiceprefix=X mult=1 comment="n-diffusion for its +1422 ppm/K, 12 segments near 32 kOhm set Iu"}
C {lab_pin.sym} 640 290 0 0 {name=l37 sig_type=std_logic lab=r1}
C {lab_pin.sym} 640 230 0 0 {name=l38 sig_type=std_logic lab=nr}
C {lab_pin.sym} 620 260 0 0 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_generic_nd.sym} 960 260 0 0 {name=R2 W=4 L=89 model=res_generic_nd spiceprefix=X mult=1 comment="PTAT resistor segment"}
C {lab_pin.sym} 960 290 0 0 {name=l40 sig_type=std_logic lab=r2}
C {lab_pin.sym} 960 230 0 0 {name=l41 sig_type=std_logic lab=r1}
C {lab_pin.sym} 940 260 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_generic_nd.sym} 1280 260 0 0 {name=R3 W=4 L=89 model=res_generic_nd spiceprefix=X mult=1 comment="PTAT resistor segment"}
C {lab_pin.sym} 1280 290 0 0 {name=l43 sig_type=std_logic lab=r3}
C {lab_pin.sym} 1280 230 0 0 {name=l44 sig_type=std_logic lab=r2}
C {lab_pin.sym} 1260 260 0 0 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_generic_nd.sym} 1600 260 0 0 {name=R4 W=4 L=89 model=res_generic_nd spiceprefix=X mult=1 comment="PTAT resistor segment"}
C {lab_pin.sym} 1600 290 0 0 {name=l46 sig_type=std_logic lab=r4}
C {lab_pin.sym} 1600 230 0 0 {name=l47 sig_type=std_logic lab=r3}
C {lab_pin.sym} 1580 260 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_generic_nd.sym} 1920 260 0 0 {name=R5 W=4 L=89 model=res_generic_nd spiceprefix=X mult=1 comment="PTAT resistor segment"}
C {lab_pin.sym} 1920 290 0 0 {name=l49 sig_type=std_logic lab=r5}
C {lab_pin.sym} 1920 230 0 0 {name=l50 sig_type=std_logic lab=r4}
C {lab_pin.sym} 1900 260 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_generic_nd.sym} 2240 260 0 0 {name=R6 W=4 L=89 model=res_generic_nd spiceprefix=X mult=1 comment="PTAT resistor segment"}
C {lab_pin.sym} 2240 290 0 0 {name=l52 sig_type=std_logic lab=r6}
C {lab_pin.sym} 2240 230 0 0 {name=l53 sig_type=std_logic lab=r5}
C {lab_pin.sym} 2220 260 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_generic_nd.sym} 2560 260 0 0 {name=R7 W=4 L=89 model=res_generic_nd spiceprefix=X mult=1 comment="PTAT resistor segment"}
C {lab_pin.sym} 2560 290 0 0 {name=l55 sig_type=std_logic lab=r7}
C {lab_pin.sym} 2560 230 0 0 {name=l56 sig_type=std_logic lab=r6}
C {lab_pin.sym} 2540 260 0 0 {name=l57 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_generic_nd.sym} 2880 260 0 0 {name=R8 W=4 L=89 model=res_generic_nd spiceprefix=X mult=1 comment="PTAT resistor segment"}
C {lab_pin.sym} 2880 290 0 0 {name=l58 sig_type=std_logic lab=r8}
C {lab_pin.sym} 2880 230 0 0 {name=l59 sig_type=std_logic lab=r7}
C {lab_pin.sym} 2860 260 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_generic_nd.sym} 0 520 0 0 {name=R9 W=4 L=89 model=res_generic_nd spiceprefix=X mult=1 comment="PTAT resistor segment"}
C {lab_pin.sym} 0 550 0 0 {name=l61 sig_type=std_logic lab=r9}
C {lab_pin.sym} 0 490 0 0 {name=l62 sig_type=std_logic lab=r8}
C {lab_pin.sym} -20 520 0 0 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_generic_nd.sym} 320 520 0 0 {name=R10 W=4 L=89 model=res_generic_nd spiceprefix=X mult=1 comment="PTAT resistor segment"}
C {lab_pin.sym} 320 550 0 0 {name=l64 sig_type=std_logic lab=r10}
C {lab_pin.sym} 320 490 0 0 {name=l65 sig_type=std_logic lab=r9}
C {lab_pin.sym} 300 520 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_generic_nd.sym} 640 520 0 0 {name=R11 W=4 L=89 model=res_generic_nd spiceprefix=X mult=1 comment="PTAT resistor segment"}
C {lab_pin.sym} 640 550 0 0 {name=l67 sig_type=std_logic lab=r11}
C {lab_pin.sym} 640 490 0 0 {name=l68 sig_type=std_logic lab=r10}
C {lab_pin.sym} 620 520 0 0 {name=l69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_generic_nd.sym} 960 520 0 0 {name=R12 W=4 L=89 model=res_generic_nd spiceprefix=X mult=1 comment="PTAT resistor segment"}
C {lab_pin.sym} 960 550 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 490 0 0 {name=l71 sig_type=std_logic lab=r11}
C {lab_pin.sym} 940 520 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1280 520 0 0 {name=M7 W=20 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X comment="quarter of M1, near 0.5 uA for the cascode bias"}
C {lab_pin.sym} 1300 490 0 1 {name=l73 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1260 520 0 0 {name=l74 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1300 550 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 520 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 520 0 0 {name=M8 W=1.68 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X comment="lvt, low W/L and stacked, leaves 0.2 to 0.35 V across every mirror unit"}
C {lab_pin.sym} 1620 550 0 1 {name=l77 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1580 520 0 0 {name=l78 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1620 490 0 1 {name=l79 sig_type=std_logic lab=pm}
C {lab_pin.sym} 1620 520 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 520 0 0 {name=M18 W=1.68 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X comment="upper half of the stacked diode"}
C {lab_pin.sym} 1940 550 0 1 {name=l81 sig_type=std_logic lab=pm}
C {lab_pin.sym} 1900 520 0 0 {name=l82 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1940 490 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 520 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2240 520 0 0 {name=M9 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="weak pull-up, 0.27 uA standing current at tt"}
C {lab_pin.sym} 2260 550 0 1 {name=l85 sig_type=std_logic lab=su}
C {lab_pin.sym} 2220 520 0 0 {name=l86 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2260 490 0 1 {name=l87 sig_type=std_logic lab=sx}
C {lab_pin.sym} 2260 520 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2560 520 0 0 {name=M17 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="second half of the weak pull-up"}
C {lab_pin.sym} 2580 550 0 1 {name=l89 sig_type=std_logic lab=sx}
C {lab_pin.sym} 2540 520 0 0 {name=l90 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2580 490 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 520 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2880 520 0 0 {name=M10 W=160 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X comment="4 times M1 density, pulls su under 10 mV once the core runs"}
C {lab_pin.sym} 2900 490 0 1 {name=l93 sig_type=std_logic lab=su}
C {lab_pin.sym} 2860 520 0 0 {name=l94 sig_type=std_logic lab=ng}
C {lab_pin.sym} 2900 550 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2900 520 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=M11 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X comment="pulls the mirror gates down at power-up"}
C {lab_pin.sym} 20 750 0 1 {name=l97 sig_type=std_logic lab=pg}
C {lab_pin.sym} -20 780 0 0 {name=l98 sig_type=std_logic lab=su}
C {lab_pin.sym} 20 810 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 780 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 780 0 0 {name=M12 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X comment="opens the cascodes at power-up"}
C {lab_pin.sym} 340 750 0 1 {name=l101 sig_type=std_logic lab=pc}
C {lab_pin.sym} 300 780 0 0 {name=l102 sig_type=std_logic lab=su}
C {lab_pin.sym} 340 810 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 780 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 780 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X comment="holds the start-up off while disabled"}
C {lab_pin.sym} 660 750 0 1 {name=l105 sig_type=std_logic lab=su}
C {lab_pin.sym} 620 780 0 0 {name=l106 sig_type=std_logic lab=enb}
C {lab_pin.sym} 660 810 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 780 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 780 0 0 {name=M14 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="disable, mirror gates to vdd"}
C {lab_pin.sym} 980 810 0 1 {name=l109 sig_type=std_logic lab=pg}
C {lab_pin.sym} 940 780 0 0 {name=l110 sig_type=std_logic lab=en}
C {lab_pin.sym} 980 750 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 780 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1280 780 0 0 {name=M15 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="disable, cascode gates to vdd"}
C {lab_pin.sym} 1300 810 0 1 {name=l113 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1260 780 0 0 {name=l114 sig_type=std_logic lab=en}
C {lab_pin.sym} 1300 750 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 780 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 780 0 0 {name=M16 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X comment="disable, pair gates to vss"}
C {lab_pin.sym} 1620 750 0 1 {name=l117 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1580 780 0 0 {name=l118 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1620 810 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 780 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1920 780 0 0 {name=M19 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="DAC unit Iu near 0.54 uA, one of 24 base units"}
C {lab_pin.sym} 1940 810 0 1 {name=l121 sig_type=std_logic lab=sr}
C {lab_pin.sym} 1900 780 0 0 {name=l122 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1940 750 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 780 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2240 780 0 0 {name=M20 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="base unit"}
C {lab_pin.sym} 2260 810 0 1 {name=l125 sig_type=std_logic lab=sr}
C {lab_pin.sym} 2220 780 0 0 {name=l126 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2260 750 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2260 780 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2560 780 0 0 {name=M21 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="base unit"}
C {lab_pin.sym} 2580 810 0 1 {name=l129 sig_type=std_logic lab=sr}
C {lab_pin.sym} 2540 780 0 0 {name=l130 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2580 750 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 780 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2880 780 0 0 {name=M22 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="base unit"}
C {lab_pin.sym} 2900 810 0 1 {name=l133 sig_type=std_logic lab=sr}
C {lab_pin.sym} 2860 780 0 0 {name=l134 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2900 750 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2900 780 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=M23 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="base unit"}
C {lab_pin.sym} 20 1070 0 1 {name=l137 sig_type=std_logic lab=sr}
C {lab_pin.sym} -20 1040 0 0 {name=l138 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 1010 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1040 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 320 1040 0 0 {name=M24 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="base unit"}
C {lab_pin.sym} 340 1070 0 1 {name=l141 sig_type=std_logic lab=sr}
C {lab_pin.sym} 300 1040 0 0 {name=l142 sig_type=std_logic lab=pg}
C {lab_pin.sym} 340 1010 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 1040 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 640 1040 0 0 {name=M25 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="base unit"}
C {lab_pin.sym} 660 1070 0 1 {name=l145 sig_type=std_logic lab=sr}
C {lab_pin.sym} 620 1040 0 0 {name=l146 sig_type=std_logic lab=pg}
C {lab_pin.sym} 660 1010 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 1040 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 960 1040 0 0 {name=M26 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="base unit"}
C {lab_pin.sym} 980 1070 0 1 {name=l149 sig_type=std_logic lab=sr}
C {lab_pin.sym} 940 1040 0 0 {name=l150 sig_type=std_logic lab=pg}
C {lab_pin.sym} 980 1010 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 1040 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1040 0 0 {name=M27 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="base unit"}
C {lab_pin.sym} 1300 1070 0 1 {name=l153 sig_type=std_logic lab=sr}
C {lab_pin.sym} 1260 1040 0 0 {name=l154 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1300 1010 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 1040 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1040 0 0 {name=M28 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="base unit"}
C {lab_pin.sym} 1620 1070 0 1 {name=l157 sig_type=std_logic lab=sr}
C {lab_pin.sym} 1580 1040 0 0 {name=l158 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1620 1010 0 1 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 1040 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1040 0 0 {name=M29 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="base unit"}
C {lab_pin.sym} 1940 1070 0 1 {name=l161 sig_type=std_logic lab=sr}
C {lab_pin.sym} 1900 1040 0 0 {name=l162 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1940 1010 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 1040 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2240 1040 0 0 {name=M30 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="base unit"}
C {lab_pin.sym} 2260 1070 0 1 {name=l165 sig_type=std_logic lab=sr}
C {lab_pin.sym} 2220 1040 0 0 {name=l166 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2260 1010 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2260 1040 0 1 {name=l168 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2560 1040 0 0 {name=M31 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="base unit"}
C {lab_pin.sym} 2580 1070 0 1 {name=l169 sig_type=std_logic lab=sr}
C {lab_pin.sym} 2540 1040 0 0 {name=l170 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2580 1010 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 1040 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2880 1040 0 0 {name=M32 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="base unit"}
C {lab_pin.sym} 2900 1070 0 1 {name=l173 sig_type=std_logic lab=sr}
C {lab_pin.sym} 2860 1040 0 0 {name=l174 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2900 1010 0 1 {name=l175 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2900 1040 0 1 {name=l176 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=M33 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="base unit"}
C {lab_pin.sym} 20 1330 0 1 {name=l177 sig_type=std_logic lab=sr}
C {lab_pin.sym} -20 1300 0 0 {name=l178 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 1270 0 1 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1300 0 1 {name=l180 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 320 1300 0 0 {name=M34 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="base unit"}
C {lab_pin.sym} 340 1330 0 1 {name=l181 sig_type=std_logic lab=sr}
C {lab_pin.sym} 300 1300 0 0 {name=l182 sig_type=std_logic lab=pg}
C {lab_pin.sym} 340 1270 0 1 {name=l183 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 1300 0 1 {name=l184 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 640 1300 0 0 {name=M35 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="base unit"}
C {lab_pin.sym} 660 1330 0 1 {name=l185 sig_type=std_logic lab=sr}
C {lab_pin.sym} 620 1300 0 0 {name=l186 sig_type=std_logic lab=pg}
C {lab_pin.sym} 660 1270 0 1 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 1300 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 960 1300 0 0 {name=M36 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="base unit"}
C {lab_pin.sym} 980 1330 0 1 {name=l189 sig_type=std_logic lab=sr}
C {lab_pin.sym} 940 1300 0 0 {name=l190 sig_type=std_logic lab=pg}
C {lab_pin.sym} 980 1270 0 1 {name=l191 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 1300 0 1 {name=l192 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1300 0 0 {name=M37 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="base unit"}
C {lab_pin.sym} 1300 1330 0 1 {name=l193 sig_type=std_logic lab=sr}
C {lab_pin.sym} 1260 1300 0 0 {name=l194 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1300 1270 0 1 {name=l195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 1300 0 1 {name=l196 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1300 0 0 {name=M38 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="base unit"}
C {lab_pin.sym} 1620 1330 0 1 {name=l197 sig_type=std_logic lab=sr}
C {lab_pin.sym} 1580 1300 0 0 {name=l198 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1620 1270 0 1 {name=l199 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 1300 0 1 {name=l200 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1300 0 0 {name=M39 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="base unit"}
C {lab_pin.sym} 1940 1330 0 1 {name=l201 sig_type=std_logic lab=sr}
C {lab_pin.sym} 1900 1300 0 0 {name=l202 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1940 1270 0 1 {name=l203 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 1300 0 1 {name=l204 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2240 1300 0 0 {name=M40 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="base unit"}
C {lab_pin.sym} 2260 1330 0 1 {name=l205 sig_type=std_logic lab=sr}
C {lab_pin.sym} 2220 1300 0 0 {name=l206 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2260 1270 0 1 {name=l207 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2260 1300 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2560 1300 0 0 {name=M41 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="base unit"}
C {lab_pin.sym} 2580 1330 0 1 {name=l209 sig_type=std_logic lab=sr}
C {lab_pin.sym} 2540 1300 0 0 {name=l210 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2580 1270 0 1 {name=l211 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 1300 0 1 {name=l212 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2880 1300 0 0 {name=M42 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="base unit"}
C {lab_pin.sym} 2900 1330 0 1 {name=l213 sig_type=std_logic lab=sr}
C {lab_pin.sym} 2860 1300 0 0 {name=l214 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2900 1270 0 1 {name=l215 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2900 1300 0 1 {name=l216 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1560 0 0 {name=M43 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="bit 0 unit, 1 repeated"}
C {lab_pin.sym} 20 1590 0 1 {name=l217 sig_type=std_logic lab=s0}
C {lab_pin.sym} -20 1560 0 0 {name=l218 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 1530 0 1 {name=l219 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1560 0 1 {name=l220 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 320 1560 0 0 {name=M44 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="bit 0 switch, drop under 10 mV"}
C {lab_pin.sym} 340 1590 0 1 {name=l221 sig_type=std_logic lab=s0}
C {lab_pin.sym} 300 1560 0 0 {name=l222 sig_type=std_logic lab=trimb0}
C {lab_pin.sym} 340 1530 0 1 {name=l223 sig_type=std_logic lab=sr}
C {lab_pin.sym} 340 1560 0 1 {name=l224 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 640 1560 0 0 {name=M45 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="bit 1 unit, 2 repeated"}
C {lab_pin.sym} 660 1590 0 1 {name=l225 sig_type=std_logic lab=s1}
C {lab_pin.sym} 620 1560 0 0 {name=l226 sig_type=std_logic lab=pg}
C {lab_pin.sym} 660 1530 0 1 {name=l227 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 1560 0 1 {name=l228 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 960 1560 0 0 {name=M46 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="bit 1 unit, 2 repeated"}
C {lab_pin.sym} 980 1590 0 1 {name=l229 sig_type=std_logic lab=s1}
C {lab_pin.sym} 940 1560 0 0 {name=l230 sig_type=std_logic lab=pg}
C {lab_pin.sym} 980 1530 0 1 {name=l231 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 1560 0 1 {name=l232 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1560 0 0 {name=M47 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="bit 1 switch, drop under 10 mV"}
C {lab_pin.sym} 1300 1590 0 1 {name=l233 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1260 1560 0 0 {name=l234 sig_type=std_logic lab=trimb1}
C {lab_pin.sym} 1300 1530 0 1 {name=l235 sig_type=std_logic lab=sr}
C {lab_pin.sym} 1300 1560 0 1 {name=l236 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1560 0 0 {name=M48 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="bit 2 unit, 4 repeated"}
C {lab_pin.sym} 1620 1590 0 1 {name=l237 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1580 1560 0 0 {name=l238 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1620 1530 0 1 {name=l239 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 1560 0 1 {name=l240 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1560 0 0 {name=M49 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="bit 2 unit, 4 repeated"}
C {lab_pin.sym} 1940 1590 0 1 {name=l241 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1900 1560 0 0 {name=l242 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1940 1530 0 1 {name=l243 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 1560 0 1 {name=l244 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2240 1560 0 0 {name=M50 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="bit 2 unit, 4 repeated"}
C {lab_pin.sym} 2260 1590 0 1 {name=l245 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2220 1560 0 0 {name=l246 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2260 1530 0 1 {name=l247 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2260 1560 0 1 {name=l248 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2560 1560 0 0 {name=M51 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="bit 2 unit, 4 repeated"}
C {lab_pin.sym} 2580 1590 0 1 {name=l249 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2540 1560 0 0 {name=l250 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2580 1530 0 1 {name=l251 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 1560 0 1 {name=l252 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2880 1560 0 0 {name=M52 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="bit 2 switch, drop under 10 mV"}
C {lab_pin.sym} 2900 1590 0 1 {name=l253 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2860 1560 0 0 {name=l254 sig_type=std_logic lab=trimb2}
C {lab_pin.sym} 2900 1530 0 1 {name=l255 sig_type=std_logic lab=sr}
C {lab_pin.sym} 2900 1560 0 1 {name=l256 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1820 0 0 {name=M53 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="bit 3 unit, 8 repeated"}
C {lab_pin.sym} 20 1850 0 1 {name=l257 sig_type=std_logic lab=s3}
C {lab_pin.sym} -20 1820 0 0 {name=l258 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 1790 0 1 {name=l259 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1820 0 1 {name=l260 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 320 1820 0 0 {name=M54 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="bit 3 unit, 8 repeated"}
C {lab_pin.sym} 340 1850 0 1 {name=l261 sig_type=std_logic lab=s3}
C {lab_pin.sym} 300 1820 0 0 {name=l262 sig_type=std_logic lab=pg}
C {lab_pin.sym} 340 1790 0 1 {name=l263 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 1820 0 1 {name=l264 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 640 1820 0 0 {name=M55 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="bit 3 unit, 8 repeated"}
C {lab_pin.sym} 660 1850 0 1 {name=l265 sig_type=std_logic lab=s3}
C {lab_pin.sym} 620 1820 0 0 {name=l266 sig_type=std_logic lab=pg}
C {lab_pin.sym} 660 1790 0 1 {name=l267 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 1820 0 1 {name=l268 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 960 1820 0 0 {name=M56 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="bit 3 unit, 8 repeated"}
C {lab_pin.sym} 980 1850 0 1 {name=l269 sig_type=std_logic lab=s3}
C {lab_pin.sym} 940 1820 0 0 {name=l270 sig_type=std_logic lab=pg}
C {lab_pin.sym} 980 1790 0 1 {name=l271 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 1820 0 1 {name=l272 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1820 0 0 {name=M57 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="bit 3 unit, 8 repeated"}
C {lab_pin.sym} 1300 1850 0 1 {name=l273 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1260 1820 0 0 {name=l274 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1300 1790 0 1 {name=l275 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 1820 0 1 {name=l276 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1820 0 0 {name=M58 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="bit 3 unit, 8 repeated"}
C {lab_pin.sym} 1620 1850 0 1 {name=l277 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1580 1820 0 0 {name=l278 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1620 1790 0 1 {name=l279 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 1820 0 1 {name=l280 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1820 0 0 {name=M59 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="bit 3 unit, 8 repeated"}
C {lab_pin.sym} 1940 1850 0 1 {name=l281 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1900 1820 0 0 {name=l282 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1940 1790 0 1 {name=l283 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 1820 0 1 {name=l284 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2240 1820 0 0 {name=M60 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="bit 3 unit, 8 repeated"}
C {lab_pin.sym} 2260 1850 0 1 {name=l285 sig_type=std_logic lab=s3}
C {lab_pin.sym} 2220 1820 0 0 {name=l286 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2260 1790 0 1 {name=l287 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2260 1820 0 1 {name=l288 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2560 1820 0 0 {name=M61 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="bit 3 switch, drop under 10 mV"}
C {lab_pin.sym} 2580 1850 0 1 {name=l289 sig_type=std_logic lab=s3}
C {lab_pin.sym} 2540 1820 0 0 {name=l290 sig_type=std_logic lab=trimb3}
C {lab_pin.sym} 2580 1790 0 1 {name=l291 sig_type=std_logic lab=sr}
C {lab_pin.sym} 2580 1820 0 1 {name=l292 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2880 1820 0 0 {name=M62 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="bit 4 unit, 16 repeated"}
C {lab_pin.sym} 2900 1850 0 1 {name=l293 sig_type=std_logic lab=s4}
C {lab_pin.sym} 2860 1820 0 0 {name=l294 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2900 1790 0 1 {name=l295 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2900 1820 0 1 {name=l296 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 2080 0 0 {name=M63 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="bit 4 unit, 16 repeated"}
C {lab_pin.sym} 20 2110 0 1 {name=l297 sig_type=std_logic lab=s4}
C {lab_pin.sym} -20 2080 0 0 {name=l298 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 2050 0 1 {name=l299 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2080 0 1 {name=l300 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 320 2080 0 0 {name=M64 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="bit 4 unit, 16 repeated"}
C {lab_pin.sym} 340 2110 0 1 {name=l301 sig_type=std_logic lab=s4}
C {lab_pin.sym} 300 2080 0 0 {name=l302 sig_type=std_logic lab=pg}
C {lab_pin.sym} 340 2050 0 1 {name=l303 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 2080 0 1 {name=l304 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 640 2080 0 0 {name=M65 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="bit 4 unit, 16 repeated"}
C {lab_pin.sym} 660 2110 0 1 {name=l305 sig_type=std_logic lab=s4}
C {lab_pin.sym} 620 2080 0 0 {name=l306 sig_type=std_logic lab=pg}
C {lab_pin.sym} 660 2050 0 1 {name=l307 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 2080 0 1 {name=l308 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 960 2080 0 0 {name=M66 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="bit 4 unit, 16 repeated"}
C {lab_pin.sym} 980 2110 0 1 {name=l309 sig_type=std_logic lab=s4}
C {lab_pin.sym} 940 2080 0 0 {name=l310 sig_type=std_logic lab=pg}
C {lab_pin.sym} 980 2050 0 1 {name=l311 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 2080 0 1 {name=l312 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1280 2080 0 0 {name=M67 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="bit 4 unit, 16 repeated"}
C {lab_pin.sym} 1300 2110 0 1 {name=l313 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1260 2080 0 0 {name=l314 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1300 2050 0 1 {name=l315 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 2080 0 1 {name=l316 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2080 0 0 {name=M68 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="bit 4 unit, 16 repeated"}
C {lab_pin.sym} 1620 2110 0 1 {name=l317 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1580 2080 0 0 {name=l318 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1620 2050 0 1 {name=l319 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 2080 0 1 {name=l320 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1920 2080 0 0 {name=M69 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="bit 4 unit, 16 repeated"}
C {lab_pin.sym} 1940 2110 0 1 {name=l321 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1900 2080 0 0 {name=l322 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1940 2050 0 1 {name=l323 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 2080 0 1 {name=l324 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2240 2080 0 0 {name=M70 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="bit 4 unit, 16 repeated"}
C {lab_pin.sym} 2260 2110 0 1 {name=l325 sig_type=std_logic lab=s4}
C {lab_pin.sym} 2220 2080 0 0 {name=l326 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2260 2050 0 1 {name=l327 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2260 2080 0 1 {name=l328 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2560 2080 0 0 {name=M71 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="bit 4 unit, 16 repeated"}
C {lab_pin.sym} 2580 2110 0 1 {name=l329 sig_type=std_logic lab=s4}
C {lab_pin.sym} 2540 2080 0 0 {name=l330 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2580 2050 0 1 {name=l331 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 2080 0 1 {name=l332 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2880 2080 0 0 {name=M72 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="bit 4 unit, 16 repeated"}
C {lab_pin.sym} 2900 2110 0 1 {name=l333 sig_type=std_logic lab=s4}
C {lab_pin.sym} 2860 2080 0 0 {name=l334 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2900 2050 0 1 {name=l335 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2900 2080 0 1 {name=l336 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 2340 0 0 {name=M73 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="bit 4 unit, 16 repeated"}
C {lab_pin.sym} 20 2370 0 1 {name=l337 sig_type=std_logic lab=s4}
C {lab_pin.sym} -20 2340 0 0 {name=l338 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 2310 0 1 {name=l339 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2340 0 1 {name=l340 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 320 2340 0 0 {name=M74 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="bit 4 unit, 16 repeated"}
C {lab_pin.sym} 340 2370 0 1 {name=l341 sig_type=std_logic lab=s4}
C {lab_pin.sym} 300 2340 0 0 {name=l342 sig_type=std_logic lab=pg}
C {lab_pin.sym} 340 2310 0 1 {name=l343 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 2340 0 1 {name=l344 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 640 2340 0 0 {name=M75 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="bit 4 unit, 16 repeated"}
C {lab_pin.sym} 660 2370 0 1 {name=l345 sig_type=std_logic lab=s4}
C {lab_pin.sym} 620 2340 0 0 {name=l346 sig_type=std_logic lab=pg}
C {lab_pin.sym} 660 2310 0 1 {name=l347 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 2340 0 1 {name=l348 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 960 2340 0 0 {name=M76 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="bit 4 unit, 16 repeated"}
C {lab_pin.sym} 980 2370 0 1 {name=l349 sig_type=std_logic lab=s4}
C {lab_pin.sym} 940 2340 0 0 {name=l350 sig_type=std_logic lab=pg}
C {lab_pin.sym} 980 2310 0 1 {name=l351 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 2340 0 1 {name=l352 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1280 2340 0 0 {name=M77 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="bit 4 unit, 16 repeated"}
C {lab_pin.sym} 1300 2370 0 1 {name=l353 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1260 2340 0 0 {name=l354 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1300 2310 0 1 {name=l355 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 2340 0 1 {name=l356 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2340 0 0 {name=M78 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="bit 4 switch, drop under 10 mV"}
C {lab_pin.sym} 1620 2370 0 1 {name=l357 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1580 2340 0 0 {name=l358 sig_type=std_logic lab=trimb4}
C {lab_pin.sym} 1620 2310 0 1 {name=l359 sig_type=std_logic lab=sr}
C {lab_pin.sym} 1620 2340 0 1 {name=l360 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 2340 0 0 {name=M79 W=36 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X comment="iref cascode, keeps the DAC units at one drain voltage"}
C {lab_pin.sym} 1940 2370 0 1 {name=l361 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1900 2340 0 0 {name=l362 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1940 2310 0 1 {name=l363 sig_type=std_logic lab=sr}
C {lab_pin.sym} 1940 2340 0 1 {name=l364 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2240 2340 0 0 {name=M80 W=4 L=8 nf=1 mult=4 model=pfet_01v8 spiceprefix=X comment="4 units of the core's width, 2.2 uA"}
C {lab_pin.sym} 2260 2370 0 1 {name=l365 sig_type=std_logic lab=sc}
C {lab_pin.sym} 2220 2340 0 0 {name=l366 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2260 2310 0 1 {name=l367 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2260 2340 0 1 {name=l368 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2560 2340 0 0 {name=M81 W=3.75 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X comment="ibc cascode, accurate down to 0.6 V across the output"}
C {lab_pin.sym} 2580 2370 0 1 {name=l369 sig_type=std_logic lab=ibc}
C {lab_pin.sym} 2540 2340 0 0 {name=l370 sig_type=std_logic lab=pc}
C {lab_pin.sym} 2580 2310 0 1 {name=l371 sig_type=std_logic lab=sc}
C {lab_pin.sym} 2580 2340 0 1 {name=l372 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2880 2340 0 0 {name=M82 W=4 L=8 nf=1 mult=9 model=pfet_01v8 spiceprefix=X comment="9 units of the core's width, 4.9 uA"}
C {lab_pin.sym} 2900 2370 0 1 {name=l373 sig_type=std_logic lab=so}
C {lab_pin.sym} 2860 2340 0 0 {name=l374 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2900 2310 0 1 {name=l375 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2900 2340 0 1 {name=l376 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2600 0 0 {name=M83 W=9.25 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X comment="ibota cascode, accurate down to 0.6 V across the output"}
C {lab_pin.sym} 20 2630 0 1 {name=l377 sig_type=std_logic lab=ibota}
C {lab_pin.sym} -20 2600 0 0 {name=l378 sig_type=std_logic lab=pc}
C {lab_pin.sym} 20 2570 0 1 {name=l379 sig_type=std_logic lab=so}
C {lab_pin.sym} 20 2600 0 1 {name=l380 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 320 2600 0 0 {name=M84 W=4 L=8 nf=1 mult=4 model=pfet_01v8 spiceprefix=X comment="4 units of the core's width, 2.2 uA"}
C {lab_pin.sym} 340 2630 0 1 {name=l381 sig_type=std_logic lab=sm}
C {lab_pin.sym} 300 2600 0 0 {name=l382 sig_type=std_logic lab=pg}
C {lab_pin.sym} 340 2570 0 1 {name=l383 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 2600 0 1 {name=l384 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 2600 0 0 {name=M85 W=3.75 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X comment="ibcmfb cascode, accurate down to 0.6 V across the output"}
C {lab_pin.sym} 660 2630 0 1 {name=l385 sig_type=std_logic lab=ibcmfb}
C {lab_pin.sym} 620 2600 0 0 {name=l386 sig_type=std_logic lab=pc}
C {lab_pin.sym} 660 2570 0 1 {name=l387 sig_type=std_logic lab=sm}
C {lab_pin.sym} 660 2600 0 1 {name=l388 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 960 2600 0 0 {name=M86 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="divider enable, L=0.5 to cut its leakage hot, under 10 kOhm against 1.8 MOhm"}
C {lab_pin.sym} 980 2630 0 1 {name=l389 sig_type=std_logic lab=vt}
C {lab_pin.sym} 940 2600 0 0 {name=l390 sig_type=std_logic lab=enb}
C {lab_pin.sym} 980 2570 0 1 {name=l391 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 2600 0 1 {name=l392 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1280 2600 0 0 {name=M87 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X comment="holds vcm_ref low while disabled"}
C {lab_pin.sym} 1300 2570 0 1 {name=l393 sig_type=std_logic lab=vcm_ref}
C {lab_pin.sym} 1260 2600 0 0 {name=l394 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1300 2630 0 1 {name=l395 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 2600 0 1 {name=l396 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 2600 0 0 {name=R13 L=80 model=res_high_po_0p35 spiceprefix=X mult=1 comment="20 equal units, 13 below the tap for 0.65 VDD"}
C {lab_pin.sym} 1600 2630 0 0 {name=l397 sig_type=std_logic lab=v1}
C {lab_pin.sym} 1600 2570 0 0 {name=l398 sig_type=std_logic lab=vt}
C {lab_pin.sym} 1580 2600 0 0 {name=l399 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1920 2600 0 0 {name=R14 L=80 model=res_high_po_0p35 spiceprefix=X mult=1 comment="divider unit"}
C {lab_pin.sym} 1920 2630 0 0 {name=l400 sig_type=std_logic lab=v2}
C {lab_pin.sym} 1920 2570 0 0 {name=l401 sig_type=std_logic lab=v1}
C {lab_pin.sym} 1900 2600 0 0 {name=l402 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2240 2600 0 0 {name=R15 L=80 model=res_high_po_0p35 spiceprefix=X mult=1 comment="divider unit"}
C {lab_pin.sym} 2240 2630 0 0 {name=l403 sig_type=std_logic lab=v3}
C {lab_pin.sym} 2240 2570 0 0 {name=l404 sig_type=std_logic lab=v2}
C {lab_pin.sym} 2220 2600 0 0 {name=l405 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2560 2600 0 0 {name=R16 L=80 model=res_high_po_0p35 spiceprefix=X mult=1 comment="divider unit"}
C {lab_pin.sym} 2560 2630 0 0 {name=l406 sig_type=std_logic lab=v4}
C {lab_pin.sym} 2560 2570 0 0 {name=l407 sig_type=std_logic lab=v3}
C {lab_pin.sym} 2540 2600 0 0 {name=l408 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2880 2600 0 0 {name=R17 L=80 model=res_high_po_0p35 spiceprefix=X mult=1 comment="divider unit"}
C {lab_pin.sym} 2880 2630 0 0 {name=l409 sig_type=std_logic lab=v5}
C {lab_pin.sym} 2880 2570 0 0 {name=l410 sig_type=std_logic lab=v4}
C {lab_pin.sym} 2860 2600 0 0 {name=l411 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 2860 0 0 {name=R18 L=80 model=res_high_po_0p35 spiceprefix=X mult=1 comment="divider unit"}
C {lab_pin.sym} 0 2890 0 0 {name=l412 sig_type=std_logic lab=v6}
C {lab_pin.sym} 0 2830 0 0 {name=l413 sig_type=std_logic lab=v5}
C {lab_pin.sym} -20 2860 0 0 {name=l414 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 320 2860 0 0 {name=R19 L=80 model=res_high_po_0p35 spiceprefix=X mult=1 comment="divider unit"}
C {lab_pin.sym} 320 2890 0 0 {name=l415 sig_type=std_logic lab=vcm_ref}
C {lab_pin.sym} 320 2830 0 0 {name=l416 sig_type=std_logic lab=v6}
C {lab_pin.sym} 300 2860 0 0 {name=l417 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 2860 0 0 {name=R20 L=80 model=res_high_po_0p35 spiceprefix=X mult=1 comment="divider unit"}
C {lab_pin.sym} 640 2890 0 0 {name=l418 sig_type=std_logic lab=w1}
C {lab_pin.sym} 640 2830 0 0 {name=l419 sig_type=std_logic lab=vcm_ref}
C {lab_pin.sym} 620 2860 0 0 {name=l420 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 2860 0 0 {name=R21 L=80 model=res_high_po_0p35 spiceprefix=X mult=1 comment="divider unit"}
C {lab_pin.sym} 960 2890 0 0 {name=l421 sig_type=std_logic lab=w2}
C {lab_pin.sym} 960 2830 0 0 {name=l422 sig_type=std_logic lab=w1}
C {lab_pin.sym} 940 2860 0 0 {name=l423 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1280 2860 0 0 {name=R22 L=80 model=res_high_po_0p35 spiceprefix=X mult=1 comment="divider unit"}
C {lab_pin.sym} 1280 2890 0 0 {name=l424 sig_type=std_logic lab=w3}
C {lab_pin.sym} 1280 2830 0 0 {name=l425 sig_type=std_logic lab=w2}
C {lab_pin.sym} 1260 2860 0 0 {name=l426 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 2860 0 0 {name=R23 L=80 model=res_high_po_0p35 spiceprefix=X mult=1 comment="divider unit"}
C {lab_pin.sym} 1600 2890 0 0 {name=l427 sig_type=std_logic lab=w4}
C {lab_pin.sym} 1600 2830 0 0 {name=l428 sig_type=std_logic lab=w3}
C {lab_pin.sym} 1580 2860 0 0 {name=l429 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1920 2860 0 0 {name=R24 L=80 model=res_high_po_0p35 spiceprefix=X mult=1 comment="divider unit"}
C {lab_pin.sym} 1920 2890 0 0 {name=l430 sig_type=std_logic lab=w5}
C {lab_pin.sym} 1920 2830 0 0 {name=l431 sig_type=std_logic lab=w4}
C {lab_pin.sym} 1900 2860 0 0 {name=l432 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2240 2860 0 0 {name=R25 L=80 model=res_high_po_0p35 spiceprefix=X mult=1 comment="divider unit"}
C {lab_pin.sym} 2240 2890 0 0 {name=l433 sig_type=std_logic lab=w6}
C {lab_pin.sym} 2240 2830 0 0 {name=l434 sig_type=std_logic lab=w5}
C {lab_pin.sym} 2220 2860 0 0 {name=l435 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2560 2860 0 0 {name=R26 L=80 model=res_high_po_0p35 spiceprefix=X mult=1 comment="divider unit"}
C {lab_pin.sym} 2560 2890 0 0 {name=l436 sig_type=std_logic lab=w7}
C {lab_pin.sym} 2560 2830 0 0 {name=l437 sig_type=std_logic lab=w6}
C {lab_pin.sym} 2540 2860 0 0 {name=l438 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2880 2860 0 0 {name=R27 L=80 model=res_high_po_0p35 spiceprefix=X mult=1 comment="divider unit"}
C {lab_pin.sym} 2880 2890 0 0 {name=l439 sig_type=std_logic lab=w8}
C {lab_pin.sym} 2880 2830 0 0 {name=l440 sig_type=std_logic lab=w7}
C {lab_pin.sym} 2860 2860 0 0 {name=l441 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 3120 0 0 {name=R28 L=80 model=res_high_po_0p35 spiceprefix=X mult=1 comment="divider unit"}
C {lab_pin.sym} 0 3150 0 0 {name=l442 sig_type=std_logic lab=w9}
C {lab_pin.sym} 0 3090 0 0 {name=l443 sig_type=std_logic lab=w8}
C {lab_pin.sym} -20 3120 0 0 {name=l444 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 320 3120 0 0 {name=R29 L=80 model=res_high_po_0p35 spiceprefix=X mult=1 comment="divider unit"}
C {lab_pin.sym} 320 3150 0 0 {name=l445 sig_type=std_logic lab=w10}
C {lab_pin.sym} 320 3090 0 0 {name=l446 sig_type=std_logic lab=w9}
C {lab_pin.sym} 300 3120 0 0 {name=l447 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 3120 0 0 {name=R30 L=80 model=res_high_po_0p35 spiceprefix=X mult=1 comment="divider unit"}
C {lab_pin.sym} 640 3150 0 0 {name=l448 sig_type=std_logic lab=w11}
C {lab_pin.sym} 640 3090 0 0 {name=l449 sig_type=std_logic lab=w10}
C {lab_pin.sym} 620 3120 0 0 {name=l450 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 3120 0 0 {name=R31 L=80 model=res_high_po_0p35 spiceprefix=X mult=1 comment="divider unit"}
C {lab_pin.sym} 960 3150 0 0 {name=l451 sig_type=std_logic lab=w12}
C {lab_pin.sym} 960 3090 0 0 {name=l452 sig_type=std_logic lab=w11}
C {lab_pin.sym} 940 3120 0 0 {name=l453 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1280 3120 0 0 {name=R32 L=80 model=res_high_po_0p35 spiceprefix=X mult=1 comment="divider unit"}
C {lab_pin.sym} 1280 3150 0 0 {name=l454 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 3090 0 0 {name=l455 sig_type=std_logic lab=w12}
C {lab_pin.sym} 1260 3120 0 0 {name=l456 sig_type=std_logic lab=vss}
T {Bias, PTAT beta multiplier, trim DAC and vcm_ref} -400 -120 0 0 0.3 0.3 {}
