v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p_vinp lab=vinp}
C {ipin.sym} -400 -360 0 0 {name=p_vinn lab=vinn}
C {opin.sym} -400 -320 0 0 {name=p_inp lab=inp}
C {opin.sym} -400 -280 0 0 {name=p_inn lab=inn}
C {ipin.sym} -400 -240 0 0 {name=p_outp lab=outp}
C {ipin.sym} -400 -200 0 0 {name=p_outn lab=outn}
C {iopin.sym} -400 -160 0 0 {name=p_vss lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RINP1 W=1.41 L=42 model=res_high_po spiceprefix=X mult=1 comment="Rin, four 10 kOhm units, 237 um2 gives 0.19% ratio sigma"}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vinp}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=inp_1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 260 0 0 0 {name=RINP2 W=1.41 L=42 model=res_high_po spiceprefix=X mult=1 comment="unit segment"}
C {lab_pin.sym} 260 -30 0 0 {name=l4 sig_type=std_logic lab=inp_1}
C {lab_pin.sym} 260 30 0 0 {name=l5 sig_type=std_logic lab=inp_2}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 520 0 0 0 {name=RINP3 W=1.41 L=42 model=res_high_po spiceprefix=X mult=1 comment="unit segment"}
C {lab_pin.sym} 520 -30 0 0 {name=l7 sig_type=std_logic lab=inp_2}
C {lab_pin.sym} 520 30 0 0 {name=l8 sig_type=std_logic lab=inp_3}
C {lab_pin.sym} 500 0 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 780 0 0 0 {name=RINP4 W=1.41 L=42 model=res_high_po spiceprefix=X mult=1 comment="unit segment"}
C {lab_pin.sym} 780 -30 0 0 {name=l10 sig_type=std_logic lab=inp_3}
C {lab_pin.sym} 780 30 0 0 {name=l11 sig_type=std_logic lab=inp}
C {lab_pin.sym} 760 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1040 0 0 0 {name=RFBP1 W=1.41 L=42 model=res_high_po spiceprefix=X mult=1 comment="Rf, same units as Rin for gain 1"}
C {lab_pin.sym} 1040 -30 0 0 {name=l13 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1040 30 0 0 {name=l14 sig_type=std_logic lab=fbp_1}
C {lab_pin.sym} 1020 0 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 0 0 0 {name=RFBP2 W=1.41 L=42 model=res_high_po spiceprefix=X mult=1 comment="unit segment"}
C {lab_pin.sym} 1300 -30 0 0 {name=l16 sig_type=std_logic lab=fbp_1}
C {lab_pin.sym} 1300 30 0 0 {name=l17 sig_type=std_logic lab=fbp_2}
C {lab_pin.sym} 1280 0 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 220 0 0 {name=RFBP3 W=1.41 L=42 model=res_high_po spiceprefix=X mult=1 comment="unit segment"}
C {lab_pin.sym} 0 190 0 0 {name=l19 sig_type=std_logic lab=fbp_2}
C {lab_pin.sym} 0 250 0 0 {name=l20 sig_type=std_logic lab=fbp_3}
C {lab_pin.sym} -20 220 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 260 220 0 0 {name=RFBP4 W=1.41 L=42 model=res_high_po spiceprefix=X mult=1 comment="unit segment"}
C {lab_pin.sym} 260 190 0 0 {name=l22 sig_type=std_logic lab=fbp_3}
C {lab_pin.sym} 260 250 0 0 {name=l23 sig_type=std_logic lab=outn}
C {lab_pin.sym} 240 220 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 520 220 0 0 {name=RINN1 W=1.41 L=42 model=res_high_po spiceprefix=X mult=1 comment="Rin, same units"}
C {lab_pin.sym} 520 190 0 0 {name=l25 sig_type=std_logic lab=vinn}
C {lab_pin.sym} 520 250 0 0 {name=l26 sig_type=std_logic lab=inn_1}
C {lab_pin.sym} 500 220 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 780 220 0 0 {name=RINN2 W=1.41 L=42 model=res_high_po spiceprefix=X mult=1 comment="unit segment"}
C {lab_pin.sym} 780 190 0 0 {name=l28 sig_type=std_logic lab=inn_1}
C {lab_pin.sym} 780 250 0 0 {name=l29 sig_type=std_logic lab=inn_2}
C {lab_pin.sym} 760 220 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1040 220 0 0 {name=RINN3 W=1.41 L=42 model=res_high_po spiceprefix=X mult=1 comment="unit segment"}
C {lab_pin.sym} 1040 190 0 0 {name=l31 sig_type=std_logic lab=inn_2}
C {lab_pin.sym} 1040 250 0 0 {name=l32 sig_type=std_logic lab=inn_3}
C {lab_pin.sym} 1020 220 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 220 0 0 {name=RINN4 W=1.41 L=42 model=res_high_po spiceprefix=X mult=1 comment="unit segment"}
C {lab_pin.sym} 1300 190 0 0 {name=l34 sig_type=std_logic lab=inn_3}
C {lab_pin.sym} 1300 250 0 0 {name=l35 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1280 220 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 440 0 0 {name=RFBN1 W=1.41 L=42 model=res_high_po spiceprefix=X mult=1 comment="Rf, same units"}
C {lab_pin.sym} 0 410 0 0 {name=l37 sig_type=std_logic lab=inn}
C {lab_pin.sym} 0 470 0 0 {name=l38 sig_type=std_logic lab=fbn_1}
C {lab_pin.sym} -20 440 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 260 440 0 0 {name=RFBN2 W=1.41 L=42 model=res_high_po spiceprefix=X mult=1 comment="unit segment"}
C {lab_pin.sym} 260 410 0 0 {name=l40 sig_type=std_logic lab=fbn_1}
C {lab_pin.sym} 260 470 0 0 {name=l41 sig_type=std_logic lab=fbn_2}
C {lab_pin.sym} 240 440 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 520 440 0 0 {name=RFBN3 W=1.41 L=42 model=res_high_po spiceprefix=X mult=1 comment="unit segment"}
C {lab_pin.sym} 520 410 0 0 {name=l43 sig_type=std_logic lab=fbn_2}
C {lab_pin.sym} 520 470 0 0 {name=l44 sig_type=std_logic lab=fbn_3}
C {lab_pin.sym} 500 440 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 780 440 0 0 {name=RFBN4 W=1.41 L=42 model=res_high_po spiceprefix=X mult=1 comment="unit segment"}
C {lab_pin.sym} 780 410 0 0 {name=l46 sig_type=std_logic lab=fbn_3}
C {lab_pin.sym} 780 470 0 0 {name=l47 sig_type=std_logic lab=outp}
C {lab_pin.sym} 760 440 0 0 {name=l48 lab=vss}
