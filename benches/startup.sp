bias start-up

.include $ROOT/spice/poisevtc.spice

* Use Gear integration because trapezoidal rings step to step on the slow
* supply ramp and after the en edge.
.option method=gear

.param tramp_fast=1u tramp_slow=100u ten=20u

* Supplies: 1 us ramp, 100 us ramp, steady, forced
vsup1 vdd1 0 pwl(0 0 {tramp_fast} {vdd})
vsup2 vdd2 0 pwl(0 0 {tramp_slow} {vdd})
vsup3 vdd3 0 {vdd}
vsup4 vdd4 0 pwl(0 0 {tramp_fast} {vdd})
ven3 en3 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})

* Default trim code 12 (01100)
x1 vdd1 0 0 vdd1 vdd1 0 iref1 ibc1 ibota1 ibcmfb1 vcm1 vdd1 0 bias
x2 vdd2 0 0 vdd2 vdd2 0 iref2 ibc2 ibota2 ibcmfb2 vcm2 vdd2 0 bias
x3 en3 0 0 vdd3 vdd3 0 iref3 ibc3 ibota3 ibcmfb3 vcm3 vdd3 0 bias
x4 vdd4 0 0 vdd4 vdd4 0 iref4 ibc4 ibota4 ibcmfb4 vcm4 vdd4 0 bias

* Forced start: the start-up node is held low, so only the pulse into the
* pair's gate line can start the core. The pulse source is open after 5 us.
vhold x4.su 0 0
iforce 0 x4.ng pwl(0 0 3u 0 3.1u 2u 5u 2u 5.1u 0)

* Whole macro: en low for 2 us from the middle of a conversion ramp
.param en_fall=2.76u en_edge=1n en_low=2u
.param en_rise={en_fall+en_edge+en_low}
.param tclock=17u tstop_macro=16.6u

* inputs through the source resistance, +100 mV throughout
.param rsource=100
vinp vinp_src 0 0.95
vinn vinn_src 0 0.85
rsourcep vinp_src vinp {rsource}
rsourcen vinn_src vinn {rsource}

