bias currents and trim DAC

vsup vdd 0 {vdd}

* One bias per trim code, iref loaded by a diode
* The model fit includes this same array, so the line that the model takes is the one judged here.
.include $ROOT/benches/bias_codes.sp

* Code 12 once more with every output loaded by a diode
xfull vdd 0 0 vdd vdd 0 ifull cfull ofull mfull vfull vdd 0 bias
xla cfull 0 diode_load
xlb ofull 0 diode_load
xlc mfull 0 diode_load
xld ifull 0 diode_load

* Code 12 twice more with the outputs held at 0.5 V and 1.0 V
xlo vdd 0 0 vdd vdd 0 rlo clo olo mlo vlo vdd 0 bias
xhi vdd 0 0 vdd vdd 0 rhi chi ohi mhi vhi vdd 0 bias
vrlo rlo 0 0.5
vclo clo 0 0.5
volo olo 0 0.5
vmlo mlo 0 0.5
vrhi rhi 0 1.0
vchi chi 0 1.0
vohi ohi 0 1.0
vmhi mhi 0 1.0

.control
op

* Collect iref at every code
let iref_code = vector(32)
let iref_code[0] = i(v.xload0.vm)
let iref_code[1] = i(v.xload1.vm)
let iref_code[2] = i(v.xload2.vm)
let iref_code[3] = i(v.xload3.vm)
let iref_code[4] = i(v.xload4.vm)
let iref_code[5] = i(v.xload5.vm)
let iref_code[6] = i(v.xload6.vm)
let iref_code[7] = i(v.xload7.vm)
let iref_code[8] = i(v.xload8.vm)
let iref_code[9] = i(v.xload9.vm)
let iref_code[10] = i(v.xload10.vm)
let iref_code[11] = i(v.xload11.vm)
let iref_code[12] = i(v.xload12.vm)
let iref_code[13] = i(v.xload13.vm)
let iref_code[14] = i(v.xload14.vm)
let iref_code[15] = i(v.xload15.vm)
let iref_code[16] = i(v.xload16.vm)
let iref_code[17] = i(v.xload17.vm)
let iref_code[18] = i(v.xload18.vm)
let iref_code[19] = i(v.xload19.vm)
let iref_code[20] = i(v.xload20.vm)
let iref_code[21] = i(v.xload21.vm)
let iref_code[22] = i(v.xload22.vm)
let iref_code[23] = i(v.xload23.vm)
let iref_code[24] = i(v.xload24.vm)
let iref_code[25] = i(v.xload25.vm)
let iref_code[26] = i(v.xload26.vm)
let iref_code[27] = i(v.xload27.vm)
let iref_code[28] = i(v.xload28.vm)
let iref_code[29] = i(v.xload29.vm)
let iref_code[30] = i(v.xload30.vm)
let iref_code[31] = i(v.xload31.vm)

* Check monotonicity, the largest step and each step against the end-point line
let monotonic = 1
let step_max = 0
let lsb = (iref_code[31] - iref_code[0]) / 31
let step_error = 0
let code = 1
while code < 32
  let step = iref_code[code] - iref_code[code - 1]
  if step <= 0
    let monotonic = 0
  end
  let step_pct = 100 * step / iref_code[code - 1]
  if step_pct > step_max
    let step_max = step_pct
  end
  let error_lsb = abs(step / lsb - 1)
  if error_lsb > step_error
    let step_error = error_lsb
  end
  let code = code + 1
end

* Compare the outputs at 0.5 V and 1.0 V across the load
let lo = vector(4)
let hi = vector(4)
let lo[0] = i(vrlo)
let lo[1] = i(vclo)
let lo[2] = i(volo)
let lo[3] = i(vmlo)
let hi[0] = i(vrhi)
let hi[1] = i(vchi)
let hi[2] = i(vohi)
let hi[3] = i(vmhi)
let change = 100 * abs(hi - lo) / abs(lo)
let load_change_pct = maximum(change)

* Report
let i0 = iref_code[0] * 1e6
let i12 = iref_code[12] * 1e6
let i31 = iref_code[31] * 1e6
let unit_ua = (iref_code[31] - iref_code[0]) / 31 * 1e6
let base_units = i0 / unit_ua
let ibc_ua = i(v.xla.vm) * 1e6
let ibota_ua = i(v.xlb.vm) * 1e6
let ibcmfb_ua = i(v.xlc.vm) * 1e6
let vcm_ratio = v(vfull) / v(vdd)
let iref_load_v = v(ifull)
let ibota_load_v = v(ofull)
echo "iref_ua = $&i0"
echo "iref_ua = $&i12"
echo "iref_ua = $&i31"
echo "iu_ua = $&unit_ua"
echo "base_units = $&base_units"
echo "dac_monotonic = $&monotonic"
echo "dac_step_max_pct = $&step_max"
echo "dac_step_error_lsb = $&step_error"
echo "ibc_ua = $&ibc_ua"
echo "ibota_ua = $&ibota_ua"
echo "ibcmfb_ua = $&ibcmfb_ua"
echo "vcm_ratio = $&vcm_ratio"
echo "iref_load_v = $&iref_load_v"
echo "ibota_load_v = $&ibota_load_v"
echo "load_change_pct = $&load_change_pct"
.endc
.end
