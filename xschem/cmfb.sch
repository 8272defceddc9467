v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p_outp lab=outp}
C {ipin.sym} -400 -360 0 0 {name=p_outn lab=outn}
C {ipin.sym} -400 -320 0 0 {name=p_vcm_ref lab=vcm_ref}
C {opin.sym} -400 -280 0 0 {name=p_cmc lab=cmc}
C {ipin.sym} -400 -240 0 0 {name=p_ibcmfb lab=ibcmfb}
C {ipin.sym} -400 -120 0 0 {name=p_en lab=en}
C {iopin.sym} -400 -200 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p_vss lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=0.35 L=520 model=res_high_po spiceprefix=X mult=1 comment="sense, near 520 kOhm so it barely loads the output"}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=sense}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 260 0 0 0 {name=R2 W=0.35 L=520 model=res_high_po spiceprefix=X mult=1 comment="sense, matches R1"}
C {lab_pin.sym} 260 -30 0 0 {name=l4 sig_type=std_logic lab=outn}
C {lab_pin.sym} 260 30 0 0 {name=l5 sig_type=std_logic lab=sense}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 0 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X comment="sense bypass, 100 fF keeps the sense pole out of the loop"}
C {lab_pin.sym} 520 -30 0 0 {name=l7 sig_type=std_logic lab=outp}
C {lab_pin.sym} 520 30 0 0 {name=l8 sig_type=std_logic lab=sense}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 0 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X comment="sense bypass, matches C1"}
C {lab_pin.sym} 780 -30 0 0 {name=l9 sig_type=std_logic lab=outn}
C {lab_pin.sym} 780 30 0 0 {name=l10 sig_type=std_logic lab=sense}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=M1 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X comment="error pair, standard vt sets the tail low enough to keep the pair saturated at ss, small W/L for low gm"}
C {lab_pin.sym} 1060 -30 0 1 {name=l11 sig_type=std_logic lab=load}
C {lab_pin.sym} 1020 0 0 0 {name=l12 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1060 30 0 1 {name=l13 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1060 0 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=M2 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X comment="error pair, matches M1"}
C {lab_pin.sym} 1320 -30 0 1 {name=l15 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=vcm_ref}
C {lab_pin.sym} 1320 30 0 1 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1320 0 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=M3 W=8 L=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="diode load, balances M4"}
C {lab_pin.sym} 20 250 0 1 {name=l19 sig_type=std_logic lab=load}
C {lab_pin.sym} -20 220 0 0 {name=l20 sig_type=std_logic lab=load}
C {lab_pin.sym} 20 190 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 220 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 220 0 0 {name=M4 W=8 L=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="diode load, reference of the ota top sources at 1:8, same L as theirs"}
C {lab_pin.sym} 280 250 0 1 {name=l23 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 240 220 0 0 {name=l24 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 280 190 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 220 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 220 0 0 {name=M5 W=2 L=2 nf=1 mult=5 model=nfet_01v8 spiceprefix=X comment="tail 10 uA, five units of the 2 uA ibcmfb, the current lifts the cmc pole, W=2 for 0.1 V vdsat at ss"}
C {lab_pin.sym} 540 190 0 1 {name=l27 sig_type=std_logic lab=tail}
C {lab_pin.sym} 500 220 0 0 {name=l28 sig_type=std_logic lab=ibcmfb}
C {lab_pin.sym} 540 250 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 220 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 220 0 0 {name=M6 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X comment="reference diode for ibcmfb"}
C {lab_pin.sym} 800 190 0 1 {name=l31 sig_type=std_logic lab=ibcmfb}
C {lab_pin.sym} 760 220 0 0 {name=l32 sig_type=std_logic lab=ibcmfb}
C {lab_pin.sym} 800 250 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 220 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=M7 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="disable, tail to vdd so the error pair carries no current, L=0.5 against leakage hot"}
C {lab_pin.sym} 20 410 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 440 0 0 {name=l36 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 470 0 1 {name=l37 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 440 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 440 0 0 {name=M8 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="disable, diode load to vdd, L=0.5 against leakage hot"}
C {lab_pin.sym} 280 410 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 440 0 0 {name=l40 sig_type=std_logic lab=en}
C {lab_pin.sym} 280 470 0 1 {name=l41 sig_type=std_logic lab=load}
C {lab_pin.sym} 280 440 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 440 0 0 {name=M9 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="disable, ota top source gates to vdd, L=0.5 against leakage hot"}
C {lab_pin.sym} 540 410 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 440 0 0 {name=l44 sig_type=std_logic lab=en}
C {lab_pin.sym} 540 470 0 1 {name=l45 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 540 440 0 1 {name=l46 sig_type=std_logic lab=vdd}
