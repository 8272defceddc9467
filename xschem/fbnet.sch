v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Rin, positive side} -40 -160 0 0 0.4 0.4 {}
T {Rf, positive side} 600 -160 0 0 0.4 0.4 {}
T {Rin, negative side} -40 180 0 0 0.4 0.4 {}
T {Rf, negative side} 600 180 0 0 0.4 0.4 {}
N 0 30 0 60 {lab=inp_1}
N 0 60 30 60 {lab=inp_1}
N 30 60 160 60 {lab=inp_1}
N 160 60 160 30 {lab=inp_1}
N 160 -30 160 -60 {lab=inp_2}
N 160 -60 190 -60 {lab=inp_2}
N 190 -60 320 -60 {lab=inp_2}
N 320 -60 320 -30 {lab=inp_2}
N 320 30 320 60 {lab=inp_3}
N 320 60 350 60 {lab=inp_3}
N 350 60 480 60 {lab=inp_3}
N 480 60 480 30 {lab=inp_3}
N 480 -30 480 -60 {lab=inp}
N 480 -60 560 -60 {lab=inp}
N 560 -60 640 -60 {lab=inp}
N 640 -60 640 -30 {lab=inp}
N 560 -60 560 -120 {lab=inp}
N 640 30 640 60 {lab=fbp_1}
N 640 60 670 60 {lab=fbp_1}
N 670 60 800 60 {lab=fbp_1}
N 800 60 800 30 {lab=fbp_1}
N 800 -30 800 -60 {lab=fbp_2}
N 800 -60 830 -60 {lab=fbp_2}
N 830 -60 960 -60 {lab=fbp_2}
N 960 -60 960 -30 {lab=fbp_2}
N 960 30 960 60 {lab=fbp_3}
N 960 60 990 60 {lab=fbp_3}
N 990 60 1120 60 {lab=fbp_3}
N 1120 60 1120 30 {lab=fbp_3}
N 0 -30 0 -60 {lab=vinp}
N 0 -60 -100 -60 {lab=vinp}
N 1120 -30 1120 -60 {lab=outn}
N 1120 -60 1220 -60 {lab=outn}
N 0 370 0 400 {lab=inn_1}
N 0 400 30 400 {lab=inn_1}
N 30 400 160 400 {lab=inn_1}
N 160 400 160 370 {lab=inn_1}
N 160 310 160 280 {lab=inn_2}
N 160 280 190 280 {lab=inn_2}
N 190 280 320 280 {lab=inn_2}
N 320 280 320 310 {lab=inn_2}
N 320 370 320 400 {lab=inn_3}
N 320 400 350 400 {lab=inn_3}
N 350 400 480 400 {lab=inn_3}
N 480 400 480 370 {lab=inn_3}
N 480 310 480 280 {lab=inn}
N 480 280 560 280 {lab=inn}
N 560 280 640 280 {lab=inn}
N 640 280 640 310 {lab=inn}
N 560 280 560 220 {lab=inn}
N 640 370 640 400 {lab=fbn_1}
N 640 400 670 400 {lab=fbn_1}
N 670 400 800 400 {lab=fbn_1}
N 800 400 800 370 {lab=fbn_1}
N 800 310 800 280 {lab=fbn_2}
N 800 280 830 280 {lab=fbn_2}
N 830 280 960 280 {lab=fbn_2}
N 960 280 960 310 {lab=fbn_2}
N 960 370 960 400 {lab=fbn_3}
N 960 400 990 400 {lab=fbn_3}
N 990 400 1120 400 {lab=fbn_3}
N 1120 400 1120 370 {lab=fbn_3}
N 0 310 0 280 {lab=vinn}
N 0 280 -100 280 {lab=vinn}
N 1120 310 1120 280 {lab=outp}
N 1120 280 1220 280 {lab=outp}
C {ipin.sym} -100 -60 0 0 {name=p_vinp lab=vinp}
C {ipin.sym} -100 280 0 0 {name=p_vinn lab=vinn}
C {opin.sym} 560 -120 3 0 {name=p_inp lab=inp}
C {opin.sym} 560 220 3 0 {name=p_inn lab=inn}
C {ipin.sym} 1220 280 0 1 {name=p_outp lab=outp}
C {ipin.sym} 1220 -60 0 1 {name=p_outn lab=outn}
C {iopin.sym} -100 480 0 1 {name=p_vss lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RINP1 W=1.41 L=42 model=res_high_po spiceprefix=X mult=1 comment="Rin, four 10 kOhm units, 237 um2 gives 0.19% ratio sigma"}
C {sky130_fd_pr/res_high_po.sym} 160 0 2 1 {name=RINP2 W=1.41 L=42 model=res_high_po spiceprefix=X mult=1 comment="unit segment"}
C {sky130_fd_pr/res_high_po.sym} 320 0 0 0 {name=RINP3 W=1.41 L=42 model=res_high_po spiceprefix=X mult=1 comment="unit segment"}
C {sky130_fd_pr/res_high_po.sym} 480 0 2 1 {name=RINP4 W=1.41 L=42 model=res_high_po spiceprefix=X mult=1 comment="unit segment"}
C {sky130_fd_pr/res_high_po.sym} 640 0 0 0 {name=RFBP1 W=1.41 L=42 model=res_high_po spiceprefix=X mult=1 comment="Rf, same units as Rin for gain 1"}
C {sky130_fd_pr/res_high_po.sym} 800 0 2 1 {name=RFBP2 W=1.41 L=42 model=res_high_po spiceprefix=X mult=1 comment="unit segment"}
C {sky130_fd_pr/res_high_po.sym} 960 0 0 0 {name=RFBP3 W=1.41 L=42 model=res_high_po spiceprefix=X mult=1 comment="unit segment"}
C {sky130_fd_pr/res_high_po.sym} 1120 0 2 1 {name=RFBP4 W=1.41 L=42 model=res_high_po spiceprefix=X mult=1 comment="unit segment"}
C {sky130_fd_pr/res_high_po.sym} 0 340 0 0 {name=RINN1 W=1.41 L=42 model=res_high_po spiceprefix=X mult=1 comment="Rin, same units"}
C {sky130_fd_pr/res_high_po.sym} 160 340 2 1 {name=RINN2 W=1.41 L=42 model=res_high_po spiceprefix=X mult=1 comment="unit segment"}
C {sky130_fd_pr/res_high_po.sym} 320 340 0 0 {name=RINN3 W=1.41 L=42 model=res_high_po spiceprefix=X mult=1 comment="unit segment"}
C {sky130_fd_pr/res_high_po.sym} 480 340 2 1 {name=RINN4 W=1.41 L=42 model=res_high_po spiceprefix=X mult=1 comment="unit segment"}
C {sky130_fd_pr/res_high_po.sym} 640 340 0 0 {name=RFBN1 W=1.41 L=42 model=res_high_po spiceprefix=X mult=1 comment="Rf, same units"}
C {sky130_fd_pr/res_high_po.sym} 800 340 2 1 {name=RFBN2 W=1.41 L=42 model=res_high_po spiceprefix=X mult=1 comment="unit segment"}
C {sky130_fd_pr/res_high_po.sym} 960 340 0 0 {name=RFBN3 W=1.41 L=42 model=res_high_po spiceprefix=X mult=1 comment="unit segment"}
C {sky130_fd_pr/res_high_po.sym} 1120 340 2 1 {name=RFBN4 W=1.41 L=42 model=res_high_po spiceprefix=X mult=1 comment="unit segment"}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 0 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 0 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 0 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_wire.sym} 30 60 0 1 {name=l9 sig_type=std_logic lab=inp_1}
C {lab_wire.sym} 190 -60 0 1 {name=l10 sig_type=std_logic lab=inp_2}
C {lab_wire.sym} 350 60 0 1 {name=l11 sig_type=std_logic lab=inp_3}
C {lab_wire.sym} 670 60 0 1 {name=l12 sig_type=std_logic lab=fbp_1}
C {lab_wire.sym} 830 -60 0 1 {name=l13 sig_type=std_logic lab=fbp_2}
C {lab_wire.sym} 990 60 0 1 {name=l14 sig_type=std_logic lab=fbp_3}
C {lab_pin.sym} -20 340 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 340 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 340 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 340 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 340 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 340 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 340 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 340 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_wire.sym} 30 400 0 1 {name=l23 sig_type=std_logic lab=inn_1}
C {lab_wire.sym} 190 280 0 1 {name=l24 sig_type=std_logic lab=inn_2}
C {lab_wire.sym} 350 400 0 1 {name=l25 sig_type=std_logic lab=inn_3}
C {lab_wire.sym} 670 400 0 1 {name=l26 sig_type=std_logic lab=fbn_1}
C {lab_wire.sym} 830 280 0 1 {name=l27 sig_type=std_logic lab=fbn_2}
C {lab_wire.sym} 990 400 0 1 {name=l28 sig_type=std_logic lab=fbn_3}
