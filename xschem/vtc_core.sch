v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {steering and sink} -2900 -500 0 0 0.4 0.4 {}
T {sample capacitor} -2380 -540 0 0 0.4 0.4 {}
T {detector} -1360 -640 0 0 0.4 0.4 {}
T {done latch} -960 -380 0 0 0.4 0.4 {}
T {steering logic} -960 60 0 0 0.4 0.4 {}
T {steering and sink} 2740 -500 0 0 0.4 0.4 {}
T {sample capacitor} 2230 -540 0 0 0.4 0.4 {}
T {detector} 1280 -640 0 0 0.4 0.4 {}
T {done latch} 860 -380 0 0 0.4 0.4 {}
T {steering logic} 830 60 0 0 0.4 0.4 {}
T {reference and cascode bias} -1280 420 0 0 0.4 0.4 {}
T {win and en complements} -160 -660 0 0 0.4 0.4 {}
N -2720 -270 -2720 -220 {lab=cdp}
N -2720 -220 -2680 -220 {lab=cdp}
N -2680 -220 -2620 -220 {lab=cdp}
N -2620 -220 -2520 -220 {lab=cdp}
N -2520 -220 -2520 -270 {lab=cdp}
N -2720 -330 -2720 -700 {lab=vdd}
N -2620 -220 -2620 -150 {lab=cdp}
N -2620 -90 -2620 -40 {lab=sdp}
N -2620 -40 -2620 10 {lab=sdp}
N -2860 10 -2860 -40 {lab=sdp}
N -2860 -40 -2780 -40 {lab=sdp}
N -2780 -40 -2620 -40 {lab=sdp}
N -2860 40 -2860 70 {lab=vss}
N -2860 70 -2860 1100 {lab=vss}
N -2620 70 -2620 120 {lab=rsp}
N -2620 120 -2620 170 {lab=rsp}
N -2620 230 -2620 270 {lab=rsp1}
N -2620 270 -2620 310 {lab=rsp1}
N -2620 370 -2620 1100 {lab=vss}
N -2520 -330 -2520 -420 {lab=capp}
N -2520 -420 -2440 -420 {lab=capp}
N -2440 -420 -2360 -420 {lab=capp}
N -2360 -420 -2170 -420 {lab=capp}
N -2170 -420 -1980 -420 {lab=capp}
N -1980 -420 -1790 -420 {lab=capp}
N -1790 -420 -1580 -420 {lab=capp}
N -1580 -420 -1480 -420 {lab=capp}
N -2360 -420 -2360 -330 {lab=capp}
N -2360 -270 -2360 -200 {lab=vss}
N -2170 -420 -2170 -330 {lab=capp}
N -2170 -270 -2170 -200 {lab=vss}
N -1980 -420 -1980 -330 {lab=capp}
N -1980 -270 -1980 -200 {lab=vss}
N -1790 -420 -1790 -330 {lab=capp}
N -1790 -270 -1790 -200 {lab=vss}
N -1580 -420 -1580 -330 {lab=capp}
N -1580 -300 -1580 -270 {lab=vss}
N -1580 -270 -1580 -200 {lab=vss}
N -2360 -200 -2170 -200 {lab=vss}
N -2170 -200 -1980 -200 {lab=vss}
N -1980 -200 -1790 -200 {lab=vss}
N -1790 -200 -1580 -200 {lab=vss}
N -2360 -200 -2360 1100 {lab=vss}
N -2440 -420 -2440 -500 {lab=capp}
N -1400 -560 -1400 -590 {lab=vdd}
N -1400 -590 -1400 -700 {lab=vdd}
N -1400 -530 -1400 -470 {lab=dhp}
N -1400 -470 -1400 -410 {lab=dhp}
N -1480 -420 -1480 -380 {lab=capp}
N -1480 -380 -1440 -380 {lab=capp}
N -1480 -380 -1480 -200 {lab=capp}
N -1480 -200 -1440 -200 {lab=capp}
N -1400 -350 -1400 -290 {lab=detp}
N -1400 -290 -1400 -230 {lab=detp}
N -1400 -170 -1400 -110 {lab=dfp}
N -1400 -110 -1400 -50 {lab=dfp}
N -1400 -20 -1400 10 {lab=vss}
N -1400 10 -1400 1100 {lab=vss}
N -1400 -290 -1300 -290 {lab=detp}
N -1300 -290 -1200 -290 {lab=detp}
N -1200 -290 -1200 -230 {lab=detp}
N -1200 -290 -1020 -290 {lab=detp}
N -1020 -290 -940 -290 {lab=detp}
N -1020 -290 -1020 -260 {lab=detp}
N -1200 -200 -1200 -170 {lab=vss}
N -1200 -170 -1200 -140 {lab=vss}
N -1020 -200 -1020 -170 {lab=vss}
N -860 -290 -760 -290 {lab=setp}
N -640 -270 -620 -270 {lab=donep}
N -620 -270 -620 -210 {lab=donep}
N -620 -210 -780 -210 {lab=donep}
N -780 -210 -780 -150 {lab=donep}
N -780 -150 -760 -150 {lab=donep}
N -640 -130 -600 -130 {lab=donebp}
N -600 -130 -600 -160 {lab=donebp}
N -600 -160 -600 -190 {lab=donebp}
N -600 -190 -800 -190 {lab=donebp}
N -800 -190 -800 -250 {lab=donebp}
N -800 -250 -760 -250 {lab=donebp}
N -620 -270 -440 -270 {lab=donep}
N -440 -270 -440 -620 {lab=donep}
N -800 180 -760 180 {lab=convp}
N -760 180 -760 20 {lab=convp}
N -760 20 -700 20 {lab=convp}
N -760 180 -760 260 {lab=convp}
N -760 260 -760 340 {lab=convp}
N -760 340 -540 340 {lab=convp}
N -620 20 -540 20 {lab=convbp}
N -420 40 -380 40 {lab=onp}
N -380 40 -380 140 {lab=onp}
N -380 140 -440 140 {lab=onp}
N -380 40 -320 40 {lab=onp}
N -520 140 -560 140 {lab=ondp}
N -560 140 -560 260 {lab=ondp}
N -560 260 -560 300 {lab=ondp}
N -560 300 -540 300 {lab=ondp}
N -420 320 -360 320 {lab=offp}
N -360 320 -360 220 {lab=offp}
N -360 220 -440 220 {lab=offp}
N -360 320 -320 320 {lab=offp}
N -520 220 -580 220 {lab=offdp}
N -580 220 -580 100 {lab=offdp}
N -580 100 -580 60 {lab=offdp}
N -580 60 -540 60 {lab=offdp}
N 2720 -270 2720 -220 {lab=cdn}
N 2720 -220 2680 -220 {lab=cdn}
N 2680 -220 2620 -220 {lab=cdn}
N 2620 -220 2520 -220 {lab=cdn}
N 2520 -220 2520 -270 {lab=cdn}
N 2720 -330 2720 -700 {lab=vdd}
N 2620 -220 2620 -150 {lab=cdn}
N 2620 -90 2620 -40 {lab=sdn}
N 2620 -40 2620 10 {lab=sdn}
N 2860 10 2860 -40 {lab=sdn}
N 2860 -40 2780 -40 {lab=sdn}
N 2780 -40 2620 -40 {lab=sdn}
N 2860 40 2860 70 {lab=vss}
N 2860 70 2860 1100 {lab=vss}
N 2620 70 2620 120 {lab=rsn}
N 2620 120 2620 170 {lab=rsn}
N 2620 230 2620 270 {lab=rsn1}
N 2620 270 2620 310 {lab=rsn1}
N 2620 370 2620 1100 {lab=vss}
N 2520 -330 2520 -420 {lab=capn}
N 2520 -420 2440 -420 {lab=capn}
N 2440 -420 2360 -420 {lab=capn}
N 2360 -420 2170 -420 {lab=capn}
N 2170 -420 1980 -420 {lab=capn}
N 1980 -420 1790 -420 {lab=capn}
N 1790 -420 1580 -420 {lab=capn}
N 1580 -420 1480 -420 {lab=capn}
N 2360 -420 2360 -330 {lab=capn}
N 2360 -270 2360 -200 {lab=vss}
N 2170 -420 2170 -330 {lab=capn}
N 2170 -270 2170 -200 {lab=vss}
N 1980 -420 1980 -330 {lab=capn}
N 1980 -270 1980 -200 {lab=vss}
N 1790 -420 1790 -330 {lab=capn}
N 1790 -270 1790 -200 {lab=vss}
N 1580 -420 1580 -330 {lab=capn}
N 1580 -300 1580 -270 {lab=vss}
N 1580 -270 1580 -200 {lab=vss}
N 2360 -200 2170 -200 {lab=vss}
N 2170 -200 1980 -200 {lab=vss}
N 1980 -200 1790 -200 {lab=vss}
N 1790 -200 1580 -200 {lab=vss}
N 2360 -200 2360 1100 {lab=vss}
N 2440 -420 2440 -500 {lab=capn}
N 1400 -560 1400 -590 {lab=vdd}
N 1400 -590 1400 -700 {lab=vdd}
N 1400 -530 1400 -470 {lab=dhn}
N 1400 -470 1400 -410 {lab=dhn}
N 1480 -420 1480 -380 {lab=capn}
N 1480 -380 1440 -380 {lab=capn}
N 1480 -380 1480 -200 {lab=capn}
N 1480 -200 1440 -200 {lab=capn}
N 1400 -350 1400 -290 {lab=detn}
N 1400 -290 1400 -230 {lab=detn}
N 1400 -170 1400 -110 {lab=dfn}
N 1400 -110 1400 -50 {lab=dfn}
N 1400 -20 1400 10 {lab=vss}
N 1400 10 1400 1100 {lab=vss}
N 1400 -290 1300 -290 {lab=detn}
N 1300 -290 1200 -290 {lab=detn}
N 1200 -290 1200 -230 {lab=detn}
N 1200 -290 1020 -290 {lab=detn}
N 1020 -290 940 -290 {lab=detn}
N 1020 -290 1020 -260 {lab=detn}
N 1200 -200 1200 -170 {lab=vss}
N 1200 -170 1200 -140 {lab=vss}
N 1020 -200 1020 -170 {lab=vss}
N 860 -290 760 -290 {lab=setn}
N 640 -270 620 -270 {lab=donen}
N 620 -270 620 -210 {lab=donen}
N 620 -210 780 -210 {lab=donen}
N 780 -210 780 -150 {lab=donen}
N 780 -150 760 -150 {lab=donen}
N 640 -130 600 -130 {lab=donebn}
N 600 -130 600 -160 {lab=donebn}
N 600 -160 600 -190 {lab=donebn}
N 600 -190 800 -190 {lab=donebn}
N 800 -190 800 -250 {lab=donebn}
N 800 -250 760 -250 {lab=donebn}
N 620 -270 440 -270 {lab=donen}
N 440 -270 440 -620 {lab=donen}
N 800 180 760 180 {lab=convn}
N 760 180 760 20 {lab=convn}
N 760 20 700 20 {lab=convn}
N 760 180 760 260 {lab=convn}
N 760 260 760 340 {lab=convn}
N 760 340 540 340 {lab=convn}
N 620 20 540 20 {lab=convbn}
N 420 40 380 40 {lab=onn}
N 380 40 380 140 {lab=onn}
N 380 140 440 140 {lab=onn}
N 380 40 320 40 {lab=onn}
N 520 140 560 140 {lab=ondn}
N 560 140 560 260 {lab=ondn}
N 560 260 560 300 {lab=ondn}
N 560 300 540 300 {lab=ondn}
N 420 320 360 320 {lab=offn}
N 360 320 360 220 {lab=offn}
N 360 220 440 220 {lab=offn}
N 360 320 320 320 {lab=offn}
N 520 220 580 220 {lab=offdn}
N 580 220 580 100 {lab=offdn}
N 580 100 580 60 {lab=offdn}
N 580 60 540 60 {lab=offdn}
N -1180 550 -1180 520 {lab=ibc}
N -1180 520 -1120 520 {lab=ibc}
N -1120 520 -1120 580 {lab=ibc}
N -1120 580 -1140 580 {lab=ibc}
N -1180 520 -1300 520 {lab=ibc}
N -1180 610 -1180 650 {lab=rb}
N -1180 650 -1180 710 {lab=rb}
N -1180 770 -1180 1100 {lab=vss}
N -960 610 -960 660 {lab=ngate}
N -960 660 -960 710 {lab=ngate}
N -960 770 -960 1100 {lab=vss}
N -760 550 -760 480 {lab=iref}
N -760 480 -860 480 {lab=iref}
N -860 480 -960 480 {lab=iref}
N -960 480 -1300 480 {lab=iref}
N -960 480 -960 550 {lab=iref}
N -860 480 -860 740 {lab=iref}
N -860 740 -800 740 {lab=iref}
N -760 610 -760 660 {lab=refs}
N -760 660 -760 710 {lab=refs}
N -760 770 -760 790 {lab=rsref}
N -760 790 -760 850 {lab=rsref}
N -760 910 -760 940 {lab=rsref1}
N -760 940 -730 940 {lab=rsref1}
N -730 940 -560 940 {lab=rsref1}
N -560 940 -560 910 {lab=rsref1}
N -560 850 -560 820 {lab=rsref2}
N -560 820 -530 820 {lab=rsref2}
N -530 820 -360 820 {lab=rsref2}
N -360 820 -360 850 {lab=rsref2}
N -360 910 -360 940 {lab=rsref3}
N -360 940 -330 940 {lab=rsref3}
N -330 940 -160 940 {lab=rsref3}
N -160 940 -160 910 {lab=rsref3}
N -160 850 -160 820 {lab=rsref4}
N -160 820 -130 820 {lab=rsref4}
N -130 820 40 820 {lab=rsref4}
N 40 820 40 850 {lab=rsref4}
N 40 910 40 1100 {lab=vss}
N 220 590 220 560 {lab=refs}
N 220 620 220 650 {lab=vss}
N 220 650 220 1100 {lab=vss}
N 420 590 420 560 {lab=ngate}
N 420 620 420 650 {lab=vss}
N 420 650 420 1100 {lab=vss}
N -120 -560 -40 -560 {lab=win}
N -120 -440 -40 -440 {lab=en}
N -3000 -700 -2720 -700 {lab=vdd}
N -2720 -700 -1400 -700 {lab=vdd}
N -1400 -700 1400 -700 {lab=vdd}
N 1400 -700 2720 -700 {lab=vdd}
N -3000 1100 -2860 1100 {lab=vss}
N -2860 1100 -2620 1100 {lab=vss}
N -2620 1100 -2360 1100 {lab=vss}
N -2360 1100 -1400 1100 {lab=vss}
N -1400 1100 -1180 1100 {lab=vss}
N -1180 1100 -960 1100 {lab=vss}
N -960 1100 40 1100 {lab=vss}
N 40 1100 220 1100 {lab=vss}
N 220 1100 420 1100 {lab=vss}
N 420 1100 1400 1100 {lab=vss}
N 1400 1100 2360 1100 {lab=vss}
N 2360 1100 2620 1100 {lab=vss}
N 2620 1100 2860 1100 {lab=vss}
C {iopin.sym} -2440 -500 3 0 {name=p_capp lab=capp}
C {iopin.sym} 2440 -500 1 1 {name=p_capn lab=capn}
C {ipin.sym} -120 -560 0 0 {name=p_win lab=win}
C {ipin.sym} -120 -440 0 0 {name=p_en lab=en}
C {iopin.sym} -1300 480 0 1 {name=p_iref lab=iref}
C {iopin.sym} -1300 520 0 1 {name=p_ibc lab=ibc}
C {opin.sym} -440 -620 3 0 {name=p_donep lab=donep}
C {opin.sym} 440 -620 1 1 {name=p_donen lab=donen}
C {iopin.sym} -3000 -700 0 1 {name=p_vdd lab=vdd}
C {iopin.sym} -3000 1100 0 1 {name=p_vss lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -780 740 0 0 {name=MREF W=12 L=4 nf=6 mult=1 model=nfet_01v8 spiceprefix=X comment="six sink fingers, 19 uA, ratio 2.5 so its own noise is a small part of the line"}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -780 580 0 0 {name=MRC W=12.8 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X comment="0.4 of a sink cascode, so the reference drain matches the sinks"}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1160 580 0 1 {name=MCB W=0.42 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X comment="cascode bias diode, moderate overdrive so its drift over temperature stays small"}
C {sky130_fd_pr/res_high_po_0p35.sym} -960 580 0 0 {name=RF L=4.3 model=res_high_po_0p35 spiceprefix=X mult=1 comment="13 kOhm, with the reference's 16 kOhm and CF a pole above 2.5 MHz"}
C {sky130_fd_pr/cap_mim_m3_1.sym} -960 740 0 0 {name=CF model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X comment="2 pF with CF2, sets the line noise near kT/C"}
C {sky130_stdcells/inv_1.sym} 0 -560 0 0 {name=XWIN VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="window complement for both sides"}
C {sky130_fd_pr/cap_mim_m3_1.sym} -2360 -300 0 0 {name=CP1 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X comment="0.5 pF unit, four make the 2 pF sample capacitor"}
C {sky130_fd_pr/cap_mim_m3_1.sym} -2170 -300 0 0 {name=CP2 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X comment="0.5 pF unit, four make the 2 pF sample capacitor"}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1980 -300 0 0 {name=CP3 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X comment="0.5 pF unit, four make the 2 pF sample capacitor"}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1790 -300 0 0 {name=CP4 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X comment="0.5 pF unit, four make the 2 pF sample capacitor"}
C {sky130_fd_pr/nfet_01v8.sym} -2600 40 0 1 {name=MSKP W=30 L=4 nf=15 mult=1 model=nfet_01v8 spiceprefix=X comment="fifteen 2 um fingers, 48 uA near 0.21 V saturation voltage, degenerated for noise and matching"}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -2600 -120 0 1 {name=MCSP W=32 L=0.5 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X comment="lvt and wide, near 0.15 V saturation voltage at ss and 85 C"}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -2500 -300 0 1 {name=MONP W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X comment="lvt and wide, steers the sink onto the capacitor with under 30 mV of drop at the trip"}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -2740 -300 0 0 {name=MOFFP W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X comment="lvt, steers the sink to its dummy at vdd"}
C {sky130_fd_pr/pfet_01v8.sym} -1420 -560 0 0 {name=MDHP W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="detector enable, wide so it barely moves the trip"}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1420 -380 0 0 {name=MDPP W=27 L=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X comment="lvt like MDN so the trip follows 0.5 VDD, 40 um2 for trip matching"}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1420 -200 0 0 {name=MDNP W=6 L=1.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X comment="lvt, 9 um2 for trip matching"}
C {sky130_fd_pr/nfet_01v8.sym} -1420 -20 0 0 {name=MDFP W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X comment="detector enable"}
C {sky130_fd_pr/nfet_01v8.sym} -1180 -200 0 1 {name=MDRP W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X comment="holds the detector output low while disabled"}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1020 -230 0 0 {name=CDP model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X comment="limits the detector bandwidth, 70 uV input noise at ff"}
C {sky130_stdcells/inv_1.sym} -900 -290 0 0 {name=XDETP VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="second detector stage, active-low set"}
C {sky130_stdcells/nand2_1.sym} -700 -270 0 0 {name=XLSP VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="done latch"}
C {sky130_stdcells/nand2_1.sym} -700 -130 2 1 {name=XLRP VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="done latch, reset by win low"}
C {sky130_stdcells/nor2_1.sym} -860 180 0 0 {name=XCVP VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="converting, win high and not done"}
C {sky130_stdcells/inv_1.sym} -660 20 0 0 {name=XCVBP VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="complement for the overlap pair"}
C {sky130_stdcells/buf_1.sym} -480 220 0 1 {name=XOFFDP VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="lets off reach its full level first"}
C {sky130_stdcells/buf_1.sym} -480 140 0 1 {name=XONDP VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="lets on reach its full level first"}
C {sky130_stdcells/nand2_1.sym} -480 40 0 0 {name=XONP VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="on falls only after off has risen"}
C {sky130_stdcells/nand2_1.sym} -480 320 2 1 {name=XOFFP VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="off falls only after on has risen"}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2360 -300 0 1 {name=CN1 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X comment="0.5 pF unit, four make the 2 pF sample capacitor"}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2170 -300 0 1 {name=CN2 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X comment="0.5 pF unit, four make the 2 pF sample capacitor"}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 -300 0 1 {name=CN3 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X comment="0.5 pF unit, four make the 2 pF sample capacitor"}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1790 -300 0 1 {name=CN4 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X comment="0.5 pF unit, four make the 2 pF sample capacitor"}
C {sky130_fd_pr/nfet_01v8.sym} 2600 40 0 0 {name=MSKN W=30 L=4 nf=15 mult=1 model=nfet_01v8 spiceprefix=X comment="fifteen 2 um fingers, 48 uA near 0.21 V saturation voltage, degenerated for noise and matching"}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 -120 0 0 {name=MCSN W=32 L=0.5 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X comment="lvt and wide, near 0.15 V saturation voltage at ss and 85 C"}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 -300 0 0 {name=MONN W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X comment="lvt and wide, steers the sink onto the capacitor with under 30 mV of drop at the trip"}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2740 -300 0 1 {name=MOFFN W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X comment="lvt, steers the sink to its dummy at vdd"}
C {sky130_fd_pr/pfet_01v8.sym} 1420 -560 0 1 {name=MDHN W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="detector enable, wide so it barely moves the trip"}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 -380 0 1 {name=MDPN W=27 L=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X comment="lvt like MDN so the trip follows 0.5 VDD, 40 um2 for trip matching"}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 -200 0 1 {name=MDNN W=6 L=1.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X comment="lvt, 9 um2 for trip matching"}
C {sky130_fd_pr/nfet_01v8.sym} 1420 -20 0 1 {name=MDFN W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X comment="detector enable"}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -200 0 0 {name=MDRN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X comment="holds the detector output low while disabled"}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 -230 0 1 {name=CDN model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X comment="limits the detector bandwidth, 70 uV input noise at ff"}
C {sky130_stdcells/inv_1.sym} 900 -290 0 1 {name=XDETN VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="second detector stage, active-low set"}
C {sky130_stdcells/nand2_1.sym} 700 -270 0 1 {name=XLSN VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="done latch"}
C {sky130_stdcells/nand2_1.sym} 700 -130 2 0 {name=XLRN VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="done latch, reset by win low"}
C {sky130_stdcells/nor2_1.sym} 860 180 0 1 {name=XCVN VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="converting, win high and not done"}
C {sky130_stdcells/inv_1.sym} 660 20 0 1 {name=XCVBN VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="complement for the overlap pair"}
C {sky130_stdcells/buf_1.sym} 480 220 0 0 {name=XOFFDN VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="lets off reach its full level first"}
C {sky130_stdcells/buf_1.sym} 480 140 0 0 {name=XONDN VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="lets on reach its full level first"}
C {sky130_stdcells/nand2_1.sym} 480 40 0 1 {name=XONN VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="on falls only after off has risen"}
C {sky130_stdcells/nand2_1.sym} 480 320 2 0 {name=XOFFN VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="off falls only after on has risen"}
C {sky130_fd_pr/res_high_po_2p85.sym} -2620 200 0 0 {name=RSP1 L=13.5 model=res_high_po_2p85 spiceprefix=X mult=1 comment="1.5 kOhm unit, two in series give 0.14 V of degeneration, which cuts the sink noise"}
C {sky130_fd_pr/res_high_po_2p85.sym} -2620 340 0 0 {name=RSP2 L=13.5 model=res_high_po_2p85 spiceprefix=X mult=1 comment="degeneration unit"}
C {sky130_fd_pr/res_high_po_2p85.sym} 2620 200 0 1 {name=RSN1 L=13.5 model=res_high_po_2p85 spiceprefix=X mult=1 comment="degeneration unit"}
C {sky130_fd_pr/res_high_po_2p85.sym} 2620 340 0 1 {name=RSN2 L=13.5 model=res_high_po_2p85 spiceprefix=X mult=1 comment="degeneration unit"}
C {sky130_fd_pr/res_high_po_2p85.sym} -760 880 0 0 {name=RSREF1 L=13.5 model=res_high_po_2p85 spiceprefix=X mult=1 comment="reference degeneration, five units for the ratio of 2.5"}
C {sky130_fd_pr/res_high_po_2p85.sym} -560 880 2 1 {name=RSREF2 L=13.5 model=res_high_po_2p85 spiceprefix=X mult=1 comment="reference degeneration unit"}
C {sky130_fd_pr/res_high_po_2p85.sym} -360 880 0 0 {name=RSREF3 L=13.5 model=res_high_po_2p85 spiceprefix=X mult=1 comment="reference degeneration unit"}
C {sky130_fd_pr/res_high_po_2p85.sym} -160 880 2 1 {name=RSREF4 L=13.5 model=res_high_po_2p85 spiceprefix=X mult=1 comment="reference degeneration unit"}
C {sky130_fd_pr/res_high_po_2p85.sym} 40 880 0 0 {name=RSREF5 L=13.5 model=res_high_po_2p85 spiceprefix=X mult=1 comment="reference degeneration unit"}
C {sky130_fd_pr/res_high_po_0p35.sym} -1180 740 0 0 {name=RB L=120 model=res_high_po_0p35 spiceprefix=X mult=1 comment="112 kOhm under the bias diode, adds the degeneration drop to the cascode gate and keeps both margins above 60 mV"}
C {sky130_stdcells/inv_1.sym} 0 -440 0 0 {name=XEN VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="enable complement, minimum size"}
C {sky130_fd_pr/nfet_01v8.sym} 400 620 0 0 {name=MHG W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X comment="disable, sink gate line to vss, L=0.5 against leakage hot"}
C {sky130_fd_pr/nfet_01v8.sym} 200 620 0 0 {name=MHR W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X comment="disable, reference cascode source to vss, minimum W adds under 1 fF, L=0.5 against leakage hot"}
C {sky130_fd_pr/nfet_01v8.sym} -2880 40 0 0 {name=MHSP W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X comment="disable, cascode source to vss, minimum W adds under 1 fF, L=0.5 against leakage hot"}
C {sky130_fd_pr/nfet_01v8.sym} 2880 40 0 1 {name=MHSN W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X comment="disable, cascode source to vss, minimum W adds under 1 fF, L=0.5 against leakage hot"}
C {sky130_fd_pr/nfet_01v8.sym} -1600 -300 0 0 {name=MHCP W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X comment="disable, capacitor top to vss, minimum W adds under 1 fF, L=0.5 against leakage hot"}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -300 0 1 {name=MHCN W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X comment="disable, capacitor top to vss, minimum W adds under 1 fF, L=0.5 against leakage hot"}
C {lab_wire.sym} -2680 -220 0 1 {name=l1 sig_type=std_logic lab=cdp}
C {lab_pin.sym} -2720 -300 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2760 -300 0 0 {name=l3 sig_type=std_logic lab=offp}
C {lab_pin.sym} -2520 -300 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2480 -300 0 1 {name=l5 sig_type=std_logic lab=onp}
C {lab_pin.sym} -2580 -120 0 1 {name=l6 sig_type=std_logic lab=ibc}
C {lab_pin.sym} -2620 -120 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2580 40 0 1 {name=l8 sig_type=std_logic lab=ngate}
C {lab_pin.sym} -2620 40 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_wire.sym} -2780 -40 0 1 {name=l10 sig_type=std_logic lab=sdp}
C {lab_pin.sym} -2900 40 0 0 {name=l11 sig_type=std_logic lab=enb}
C {lab_wire.sym} -2620 120 0 1 {name=l12 sig_type=std_logic lab=rsp}
C {lab_wire.sym} -2620 270 0 1 {name=l13 sig_type=std_logic lab=rsp1}
C {lab_pin.sym} -2640 200 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2640 340 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1620 -300 0 0 {name=l16 sig_type=std_logic lab=enb}
C {lab_pin.sym} -1440 -560 0 0 {name=l17 sig_type=std_logic lab=offp}
C {lab_wire.sym} -1400 -470 0 1 {name=l18 sig_type=std_logic lab=dhp}
C {lab_pin.sym} -1400 -380 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1400 -200 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_wire.sym} -1400 -110 0 1 {name=l21 sig_type=std_logic lab=dfp}
C {lab_pin.sym} -1440 -20 0 0 {name=l22 sig_type=std_logic lab=onp}
C {lab_wire.sym} -1300 -290 0 1 {name=l23 sig_type=std_logic lab=detp}
C {lab_pin.sym} -1160 -200 0 1 {name=l24 sig_type=std_logic lab=offp}
C {lab_pin.sym} -1200 -140 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1020 -170 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_wire.sym} -860 -290 0 1 {name=l27 sig_type=std_logic lab=setp}
C {lab_wire.sym} -600 -160 0 1 {name=l28 sig_type=std_logic lab=donebp}
C {lab_pin.sym} -760 -110 0 0 {name=l29 sig_type=std_logic lab=win}
C {lab_pin.sym} -920 160 0 0 {name=l30 sig_type=std_logic lab=winb}
C {lab_pin.sym} -920 200 0 0 {name=l31 sig_type=std_logic lab=donep}
C {lab_wire.sym} -760 260 0 1 {name=l32 sig_type=std_logic lab=convp}
C {lab_wire.sym} -620 20 0 1 {name=l33 sig_type=std_logic lab=convbp}
C {lab_pin.sym} -320 40 0 1 {name=l34 sig_type=std_logic lab=onp}
C {lab_wire.sym} -560 260 0 0 {name=l35 sig_type=std_logic lab=ondp}
C {lab_pin.sym} -320 320 0 1 {name=l36 sig_type=std_logic lab=offp}
C {lab_wire.sym} -580 100 0 0 {name=l37 sig_type=std_logic lab=offdp}
C {lab_wire.sym} 2680 -220 0 0 {name=l38 sig_type=std_logic lab=cdn}
C {lab_pin.sym} 2720 -300 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2760 -300 0 1 {name=l40 sig_type=std_logic lab=offn}
C {lab_pin.sym} 2520 -300 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2480 -300 0 0 {name=l42 sig_type=std_logic lab=onn}
C {lab_pin.sym} 2580 -120 0 0 {name=l43 sig_type=std_logic lab=ibc}
C {lab_pin.sym} 2620 -120 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 40 0 0 {name=l45 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 2620 40 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2780 -40 0 0 {name=l47 sig_type=std_logic lab=sdn}
C {lab_pin.sym} 2900 40 0 1 {name=l48 sig_type=std_logic lab=enb}
C {lab_wire.sym} 2620 120 0 0 {name=l49 sig_type=std_logic lab=rsn}
C {lab_wire.sym} 2620 270 0 0 {name=l50 sig_type=std_logic lab=rsn1}
C {lab_pin.sym} 2640 200 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2640 340 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -300 0 1 {name=l53 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1440 -560 0 1 {name=l54 sig_type=std_logic lab=offn}
C {lab_wire.sym} 1400 -470 0 0 {name=l55 sig_type=std_logic lab=dhn}
C {lab_pin.sym} 1400 -380 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 -200 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1400 -110 0 0 {name=l58 sig_type=std_logic lab=dfn}
C {lab_pin.sym} 1440 -20 0 1 {name=l59 sig_type=std_logic lab=onn}
C {lab_wire.sym} 1300 -290 0 0 {name=l60 sig_type=std_logic lab=detn}
C {lab_pin.sym} 1160 -200 0 0 {name=l61 sig_type=std_logic lab=offn}
C {lab_pin.sym} 1200 -140 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -170 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_wire.sym} 860 -290 0 0 {name=l64 sig_type=std_logic lab=setn}
C {lab_wire.sym} 600 -160 0 0 {name=l65 sig_type=std_logic lab=donebn}
C {lab_pin.sym} 760 -110 0 1 {name=l66 sig_type=std_logic lab=win}
C {lab_pin.sym} 920 160 0 1 {name=l67 sig_type=std_logic lab=winb}
C {lab_pin.sym} 920 200 0 1 {name=l68 sig_type=std_logic lab=donen}
C {lab_wire.sym} 760 260 0 0 {name=l69 sig_type=std_logic lab=convn}
C {lab_wire.sym} 620 20 0 0 {name=l70 sig_type=std_logic lab=convbn}
C {lab_pin.sym} 320 40 0 0 {name=l71 sig_type=std_logic lab=onn}
C {lab_wire.sym} 560 260 0 1 {name=l72 sig_type=std_logic lab=ondn}
C {lab_pin.sym} 320 320 0 0 {name=l73 sig_type=std_logic lab=offn}
C {lab_wire.sym} 580 100 0 1 {name=l74 sig_type=std_logic lab=offdn}
C {lab_pin.sym} -1180 580 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_wire.sym} -1180 650 0 0 {name=l76 sig_type=std_logic lab=rb}
C {lab_pin.sym} -1200 740 0 0 {name=l77 sig_type=std_logic lab=vss}
C {lab_wire.sym} -960 660 0 1 {name=l78 sig_type=std_logic lab=ngate}
C {lab_pin.sym} -980 580 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} -800 580 0 0 {name=l80 sig_type=std_logic lab=ibc}
C {lab_pin.sym} -760 580 0 1 {name=l81 sig_type=std_logic lab=vss}
C {lab_wire.sym} -760 660 0 1 {name=l82 sig_type=std_logic lab=refs}
C {lab_pin.sym} -760 740 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} -780 880 0 0 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} -580 880 0 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 880 0 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 880 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 880 0 0 {name=l88 sig_type=std_logic lab=vss}
C {lab_wire.sym} -760 790 0 1 {name=l89 sig_type=std_logic lab=rsref}
C {lab_wire.sym} -730 940 0 1 {name=l90 sig_type=std_logic lab=rsref1}
C {lab_wire.sym} -530 820 0 1 {name=l91 sig_type=std_logic lab=rsref2}
C {lab_wire.sym} -330 940 0 1 {name=l92 sig_type=std_logic lab=rsref3}
C {lab_wire.sym} -130 820 0 1 {name=l93 sig_type=std_logic lab=rsref4}
C {lab_pin.sym} 220 560 0 1 {name=l94 sig_type=std_logic lab=refs}
C {lab_pin.sym} 180 620 0 0 {name=l95 sig_type=std_logic lab=enb}
C {lab_pin.sym} 420 560 0 1 {name=l96 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 380 620 0 0 {name=l97 sig_type=std_logic lab=enb}
C {lab_pin.sym} 40 -560 0 1 {name=l98 sig_type=std_logic lab=winb}
C {lab_pin.sym} 40 -440 0 1 {name=l99 sig_type=std_logic lab=enb}
