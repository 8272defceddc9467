poisevtc enable toggle

.include $ROOT/spice/poisevtc.spice

* The run starts from the operating point with en high. The first conversion
* is left out of the settled ones, because it samples a fully settled track,
* which the later 250 ns track phases do not reach.
.param first_window=250n period=500n

* en low for 2 us from the middle of the fourth conversion ramp
.param en_fall=1.76u en_edge=1n en_low=2u
.param en_rise={en_fall+en_edge+en_low}
.param tstop={en_rise+2.2u}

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

* macro supply through a sense source
vsupply vddm 0 {vdd}
vmacro vddm vdd_macro 0
ven en 0 pwl(0 {vdd} {en_fall} {vdd} {en_fall+en_edge} 0 {en_rise} 0 {en_rise+en_edge} {vdd})

* clock, 2 MHz, through a kit inverter; high tracks, low converts
vclock clock_src 0 pulse(0 {vdd} {first_window} 1n 1n {period/2-1n} {period})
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
.csparam stop_t = {tstop}
.csparam settled_count = {floor((en_fall-first_window)/period)}
.csparam vsupply = {vdd}

.control
save v(en) v(clk) v(xdut.win) v(outp) v(outn) v(sign) i(vmacro) v(xdut.xbias.nr)
+ v(xdut.xcore.rsp) v(xdut.xcore.rsref) v(xdut.capp) v(xdut.capn) v(xdut.xcore.ngate)
tran 20n $&stop_t

let half = vsupply/2
* Take the drops across the degeneration of a sink and of the reference as their currents
let idp = v(xdut.xcore.rsp)
let idref = v(xdut.xcore.rsref)

* Check the operating point against the reference before en falls
let tbefore = en_fall_t - 10n
meas tran iref_start find idref at=0
meas tran iref_before find idref at=$&tbefore
let start_ratio = iref_start / iref_before
echo "start_ratio = $&start_ratio"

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

* Measure every conversion that ends before en falls, the last two as the settled ones
let tfrom = 0
let dt_settled = 0
let isink_settled = 0
let k = 1
while k <= settled_count
  meas tran tw when v(xdut.win)=$&half rise=1 from=$&tfrom to=$&en_fall_t
  let tw1 = tw + 240n
  meas tran tp when v(outp)=$&half rise=1 from=$&tw to=$&tw1
  meas tran tn when v(outn)=$&half rise=1 from=$&tw to=$&tw1
  let tw0 = tw - 200n
  meas tran isink avg idp from=$&tw0 to=$&tw
  let dtk = (tp - tn)*1e12
  let isk = isink*1e3
  let twus = tw*1e6
  echo "settled_conversion = $&k"
  echo "settled_window_us = $&twus"
  echo "settled_dt_ps = $&dtk"
  echo "settled_sink_drop_mv = $&isk"
  if k >= settled_count - 1
    let dt_settled = dt_settled + dtk/2
    let isink_settled = isink_settled + isk/2
  end
  let tfrom = tw + 300n
  let k = k + 1
end

* Measure the first five windows after en rises
* A missing window or pulse sets the fourth conversion's error to 100%.
let tfrom = en_rise_t
let fourth_error = 100
let k = 1
while k <= 5
  let tw = -1
  let tp = -1
  let tn = -1
  meas tran tw when v(xdut.win)=$&half rise=1 from=$&tfrom to=$&stop_t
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
  if k = 4 & missing = 0
    let fourth_error = abs(dt_error)
    if abs(isink_error) > fourth_error
      let fourth_error = abs(isink_error)
    end
  end
  let tfrom = tw + 300n
  let k = k + 1
end
echo "fourth_error_pct = $&fourth_error"

* Compare the reference current at the end with its value before en fell
let tlate = stop_t - 10n
meas tran iref_late find idref at=$&tlate
let ratio_reenable = iref_late / iref_before
echo "bias_ratio = $&ratio_reenable"

set wr_singlescale
set wr_vecnames
wrdata enable.txt v(en) v(clk) v(xdut.win) v(outp) v(outn) v(sign) idp idref v(xdut.capp) v(xdut.capn) v(xdut.xcore.ngate) v(xdut.xbias.nr)

* Print the run's CPU time for the CI budget
shell cat /proc/$$/stat
.endc
.end
