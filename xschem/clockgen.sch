v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Non-overlapping track and window clocks} -360 -260 0 0 0.3 0.3 {}
T {track request} -80 -80 0 0 0.4 0.4 {}
T {window request} -80 400 0 0 0.4 0.4 {}
T {trk delay, sets the non-overlap} 160 -260 0 0 0.4 0.4 {}
T {win delay, sets the non-overlap} 160 600 0 0 0.4 0.4 {}
N 60 0 240 0 {lab=track_req_b}
N 360 20 420 20 {lab=track_pre}
N 420 20 540 20 {lab=track_pre}
N 420 20 420 140 {lab=track_pre}
N 420 140 740 140 {lab=track_pre}
N 620 20 740 20 {lab=track_pre_b}
N 820 20 880 20 {lab=trk}
N 880 20 1020 20 {lab=trk}
N 820 140 1020 140 {lab=trkb}
N -80 300 0 300 {lab=clkb}
N 120 320 180 320 {lab=conv_req_b}
N 180 320 240 320 {lab=conv_req_b}
N 360 340 540 340 {lab=win_pre}
N 620 340 880 340 {lab=win}
N 880 340 1020 340 {lab=win}
N -360 -20 -240 -20 {lab=clk}
N -240 -20 -60 -20 {lab=clk}
N -240 -20 -240 300 {lab=clk}
N -240 300 -160 300 {lab=clk}
N -60 20 -120 20 {lab=en}
N 880 20 880 -160 {lab=trk}
N 880 -160 820 -160 {lab=trk}
N 740 -160 640 -160 {lab=trk_d1}
N 560 -160 460 -160 {lab=trk_d2}
N 380 -160 280 -160 {lab=trk_d3}
N 200 -160 140 -160 {lab=trk_late}
N 880 340 880 500 {lab=win}
N 880 500 820 500 {lab=win}
N 740 500 640 500 {lab=win_d1}
N 560 500 460 500 {lab=win_d2}
N 380 500 280 500 {lab=win_d3}
N 200 500 140 500 {lab=win_late}
C {ipin.sym} -360 -20 0 0 {name=p1 lab=clk}
C {ipin.sym} -120 20 0 0 {name=p2 lab=en}
C {opin.sym} 1020 20 0 0 {name=p3 lab=trk}
C {opin.sym} 1020 140 0 0 {name=p4 lab=trkb}
C {opin.sym} 1020 340 0 0 {name=p5 lab=win}
C {iopin.sym} -360 600 0 1 {name=p6 lab=vdd}
C {iopin.sym} -360 660 0 1 {name=p7 lab=vss}
C {sky130_stdcells/nand2_1.sym} 0 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="track request, active low"}
C {sky130_stdcells/inv_1.sym} -120 300 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="logic inversion only, minimum size"}
C {sky130_stdcells/nand2_1.sym} 60 320 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="convert request, active low"}
C {sky130_stdcells/nor2_1.sym} 300 20 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="trk waits for win to fall"}
C {sky130_stdcells/nor2_1.sym} 300 340 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="win waits for trk to fall"}
C {sky130_stdcells/inv_1.sym} 580 20 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="logic inversion only, minimum size"}
C {sky130_stdcells/inv_4.sym} 780 20 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="drives the sampler switch gates, tens of fF"}
C {sky130_stdcells/inv_4.sym} 780 140 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="complement for the PMOS switches"}
C {sky130_stdcells/buf_4.sym} 580 340 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="drives the core steering logic"}
C {sky130_stdcells/dlygate4sd3_1.sym} 780 -160 0 1 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="sets the non-overlap, above 1 ns at ff"}
C {sky130_stdcells/dlygate4sd3_1.sym} 780 500 0 1 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="sets the non-overlap, above 1 ns at ff"}
C {sky130_stdcells/dlygate4sd3_1.sym} 600 -160 0 1 {name=x12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="sets the non-overlap, above 1 ns at ff"}
C {sky130_stdcells/dlygate4sd3_1.sym} 600 500 0 1 {name=x13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="sets the non-overlap, above 1 ns at ff"}
C {sky130_stdcells/dlygate4sd3_1.sym} 420 -160 0 1 {name=x14 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="sets the non-overlap, above 1 ns at ff"}
C {sky130_stdcells/dlygate4sd3_1.sym} 420 500 0 1 {name=x15 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="sets the non-overlap, above 1 ns at ff"}
C {sky130_stdcells/dlygate4sd3_1.sym} 240 -160 0 1 {name=x16 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="sets the non-overlap, above 1 ns at ff"}
C {sky130_stdcells/dlygate4sd3_1.sym} 240 500 0 1 {name=x17 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ comment="sets the non-overlap, above 1 ns at ff"}
C {lab_wire.sym} 60 0 0 1 {name=l1 sig_type=std_logic lab=track_req_b}
C {lab_wire.sym} 420 20 0 1 {name=l2 sig_type=std_logic lab=track_pre}
C {lab_wire.sym} 620 20 0 1 {name=l3 sig_type=std_logic lab=track_pre_b}
C {lab_pin.sym} 240 40 0 0 {name=l4 sig_type=std_logic lab=win_late}
C {lab_wire.sym} -80 300 0 1 {name=l5 sig_type=std_logic lab=clkb}
C {lab_wire.sym} 120 320 0 1 {name=l6 sig_type=std_logic lab=conv_req_b}
C {lab_wire.sym} 360 340 0 1 {name=l7 sig_type=std_logic lab=win_pre}
C {lab_pin.sym} 0 340 0 0 {name=l8 sig_type=std_logic lab=en}
C {lab_pin.sym} 240 360 0 0 {name=l9 sig_type=std_logic lab=trk_late}
C {lab_wire.sym} 640 -160 0 1 {name=l10 sig_type=std_logic lab=trk_d1}
C {lab_wire.sym} 460 -160 0 1 {name=l11 sig_type=std_logic lab=trk_d2}
C {lab_wire.sym} 280 -160 0 1 {name=l12 sig_type=std_logic lab=trk_d3}
C {lab_pin.sym} 140 -160 0 0 {name=l13 sig_type=std_logic lab=trk_late}
C {lab_wire.sym} 640 500 0 1 {name=l14 sig_type=std_logic lab=win_d1}
C {lab_wire.sym} 460 500 0 1 {name=l15 sig_type=std_logic lab=win_d2}
C {lab_wire.sym} 280 500 0 1 {name=l16 sig_type=std_logic lab=win_d3}
C {lab_pin.sym} 140 500 0 0 {name=l17 sig_type=std_logic lab=win_late}