* trim pins from a code
.param trim_code=12
vtrim4 trim4 0 {vdd*floor(trim_code/16)}
vtrim3 trim3 0 {vdd*(floor(trim_code/8)-2*floor(trim_code/16))}
vtrim2 trim2 0 {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
vtrim1 trim1 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
vtrim0 trim0 0 {vdd*(trim_code-2*floor(trim_code/2))}

* macro supply through a sense source, off the steady supply
vsupm vddm 0 {vdd}
vmacro vddm vdd_macro 0
ven en 0 pwl(0 {vdd} {en_fall} {vdd} {en_fall+en_edge} 0 {en_rise} 0 {en_rise+en_edge} {vdd})

* clock, 2 MHz, through a kit inverter; high tracks, low converts
* The clock stops after the last measured conversion, so the bias copies can finish quickly.
vclock clock_pulse 0 pulse(0 {vdd} 250n 1n 1n 249n 500n)
bclock clock_src 0 v = time < tclock ? v(clock_pulse) : 0
xclock clock_src 0 0 vddm vddm clk sky130_fd_sc_hd__inv_1

* macro
xdut vinp vinn clk en trim0 trim1 trim2 trim3 trim4 outp outn sign vdd_macro 0 poisevtc

* time-to-digital converter inputs
xloadp outp 0 0 vddm vddm loadp sky130_fd_sc_hd__buf_2
xloadn outn 0 0 vddm vddm loadn sky130_fd_sc_hd__buf_2
xloads sign 0 0 vddm vddm loads sky130_fd_sc_hd__buf_2
cloadp outp 0 30f
cloadn outn 0 30f
cloads sign 0 30f

.csparam en_fall_t = {en_fall}
.csparam en_edge_t = {en_edge}
.csparam en_rise_t = {en_rise}
.csparam macro_stop_t = {tstop_macro}
.csparam vsupply = {vdd}

* NMOS diode loads near the receiving blocks' reference diodes
.subckt load in vss
vm in d 0
xd d d vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
.ends
xl1a iref1 0 load
xl1b ibc1 0 load
xl1c ibota1 0 load
xl1d ibcmfb1 0 load
xl2a iref2 0 load
xl2b ibc2 0 load
xl2c ibota2 0 load
xl2d ibcmfb2 0 load
xl3a iref3 0 load
xl3b ibc3 0 load
xl3c ibota3 0 load
xl3d ibcmfb3 0 load
xl4a iref4 0 load
xl4b ibc4 0 load
xl4c ibota4 0 load
xl4d ibcmfb4 0 load

.control
save v(en) v(xdut.win) v(outp) v(outn) v(sign) i(vmacro) v(xdut.xcore.ngate) v(xdut.xbias.nr)
+ v(xdut.xcore.rsp) v(xdut.xcore.rsref)
+ v(vcm3) i(vsup3) i(vsup4) i(v.xl1a.vm) i(v.xl2a.vm) i(v.xl3a.vm) i(v.xl4a.vm) v(x4.su) v(x1.pg) v(x2.pg) v(x3.pg) v(x4.pg)
tran 20n 200u

* Settle values at the end of the run
meas tran iref_fast find i(v.xl1a.vm) at=195u
meas tran iref_slow find i(v.xl2a.vm) at=195u
meas tran iref_en find i(v.xl3a.vm) at=195u
meas tran iref_forced find i(v.xl4a.vm) at=195u
meas tran idle avg i(vsup3) from=10u to=19u
meas tran iref_off find i(v.xl3a.vm) at=19u
meas tran vcm_off find v(vcm3) at=19u
meas tran active avg i(vsup4) from=180u to=195u

* Print the ratios against the forced start
let ratio_fast = iref_fast / iref_forced
let ratio_slow = iref_slow / iref_forced
let ratio_en = iref_en / iref_forced
let idle_ua = -idle * 1e6
let ibias_ua = -active * 1e6
let iref_ua = iref_forced * 1e6
echo "bias_ratio = $&ratio_fast"
echo "bias_ratio = $&ratio_slow"
echo "bias_ratio = $&ratio_en"
echo "iref_forced_ua = $&iref_ua"
echo "idle_ua = $&idle_ua"
let iref_off_na = iref_off * 1e9
echo "iref_off_na = $&iref_off_na"
echo "vcm_off_v = $&vcm_off"
echo "ibias_ua = $&ibias_ua"

* Whole macro after re-enable
let half = vsupply/2
* Take the drops across the degeneration of a sink and of the reference as their currents
let idp = v(xdut.xcore.rsp)
let idref = v(xdut.xcore.rsref)
* Take the lowest level of the pair source, which must stay above -0.1 V
meas tran nr_min min v(xdut.xbias.nr)
let nr_min_mv = nr_min*1e3
echo "pair_source_min_mv = $&nr_min_mv"

* Take the outputs and the supply while disabled
let tlow = en_fall_t + en_edge_t + 5n
let tquiet = en_rise_t - 1u
meas tran outp_max max v(outp) from=$&tlow to=$&en_rise_t
meas tran outn_max max v(outn) from=$&tlow to=$&en_rise_t
meas tran sign_max max v(sign) from=$&tlow to=$&en_rise_t
meas tran idis avg i(vmacro) from=$&tquiet to=$&en_rise_t
let idis_ua = idis*1e6
meas tran isink_off find idp at=$&en_rise_t
let isink_off_uv = isink_off*1e6
echo "outp_low_max_v = $&outp_max"
echo "outn_low_max_v = $&outn_max"
echo "sign_low_max_v = $&sign_max"
echo "disabled_supply_ua = $&idis_ua"
echo "disabled_sink_drop_uv = $&isink_off_uv"

* Measure the fourth and fifth conversions after power-up
let tfrom = 1.7u
let dt_settled = 0
let isink_settled = 0
let k = 4
while k <= 5
  let tw = -1
  let tp = -1
  let tn = -1
  meas tran tw when v(xdut.win)=$&half rise=1 from=$&tfrom to=$&en_fall_t
  let tw1 = tw + 240n
  meas tran tp when v(outp)=$&half rise=1 from=$&tw to=$&tw1
  meas tran tn when v(outn)=$&half rise=1 from=$&tw to=$&tw1
  let tw0 = tw - 200n
  meas tran isink avg idp from=$&tw0 to=$&tw
  let dtk = (tp - tn)*1e12
  let isk = isink*1e3
  let twus = tw*1e6
  echo "powerup_conversion = $&k"
  echo "powerup_window_us = $&twus"
  echo "powerup_dt_ps = $&dtk"
  echo "powerup_sink_drop_mv = $&isk"
  let dt_settled = dt_settled + dtk/2
  let isink_settled = isink_settled + isk/2
  let tfrom = tw + 300n
  let k = k + 1
end

* Measure every conversion window that opens after en rises
let tfrom = en_rise_t
let k = 1
while k <= 10
  let tw = -1
  let tp = -1
  let tn = -1
  meas tran tw when v(xdut.win)=$&half rise=1 from=$&tfrom to=$&macro_stop_t
  if tw < 0
    echo "window $&k after en rises: none"
    break
  end
  let tw1 = tw + 240n
  meas tran tp when v(outp)=$&half rise=1 from=$&tw to=$&tw1
  meas tran tn when v(outn)=$&half rise=1 from=$&tw to=$&tw1
  let tw0 = tw - 200n
  meas tran isink avg idp from=$&tw0 to=$&tw
  let dtk = (tp - tn)*1e12
  let missing = 0
  if tp < 0 | tn < 0
    let dtk = 0
    let missing = 1
  end
  let isk = isink*1e3
  let twus = tw*1e6
  echo "enable_conversion = $&k"
  echo "enable_window_us = $&twus"
  echo "enable_dt_ps = $&dtk"
  echo "enable_pulse_missing = $&missing"
  echo "enable_sink_drop_mv = $&isk"
  if k = 4 | k = 5
    let dt_error = 100*(dtk/dt_settled - 1)
    let isink_error = 100*(isk/isink_settled - 1)
    echo "enable_dt_error_pct = $&dt_error"
    echo "enable_sink_error_pct = $&isink_error"
  end
  let tfrom = tw + 300n
  let k = k + 1
end


* Compare the reference current late after re-enable with its value before en fell
let tbefore = en_fall_t - 10n
let tlate = macro_stop_t - 10n
meas tran iref_before find idref at=$&tbefore
meas tran iref_late find idref at=$&tlate
let ratio_reenable = iref_late / iref_before
echo "bias_ratio = $&ratio_reenable"
wrdata startup.txt i(v.xl1a.vm) i(v.xl2a.vm) i(v.xl3a.vm) i(v.xl4a.vm) v(x4.su)
.endc
.end
