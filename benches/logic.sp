clockgen and arbiter
.param tperiod=500n

* Clock through a kit inverter, 1 ns edges, high tracks
vclk clk_src 0 pulse({vdd} 0 0 1n 1n 249n {tperiod})
xclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__inv_1
vsup vdd 0 {vdd}

* Enable rises late in the first conversion and falls after the last case
ven en 0 pwl(0 0 450n 0 451n {vdd} 5200n {vdd} 5201n 0)

* Separations t(donep) - t(donen), one case a window
* The tie comes before the small cases, so these also show that the arbiter recovers from it.
.param sep1=1n sep2=-1n sep3=100p sep4=-100p sep5=0 sep6=10p sep7=-10p sep8=2p sep9=-2p

* Trip each side's detector 40 ns into its window, 100 ps edges
* Each set line returns high well before win falls, so the done latches hold until win resets them, as in the core.
vsetp setp 0 pwl(0 {vdd}
+ {790n+sep1} {vdd} {790.1n+sep1} 0 890n 0 890.1n {vdd}
+ {1290n+sep2} {vdd} {1290.1n+sep2} 0 1390n 0 1390.1n {vdd}
+ {1790n+sep3} {vdd} {1790.1n+sep3} 0 1890n 0 1890.1n {vdd}
+ {2290n+sep4} {vdd} {2290.1n+sep4} 0 2390n 0 2390.1n {vdd}
+ {2790n+sep5} {vdd} {2790.1n+sep5} 0 2890n 0 2890.1n {vdd}
+ {3290n+sep6} {vdd} {3290.1n+sep6} 0 3390n 0 3390.1n {vdd}
+ {3790n+sep7} {vdd} {3790.1n+sep7} 0 3890n 0 3890.1n {vdd}
+ {4290n+sep8} {vdd} {4290.1n+sep8} 0 4390n 0 4390.1n {vdd}
+ {4790n+sep9} {vdd} {4790.1n+sep9} 0 4890n 0 4890.1n {vdd})
vsetn setn 0 pwl(0 {vdd}
+ 790n {vdd} 790.1n 0 890n 0 890.1n {vdd}
+ 1290n {vdd} 1290.1n 0 1390n 0 1390.1n {vdd}
+ 1790n {vdd} 1790.1n 0 1890n 0 1890.1n {vdd}
+ 2290n {vdd} 2290.1n 0 2390n 0 2390.1n {vdd}
+ 2790n {vdd} 2790.1n 0 2890n 0 2890.1n {vdd}
+ 3290n {vdd} 3290.1n 0 3390n 0 3390.1n {vdd}
+ 3790n {vdd} 3790.1n 0 3890n 0 3890.1n {vdd}
+ 4290n {vdd} 4290.1n 0 4390n 0 4390.1n {vdd}
+ 4790n {vdd} 4790.1n 0 4890n 0 4890.1n {vdd})

* Latch done as the core does, kit cells on the done wire load
* Both sides are the same cells on the same load, so a separation reaches the arbiter's pins as set.
* Only at 100 ps and above does the arbiter's own switching move the later edge, by up to 3 ps,
* so each decision is judged against the order at the pins.
xlsp setp donebp 0 0 vdd vdd donep sky130_fd_sc_hd__nand2_1
xlrp win donep 0 0 vdd vdd donebp sky130_fd_sc_hd__nand2_1
xlsn setn donebn 0 0 vdd vdd donen sky130_fd_sc_hd__nand2_1
xlrn win donen 0 0 vdd vdd donebn sky130_fd_sc_hd__nand2_1
cdonep donep 0 15f
cdonen donen 0 15f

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
save v(vdd) v(clk) v(en) v(setp) v(setn) v(trk) v(trkb) v(win) v(donep) v(donen) v(outp) v(outn) v(sign) v(xarb.lock_p) v(xarb.lock_n) v(xarb.grant_p) v(xarb.grant_n) v(xarb.sign_d) i(vsup)
tran 100p 5500n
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

* Judge each case where the next tracking phase starts
* A case whose set edges are apart must give the sign of the done edges' order at the arbiter's pins
* (high when donep is later), and the done lines must keep the order of the set lines.
* A tie has no order, so it is judged only for a valid level, high or low.
let vddval = 2 * half
let decision_errors = 0
let resolved = 0
let case = 1
while case <= 9
  let sample = case + 1
  meas tran set_p when v(setp)=$&half fall=$&case
  meas tran set_n when v(setn)=$&half fall=$&case
  meas tran done_p when v(donep)=$&half rise=$&case
  meas tran done_n when v(donen)=$&half rise=$&case
  meas tran ttrk when v(trk)=$&half rise=$&sample
  meas tran sign_v find v(sign) at=ttrk
  let set_ps = (set_p - set_n) * 1e12
  let done_ps = (done_p - done_n) * 1e12
  let level = sign_v / vddval
  echo "done_separation_ps = $&done_ps"
  echo "sign_level = $&level"
  if level > 0.1 & level < 0.9
    let decision_errors = decision_errors + 1
  else
    if abs(set_ps) > 0.5
      let resolved = resolved + 1
      if set_ps * done_ps <= 0
        let decision_errors = decision_errors + 1
      else
        if done_ps > 0 & level < 0.5
          let decision_errors = decision_errors + 1
        end
        if done_ps < 0 & level > 0.5
          let decision_errors = decision_errors + 1
        end
      end
    end
  end
  * Drop this case's measures, because a failed meas would keep the old value
  unlet set_p set_n done_p done_n ttrk sign_v
  let case = case + 1
end

* Count any of the eight separated cases that went missing as an error, so that a broken set line cannot pass
if resolved < 8
  let decision_errors = decision_errors + 8 - resolved
end
echo "resolved_cases = $&resolved"
echo "decision_errors = $&decision_errors"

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
meas tran en_off_max max v(outp) from=5300n to=5500n
meas tran en_off_sign max v(sign) from=5300n to=5500n
let en_hold_v = max(max(en_low_trk, en_low_win), max(en_off_max, en_off_sign))
echo "en_hold_v = $&en_hold_v"
meas tran iavg avg i(vsup) from=1000n to=3000n
let logic_ua = -iavg * 1e6
echo "logic_ua = $&logic_ua"
wrdata logic.txt v(clk) v(trk) v(trkb) v(win) v(setp) v(setn) v(donep) v(donen) v(outp) v(outn) v(sign) v(xarb.grant_p) v(xarb.grant_n) v(xarb.lock_p) v(xarb.lock_n)

* Print the run's CPU time for the CI budget
shell cat /proc/$$/stat
.endc
.end
