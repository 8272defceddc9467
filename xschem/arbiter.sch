v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=donep}
C {ipin.sym} -400 30 0 0 {name=p2 lab=donen}
C {ipin.sym} -400 60 0 0 {name=p3 lab=win}
C {ipin.sym} -400 90 0 0 {name=p4 lab=en}
C {opin.sym} -250 120 0 0 {name=p5 lab=outp}
C {opin.sym} -250 150 0 0 {name=p6 lab=outn}
C {opin.sym} -250 180 0 0 {name=p7 lab=sign}
C {iopin.sym} -250 210 0 0 {name=p8 lab=vdd}
C {iopin.sym} -250 240 0 0 {name=p9 lab=vss}
C {sky130_stdcells/nand2_1.sym} 0 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="SR arbiter, lock_p falls if donep wins"}
C {lab_pin.sym} -60 -20 0 0 {name=l1 sig_type=std_logic lab=donep}
C {lab_pin.sym} -60 20 0 0 {name=l2 sig_type=std_logic lab=lock_n}
C {lab_pin.sym} 60 0 0 1 {name=l3 sig_type=std_logic lab=lock_p}
C {sky130_stdcells/nand2_1.sym} 400 0 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="SR arbiter, lock_n falls if donen wins"}
C {lab_pin.sym} 340 -20 0 0 {name=l4 sig_type=std_logic lab=donen}
C {lab_pin.sym} 340 20 0 0 {name=l5 sig_type=std_logic lab=lock_p}
C {lab_pin.sym} 460 0 0 1 {name=l6 sig_type=std_logic lab=lock_n}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="filter, conducts only once lock_n - lock_p exceeds a threshold"}
C {lab_pin.sym} 820 30 0 1 {name=l7 sig_type=std_logic lab=grant_p}
C {lab_pin.sym} 780 0 0 0 {name=l8 sig_type=std_logic lab=lock_p}
C {lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=lock_n}
C {lab_pin.sym} 820 0 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X comment="filter, holds grant_p low while metastable"}
C {lab_pin.sym} 1220 -30 0 1 {name=l11 sig_type=std_logic lab=grant_p}
C {lab_pin.sym} 1180 0 0 0 {name=l12 sig_type=std_logic lab=lock_p}
C {lab_pin.sym} 1220 30 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="filter, conducts only once lock_p - lock_n exceeds a threshold"}
C {lab_pin.sym} 20 290 0 1 {name=l15 sig_type=std_logic lab=grant_n}
C {lab_pin.sym} -20 260 0 0 {name=l16 sig_type=std_logic lab=lock_n}
C {lab_pin.sym} 20 230 0 1 {name=l17 sig_type=std_logic lab=lock_p}
C {lab_pin.sym} 20 260 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 260 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X comment="filter, holds grant_n low while metastable"}
C {lab_pin.sym} 420 230 0 1 {name=l19 sig_type=std_logic lab=grant_n}
C {lab_pin.sym} 380 260 0 0 {name=l20 sig_type=std_logic lab=lock_n}
C {lab_pin.sym} 420 290 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 260 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sky130_stdcells/inv_1.sym} 800 260 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="equal load on both filter outputs"}
C {lab_pin.sym} 760 260 0 0 {name=l23 sig_type=std_logic lab=grant_p}
C {lab_pin.sym} 840 260 0 1 {name=l24 sig_type=std_logic lab=grant_p_b}
C {sky130_stdcells/inv_1.sym} 1200 260 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="logic inversion only, minimum size"}
C {lab_pin.sym} 1160 260 0 0 {name=l25 sig_type=std_logic lab=grant_n}
C {lab_pin.sym} 1240 260 0 1 {name=l26 sig_type=std_logic lab=grant_n_b}
C {sky130_stdcells/inv_1.sym} 0 520 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="logic inversion only, minimum size"}
C {lab_pin.sym} -40 520 0 0 {name=l27 sig_type=std_logic lab=grant_n_b}
C {lab_pin.sym} 40 520 0 1 {name=l28 sig_type=std_logic lab=donen_first}
C {sky130_stdcells/dlygate4sd3_1.sym} 400 520 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="holds D past the latch closing, since done falls with win"}
C {lab_pin.sym} 360 520 0 0 {name=l29 sig_type=std_logic lab=donen_first}
C {lab_pin.sym} 440 520 0 1 {name=l30 sig_type=std_logic lab=sign_d}
C {sky130_stdcells/dlxtp_1.sym} 800 520 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="transparent while win is high, holds sign through tracking"}
C {lab_pin.sym} 710 510 0 0 {name=l31 sig_type=std_logic lab=sign_d}
C {lab_pin.sym} 710 530 0 0 {name=l32 sig_type=std_logic lab=win}
C {lab_pin.sym} 890 510 0 1 {name=l33 sig_type=std_logic lab=sign_q}
C {sky130_stdcells/and2_2.sym} 1200 520 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="en low holds sign low"}
C {lab_pin.sym} 1140 500 0 0 {name=l34 sig_type=std_logic lab=sign_q}
C {lab_pin.sym} 1140 540 0 0 {name=l35 sig_type=std_logic lab=en}
C {lab_pin.sym} 1260 520 0 1 {name=l36 sig_type=std_logic lab=sign}
C {sky130_stdcells/and2_2.sym} 0 780 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="drives a buf_2 input and 30 fF"}
C {lab_pin.sym} -60 760 0 0 {name=l37 sig_type=std_logic lab=donep}
C {lab_pin.sym} -60 800 0 0 {name=l38 sig_type=std_logic lab=en}
C {lab_pin.sym} 60 780 0 1 {name=l39 sig_type=std_logic lab=outp}
C {sky130_stdcells/and2_2.sym} 400 780 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="drives a buf_2 input and 30 fF"}
C {lab_pin.sym} 340 760 0 0 {name=l40 sig_type=std_logic lab=donen}
C {lab_pin.sym} 340 800 0 0 {name=l41 sig_type=std_logic lab=en}
C {lab_pin.sym} 460 780 0 1 {name=l42 sig_type=std_logic lab=outn}
T {Sign arbiter and pulse buffers} -400 -120 0 0 0.3 0.3 {}
