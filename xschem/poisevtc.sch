v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input buffer} -100 -280 0 0 0.4 0.4 {}
T {sampler} 1100 -280 0 0 0.4 0.4 {}
T {converter pair} 1700 -280 0 0 0.4 0.4 {}
T {arbiter} 2400 -280 0 0 0.4 0.4 {}
T {clocks} 1100 420 0 0 0.4 0.4 {}
T {bias and trim} -100 620 0 0 0.4 0.4 {}
T {wire loads are estimates} 2400 600 0 0 0.3 0.3 {}
N -120 -30 -320 -30 {lab=vinp}
N -120 -10 -320 -10 {lab=vinn}
N 120 -30 280 -30 {lab=inp}
N 280 -30 480 -30 {lab=inp}
N 120 -10 340 -10 {lab=inn}
N 340 -10 480 -10 {lab=inn}
N 280 -30 280 100 {lab=inp}
N 340 -10 340 100 {lab=inn}
N 720 -30 900 -30 {lab=bufp}
N 900 -30 900 0 {lab=bufp}
N 900 0 900 240 {lab=bufp}
N 900 240 820 240 {lab=bufp}
N 820 240 440 240 {lab=bufp}
N 440 240 -260 240 {lab=bufp}
N -260 240 -260 10 {lab=bufp}
N -260 10 -120 10 {lab=bufp}
N 720 -10 940 -10 {lab=bufn}
N 940 -10 940 20 {lab=bufn}
N 940 20 940 260 {lab=bufn}
N 940 260 820 260 {lab=bufn}
N 820 260 460 260 {lab=bufn}
N 460 260 -240 260 {lab=bufn}
N -240 260 -240 30 {lab=bufn}
N -240 30 -120 30 {lab=bufn}
N 900 0 1080 0 {lab=bufp}
N 940 20 1080 20 {lab=bufn}
N 440 240 440 370 {lab=bufp}
N 440 370 480 370 {lab=bufp}
N 460 260 460 390 {lab=bufn}
N 460 390 480 390 {lab=bufn}
N 720 370 760 370 {lab=cmc}
N 760 370 760 200 {lab=cmc}
N 760 200 400 200 {lab=cmc}
N 400 200 400 10 {lab=cmc}
N 400 10 480 10 {lab=cmc}
N 1320 40 1440 40 {lab=capp}
N 1440 40 1440 -120 {lab=capp}
N 1440 -120 1600 -120 {lab=capp}
N 1600 -120 1980 -120 {lab=capp}
N 1980 -120 1980 0 {lab=capp}
N 1980 0 1920 0 {lab=capp}
N 1320 60 1400 60 {lab=capn}
N 1400 60 1400 -140 {lab=capn}
N 1400 -140 1700 -140 {lab=capn}
N 1700 -140 2000 -140 {lab=capn}
N 2000 -140 2000 20 {lab=capn}
N 2000 20 1920 20 {lab=capn}
N 1920 100 2080 100 {lab=donep}
N 2080 100 2200 100 {lab=donep}
N 2200 100 2200 10 {lab=donep}
N 2200 10 2380 10 {lab=donep}
N 1920 120 2120 120 {lab=donen}
N 2120 120 2240 120 {lab=donen}
N 2240 120 2240 30 {lab=donen}
N 2240 30 2380 30 {lab=donen}
N 1920 60 2140 60 {lab=iref}
N 1920 80 1960 80 {lab=ibc}
N 2620 10 2700 10 {lab=outp}
N 2700 10 2700 -60 {lab=outp}
N 2700 -60 2800 -60 {lab=outp}
N 2800 -60 2900 -60 {lab=outp}
N 2620 30 2800 30 {lab=outn}
N 2800 30 2900 30 {lab=outn}
N 2620 50 2700 50 {lab=sign}
N 2700 50 2700 120 {lab=sign}
N 2700 120 2800 120 {lab=sign}
N 2800 120 2900 120 {lab=sign}
N 1080 510 880 510 {lab=clk}
N 1320 510 1360 510 {lab=trk}
N 1360 510 1360 300 {lab=trk}
N 1360 300 1150 300 {lab=trk}
N 1150 300 1040 300 {lab=trk}
N 1040 300 1040 80 {lab=trk}
N 1040 80 1080 80 {lab=trk}
N 1320 530 1380 530 {lab=trkb}
N 1380 530 1380 320 {lab=trkb}
N 1380 320 1250 320 {lab=trkb}
N 1250 320 1020 320 {lab=trkb}
N 1020 320 1020 100 {lab=trkb}
N 1020 100 1080 100 {lab=trkb}
N 1320 550 1600 550 {lab=win}
N 1600 550 1600 40 {lab=win}
N 1600 40 1680 40 {lab=win}
N 1600 550 1800 550 {lab=win}
N 1800 550 2300 550 {lab=win}
N 2300 550 2300 50 {lab=win}
N 2300 50 2380 50 {lab=win}
N -120 710 -320 710 {lab=en}
N -120 730 -320 730 {lab=trim0}
N -120 750 -320 750 {lab=trim1}
N -120 770 -320 770 {lab=trim2}
N -120 790 -320 790 {lab=trim3}
N -120 810 -320 810 {lab=trim4}
N 120 710 160 710 {lab=iref}
N 120 730 160 730 {lab=ibc}
N 120 750 160 750 {lab=ibota}
N 120 770 160 770 {lab=ibcmfb}
N 120 790 160 790 {lab=vcm_ref}
N 480 30 440 30 {lab=ibota}
N 480 50 440 50 {lab=en}
N 1680 60 1640 60 {lab=en}
N 2380 70 2340 70 {lab=en}
N 1080 530 1040 530 {lab=en}
N 480 410 420 410 {lab=vcm_ref}
N 480 430 420 430 {lab=ibcmfb}
N 480 450 420 450 {lab=en}
N 120 810 160 810 {lab=vdd}
N 120 830 160 830 {lab=vss}
N -120 50 -160 50 {lab=vss}
N 720 10 760 10 {lab=vdd}
N 720 30 760 30 {lab=vss}
N 720 390 760 390 {lab=vdd}
N 720 410 760 410 {lab=vss}
N 1320 120 1360 120 {lab=vdd}
N 1320 140 1360 140 {lab=vss}
N 1920 140 1960 140 {lab=vdd}
N 1920 160 1960 160 {lab=vss}
N 2620 70 2660 70 {lab=vdd}
N 2620 90 2660 90 {lab=vss}
N 1320 570 1360 570 {lab=vdd}
N 1320 590 1360 590 {lab=vss}
N -320 1000 -220 1000 {lab=vdd}
N -320 1060 -220 1060 {lab=vss}
C {ipin.sym} -320 -30 0 0 {name=p1 lab=vinp}
C {ipin.sym} -320 -10 0 0 {name=p2 lab=vinn}
C {ipin.sym} 880 510 0 0 {name=p3 lab=clk}
C {ipin.sym} -320 710 0 0 {name=p4 lab=en}
C {ipin.sym} -320 730 0 0 {name=p5 lab=trim0}
C {ipin.sym} -320 750 0 0 {name=p6 lab=trim1}
C {ipin.sym} -320 770 0 0 {name=p7 lab=trim2}
C {ipin.sym} -320 790 0 0 {name=p8 lab=trim3}
C {ipin.sym} -320 810 0 0 {name=p9 lab=trim4}
C {opin.sym} 2900 -60 0 0 {name=p10 lab=outp}
C {opin.sym} 2900 30 0 0 {name=p11 lab=outn}
C {opin.sym} 2900 120 0 0 {name=p12 lab=sign}
C {iopin.sym} -320 1000 0 1 {name=p13 lab=vdd}
C {iopin.sym} -320 1060 0 1 {name=p14 lab=vss}
C {bias.sym} 0 700 0 0 {name=xbias}
C {fbnet.sym} 0 0 0 0 {name=xfbnet}
C {ota.sym} 600 0 0 0 {name=xota}
C {cmfb.sym} 600 400 0 0 {name=xcmfb}
C {sampler.sym} 1200 0 0 0 {name=xsampler}
C {vtc_core.sym} 1800 0 0 0 {name=xcore}
C {arbiter.sym} 2500 0 0 0 {name=xarbiter}
C {clockgen.sym} 1200 500 0 0 {name=xclockgen}
C {capa.sym} 280 130 0 0 {name=cw_inp m=1 value=10f}
C {capa.sym} 340 130 0 0 {name=cw_inn m=1 value=10f}
C {capa.sym} 820 210 2 0 {name=cw_bufp m=1 value=40f}
C {capa.sym} 820 290 0 0 {name=cw_bufn m=1 value=40f}
C {capa.sym} 1600 -90 0 0 {name=cw_capp m=1 value=5f}
C {capa.sym} 1700 -170 2 0 {name=cw_capn m=1 value=5f}
C {capa.sym} 1150 270 2 0 {name=cw_trk m=1 value=40f}
C {capa.sym} 1250 350 0 0 {name=cw_trkb m=1 value=40f}
C {capa.sym} 1800 580 0 0 {name=cw_win m=1 value=15f}
C {capa.sym} 2140 30 2 0 {name=cw_iref m=1 value=15f}
C {capa.sym} 2080 70 2 0 {name=cw_donep m=1 value=15f}
C {capa.sym} 2120 150 0 0 {name=cw_donen m=1 value=15f}
C {capa.sym} 2800 -90 2 0 {name=cw_outp m=1 value=20f}
C {capa.sym} 2800 60 0 0 {name=cw_outn m=1 value=20f}
C {capa.sym} 2800 150 0 0 {name=cw_sign m=1 value=20f}
C {lab_wire.sym} 200 -30 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_wire.sym} 400 -10 0 0 {name=l2 sig_type=std_logic lab=inn}
C {lab_pin.sym} 280 160 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 160 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_wire.sym} 900 -30 0 1 {name=l5 sig_type=std_logic lab=bufp}
C {lab_wire.sym} 940 -10 0 1 {name=l6 sig_type=std_logic lab=bufn}
C {lab_pin.sym} 820 180 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 320 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_wire.sym} 760 200 0 1 {name=l9 sig_type=std_logic lab=cmc}
C {lab_wire.sym} 1440 -120 0 1 {name=l10 sig_type=std_logic lab=capp}
C {lab_wire.sym} 1400 -140 0 1 {name=l11 sig_type=std_logic lab=capn}
C {lab_pin.sym} 1600 -60 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 -200 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2200 10 0 1 {name=l14 sig_type=std_logic lab=donep}
C {lab_wire.sym} 2240 30 0 1 {name=l15 sig_type=std_logic lab=donen}
C {lab_pin.sym} 2080 40 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 180 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2140 0 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2140 60 0 1 {name=l19 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1960 80 0 1 {name=l20 sig_type=std_logic lab=ibc}
C {lab_pin.sym} 2800 -120 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2800 90 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2800 180 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1040 300 0 0 {name=l24 sig_type=std_logic lab=trk}
C {lab_wire.sym} 1020 320 0 0 {name=l25 sig_type=std_logic lab=trkb}
C {lab_pin.sym} 1150 240 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1250 380 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2300 550 0 1 {name=l28 sig_type=std_logic lab=win}
C {lab_pin.sym} 1800 610 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 160 710 0 1 {name=l30 sig_type=std_logic lab=iref}
C {lab_pin.sym} 160 730 0 1 {name=l31 sig_type=std_logic lab=ibc}
C {lab_pin.sym} 160 750 0 1 {name=l32 sig_type=std_logic lab=ibota}
C {lab_pin.sym} 160 770 0 1 {name=l33 sig_type=std_logic lab=ibcmfb}
C {lab_pin.sym} 160 790 0 1 {name=l34 sig_type=std_logic lab=vcm_ref}
C {lab_pin.sym} 440 30 0 0 {name=l35 sig_type=std_logic lab=ibota}
C {lab_pin.sym} 440 50 0 0 {name=l36 sig_type=std_logic lab=en}
C {lab_pin.sym} 1640 60 0 0 {name=l37 sig_type=std_logic lab=en}
C {lab_pin.sym} 2340 70 0 0 {name=l38 sig_type=std_logic lab=en}
C {lab_pin.sym} 1040 530 0 0 {name=l39 sig_type=std_logic lab=en}
C {lab_pin.sym} 420 410 0 0 {name=l40 sig_type=std_logic lab=vcm_ref}
C {lab_pin.sym} 420 430 0 0 {name=l41 sig_type=std_logic lab=ibcmfb}
C {lab_pin.sym} 420 450 0 0 {name=l42 sig_type=std_logic lab=en}
C {lab_pin.sym} 160 810 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 160 830 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} -160 50 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 10 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 30 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 390 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 410 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 120 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1360 140 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1960 140 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1960 160 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2660 70 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2660 90 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 570 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1360 590 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 1000 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 1060 0 1 {name=l59 sig_type=std_logic lab=vss}
