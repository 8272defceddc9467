v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {common-mode sense} -700 -220 0 0 0.4 0.4 {}
T {diode loads} -100 -240 0 0 0.4 0.4 {}
T {error pair} 200 40 0 0 0.4 0.4 {}
T {tail mirror} -300 300 0 0 0.4 0.4 {}
T {disable} 480 -240 0 0 0.4 0.4 {}
N -620 -90 -620 -120 {lab=outp}
N -620 -120 -420 -120 {lab=outp}
N -420 -120 -420 -90 {lab=outp}
N -620 -120 -760 -120 {lab=outp}
N -620 90 -620 120 {lab=outn}
N -620 120 -420 120 {lab=outn}
N -420 120 -420 90 {lab=outn}
N -620 120 -760 120 {lab=outn}
N -620 -30 -620 0 {lab=sense}
N -620 0 -420 0 {lab=sense}
N -420 0 -420 -30 {lab=sense}
N -420 0 -420 30 {lab=sense}
N -620 0 -620 30 {lab=sense}
N -420 0 -300 0 {lab=sense}
N -300 0 -160 0 {lab=sense}
N 160 0 220 0 {lab=vcm_ref}
N -120 30 -120 80 {lab=tail}
N -120 80 0 80 {lab=tail}
N 0 80 120 80 {lab=tail}
N 120 80 120 30 {lab=tail}
N 0 80 0 210 {lab=tail}
N -200 240 -140 240 {lab=ibcmfb}
N -140 240 -40 240 {lab=ibcmfb}
N -240 210 -240 180 {lab=ibcmfb}
N -240 180 -140 180 {lab=ibcmfb}
N -140 180 -140 240 {lab=ibcmfb}
N -240 180 -760 180 {lab=ibcmfb}
N 0 240 0 270 {lab=vss}
N -240 240 -240 270 {lab=vss}
N 0 270 0 380 {lab=vss}
N -240 270 -240 380 {lab=vss}
N -760 380 -240 380 {lab=vss}
N -240 380 0 380 {lab=vss}
N -120 -130 -120 -100 {lab=load}
N -120 -100 -120 -30 {lab=load}
N -160 -160 -180 -160 {lab=load}
N -180 -160 -180 -100 {lab=load}
N -180 -100 -120 -100 {lab=load}
N -320 -130 -320 -100 {lab=load}
N -320 -100 -180 -100 {lab=load}
N 120 -130 120 -100 {lab=cmc}
N 120 -100 120 -30 {lab=cmc}
N 160 -160 180 -160 {lab=cmc}
N 180 -160 180 -100 {lab=cmc}
N 180 -100 120 -100 {lab=cmc}
N 320 -130 320 -100 {lab=cmc}
N 320 -100 180 -100 {lab=cmc}
N 320 -100 440 -100 {lab=cmc}
N -120 -160 -120 -190 {lab=vdd}
N -120 -190 -120 -280 {lab=vdd}
N 120 -160 120 -190 {lab=vdd}
N 120 -190 120 -280 {lab=vdd}
N -320 -160 -320 -190 {lab=vdd}
N -320 -190 -320 -280 {lab=vdd}
N 320 -160 320 -190 {lab=vdd}
N 320 -190 320 -280 {lab=vdd}
N -760 -280 -320 -280 {lab=vdd}
N -320 -280 -120 -280 {lab=vdd}
N -120 -280 120 -280 {lab=vdd}
N 120 -280 320 -280 {lab=vdd}
N 320 -280 580 -280 {lab=vdd}
N -360 -160 -400 -160 {lab=en}
N 580 -160 580 -190 {lab=vdd}
N 580 -190 580 -280 {lab=vdd}
N 580 -130 580 -60 {lab=tail}
C {ipin.sym} -760 -120 0 0 {name=p_outp lab=outp}
C {ipin.sym} -760 120 0 0 {name=p_outn lab=outn}
C {ipin.sym} 220 0 0 1 {name=p_vcm_ref lab=vcm_ref}
C {opin.sym} 440 -100 0 0 {name=p_cmc lab=cmc}
C {ipin.sym} -760 180 0 0 {name=p_ibcmfb lab=ibcmfb}
C {ipin.sym} -400 -160 0 0 {name=p_en lab=en}
C {iopin.sym} -760 -280 0 1 {name=p_vdd lab=vdd}
C {iopin.sym} -760 380 0 1 {name=p_vss lab=vss}
C {sky130_fd_pr/res_high_po.sym} -620 -60 0 0 {name=R1 W=0.35 L=520 model=res_high_po spiceprefix=X mult=1 comment="sense, near 520 kOhm so it barely loads the output"}
C {sky130_fd_pr/res_high_po.sym} -620 60 2 1 {name=R2 W=0.35 L=520 model=res_high_po spiceprefix=X mult=1 comment="sense, matches R1"}
C {sky130_fd_pr/cap_mim_m3_1.sym} -420 -60 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X comment="sense bypass, 100 fF keeps the sense pole out of the loop"}
C {sky130_fd_pr/cap_mim_m3_1.sym} -420 60 2 1 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X comment="sense bypass, matches C1"}
C {sky130_fd_pr/nfet_01v8.sym} -140 0 0 0 {name=M1 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X comment="error pair, standard vt sets the tail low enough to keep the pair saturated at ss, small W/L for low gm"}
C {sky130_fd_pr/nfet_01v8.sym} 140 0 0 1 {name=M2 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X comment="error pair, matches M1"}
C {sky130_fd_pr/pfet_01v8.sym} -140 -160 0 0 {name=M3 W=8 L=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="diode load, balances M4"}
C {sky130_fd_pr/pfet_01v8.sym} 140 -160 0 1 {name=M4 W=8 L=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="diode load, reference of the ota top sources at 1:8, same L as theirs"}
C {sky130_fd_pr/nfet_01v8.sym} -20 240 0 0 {name=M5 W=2 L=2 nf=1 mult=5 model=nfet_01v8 spiceprefix=X comment="tail 10 uA, five units of the 2 uA ibcmfb, the current lifts the cmc pole, W=2 for 0.1 V vdsat at ss"}
C {sky130_fd_pr/nfet_01v8.sym} -220 240 0 1 {name=M6 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X comment="reference diode for ibcmfb"}
C {sky130_fd_pr/pfet_01v8.sym} 560 -160 0 0 {name=M7 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="disable, tail to vdd so the error pair carries no current, L=0.5 against leakage hot"}
C {sky130_fd_pr/pfet_01v8.sym} -340 -160 0 0 {name=M8 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="disable, diode load to vdd, L=0.5 against leakage hot"}
C {sky130_fd_pr/pfet_01v8.sym} 340 -160 0 1 {name=M9 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="disable, ota top source gates to vdd, L=0.5 against leakage hot"}
C {lab_pin.sym} -640 -60 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} -640 60 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_wire.sym} -300 0 0 1 {name=l3 sig_type=std_logic lab=sense}
C {lab_pin.sym} -120 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 0 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_wire.sym} 0 80 0 1 {name=l6 sig_type=std_logic lab=tail}
C {lab_wire.sym} -320 -100 0 0 {name=l7 sig_type=std_logic lab=load}
C {lab_pin.sym} 360 -160 0 1 {name=l8 sig_type=std_logic lab=en}
C {lab_pin.sym} 580 -60 0 1 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 540 -160 0 0 {name=l10 sig_type=std_logic lab=en}
