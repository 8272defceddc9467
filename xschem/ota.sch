v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p_inp lab=inp}
C {ipin.sym} -400 -360 0 0 {name=p_inn lab=inn}
C {opin.sym} -400 -320 0 0 {name=p_outp lab=outp}
C {opin.sym} -400 -280 0 0 {name=p_outn lab=outn}
C {ipin.sym} -400 -240 0 0 {name=p_cmc lab=cmc}
C {ipin.sym} -400 -200 0 0 {name=p_ibota lab=ibota}
C {ipin.sym} -400 -80 0 0 {name=p_en lab=en}
C {iopin.sym} -400 -160 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p_vss lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=240 L=0.5 nf=24 mult=1 model=nfet_01v8_lvt spiceprefix=X comment="input pair, 120 um2 gives 0.7 mV pair offset sigma, weak inversion for gm"}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=foldp}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 0 0 0 {name=M2 W=240 L=0.5 nf=24 mult=1 model=nfet_01v8_lvt spiceprefix=X comment="input pair, matches M1"}
C {lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 280 30 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M3 W=1 L=2 nf=1 mult=10 model=nfet_01v8 spiceprefix=X comment="tail 50 uA, ten units of the 5 uA reference"}
C {lab_pin.sym} 540 -30 0 1 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=ibota}
C {lab_pin.sym} 540 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=M4 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X comment="reference diode for ibota, 0.26 V overdrive for mirror matching"}
C {lab_pin.sym} 800 -30 0 1 {name=l13 sig_type=std_logic lab=ibota}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=ibota}
C {lab_pin.sym} 800 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=M5 W=64 L=1.5 nf=8 mult=1 model=pfet_01v8 spiceprefix=X comment="top source 38 uA, eight units of the cmfb diode, 96 um2 for 0.6 mV vt sigma, more area costs cm phase margin"}
C {lab_pin.sym} 1060 30 0 1 {name=l17 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1060 -30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=M6 W=64 L=1.5 nf=8 mult=1 model=pfet_01v8 spiceprefix=X comment="top source, matches M5"}
C {lab_pin.sym} 1320 30 0 1 {name=l21 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1320 -30 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 220 0 0 {name=M7 W=40 L=0.5 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X comment="folded cascode, lvt in weak inversion, 13 uA, 0.2 V left at the top of the swing at ss"}
C {lab_pin.sym} 20 250 0 1 {name=l25 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 220 0 0 {name=l26 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 190 0 1 {name=l27 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 20 220 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 220 0 0 {name=M8 W=40 L=0.5 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X comment="folded cascode, matches M7"}
C {lab_pin.sym} 280 250 0 1 {name=l29 sig_type=std_logic lab=outp}
C {lab_pin.sym} 240 220 0 0 {name=l30 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 280 190 0 1 {name=l31 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 280 220 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 220 0 0 {name=M9 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X comment="output cascode, L=1 for output resistance"}
C {lab_pin.sym} 540 190 0 1 {name=l33 sig_type=std_logic lab=outn}
C {lab_pin.sym} 500 220 0 0 {name=l34 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 540 250 0 1 {name=l35 sig_type=std_logic lab=sinkn}
C {lab_pin.sym} 540 220 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 220 0 0 {name=M10 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X comment="output cascode, matches M9"}
C {lab_pin.sym} 800 190 0 1 {name=l37 sig_type=std_logic lab=outp}
C {lab_pin.sym} 760 220 0 0 {name=l38 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 800 250 0 1 {name=l39 sig_type=std_logic lab=sinkp}
C {lab_pin.sym} 800 220 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 220 0 0 {name=M11 W=1 L=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X comment="output sink 10 uA, four long units halve its vt sigma, small gm for low noise"}
C {lab_pin.sym} 1060 190 0 1 {name=l41 sig_type=std_logic lab=sinkn}
C {lab_pin.sym} 1020 220 0 0 {name=l42 sig_type=std_logic lab=ibota}
C {lab_pin.sym} 1060 250 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 220 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 220 0 0 {name=M12 W=1 L=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X comment="output sink, matches M11"}
C {lab_pin.sym} 1320 190 0 1 {name=l45 sig_type=std_logic lab=sinkp}
C {lab_pin.sym} 1280 220 0 0 {name=l46 sig_type=std_logic lab=ibota}
C {lab_pin.sym} 1320 250 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 220 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=M13 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X comment="about 2.5 uA for the cascode bias, long L halves the unit"}
C {lab_pin.sym} 20 410 0 1 {name=l49 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 440 0 0 {name=l50 sig_type=std_logic lab=ibota}
C {lab_pin.sym} 20 470 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 440 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 440 0 0 {name=M14 W=0.42 L=0.55 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X comment="cascode bias diode, sized to leave 0.23 to 0.26 V across M5"}
C {lab_pin.sym} 280 470 0 1 {name=l53 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 240 440 0 0 {name=l54 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 280 410 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 440 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 440 0 0 {name=M15 W=0.42 L=0.55 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X comment="copies M14 current into the nmos cascode bias"}
C {lab_pin.sym} 540 470 0 1 {name=l57 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 500 440 0 0 {name=l58 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 540 410 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 440 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 440 0 0 {name=M16 W=0.42 L=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X comment="cascode bias diode, long L leaves 0.33 to 0.41 V across M11"}
C {lab_pin.sym} 800 410 0 1 {name=l61 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 760 440 0 0 {name=l62 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 800 470 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 440 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 440 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X comment="load compensation 0.8 pF, dm crossover near 26 MHz with 62 deg at ss, sampler open"}
C {lab_pin.sym} 1040 410 0 0 {name=l65 sig_type=std_logic lab=czp}
C {lab_pin.sym} 1040 470 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 440 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X comment="load compensation, matches C1"}
C {lab_pin.sym} 1300 410 0 0 {name=l67 sig_type=std_logic lab=czn}
C {lab_pin.sym} 1300 470 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_stdcells/inv_1.sym} 0 660 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="enable complement, minimum size"}
C {lab_pin.sym} -40 660 0 0 {name=l69 sig_type=std_logic lab=en}
C {lab_pin.sym} 40 660 0 1 {name=l70 sig_type=std_logic lab=enb}
C {sky130_fd_pr/nfet_01v8.sym} 260 660 0 0 {name=M17 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X comment="disable, tail to vss, minimum W adds under 1 fF, L=0.5 against leakage hot"}
C {lab_pin.sym} 280 630 0 1 {name=l71 sig_type=std_logic lab=tail}
C {lab_pin.sym} 240 660 0 0 {name=l72 sig_type=std_logic lab=enb}
C {lab_pin.sym} 280 690 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 660 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 660 0 0 {name=M18 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X comment="disable, folding node to vss, minimum W adds under 1 fF, L=0.5 against leakage hot"}
C {lab_pin.sym} 540 630 0 1 {name=l75 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 500 660 0 0 {name=l76 sig_type=std_logic lab=enb}
C {lab_pin.sym} 540 690 0 1 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 660 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 660 0 0 {name=M19 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X comment="disable, folding node to vss, minimum W adds under 1 fF, L=0.5 against leakage hot"}
C {lab_pin.sym} 800 630 0 1 {name=l79 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 760 660 0 0 {name=l80 sig_type=std_logic lab=enb}
C {lab_pin.sym} 800 690 0 1 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 660 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 660 0 0 {name=M20 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X comment="disable, output sink drain to vss, minimum W adds under 1 fF, L=0.5 against leakage hot"}
C {lab_pin.sym} 1060 630 0 1 {name=l83 sig_type=std_logic lab=sinkp}
C {lab_pin.sym} 1020 660 0 0 {name=l84 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1060 690 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 660 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 660 0 0 {name=M21 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X comment="disable, output sink drain to vss, minimum W adds under 1 fF, L=0.5 against leakage hot"}
C {lab_pin.sym} 1320 630 0 1 {name=l87 sig_type=std_logic lab=sinkn}
C {lab_pin.sym} 1280 660 0 0 {name=l88 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1320 690 0 1 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 660 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=M22 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X comment="disable, nmos cascode gates to vss, L=0.5 against leakage hot"}
C {lab_pin.sym} 20 850 0 1 {name=l91 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -20 880 0 0 {name=l92 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 910 0 1 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 880 0 1 {name=l94 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 880 0 0 {name=M23 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="disable, pmos cascode gates to vdd, L=0.5 against leakage hot"}
C {lab_pin.sym} 280 850 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 880 0 0 {name=l96 sig_type=std_logic lab=en}
C {lab_pin.sym} 280 910 0 1 {name=l97 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 280 880 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1560 440 0 0 {name=RZ1 W=1.41 L=65 model=res_high_po spiceprefix=X mult=1 comment="15 kOhm puts a zero near 13 MHz with C1, returns the phase that the input pair's gate capacitance takes from the loops"}
C {lab_pin.sym} 1560 410 0 0 {name=lz69 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1560 470 0 0 {name=lz70 sig_type=std_logic lab=czp}
C {lab_pin.sym} 1540 440 0 0 {name=lz71 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1820 440 0 0 {name=RZ2 W=1.41 L=65 model=res_high_po spiceprefix=X mult=1 comment="zero resistor, matches RZ1"}
C {lab_pin.sym} 1820 410 0 0 {name=lz72 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1820 470 0 0 {name=lz73 sig_type=std_logic lab=czn}
C {lab_pin.sym} 1800 440 0 0 {name=lz74 lab=vss}
