clockgen and arbiter
.param tperiod=500n

* Clock through a kit inverter, 1 ns edges, high tracks
vclk clk_src 0 pulse({vdd} 0 0 1n 1n 249n {tperiod})
xclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__inv_1
vsup vdd 0 {vdd}

* Enable rises late in the first conversion and falls near the end
ven en 0 pwl(0 0 450n 0 451n {vdd} 3200n {vdd} 3201n 0)

* Done pulses, one case a window: +1 ns, -1 ns, +10 ps, -10 ps, 0
vdonep donep 0 pwl(0.000n 0 791.000n 0 791.100n {vdd} 1001.500n {vdd} 1001.600n 0 1290.000n 0 1290.100n {vdd} 1501.500n {vdd} 1501.600n 0 1790.010n 0 1790.110n {vdd} 2001.500n {vdd} 2001.600n 0 2290.000n 0 2290.100n {vdd} 2501.500n {vdd} 2501.600n 0 2790.000n 0 2790.100n {vdd} 3001.500n {vdd} 3001.600n 0)
vdonen donen 0 pwl(0.000n 0 790.000n 0 790.100n {vdd} 1001.500n {vdd} 1001.600n 0 1291.000n 0 1291.100n {vdd} 1501.500n {vdd} 1501.600n 0 1790.000n 0 1790.100n {vdd} 2001.500n {vdd} 2001.600n 0 2290.010n 0 2290.110n {vdd} 2501.500n {vdd} 2501.600n 0 2790.000n 0 2790.100n {vdd} 3001.500n {vdd} 3001.600n 0)

xclock clk en trk trkb win vdd 0 clockgen
xarb donep donen win en outp outn sign vdd 0 arbiter

* Sampler switch gates and core steering on the clocks
ctrk trk 0 40f
ctrkb trkb 0 40f
cwin win 0 40f

* Each output drives a buf_2 input and 30 fF
xbp outp 0 0 vdd vdd bp sky130_fd_sc_hd__buf_2
xbn outn 0 0 vdd vdd bn sky130_fd_sc_hd__buf_2
xbs sign 0 0 vdd vdd bs sky130_fd_sc_hd__buf_2
cop outp 0 30f
con outn 0 30f
csg sign 0 30f

.control
save v(vdd) v(clk) v(en) v(trk) v(trkb) v(win) v(donep) v(donen) v(outp) v(outn) v(sign) v(xarb.lock_p) v(xarb.lock_n) v(xarb.grant_p) v(xarb.grant_n) v(xarb.sign_d) i(vsup)
tran 100p 3500n
let half = v(vdd)[0] / 2

* Non-overlap in the steady state: trk or trkb against win, both edges
meas tran trk_to_win trig v(trk) val=$&half fall=3 targ v(win) val=$&half rise=4
meas tran trkb_to_win trig v(trkb) val=$&half rise=3 targ v(win) val=$&half rise=4
meas tran win_to_trk trig v(win) val=$&half fall=3 targ v(trk) val=$&half rise=3
meas tran win_to_trkb trig v(win) val=$&half fall=3 targ v(trkb) val=$&half fall=3
let nonoverlap_convert = min(trk_to_win, trkb_to_win) * 1e9
let nonoverlap_track = min(win_to_trk, win_to_trkb) * 1e9
echo "nonoverlap_ns = $&nonoverlap_convert"
echo "nonoverlap_ns = $&nonoverlap_track"

* Sign level at the start of the next tracking phase
* Case 1, t(donep) - t(donen) = +1 ns
meas tran ttrk1 when v(trk)=$&half rise=2
meas tran sign1 find v(sign) at=ttrk1
* Case 2, t(donep) - t(donen) = -1 ns
meas tran ttrk2 when v(trk)=$&half rise=3
meas tran sign2 find v(sign) at=ttrk2
* Case 3, t(donep) - t(donen) = +10 ps
meas tran ttrk3 when v(trk)=$&half rise=4
meas tran sign3 find v(sign) at=ttrk3
* Case 4, t(donep) - t(donen) = -10 ps
meas tran ttrk4 when v(trk)=$&half rise=5
meas tran sign4 find v(sign) at=ttrk4
* Case 5, t(donep) - t(donen) = 0
meas tran ttrk5 when v(trk)=$&half rise=6
meas tran sign5 find v(sign) at=ttrk5
let vddval = 2 * half
let level1 = sign1 / vddval
let level2 = sign2 / vddval
let level3 = sign3 / vddval
let level4 = sign4 / vddval
let level5 = sign5 / vddval
echo "sign_level = $&level1"
echo "sign_level = $&level2"
echo "sign_level = $&level3"
echo "sign_level = $&level4"
echo "sign_level = $&level5"

* Pulse outputs against the done inputs, first two windows
meas tran outp_rise trig v(donep) val=$&half rise=1 targ v(outp) val=$&half rise=1
meas tran outn_rise trig v(donen) val=$&half rise=2 targ v(outn) val=$&half rise=2
meas tran outp_fall trig v(donep) val=$&half fall=1 targ v(outp) val=$&half fall=1
meas tran outn_fall trig v(donen) val=$&half fall=2 targ v(outn) val=$&half fall=2
meas tran outp_count_in when v(donep)=$&half rise=5
meas tran outp_count_out when v(outp)=$&half rise=5
meas tran outn_count_in when v(donen)=$&half rise=5
meas tran outn_count_out when v(outn)=$&half rise=5
let out_delay = max(max(outp_rise, outn_rise), max(outp_fall, outn_fall)) * 1e9
let out_skew = abs(outp_count_out - outp_count_in - outn_count_out + outn_count_in) * 1e12
echo "out_delay_ns = $&out_delay"
echo "out_skew_ps = $&out_skew"

* Everything low with en low
meas tran en_low_trk max v(trk) from=100n to=400n
meas tran en_low_win max v(win) from=100n to=400n
meas tran en_off_max max v(outp) from=3300n to=3500n
meas tran en_off_sign max v(sign) from=3300n to=3500n
let en_hold_v = max(max(en_low_trk, en_low_win), max(en_off_max, en_off_sign))
echo "en_hold_v = $&en_hold_v"
meas tran iavg avg i(vsup) from=1000n to=3000n
let logic_ua = -iavg * 1e6
echo "logic_ua = $&logic_ua"
wrdata logic.txt v(clk) v(trk) v(trkb) v(win) v(donep) v(donen) v(outp) v(outn) v(sign) v(xarb.grant_p) v(xarb.grant_n) v(xarb.lock_p) v(xarb.lock_n)
.endc
.end
