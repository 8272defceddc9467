v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 30 0 0 {name=p2 lab=en}
C {opin.sym} -250 60 0 0 {name=p3 lab=trk}
C {opin.sym} -250 90 0 0 {name=p4 lab=trkb}
C {opin.sym} -250 120 0 0 {name=p5 lab=win}
C {iopin.sym} -250 150 0 0 {name=p6 lab=vdd}
C {iopin.sym} -250 180 0 0 {name=p7 lab=vss}
C {sky130_stdcells/nand2_1.sym} 0 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="track request, active low"}
C {lab_pin.sym} -60 -20 0 0 {name=l1 sig_type=std_logic lab=clk}
C {lab_pin.sym} -60 20 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 60 0 0 1 {name=l3 sig_type=std_logic lab=track_req_b}
C {sky130_stdcells/inv_1.sym} 400 0 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="logic inversion only, minimum size"}
C {lab_pin.sym} 360 0 0 0 {name=l4 sig_type=std_logic lab=clk}
C {lab_pin.sym} 440 0 0 1 {name=l5 sig_type=std_logic lab=clkb}
C {sky130_stdcells/nand2_1.sym} 800 0 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="convert request, active low"}
C {lab_pin.sym} 740 -20 0 0 {name=l6 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 740 20 0 0 {name=l7 sig_type=std_logic lab=en}
C {lab_pin.sym} 860 0 0 1 {name=l8 sig_type=std_logic lab=conv_req_b}
C {sky130_stdcells/nor2_1.sym} 1200 0 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="trk waits for win to fall"}
C {lab_pin.sym} 1140 -20 0 0 {name=l9 sig_type=std_logic lab=track_req_b}
C {lab_pin.sym} 1140 20 0 0 {name=l10 sig_type=std_logic lab=win_late}
C {lab_pin.sym} 1260 0 0 1 {name=l11 sig_type=std_logic lab=track_pre}
C {sky130_stdcells/nor2_1.sym} 0 260 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="win waits for trk to fall"}
C {lab_pin.sym} -60 240 0 0 {name=l12 sig_type=std_logic lab=conv_req_b}
C {lab_pin.sym} -60 280 0 0 {name=l13 sig_type=std_logic lab=trk_late}
C {lab_pin.sym} 60 260 0 1 {name=l14 sig_type=std_logic lab=win_pre}
C {sky130_stdcells/inv_1.sym} 400 260 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="logic inversion only, minimum size"}
C {lab_pin.sym} 360 260 0 0 {name=l15 sig_type=std_logic lab=track_pre}
C {lab_pin.sym} 440 260 0 1 {name=l16 sig_type=std_logic lab=track_pre_b}
C {sky130_stdcells/inv_4.sym} 800 260 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="drives the sampler switch gates, tens of fF"}
C {lab_pin.sym} 760 260 0 0 {name=l17 sig_type=std_logic lab=track_pre_b}
C {lab_pin.sym} 840 260 0 1 {name=l18 sig_type=std_logic lab=trk}
C {sky130_stdcells/inv_4.sym} 1200 260 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="complement for the PMOS switches"}
C {lab_pin.sym} 1160 260 0 0 {name=l19 sig_type=std_logic lab=track_pre}
C {lab_pin.sym} 1240 260 0 1 {name=l20 sig_type=std_logic lab=trkb}
C {sky130_stdcells/buf_4.sym} 0 520 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="drives the core steering logic"}
C {lab_pin.sym} -40 520 0 0 {name=l21 sig_type=std_logic lab=win_pre}
C {lab_pin.sym} 40 520 0 1 {name=l22 sig_type=std_logic lab=win}
C {sky130_stdcells/dlygate4sd3_1.sym} 400 520 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="sets the non-overlap, above 1 ns at ff"}
C {lab_pin.sym} 360 520 0 0 {name=l23 sig_type=std_logic lab=trk}
C {lab_pin.sym} 440 520 0 1 {name=l24 sig_type=std_logic lab=trk_d1}
C {sky130_stdcells/dlygate4sd3_1.sym} 800 520 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="sets the non-overlap, above 1 ns at ff"}
C {lab_pin.sym} 760 520 0 0 {name=l25 sig_type=std_logic lab=win}
C {lab_pin.sym} 840 520 0 1 {name=l26 sig_type=std_logic lab=win_d1}
C {sky130_stdcells/dlygate4sd3_1.sym} 1200 520 0 0 {name=x12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="sets the non-overlap, above 1 ns at ff"}
C {lab_pin.sym} 1160 520 0 0 {name=l27 sig_type=std_logic lab=trk_d1}
C {lab_pin.sym} 1240 520 0 1 {name=l28 sig_type=std_logic lab=trk_d2}
C {sky130_stdcells/dlygate4sd3_1.sym} 0 780 0 0 {name=x13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="sets the non-overlap, above 1 ns at ff"}
C {lab_pin.sym} -40 780 0 0 {name=l29 sig_type=std_logic lab=win_d1}
C {lab_pin.sym} 40 780 0 1 {name=l30 sig_type=std_logic lab=win_d2}
C {sky130_stdcells/dlygate4sd3_1.sym} 400 780 0 0 {name=x14 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="sets the non-overlap, above 1 ns at ff"}
C {lab_pin.sym} 360 780 0 0 {name=l31 sig_type=std_logic lab=trk_d2}
C {lab_pin.sym} 440 780 0 1 {name=l32 sig_type=std_logic lab=trk_d3}
C {sky130_stdcells/dlygate4sd3_1.sym} 800 780 0 0 {name=x15 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="sets the non-overlap, above 1 ns at ff"}
C {lab_pin.sym} 760 780 0 0 {name=l33 sig_type=std_logic lab=win_d2}
C {lab_pin.sym} 840 780 0 1 {name=l34 sig_type=std_logic lab=win_d3}
C {sky130_stdcells/dlygate4sd3_1.sym} 1200 780 0 0 {name=x16 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="sets the non-overlap, above 1 ns at ff"}
C {lab_pin.sym} 1160 780 0 0 {name=l35 sig_type=std_logic lab=trk_d3}
C {lab_pin.sym} 1240 780 0 1 {name=l36 sig_type=std_logic lab=trk_late}
C {sky130_stdcells/dlygate4sd3_1.sym} 0 1040 0 0 {name=x17 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="sets the non-overlap, above 1 ns at ff"}
C {lab_pin.sym} -40 1040 0 0 {name=l37 sig_type=std_logic lab=win_d3}
C {lab_pin.sym} 40 1040 0 1 {name=l38 sig_type=std_logic lab=win_late}
T {Non-overlapping track and window clocks} -400 -120 0 0 0.3 0.3 {}
