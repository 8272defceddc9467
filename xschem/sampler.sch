v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {positive leg} -420 -140 0 0 0.4 0.4 {}
T {negative leg} 300 -140 0 0 0.4 0.4 {}
N -380 -30 -380 -80 {lab=bufp}
N -380 -80 -270 -80 {lab=bufp}
N -270 -80 -160 -80 {lab=bufp}
N -160 -80 -160 -30 {lab=bufp}
N -380 -80 -560 -80 {lab=bufp}
N -380 30 -380 80 {lab=midp}
N -380 80 -270 80 {lab=midp}
N -270 80 -190 80 {lab=midp}
N -190 80 -160 80 {lab=midp}
N -160 80 -160 30 {lab=midp}
N -270 80 -270 140 {lab=midp}
N -270 200 -270 240 {lab=capp}
N -270 240 -560 240 {lab=capp}
N 380 -30 380 -80 {lab=bufn}
N 380 -80 270 -80 {lab=bufn}
N 270 -80 160 -80 {lab=bufn}
N 160 -80 160 -30 {lab=bufn}
N 380 -80 560 -80 {lab=bufn}
N 380 30 380 80 {lab=midn}
N 380 80 270 80 {lab=midn}
N 270 80 190 80 {lab=midn}
N 190 80 160 80 {lab=midn}
N 160 80 160 30 {lab=midn}
N 270 80 270 140 {lab=midn}
N 270 200 270 240 {lab=capn}
N 270 240 560 240 {lab=capn}
N -420 0 -480 0 {lab=trk}
N 420 0 480 0 {lab=trk}
N -120 0 0 0 {lab=trkb}
N 0 0 120 0 {lab=trkb}
N 0 0 0 60 {lab=trkb}
C {ipin.sym} -560 -80 0 0 {name=p_bufp lab=bufp}
C {ipin.sym} 560 -80 0 1 {name=p_bufn lab=bufn}
C {iopin.sym} -560 240 0 1 {name=p_capp lab=capp}
C {iopin.sym} 560 240 0 0 {name=p_capn lab=capn}
C {ipin.sym} -480 0 0 0 {name=p_trk lab=trk}
C {ipin.sym} 0 60 3 0 {name=p_trkb lab=trkb}
C {iopin.sym} -560 -160 0 1 {name=p_vdd lab=vdd}
C {iopin.sym} -560 320 0 1 {name=p_vss lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 0 0 0 {name=MN1 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X comment="lvt against the ss cold dead band, twice the first width for a shorter track time constant"}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -140 0 0 1 {name=MP1 W=12 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X comment="lvt, carries the top of the range, under 2.1 kOhm at ss"}
C {sky130_fd_pr/res_high_po_0p35.sym} -270 170 0 0 {name=R1 L=8.5 model=res_high_po_0p35 spiceprefix=X mult=1 comment="10.6 kOhm, settles within 0.5 mV by the end of tracking at ss, noise bandwidth near 10 MHz at ff"}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 1 {name=MN2 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X comment="lvt against the ss cold dead band, twice the first width for a shorter track time constant"}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 0 0 0 {name=MP2 W=12 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X comment="lvt, carries the top of the range, under 2.1 kOhm at ss"}
C {sky130_fd_pr/res_high_po_0p35.sym} 270 170 0 1 {name=R2 L=8.5 model=res_high_po_0p35 spiceprefix=X mult=1 comment="10.6 kOhm, settles within 0.5 mV by the end of tracking at ss, noise bandwidth near 10 MHz at ff"}
C {lab_wire.sym} -190 80 0 1 {name=l1 sig_type=std_logic lab=midp}
C {lab_pin.sym} -380 0 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -160 0 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -290 170 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_wire.sym} 190 80 0 0 {name=l5 sig_type=std_logic lab=midn}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 160 0 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 290 170 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 0 0 1 {name=l9 sig_type=std_logic lab=trk}
