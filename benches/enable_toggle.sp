poisevtc enable toggle

.include $ROOT/spice/poisevtc.spice

* en low for 2 us from the middle of a conversion ramp
.param en_fall=2.76u en_edge=1n en_low=2u
.param en_rise={en_fall+en_edge+en_low}
.param tstop=9.52u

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

* supplies, the macro's own through a sense source
vdd vdd 0 {vdd}
vmacro vdd vdd_macro 0
ven en 0 pwl(0 {vdd} {en_fall} {vdd} {en_fall+en_edge} 0 {en_rise} 0 {en_rise+en_edge} {vdd})

* clock, 2 MHz, through a kit inverter; high tracks, low converts
vclock clock_src 0 pulse(0 {vdd} 250n 1n 1n 249n 500n)
xclock clock_src 0 0 vdd vdd clk sky130_fd_sc_hd__inv_1

* macro
xdut vinp vinn clk en trim0 trim1 trim2 trim3 trim4 outp outn sign vdd_macro 0 poisevtc

* time-to-digital converter inputs
xloadp outp 0 0 vdd vdd loadp sky130_fd_sc_hd__buf_2
xloadn outn 0 0 vdd vdd loadn sky130_fd_sc_hd__buf_2
xloads sign 0 0 vdd vdd loads sky130_fd_sc_hd__buf_2
cloadp outp 0 30f
cloadn outn 0 30f
cloads sign 0 30f

.csparam t_fall = {en_fall}
.csparam t_edge = {en_edge}
.csparam t_rise = {en_rise}
.csparam t_stop = {tstop}
.csparam vsupply = {vdd}

.save v(en) v(clk) v(xdut.win) v(outp) v(outn) v(sign) i(vmacro) v(xdut.xcore.ngate) v(xdut.xbias.nr)
+ @m.xdut.xcore.xmskp.msky130_fd_pr__nfet_01v8[id]
.tran 0.1n {tstop}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run

* Check that the transient reached its end
let tlast = time[length(time) - 1]
echo "tran_end_us = $&tlast"
let complete = tlast gt 0.999*t_stop
echo "tran_complete = $&complete"
let half = vsupply/2
let idp = @m.xdut.xcore.xmskp.msky130_fd_pr__nfet_01v8[id]

* Take the lowest level of the pair source, which must stay above -0.1 V
meas tran nr_min min v(xdut.xbias.nr)
let nr_min_mv = nr_min*1e3
echo "pair_source_min_mv = $&nr_min_mv"

* Take the outputs and the supply while disabled
let tlow = t_fall + t_edge + 5n
let tquiet = t_rise - 1u
meas tran outp_max max v(outp) from=$&tlow to=$&t_rise
meas tran outn_max max v(outn) from=$&tlow to=$&t_rise
meas tran sign_max max v(sign) from=$&tlow to=$&t_rise
meas tran idis avg i(vmacro) from=$&tquiet to=$&t_rise
let tgap0 = tquiet + 20n
let tgap1 = tquiet + 240n
meas tran idis_quiet avg i(vmacro) from=$&tgap0 to=$&tgap1
let idis_ua = idis*1e6
let idis_quiet_ua = idis_quiet*1e6
meas tran isink_off find idp at=$&t_rise
let isink_off_na = isink_off*1e9
echo "outp_low_max_v = $&outp_max"
echo "outn_low_max_v = $&outn_max"
echo "sign_low_max_v = $&sign_max"
echo "disabled_supply_ua = $&idis_ua"
echo "disabled_quiet_supply_ua = $&idis_quiet_ua"
echo "disabled_sink_na = $&isink_off_na"

* Measure the fourth and fifth conversions after power-up
let tfrom = 1.7u
let dt_settled = 0
let isink_settled = 0
let k = 4
while k <= 5
  let tw = -1
  let tp = -1
  let tn = -1
  meas tran tw when v(xdut.win)=$&half rise=1 from=$&tfrom to=$&t_fall
  let tw1 = tw + 240n
  meas tran tp when v(outp)=$&half rise=1 from=$&tw to=$&tw1
  meas tran tn when v(outn)=$&half rise=1 from=$&tw to=$&tw1
  let tw0 = tw - 200n
  meas tran isink avg idp from=$&tw0 to=$&tw
  let dtk = (tp - tn)*1e12
  let isk = isink*1e6
  let twus = tw*1e6
  echo "powerup_conversion = $&k"
  echo "powerup_window_us = $&twus"
  echo "powerup_dt_ps = $&dtk"
  echo "powerup_isink_ua = $&isk"
  let dt_settled = dt_settled + dtk/2
  let isink_settled = isink_settled + isk/2
  let tfrom = tw + 300n
  let k = k + 1
end

* Measure every conversion window that opens after en rises
let tfrom = t_rise
let k = 1
while k <= 10
  let tw = -1
  let tp = -1
  let tn = -1
  meas tran tw when v(xdut.win)=$&half rise=1 from=$&tfrom to=$&t_stop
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
  let isk = isink*1e6
  let twus = tw*1e6
  echo "enable_conversion = $&k"
  echo "enable_window_us = $&twus"
  echo "enable_dt_ps = $&dtk"
  echo "enable_pulse_missing = $&missing"
  echo "enable_isink_ua = $&isk"
  if k = 4 | k = 5
    let dt_error = 100*(dtk/dt_settled - 1)
    let isink_error = 100*(isk/isink_settled - 1)
    echo "enable_dt_error_pct = $&dt_error"
    echo "enable_isink_error_pct = $&isink_error"
  end
  let tfrom = tw + 300n
  let k = k + 1
end

wrdata enable_toggle.txt v(en) v(clk) v(xdut.win) v(outp) v(outn) v(sign) i(vmacro) v(xdut.xcore.ngate)
.endc
.end
