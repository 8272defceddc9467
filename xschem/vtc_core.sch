v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p_capp lab=capp}
C {iopin.sym} -400 40 0 0 {name=p_capn lab=capn}
C {ipin.sym} -400 80 0 0 {name=p_win lab=win}
C {ipin.sym} -400 360 0 0 {name=p_en lab=en}
C {iopin.sym} -400 120 0 0 {name=p_iref lab=iref}
C {iopin.sym} -400 160 0 0 {name=p_ibc lab=ibc}
C {opin.sym} -400 200 0 0 {name=p_donep lab=donep}
C {opin.sym} -400 240 0 0 {name=p_donen lab=donen}
C {iopin.sym} -400 280 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p_vss lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MREF W=12 L=4 nf=6 mult=1 model=nfet_01v8 spiceprefix=X comment="six sink fingers, 19 uA, ratio 2.5 so its own noise is a small part of the line"}
C {lab_pin.sym} 220 70 0 0 {name=l1 sig_type=std_logic lab=refs}
C {lab_pin.sym} 180 100 0 0 {name=l2 sig_type=std_logic lab=iref}
C {lab_pin.sym} 220 130 0 0 {name=l3 sig_type=std_logic lab=rsref}
C {lab_pin.sym} 220 100 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 100 0 0 {name=MRC W=12.8 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X comment="0.4 of a sink cascode, so the reference drain matches the sinks"}
C {lab_pin.sym} 480 70 0 0 {name=l5 sig_type=std_logic lab=iref}
C {lab_pin.sym} 440 100 0 0 {name=l6 sig_type=std_logic lab=ibc}
C {lab_pin.sym} 480 130 0 0 {name=l7 sig_type=std_logic lab=refs}
C {lab_pin.sym} 480 100 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 100 0 0 {name=MCB W=0.42 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X comment="cascode bias diode, moderate overdrive so its drift over temperature stays small"}
C {lab_pin.sym} 740 70 0 0 {name=l9 sig_type=std_logic lab=ibc}
C {lab_pin.sym} 700 100 0 0 {name=l10 sig_type=std_logic lab=ibc}
C {lab_pin.sym} 740 130 0 0 {name=l11 sig_type=std_logic lab=rb}
C {lab_pin.sym} 740 100 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 980 100 0 0 {name=RF L=4.3 model=res_high_po_0p35 spiceprefix=X mult=1 comment="13 kOhm, with the reference's 16 kOhm and CF a pole above 2.5 MHz"}
C {lab_pin.sym} 980 70 0 0 {name=l13 sig_type=std_logic lab=iref}
C {lab_pin.sym} 980 130 0 0 {name=l14 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 960 100 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 100 0 0 {name=CF model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X comment="2 pF with CF2, sets the line noise near kT/C"}
C {lab_pin.sym} 1240 70 0 0 {name=l16 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1240 130 0 0 {name=l17 sig_type=std_logic lab=vss}
C {sky130_stdcells/inv_1.sym} 1500 100 0 0 {name=XWIN VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="window complement for both sides"}
C {lab_pin.sym} 1460 100 0 0 {name=l18 sig_type=std_logic lab=win}
C {lab_pin.sym} 1540 100 0 0 {name=l19 sig_type=std_logic lab=winb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 300 0 0 {name=CP1 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X comment="0.5 pF unit, four make the 2 pF sample capacitor"}
C {lab_pin.sym} 200 270 0 0 {name=l20 sig_type=std_logic lab=capp}
C {lab_pin.sym} 200 330 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 300 0 0 {name=CP2 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X comment="0.5 pF unit, four make the 2 pF sample capacitor"}
C {lab_pin.sym} 460 270 0 0 {name=l22 sig_type=std_logic lab=capp}
C {lab_pin.sym} 460 330 0 0 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 300 0 0 {name=CP3 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X comment="0.5 pF unit, four make the 2 pF sample capacitor"}
C {lab_pin.sym} 720 270 0 0 {name=l24 sig_type=std_logic lab=capp}
C {lab_pin.sym} 720 330 0 0 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 300 0 0 {name=CP4 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X comment="0.5 pF unit, four make the 2 pF sample capacitor"}
C {lab_pin.sym} 980 270 0 0 {name=l26 sig_type=std_logic lab=capp}
C {lab_pin.sym} 980 330 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 300 0 0 {name=MSKP W=30 L=4 nf=15 mult=1 model=nfet_01v8 spiceprefix=X comment="fifteen 2 um fingers, 48 uA near 0.21 V saturation voltage, degenerated for noise and matching"}
C {lab_pin.sym} 1260 270 0 0 {name=l28 sig_type=std_logic lab=sdp}
C {lab_pin.sym} 1220 300 0 0 {name=l29 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1260 330 0 0 {name=l30 sig_type=std_logic lab=rsp}
C {lab_pin.sym} 1260 300 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 300 0 0 {name=MCSP W=32 L=0.5 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X comment="lvt and wide, near 0.15 V saturation voltage at ss and 85 C"}
C {lab_pin.sym} 1520 270 0 0 {name=l32 sig_type=std_logic lab=cdp}
C {lab_pin.sym} 1480 300 0 0 {name=l33 sig_type=std_logic lab=ibc}
C {lab_pin.sym} 1520 330 0 0 {name=l34 sig_type=std_logic lab=sdp}
C {lab_pin.sym} 1520 300 0 0 {name=l35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 500 0 0 {name=MONP W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X comment="lvt and wide, steers the sink onto the capacitor with under 30 mV of drop at the trip"}
C {lab_pin.sym} 220 470 0 0 {name=l36 sig_type=std_logic lab=capp}
C {lab_pin.sym} 180 500 0 0 {name=l37 sig_type=std_logic lab=onp}
C {lab_pin.sym} 220 530 0 0 {name=l38 sig_type=std_logic lab=cdp}
C {lab_pin.sym} 220 500 0 0 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 500 0 0 {name=MOFFP W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X comment="lvt, steers the sink to its dummy at vdd"}
C {lab_pin.sym} 480 470 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 500 0 0 {name=l41 sig_type=std_logic lab=offp}
C {lab_pin.sym} 480 530 0 0 {name=l42 sig_type=std_logic lab=cdp}
C {lab_pin.sym} 480 500 0 0 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 500 0 0 {name=MDHP W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="detector enable, wide so it barely moves the trip"}
C {lab_pin.sym} 740 530 0 0 {name=l44 sig_type=std_logic lab=dhp}
C {lab_pin.sym} 700 500 0 0 {name=l45 sig_type=std_logic lab=offp}
C {lab_pin.sym} 740 470 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 500 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 500 0 0 {name=MDPP W=27 L=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X comment="lvt like MDN so the trip follows 0.5 VDD, 40 um2 for trip matching"}
C {lab_pin.sym} 1000 530 0 0 {name=l48 sig_type=std_logic lab=detp}
C {lab_pin.sym} 960 500 0 0 {name=l49 sig_type=std_logic lab=capp}
C {lab_pin.sym} 1000 470 0 0 {name=l50 sig_type=std_logic lab=dhp}
C {lab_pin.sym} 1000 500 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 500 0 0 {name=MDNP W=6 L=1.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X comment="lvt, 9 um2 for trip matching"}
C {lab_pin.sym} 1260 470 0 0 {name=l52 sig_type=std_logic lab=detp}
C {lab_pin.sym} 1220 500 0 0 {name=l53 sig_type=std_logic lab=capp}
C {lab_pin.sym} 1260 530 0 0 {name=l54 sig_type=std_logic lab=dfp}
C {lab_pin.sym} 1260 500 0 0 {name=l55 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=MDFP W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X comment="detector enable"}
C {lab_pin.sym} 1520 470 0 0 {name=l56 sig_type=std_logic lab=dfp}
C {lab_pin.sym} 1480 500 0 0 {name=l57 sig_type=std_logic lab=onp}
C {lab_pin.sym} 1520 530 0 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 500 0 0 {name=l59 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=MDRP W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X comment="holds the detector output low while disabled"}
C {lab_pin.sym} 220 670 0 0 {name=l60 sig_type=std_logic lab=detp}
C {lab_pin.sym} 180 700 0 0 {name=l61 sig_type=std_logic lab=offp}
C {lab_pin.sym} 220 730 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 700 0 0 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 700 0 0 {name=CDP model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X comment="limits the detector bandwidth, 70 uV input noise at ff"}
C {lab_pin.sym} 460 670 0 0 {name=l64 sig_type=std_logic lab=detp}
C {lab_pin.sym} 460 730 0 0 {name=l65 sig_type=std_logic lab=vss}
C {sky130_stdcells/inv_1.sym} 720 700 0 0 {name=XDETP VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="second detector stage, active-low set"}
C {lab_pin.sym} 680 700 0 0 {name=l66 sig_type=std_logic lab=detp}
C {lab_pin.sym} 760 700 0 0 {name=l67 sig_type=std_logic lab=setp}
C {sky130_stdcells/nand2_1.sym} 980 700 0 0 {name=XLSP VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="done latch"}
C {lab_pin.sym} 920 680 0 0 {name=l68 sig_type=std_logic lab=setp}
C {lab_pin.sym} 920 720 0 0 {name=l69 sig_type=std_logic lab=donebp}
C {lab_pin.sym} 1040 700 0 0 {name=l70 sig_type=std_logic lab=donep}
C {sky130_stdcells/nand2_1.sym} 1240 700 0 0 {name=XLRP VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="done latch, reset by win low"}
C {lab_pin.sym} 1180 680 0 0 {name=l71 sig_type=std_logic lab=win}
C {lab_pin.sym} 1180 720 0 0 {name=l72 sig_type=std_logic lab=donep}
C {lab_pin.sym} 1300 700 0 0 {name=l73 sig_type=std_logic lab=donebp}
C {sky130_stdcells/nor2_1.sym} 1500 700 0 0 {name=XCVP VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="converting, win high and not done"}
C {lab_pin.sym} 1440 680 0 0 {name=l74 sig_type=std_logic lab=winb}
C {lab_pin.sym} 1440 720 0 0 {name=l75 sig_type=std_logic lab=donep}
C {lab_pin.sym} 1560 700 0 0 {name=l76 sig_type=std_logic lab=convp}
C {sky130_stdcells/inv_1.sym} 200 900 0 0 {name=XCVBP VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="complement for the overlap pair"}
C {lab_pin.sym} 160 900 0 0 {name=l77 sig_type=std_logic lab=convp}
C {lab_pin.sym} 240 900 0 0 {name=l78 sig_type=std_logic lab=convbp}
C {sky130_stdcells/buf_1.sym} 460 900 0 0 {name=XOFFDP VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="lets off reach its full level first"}
C {lab_pin.sym} 420 900 0 0 {name=l79 sig_type=std_logic lab=offp}
C {lab_pin.sym} 500 900 0 0 {name=l80 sig_type=std_logic lab=offdp}
C {sky130_stdcells/buf_1.sym} 720 900 0 0 {name=XONDP VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="lets on reach its full level first"}
C {lab_pin.sym} 680 900 0 0 {name=l81 sig_type=std_logic lab=onp}
C {lab_pin.sym} 760 900 0 0 {name=l82 sig_type=std_logic lab=ondp}
C {sky130_stdcells/nand2_1.sym} 980 900 0 0 {name=XONP VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="on falls only after off has risen"}
C {lab_pin.sym} 920 880 0 0 {name=l83 sig_type=std_logic lab=convbp}
C {lab_pin.sym} 920 920 0 0 {name=l84 sig_type=std_logic lab=offdp}
C {lab_pin.sym} 1040 900 0 0 {name=l85 sig_type=std_logic lab=onp}
C {sky130_stdcells/nand2_1.sym} 1240 900 0 0 {name=XOFFP VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="off falls only after on has risen"}
C {lab_pin.sym} 1180 880 0 0 {name=l86 sig_type=std_logic lab=convp}
C {lab_pin.sym} 1180 920 0 0 {name=l87 sig_type=std_logic lab=ondp}
C {lab_pin.sym} 1300 900 0 0 {name=l88 sig_type=std_logic lab=offp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 900 0 0 {name=CN1 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X comment="0.5 pF unit, four make the 2 pF sample capacitor"}
C {lab_pin.sym} 1500 870 0 0 {name=l89 sig_type=std_logic lab=capn}
C {lab_pin.sym} 1500 930 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1100 0 0 {name=CN2 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X comment="0.5 pF unit, four make the 2 pF sample capacitor"}
C {lab_pin.sym} 200 1070 0 0 {name=l91 sig_type=std_logic lab=capn}
C {lab_pin.sym} 200 1130 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 1100 0 0 {name=CN3 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X comment="0.5 pF unit, four make the 2 pF sample capacitor"}
C {lab_pin.sym} 460 1070 0 0 {name=l93 sig_type=std_logic lab=capn}
C {lab_pin.sym} 460 1130 0 0 {name=l94 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1100 0 0 {name=CN4 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X comment="0.5 pF unit, four make the 2 pF sample capacitor"}
C {lab_pin.sym} 720 1070 0 0 {name=l95 sig_type=std_logic lab=capn}
C {lab_pin.sym} 720 1130 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 1100 0 0 {name=MSKN W=30 L=4 nf=15 mult=1 model=nfet_01v8 spiceprefix=X comment="fifteen 2 um fingers, 48 uA near 0.21 V saturation voltage, degenerated for noise and matching"}
C {lab_pin.sym} 1000 1070 0 0 {name=l97 sig_type=std_logic lab=sdn}
C {lab_pin.sym} 960 1100 0 0 {name=l98 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1000 1130 0 0 {name=l99 sig_type=std_logic lab=rsn}
C {lab_pin.sym} 1000 1100 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 1100 0 0 {name=MCSN W=32 L=0.5 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X comment="lvt and wide, near 0.15 V saturation voltage at ss and 85 C"}
C {lab_pin.sym} 1260 1070 0 0 {name=l101 sig_type=std_logic lab=cdn}
C {lab_pin.sym} 1220 1100 0 0 {name=l102 sig_type=std_logic lab=ibc}
C {lab_pin.sym} 1260 1130 0 0 {name=l103 sig_type=std_logic lab=sdn}
C {lab_pin.sym} 1260 1100 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1100 0 0 {name=MONN W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X comment="lvt and wide, steers the sink onto the capacitor with under 30 mV of drop at the trip"}
C {lab_pin.sym} 1520 1070 0 0 {name=l105 sig_type=std_logic lab=capn}
C {lab_pin.sym} 1480 1100 0 0 {name=l106 sig_type=std_logic lab=onn}
C {lab_pin.sym} 1520 1130 0 0 {name=l107 sig_type=std_logic lab=cdn}
C {lab_pin.sym} 1520 1100 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1300 0 0 {name=MOFFN W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X comment="lvt, steers the sink to its dummy at vdd"}
C {lab_pin.sym} 220 1270 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 1300 0 0 {name=l110 sig_type=std_logic lab=offn}
C {lab_pin.sym} 220 1330 0 0 {name=l111 sig_type=std_logic lab=cdn}
C {lab_pin.sym} 220 1300 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 1300 0 0 {name=MDHN W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="detector enable, wide so it barely moves the trip"}
C {lab_pin.sym} 480 1330 0 0 {name=l113 sig_type=std_logic lab=dhn}
C {lab_pin.sym} 440 1300 0 0 {name=l114 sig_type=std_logic lab=offn}
C {lab_pin.sym} 480 1270 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 1300 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 1300 0 0 {name=MDPN W=27 L=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X comment="lvt like MDN so the trip follows 0.5 VDD, 40 um2 for trip matching"}
C {lab_pin.sym} 740 1330 0 0 {name=l117 sig_type=std_logic lab=detn}
C {lab_pin.sym} 700 1300 0 0 {name=l118 sig_type=std_logic lab=capn}
C {lab_pin.sym} 740 1270 0 0 {name=l119 sig_type=std_logic lab=dhn}
C {lab_pin.sym} 740 1300 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 1300 0 0 {name=MDNN W=6 L=1.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X comment="lvt, 9 um2 for trip matching"}
C {lab_pin.sym} 1000 1270 0 0 {name=l121 sig_type=std_logic lab=detn}
C {lab_pin.sym} 960 1300 0 0 {name=l122 sig_type=std_logic lab=capn}
C {lab_pin.sym} 1000 1330 0 0 {name=l123 sig_type=std_logic lab=dfn}
C {lab_pin.sym} 1000 1300 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1300 0 0 {name=MDFN W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X comment="detector enable"}
C {lab_pin.sym} 1260 1270 0 0 {name=l125 sig_type=std_logic lab=dfn}
C {lab_pin.sym} 1220 1300 0 0 {name=l126 sig_type=std_logic lab=onn}
C {lab_pin.sym} 1260 1330 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 1300 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1300 0 0 {name=MDRN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X comment="holds the detector output low while disabled"}
C {lab_pin.sym} 1520 1270 0 0 {name=l129 sig_type=std_logic lab=detn}
C {lab_pin.sym} 1480 1300 0 0 {name=l130 sig_type=std_logic lab=offn}
C {lab_pin.sym} 1520 1330 0 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1300 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1500 0 0 {name=CDN model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X comment="limits the detector bandwidth, 70 uV input noise at ff"}
C {lab_pin.sym} 200 1470 0 0 {name=l133 sig_type=std_logic lab=detn}
C {lab_pin.sym} 200 1530 0 0 {name=l134 sig_type=std_logic lab=vss}
C {sky130_stdcells/inv_1.sym} 460 1500 0 0 {name=XDETN VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="second detector stage, active-low set"}
C {lab_pin.sym} 420 1500 0 0 {name=l135 sig_type=std_logic lab=detn}
C {lab_pin.sym} 500 1500 0 0 {name=l136 sig_type=std_logic lab=setn}
C {sky130_stdcells/nand2_1.sym} 720 1500 0 0 {name=XLSN VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="done latch"}
C {lab_pin.sym} 660 1480 0 0 {name=l137 sig_type=std_logic lab=setn}
C {lab_pin.sym} 660 1520 0 0 {name=l138 sig_type=std_logic lab=donebn}
C {lab_pin.sym} 780 1500 0 0 {name=l139 sig_type=std_logic lab=donen}
C {sky130_stdcells/nand2_1.sym} 980 1500 0 0 {name=XLRN VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="done latch, reset by win low"}
C {lab_pin.sym} 920 1480 0 0 {name=l140 sig_type=std_logic lab=win}
C {lab_pin.sym} 920 1520 0 0 {name=l141 sig_type=std_logic lab=donen}
C {lab_pin.sym} 1040 1500 0 0 {name=l142 sig_type=std_logic lab=donebn}
C {sky130_stdcells/nor2_1.sym} 1240 1500 0 0 {name=XCVN VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="converting, win high and not done"}
C {lab_pin.sym} 1180 1480 0 0 {name=l143 sig_type=std_logic lab=winb}
C {lab_pin.sym} 1180 1520 0 0 {name=l144 sig_type=std_logic lab=donen}
C {lab_pin.sym} 1300 1500 0 0 {name=l145 sig_type=std_logic lab=convn}
C {sky130_stdcells/inv_1.sym} 1500 1500 0 0 {name=XCVBN VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="complement for the overlap pair"}
C {lab_pin.sym} 1460 1500 0 0 {name=l146 sig_type=std_logic lab=convn}
C {lab_pin.sym} 1540 1500 0 0 {name=l147 sig_type=std_logic lab=convbn}
C {sky130_stdcells/buf_1.sym} 200 1700 0 0 {name=XOFFDN VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="lets off reach its full level first"}
C {lab_pin.sym} 160 1700 0 0 {name=l148 sig_type=std_logic lab=offn}
C {lab_pin.sym} 240 1700 0 0 {name=l149 sig_type=std_logic lab=offdn}
C {sky130_stdcells/buf_1.sym} 460 1700 0 0 {name=XONDN VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="lets on reach its full level first"}
C {lab_pin.sym} 420 1700 0 0 {name=l150 sig_type=std_logic lab=onn}
C {lab_pin.sym} 500 1700 0 0 {name=l151 sig_type=std_logic lab=ondn}
C {sky130_stdcells/nand2_1.sym} 720 1700 0 0 {name=XONN VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="on falls only after off has risen"}
C {lab_pin.sym} 660 1680 0 0 {name=l152 sig_type=std_logic lab=convbn}
C {lab_pin.sym} 660 1720 0 0 {name=l153 sig_type=std_logic lab=offdn}
C {lab_pin.sym} 780 1700 0 0 {name=l154 sig_type=std_logic lab=onn}
C {sky130_stdcells/nand2_1.sym} 980 1700 0 0 {name=XOFFN VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="off falls only after on has risen"}
C {lab_pin.sym} 920 1680 0 0 {name=l155 sig_type=std_logic lab=convn}
C {lab_pin.sym} 920 1720 0 0 {name=l156 sig_type=std_logic lab=ondn}
C {lab_pin.sym} 1040 1700 0 0 {name=l157 sig_type=std_logic lab=offn}
C {sky130_fd_pr/res_high_po_2p85.sym} 200 1900 0 0 {name=RSP1 L=13.5 model=res_high_po_2p85 spiceprefix=X mult=1 comment="1.5 kOhm unit, two in series give 0.14 V of degeneration, which cuts the sink noise"}
C {lab_pin.sym} 200 1870 0 0 {name=l_RSP1_p sig_type=std_logic lab=rsp}
C {lab_pin.sym} 200 1930 0 0 {name=l_RSP1_m sig_type=std_logic lab=rsp1}
C {lab_pin.sym} 180 1900 0 0 {name=l_RSP1_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 460 1900 0 0 {name=RSP2 L=13.5 model=res_high_po_2p85 spiceprefix=X mult=1 comment="degeneration unit"}
C {lab_pin.sym} 460 1870 0 0 {name=l_RSP2_p sig_type=std_logic lab=rsp1}
C {lab_pin.sym} 460 1930 0 0 {name=l_RSP2_m sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1900 0 0 {name=l_RSP2_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 720 1900 0 0 {name=RSN1 L=13.5 model=res_high_po_2p85 spiceprefix=X mult=1 comment="degeneration unit"}
C {lab_pin.sym} 720 1870 0 0 {name=l_RSN1_p sig_type=std_logic lab=rsn}
C {lab_pin.sym} 720 1930 0 0 {name=l_RSN1_m sig_type=std_logic lab=rsn1}
C {lab_pin.sym} 700 1900 0 0 {name=l_RSN1_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 980 1900 0 0 {name=RSN2 L=13.5 model=res_high_po_2p85 spiceprefix=X mult=1 comment="degeneration unit"}
C {lab_pin.sym} 980 1870 0 0 {name=l_RSN2_p sig_type=std_logic lab=rsn1}
C {lab_pin.sym} 980 1930 0 0 {name=l_RSN2_m sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 1900 0 0 {name=l_RSN2_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1240 1900 0 0 {name=RSREF1 L=13.5 model=res_high_po_2p85 spiceprefix=X mult=1 comment="reference degeneration, five units for the ratio of 2.5"}
C {lab_pin.sym} 1240 1870 0 0 {name=l_RSREF1_p sig_type=std_logic lab=rsref}
C {lab_pin.sym} 1240 1930 0 0 {name=l_RSREF1_m sig_type=std_logic lab=rsref1}
C {lab_pin.sym} 1220 1900 0 0 {name=l_RSREF1_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1500 1900 0 0 {name=RSREF2 L=13.5 model=res_high_po_2p85 spiceprefix=X mult=1 comment="reference degeneration unit"}
C {lab_pin.sym} 1500 1870 0 0 {name=l_RSREF2_p sig_type=std_logic lab=rsref1}
C {lab_pin.sym} 1500 1930 0 0 {name=l_RSREF2_m sig_type=std_logic lab=rsref2}
C {lab_pin.sym} 1480 1900 0 0 {name=l_RSREF2_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 200 2100 0 0 {name=RSREF3 L=13.5 model=res_high_po_2p85 spiceprefix=X mult=1 comment="reference degeneration unit"}
C {lab_pin.sym} 200 2070 0 0 {name=l_RSREF3_p sig_type=std_logic lab=rsref2}
C {lab_pin.sym} 200 2130 0 0 {name=l_RSREF3_m sig_type=std_logic lab=rsref3}
C {lab_pin.sym} 180 2100 0 0 {name=l_RSREF3_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 460 2100 0 0 {name=RSREF4 L=13.5 model=res_high_po_2p85 spiceprefix=X mult=1 comment="reference degeneration unit"}
C {lab_pin.sym} 460 2070 0 0 {name=l_RSREF4_p sig_type=std_logic lab=rsref3}
C {lab_pin.sym} 460 2130 0 0 {name=l_RSREF4_m sig_type=std_logic lab=rsref4}
C {lab_pin.sym} 440 2100 0 0 {name=l_RSREF4_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 720 2100 0 0 {name=RSREF5 L=13.5 model=res_high_po_2p85 spiceprefix=X mult=1 comment="reference degeneration unit"}
C {lab_pin.sym} 720 2070 0 0 {name=l_RSREF5_p sig_type=std_logic lab=rsref4}
C {lab_pin.sym} 720 2130 0 0 {name=l_RSREF5_m sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 2100 0 0 {name=l_RSREF5_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1240 2100 0 0 {name=RB L=120 model=res_high_po_0p35 spiceprefix=X mult=1 comment="112 kOhm under the bias diode, adds the degeneration drop to the cascode gate and keeps both margins above 60 mV"}
C {lab_pin.sym} 1240 2070 0 0 {name=l_rb_p sig_type=std_logic lab=rb}
C {lab_pin.sym} 1240 2130 0 0 {name=l_rb_m sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 2100 0 0 {name=l_rb_b sig_type=std_logic lab=vss}
C {sky130_stdcells/inv_1.sym} 1240 1700 0 0 {name=XEN VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="enable complement, minimum size"}
C {lab_pin.sym} 1200 1700 0 0 {name=l158 sig_type=std_logic lab=en}
C {lab_pin.sym} 1280 1700 0 1 {name=l159 sig_type=std_logic lab=enb}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1700 0 0 {name=MHG W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X comment="disable, sink gate line to vss, L=0.5 against leakage hot"}
C {lab_pin.sym} 1520 1670 0 0 {name=l160 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1480 1700 0 0 {name=l161 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1520 1730 0 0 {name=l162 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1700 0 0 {name=l163 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 2300 0 0 {name=MHR W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X comment="disable, reference cascode source to vss, minimum W adds under 1 fF, L=0.5 against leakage hot"}
C {lab_pin.sym} 220 2270 0 0 {name=l164 sig_type=std_logic lab=refs}
C {lab_pin.sym} 180 2300 0 0 {name=l165 sig_type=std_logic lab=enb}
C {lab_pin.sym} 220 2330 0 0 {name=l166 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 2300 0 0 {name=l167 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 2300 0 0 {name=MHSP W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X comment="disable, cascode source to vss, minimum W adds under 1 fF, L=0.5 against leakage hot"}
C {lab_pin.sym} 480 2270 0 0 {name=l168 sig_type=std_logic lab=sdp}
C {lab_pin.sym} 440 2300 0 0 {name=l169 sig_type=std_logic lab=enb}
C {lab_pin.sym} 480 2330 0 0 {name=l170 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 2300 0 0 {name=l171 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 2300 0 0 {name=MHSN W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X comment="disable, cascode source to vss, minimum W adds under 1 fF, L=0.5 against leakage hot"}
C {lab_pin.sym} 740 2270 0 0 {name=l172 sig_type=std_logic lab=sdn}
C {lab_pin.sym} 700 2300 0 0 {name=l173 sig_type=std_logic lab=enb}
C {lab_pin.sym} 740 2330 0 0 {name=l174 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 2300 0 0 {name=l175 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 2300 0 0 {name=MHCP W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X comment="disable, capacitor top to vss, minimum W adds under 1 fF, L=0.5 against leakage hot"}
C {lab_pin.sym} 1000 2270 0 0 {name=l176 sig_type=std_logic lab=capp}
C {lab_pin.sym} 960 2300 0 0 {name=l177 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1000 2330 0 0 {name=l178 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 2300 0 0 {name=l179 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 2300 0 0 {name=MHCN W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X comment="disable, capacitor top to vss, minimum W adds under 1 fF, L=0.5 against leakage hot"}
C {lab_pin.sym} 1260 2270 0 0 {name=l180 sig_type=std_logic lab=capn}
C {lab_pin.sym} 1220 2300 0 0 {name=l181 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1260 2330 0 0 {name=l182 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 2300 0 0 {name=l183 sig_type=std_logic lab=vss}
