v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cascode bias} -1540 -300 0 0 0.4 0.4 {}
T {enable} -1700 -40 0 0 0.4 0.4 {}
T {input pair} -60 -20 0 0 0.4 0.4 {}
T {folded cascode, negative output} -640 -460 0 0 0.4 0.4 {}
T {folded cascode, positive output} 300 -460 0 0 0.4 0.4 {}
T {compensation} -800 260 0 0 0.4 0.4 {}
T {compensation} 600 260 0 0 0.4 0.4 {}
N -520 -300 -520 -330 {lab=vdd}
N -520 240 -520 270 {lab=vss}
N -520 -330 -520 -400 {lab=vdd}
N -520 270 -520 420 {lab=vss}
N -520 -270 -520 -230 {lab=foldp}
N -520 -230 -520 -190 {lab=foldp}
N -520 -130 -520 -40 {lab=outn}
N -520 -40 -520 50 {lab=outn}
N -520 110 -520 160 {lab=sinkn}
N -520 160 -520 210 {lab=sinkn}
N 520 -300 520 -330 {lab=vdd}
N 520 240 520 270 {lab=vss}
N 520 -330 520 -400 {lab=vdd}
N 520 270 520 420 {lab=vss}
N 520 -270 520 -230 {lab=foldn}
N 520 -230 520 -190 {lab=foldn}
N 520 -130 520 -40 {lab=outp}
N 520 -40 520 50 {lab=outp}
N 520 110 520 160 {lab=sinkp}
N 520 160 520 210 {lab=sinkp}
N -120 10 -120 -230 {lab=foldp}
N -120 -230 -280 -230 {lab=foldp}
N -280 -230 -400 -230 {lab=foldp}
N -400 -230 -520 -230 {lab=foldp}
N 120 10 120 -230 {lab=foldn}
N 120 -230 280 -230 {lab=foldn}
N 280 -230 400 -230 {lab=foldn}
N 400 -230 520 -230 {lab=foldn}
N -160 40 -220 40 {lab=inp}
N 160 40 220 40 {lab=inn}
N -120 70 -120 120 {lab=tail}
N -120 120 -120 190 {lab=tail}
N 120 70 120 120 {lab=tail}
N 120 120 120 190 {lab=tail}
N -120 120 0 120 {lab=tail}
N 0 120 120 120 {lab=tail}
N -120 220 -120 250 {lab=vss}
N -120 250 -120 420 {lab=vss}
N 120 220 120 250 {lab=vss}
N 120 250 120 420 {lab=vss}
N -280 -170 -280 -230 {lab=foldp}
N -280 -140 -280 -110 {lab=vss}
N -280 -110 -280 -90 {lab=vss}
N 280 -170 280 -230 {lab=foldn}
N 280 -140 280 -110 {lab=vss}
N 280 -110 280 -90 {lab=vss}
N -300 210 -300 160 {lab=sinkn}
N -300 160 -400 160 {lab=sinkn}
N -400 160 -520 160 {lab=sinkn}
N -300 240 -300 270 {lab=vss}
N -300 270 -300 420 {lab=vss}
N 300 210 300 160 {lab=sinkp}
N 300 160 400 160 {lab=sinkp}
N 400 160 520 160 {lab=sinkp}
N 300 240 300 270 {lab=vss}
N 300 270 300 420 {lab=vss}
N -520 -40 -680 -40 {lab=outn}
N -680 -40 -680 -10 {lab=outn}
N -680 -40 -800 -40 {lab=outn}
N -680 50 -680 80 {lab=czn}
N -680 80 -680 110 {lab=czn}
N -680 170 -680 420 {lab=vss}
N 520 -40 680 -40 {lab=outp}
N 680 -40 680 -10 {lab=outp}
N 680 -40 800 -40 {lab=outp}
N 680 50 680 80 {lab=czp}
N 680 80 680 110 {lab=czp}
N 680 170 680 420 {lab=vss}
N -560 -300 -640 -300 {lab=cmc}
N -1460 240 -1400 240 {lab=ibota}
N -1400 240 -1340 240 {lab=ibota}
N -1500 210 -1500 180 {lab=ibota}
N -1500 180 -1400 180 {lab=ibota}
N -1400 180 -1400 240 {lab=ibota}
N -1500 180 -1660 180 {lab=ibota}
N -1260 -160 -1200 -160 {lab=vbp}
N -1200 -160 -1140 -160 {lab=vbp}
N -1300 -130 -1300 -100 {lab=vbp}
N -1300 -100 -1200 -100 {lab=vbp}
N -1200 -100 -1200 -160 {lab=vbp}
N -1300 -100 -1300 -60 {lab=vbp}
N -1300 -60 -1300 60 {lab=vbp}
N -1300 60 -1300 210 {lab=vbp}
N -1500 -130 -1500 -60 {lab=vbp}
N -1500 -60 -1300 -60 {lab=vbp}
N -1100 -130 -1100 60 {lab=vbn}
N -1100 60 -1100 120 {lab=vbn}
N -1100 120 -1100 180 {lab=vbn}
N -1100 180 -1100 210 {lab=vbn}
N -1140 240 -1160 240 {lab=vbn}
N -1160 240 -1160 180 {lab=vbn}
N -1160 180 -1100 180 {lab=vbn}
N -920 210 -920 120 {lab=vbn}
N -920 120 -1100 120 {lab=vbn}
N -1500 240 -1500 270 {lab=vss}
N -1500 270 -1500 420 {lab=vss}
N -1300 240 -1300 270 {lab=vss}
N -1300 270 -1300 420 {lab=vss}
N -1100 240 -1100 270 {lab=vss}
N -1100 270 -1100 420 {lab=vss}
N -920 240 -920 270 {lab=vss}
N -920 270 -920 420 {lab=vss}
N -1300 -160 -1300 -190 {lab=vdd}
N -1300 -190 -1300 -400 {lab=vdd}
N -1100 -160 -1100 -190 {lab=vdd}
N -1100 -190 -1100 -400 {lab=vdd}
N -1500 -160 -1500 -190 {lab=vdd}
N -1500 -190 -1500 -400 {lab=vdd}
N -1640 40 -1680 40 {lab=en}
N -1720 -400 -1500 -400 {lab=vdd}
N -1500 -400 -1300 -400 {lab=vdd}
N -1300 -400 -1100 -400 {lab=vdd}
N -1100 -400 -520 -400 {lab=vdd}
N -520 -400 520 -400 {lab=vdd}
N -1720 420 -1500 420 {lab=vss}
N -1500 420 -1300 420 {lab=vss}
N -1300 420 -1100 420 {lab=vss}
N -1100 420 -920 420 {lab=vss}
N -920 420 -680 420 {lab=vss}
N -680 420 -520 420 {lab=vss}
N -520 420 -300 420 {lab=vss}
N -300 420 -120 420 {lab=vss}
N -120 420 120 420 {lab=vss}
N 120 420 300 420 {lab=vss}
N 300 420 520 420 {lab=vss}
N 520 420 680 420 {lab=vss}
C {ipin.sym} -220 40 0 0 {name=p_inp lab=inp}
C {ipin.sym} 220 40 0 1 {name=p_inn lab=inn}
C {opin.sym} 800 -40 0 0 {name=p_outp lab=outp}
C {opin.sym} -800 -40 0 1 {name=p_outn lab=outn}
C {ipin.sym} -640 -300 0 0 {name=p_cmc lab=cmc}
C {ipin.sym} -1660 180 0 0 {name=p_ibota lab=ibota}
C {ipin.sym} -1680 40 0 0 {name=p_en lab=en}
C {iopin.sym} -1720 -400 0 1 {name=p_vdd lab=vdd}
C {iopin.sym} -1720 420 0 1 {name=p_vss lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -140 40 0 0 {name=M1 W=240 L=0.5 nf=24 mult=1 model=nfet_01v8_lvt spiceprefix=X comment="input pair, 120 um2 gives 0.7 mV pair offset sigma, weak inversion for gm"}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 140 40 0 1 {name=M2 W=240 L=0.5 nf=24 mult=1 model=nfet_01v8_lvt spiceprefix=X comment="input pair, matches M1"}
C {sky130_fd_pr/nfet_01v8.sym} -140 220 0 0 {name=M3 W=1 L=2 nf=1 mult=10 model=nfet_01v8 spiceprefix=X comment="tail 50 uA, ten units of the 5 uA reference"}
C {sky130_fd_pr/nfet_01v8.sym} -1480 240 0 1 {name=M4 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X comment="reference diode for ibota, 0.26 V overdrive for mirror matching"}
C {sky130_fd_pr/pfet_01v8.sym} -540 -300 0 0 {name=M5 W=64 L=1.5 nf=8 mult=1 model=pfet_01v8 spiceprefix=X comment="top source 38 uA, eight units of the cmfb diode, 96 um2 for 0.6 mV vt sigma, more area costs cm phase margin"}
C {sky130_fd_pr/pfet_01v8.sym} 540 -300 0 1 {name=M6 W=64 L=1.5 nf=8 mult=1 model=pfet_01v8 spiceprefix=X comment="top source, matches M5"}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -540 -160 0 0 {name=M7 W=40 L=0.5 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X comment="folded cascode, lvt in weak inversion, 13 uA, 0.2 V left at the top of the swing at ss"}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 -160 0 1 {name=M8 W=40 L=0.5 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X comment="folded cascode, matches M7"}
C {sky130_fd_pr/nfet_01v8.sym} -540 80 0 0 {name=M9 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X comment="output cascode, L=1 for output resistance"}
C {sky130_fd_pr/nfet_01v8.sym} 540 80 0 1 {name=M10 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X comment="output cascode, matches M9"}
C {sky130_fd_pr/nfet_01v8.sym} -540 240 0 0 {name=M11 W=1 L=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X comment="output sink 10 uA, four long units halve its vt sigma, small gm for low noise"}
C {sky130_fd_pr/nfet_01v8.sym} 540 240 0 1 {name=M12 W=1 L=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X comment="output sink, matches M11"}
C {sky130_fd_pr/nfet_01v8.sym} -1320 240 0 0 {name=M13 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X comment="about 2.5 uA for the cascode bias, long L halves the unit"}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1280 -160 0 1 {name=M14 W=0.42 L=0.55 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X comment="cascode bias diode, sized to leave 0.23 to 0.26 V across M5"}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1120 -160 0 0 {name=M15 W=0.42 L=0.55 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X comment="copies M14 current into the nmos cascode bias"}
C {sky130_fd_pr/nfet_01v8.sym} -1120 240 0 0 {name=M16 W=0.42 L=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X comment="cascode bias diode, long L leaves 0.33 to 0.41 V across M11"}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 140 0 1 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X comment="load compensation 0.8 pF, dm crossover near 26 MHz with 62 deg at ss, sampler open"}
C {sky130_fd_pr/cap_mim_m3_1.sym} -680 140 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X comment="load compensation, matches C1"}
C {sky130_stdcells/inv_1.sym} -1600 40 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="enable complement, minimum size"}
C {sky130_fd_pr/nfet_01v8.sym} 140 220 0 1 {name=M17 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X comment="disable, tail to vss, minimum W adds under 1 fF, L=0.5 against leakage hot"}
C {sky130_fd_pr/nfet_01v8.sym} -260 -140 0 1 {name=M18 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X comment="disable, folding node to vss, minimum W adds under 1 fF, L=0.5 against leakage hot"}
C {sky130_fd_pr/nfet_01v8.sym} 260 -140 0 0 {name=M19 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X comment="disable, folding node to vss, minimum W adds under 1 fF, L=0.5 against leakage hot"}
C {sky130_fd_pr/nfet_01v8.sym} 280 240 0 0 {name=M20 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X comment="disable, output sink drain to vss, minimum W adds under 1 fF, L=0.5 against leakage hot"}
C {sky130_fd_pr/nfet_01v8.sym} -280 240 0 1 {name=M21 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X comment="disable, output sink drain to vss, minimum W adds under 1 fF, L=0.5 against leakage hot"}
C {sky130_fd_pr/nfet_01v8.sym} -940 240 0 0 {name=M22 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X comment="disable, nmos cascode gates to vss, L=0.5 against leakage hot"}
C {sky130_fd_pr/pfet_01v8.sym} -1520 -160 0 0 {name=M23 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="disable, pmos cascode gates to vdd, L=0.5 against leakage hot"}
C {sky130_fd_pr/res_high_po.sym} 680 20 0 1 {name=RZ1 W=1.41 L=65 model=res_high_po spiceprefix=X mult=1 comment="15 kOhm puts a zero near 13 MHz with C1, returns the phase that the input pair's gate capacitance takes from the loops"}
C {sky130_fd_pr/res_high_po.sym} -680 20 0 0 {name=RZ2 W=1.41 L=65 model=res_high_po spiceprefix=X mult=1 comment="zero resistor, matches RZ1"}
C {lab_pin.sym} -560 -160 0 0 {name=l1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -560 80 0 0 {name=l2 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -560 240 0 0 {name=l3 sig_type=std_logic lab=ibota}
C {lab_pin.sym} -520 -160 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -520 80 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 -300 0 1 {name=l6 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 560 -160 0 1 {name=l7 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 560 80 0 1 {name=l8 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 560 240 0 1 {name=l9 sig_type=std_logic lab=ibota}
C {lab_pin.sym} 520 -160 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 80 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} -120 40 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 40 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_wire.sym} 0 120 0 1 {name=l14 sig_type=std_logic lab=tail}
C {lab_pin.sym} -160 220 0 0 {name=l15 sig_type=std_logic lab=ibota}
C {lab_pin.sym} 160 220 0 1 {name=l16 sig_type=std_logic lab=enb}
C {lab_pin.sym} -280 -90 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} -240 -140 0 1 {name=l18 sig_type=std_logic lab=enb}
C {lab_pin.sym} 280 -90 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 -140 0 0 {name=l20 sig_type=std_logic lab=enb}
C {lab_wire.sym} -400 -230 0 1 {name=l21 sig_type=std_logic lab=foldp}
C {lab_wire.sym} 400 -230 0 0 {name=l22 sig_type=std_logic lab=foldn}
C {lab_wire.sym} -400 160 0 1 {name=l23 sig_type=std_logic lab=sinkn}
C {lab_pin.sym} -260 240 0 1 {name=l24 sig_type=std_logic lab=enb}
C {lab_wire.sym} 400 160 0 0 {name=l25 sig_type=std_logic lab=sinkp}
C {lab_pin.sym} 260 240 0 0 {name=l26 sig_type=std_logic lab=enb}
C {lab_wire.sym} -680 80 0 0 {name=l27 sig_type=std_logic lab=czn}
C {lab_pin.sym} -700 20 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_wire.sym} 680 80 0 1 {name=l29 sig_type=std_logic lab=czp}
C {lab_pin.sym} 700 20 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_wire.sym} -1300 60 0 1 {name=l31 sig_type=std_logic lab=vbp}
C {lab_wire.sym} -1100 60 0 1 {name=l32 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -960 240 0 0 {name=l33 sig_type=std_logic lab=enb}
C {lab_pin.sym} -1540 -160 0 0 {name=l34 sig_type=std_logic lab=en}
C {lab_pin.sym} -1560 40 0 1 {name=l35 sig_type=std_logic lab=enb}
