sampler switch resistance and charge injection

.csparam vsupply = {vdd}
.options method=gear reltol=1e-5

* Supplies
vdd vdd 0 {vdd}
vss vss 0 0

* Track phase through kit drivers, opening at 600 ns
vclk clk 0 pwl(0 {vdd} 600n {vdd} 601n 0)
xdrvp clk vss vss vdd vdd trk sky130_fd_sc_hd__buf_4
xdrvn clk vss vss vdd vdd trkb sky130_fd_sc_hd__inv_4

* Buffer outputs at vcm_ref through 100 Ohm a side
vbufp srcp 0 {0.65*vdd}
rbufp srcp bufp 100
vbufn srcn 0 {0.65*vdd}
rbufn srcn bufn 100

* Sample capacitors, four 0.5 pF units a side as in vtc_core
xcp1 capp vss sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1 m=1
xcp2 capp vss sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1 m=1
xcp3 capp vss sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1 m=1
xcp4 capp vss sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1 m=1
xcn1 capn vss sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1 m=1
xcn2 capn vss sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1 m=1
xcn3 capn vss sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1 m=1
xcn4 capn vss sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1 m=1

xsamp bufp bufn capp capn trk trkb vdd vss sampler

* Test source on the p leg, removed for the transient
vtest capt 0 0
rtest capt capp 1

.control
set noaskquit

* Sweep the p gate with 10 mV across the leg
echo "sweeping the switch resistance from 0.90 to 1.45 V"
let points = 56
let ron = vector(points)
let k = 0
while k < points
  let vin = 0.90 + 0.01*k
  alter vbufp dc = vin
  alter vtest dc = vin - 0.01
  op
  let ron[k] = (v(bufp) - v(xsamp.midp))/i(vtest)
  let k = k + 1
end
let ron_max_kohm = maximum(ron)/1000
let ron_min_kohm = minimum(ron)/1000
echo "ron_max_kohm = $&ron_max_kohm"
echo "ron_min_kohm = $&ron_min_kohm"

* Open both legs at vcm_ref
echo "opening the switches at vcm_ref"
alter vbufp dc = 0.65*vsupply
alter rtest = 1e15
save v(capp) v(capn) v(xsamp.midp) v(trk) v(trkb)
tran 0.1n 800n 0 0.1n
meas tran holdp find v(capp) at=590n
meas tran heldp find v(capp) at=700n
meas tran holdn find v(capn) at=590n
meas tran heldn find v(capn) at=700n
let qinj_mv = (heldp - holdp)*1000
let qinj_n_mv = (heldn - holdn)*1000
echo "qinj_mv = $&qinj_mv"
echo "qinj_n_mv = $&qinj_n_mv"
wrdata sampler_wave.txt v(capp) v(xsamp.midp) v(trk) v(trkb)

* Print the run's CPU time for the CI budget
shell cat /proc/$$/stat
.endc

.end
