v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sign arbiter and pulse buffers} -300 -380 0 0 0.3 0.3 {}
T {SR arbiter} -140 -220 0 0 0.4 0.4 {}
T {metastability filters} 220 -380 0 0 0.4 0.4 {}
T {sign latch} 760 80 0 0 0.4 0.4 {}
T {pulse buffers} 1280 340 0 0 0.4 0.4 {}
N -300 -120 -60 -120 {lab=donep}
N -300 120 -60 120 {lab=donen}
N 60 -100 80 -100 {lab=lock_p}
N 80 -100 80 -40 {lab=lock_p}
N 80 -40 -80 -40 {lab=lock_p}
N -80 -40 -80 80 {lab=lock_p}
N -80 80 -60 80 {lab=lock_p}
N 60 100 100 100 {lab=lock_n}
N 100 100 100 40 {lab=lock_n}
N 100 40 -100 40 {lab=lock_n}
N -100 40 -100 -80 {lab=lock_n}
N -100 -80 -60 -80 {lab=lock_n}
N 80 -100 180 -100 {lab=lock_p}
N 180 -100 260 -100 {lab=lock_p}
N 260 -100 260 -140 {lab=lock_p}
N 260 -140 280 -140 {lab=lock_p}
N 260 -140 260 -260 {lab=lock_p}
N 260 -260 280 -260 {lab=lock_p}
N 320 -230 320 -200 {lab=grant_p}
N 320 -200 320 -170 {lab=grant_p}
N 320 -290 320 -320 {lab=lock_n}
N 320 -140 320 -110 {lab=vss}
N 320 -110 320 -80 {lab=vss}
N 100 100 180 100 {lab=lock_n}
N 180 100 260 100 {lab=lock_n}
N 260 100 260 140 {lab=lock_n}
N 260 140 280 140 {lab=lock_n}
N 260 140 260 260 {lab=lock_n}
N 260 260 280 260 {lab=lock_n}
N 320 170 320 200 {lab=grant_n}
N 320 200 320 230 {lab=grant_n}
N 320 110 320 80 {lab=lock_p}
N 320 260 320 290 {lab=vss}
N 320 290 320 320 {lab=vss}
N 320 -200 360 -200 {lab=grant_p}
N 360 -200 440 -200 {lab=grant_p}
N 320 200 360 200 {lab=grant_n}
N 360 200 440 200 {lab=grant_n}
N 520 -200 600 -200 {lab=grant_p_b}
N 520 200 600 200 {lab=grant_n_b}
N 600 200 680 200 {lab=grant_n_b}
N 760 200 880 200 {lab=donen_first}
N 960 200 1070 200 {lab=sign_d}
N 1250 200 1360 200 {lab=sign_q}
N 1480 220 1580 220 {lab=sign}
N 1480 420 1580 420 {lab=outp}
N 1480 560 1580 560 {lab=outn}
C {ipin.sym} -300 -120 0 0 {name=p1 lab=donep}
C {ipin.sym} -300 120 0 0 {name=p2 lab=donen}
C {ipin.sym} -300 300 0 0 {name=p3 lab=win}
C {ipin.sym} -300 360 0 0 {name=p4 lab=en}
C {opin.sym} 1580 420 0 0 {name=p5 lab=outp}
C {opin.sym} 1580 560 0 0 {name=p6 lab=outn}
C {opin.sym} 1580 220 0 0 {name=p7 lab=sign}
C {iopin.sym} -300 440 0 1 {name=p8 lab=vdd}
C {iopin.sym} -300 500 0 1 {name=p9 lab=vss}
C {sky130_stdcells/nand2_1.sym} 0 -100 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="SR arbiter, lock_p falls if donep wins"}
C {sky130_stdcells/nand2_1.sym} 0 100 2 1 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="SR arbiter, lock_n falls if donen wins"}
C {sky130_fd_pr/pfet_01v8.sym} 300 -260 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="filter, conducts only once lock_n - lock_p exceeds a threshold"}
C {sky130_fd_pr/nfet_01v8.sym} 300 -140 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X comment="filter, holds grant_p low while metastable"}
C {sky130_fd_pr/pfet_01v8.sym} 300 140 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X comment="filter, conducts only once lock_p - lock_n exceeds a threshold"}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X comment="filter, holds grant_n low while metastable"}
C {sky130_stdcells/inv_1.sym} 480 -200 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="equal load on both filter outputs"}
C {sky130_stdcells/inv_1.sym} 480 200 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="logic inversion only, minimum size"}
C {sky130_stdcells/inv_1.sym} 720 200 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="logic inversion only, minimum size"}
C {sky130_stdcells/dlygate4sd3_1.sym} 920 200 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="holds D past the latch closing, since done falls with win"}
C {sky130_stdcells/dlxtp_1.sym} 1160 210 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="transparent while win is high, holds sign through tracking"}
C {sky130_stdcells/and2_2.sym} 1420 220 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="en low holds sign low"}
C {sky130_stdcells/and2_2.sym} 1420 420 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="drives a buf_2 input and 30 fF"}
C {sky130_stdcells/and2_2.sym} 1420 560 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="drives a buf_2 input and 30 fF"}
C {lab_wire.sym} 180 -100 0 1 {name=l1 sig_type=std_logic lab=lock_p}
C {lab_pin.sym} 320 -320 0 1 {name=l2 sig_type=std_logic lab=lock_n}
C {lab_pin.sym} 320 -260 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -80 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_wire.sym} 180 100 0 1 {name=l5 sig_type=std_logic lab=lock_n}
C {lab_pin.sym} 320 80 0 1 {name=l6 sig_type=std_logic lab=lock_p}
C {lab_pin.sym} 320 140 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 320 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_wire.sym} 360 -200 0 1 {name=l9 sig_type=std_logic lab=grant_p}
C {lab_wire.sym} 360 200 0 1 {name=l10 sig_type=std_logic lab=grant_n}
C {lab_pin.sym} 600 -200 0 1 {name=l11 sig_type=std_logic lab=grant_p_b}
C {lab_wire.sym} 600 200 0 1 {name=l12 sig_type=std_logic lab=grant_n_b}
C {lab_wire.sym} 760 200 0 1 {name=l13 sig_type=std_logic lab=donen_first}
C {lab_wire.sym} 960 200 0 1 {name=l14 sig_type=std_logic lab=sign_d}
C {lab_wire.sym} 1250 200 0 1 {name=l15 sig_type=std_logic lab=sign_q}
C {lab_pin.sym} 1070 220 0 0 {name=l16 sig_type=std_logic lab=win}
C {lab_pin.sym} 1360 240 0 0 {name=l17 sig_type=std_logic lab=en}
C {lab_pin.sym} 1360 400 0 0 {name=l18 sig_type=std_logic lab=donep}
C {lab_pin.sym} 1360 440 0 0 {name=l19 sig_type=std_logic lab=en}
C {lab_pin.sym} 1360 540 0 0 {name=l20 sig_type=std_logic lab=donen}
C {lab_pin.sym} 1360 580 0 0 {name=l21 sig_type=std_logic lab=en}
