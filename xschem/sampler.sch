v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p_bufp lab=bufp}
C {ipin.sym} -400 40 0 0 {name=p_bufn lab=bufn}
C {iopin.sym} -400 80 0 0 {name=p_capp lab=capp}
C {iopin.sym} -400 120 0 0 {name=p_capn lab=capn}
C {ipin.sym} -400 160 0 0 {name=p_trk lab=trk}
C {ipin.sym} -400 200 0 0 {name=p_trkb lab=trkb}
C {iopin.sym} -400 240 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p_vss lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=MN1 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X comment="lvt against the ss cold dead band, twice the first width for a shorter track time constant"}
C {lab_pin.sym} 220 70 0 0 {name=l1 sig_type=std_logic lab=bufp}
C {lab_pin.sym} 180 100 0 0 {name=l2 sig_type=std_logic lab=trk}
C {lab_pin.sym} 220 130 0 0 {name=l3 sig_type=std_logic lab=midp}
C {lab_pin.sym} 220 100 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 100 0 0 {name=MP1 W=12 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X comment="lvt, carries the top of the range, under 2.1 kOhm at ss"}
C {lab_pin.sym} 480 130 0 0 {name=l5 sig_type=std_logic lab=midp}
C {lab_pin.sym} 440 100 0 0 {name=l6 sig_type=std_logic lab=trkb}
C {lab_pin.sym} 480 70 0 0 {name=l7 sig_type=std_logic lab=bufp}
C {lab_pin.sym} 480 100 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 100 0 0 {name=R1 L=14 model=res_high_po_0p35 spiceprefix=X mult=1 comment="15 kOhm, noise bandwidth near 8 MHz with the 2 pF"}
C {lab_pin.sym} 720 70 0 0 {name=l9 sig_type=std_logic lab=midp}
C {lab_pin.sym} 720 130 0 0 {name=l10 sig_type=std_logic lab=capp}
C {lab_pin.sym} 700 100 0 0 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 100 0 0 {name=MN2 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X comment="lvt against the ss cold dead band, twice the first width for a shorter track time constant"}
C {lab_pin.sym} 1000 70 0 0 {name=l12 sig_type=std_logic lab=bufn}
C {lab_pin.sym} 960 100 0 0 {name=l13 sig_type=std_logic lab=trk}
C {lab_pin.sym} 1000 130 0 0 {name=l14 sig_type=std_logic lab=midn}
C {lab_pin.sym} 1000 100 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 100 0 0 {name=MP2 W=12 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X comment="lvt, carries the top of the range, under 2.1 kOhm at ss"}
C {lab_pin.sym} 1260 130 0 0 {name=l16 sig_type=std_logic lab=midn}
C {lab_pin.sym} 1220 100 0 0 {name=l17 sig_type=std_logic lab=trkb}
C {lab_pin.sym} 1260 70 0 0 {name=l18 sig_type=std_logic lab=bufn}
C {lab_pin.sym} 1260 100 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 100 0 0 {name=R2 L=14 model=res_high_po_0p35 spiceprefix=X mult=1 comment="15 kOhm, noise bandwidth near 8 MHz with the 2 pF"}
C {lab_pin.sym} 1500 70 0 0 {name=l20 sig_type=std_logic lab=midn}
C {lab_pin.sym} 1500 130 0 0 {name=l21 sig_type=std_logic lab=capn}
C {lab_pin.sym} 1480 100 0 0 {name=l22 sig_type=std_logic lab=vss}
