poisevtc trim DAC line

vsup vdd 0 {vdd}

* One bias per trim code, iref loaded by a diode
* The model fit includes this same array, so the line that the model takes is the one judged here.
.include $ROOT/benches/bias_codes.sp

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

* Report
let i0 = iref_code[0] * 1e6
let i12 = iref_code[12] * 1e6
let i31 = iref_code[31] * 1e6
let unit_ua = lsb * 1e6
let base_units = i0 / unit_ua
echo "iref_ua = $&i0"
echo "iref_ua = $&i12"
echo "iref_ua = $&i31"
echo "iu_ua = $&unit_ua"
echo "base_units = $&base_units"
echo "dac_monotonic = $&monotonic"
echo "dac_step_max_pct = $&step_max"
echo "dac_step_error_lsb = $&step_error"

* Print the run's CPU time for the CI budget
shell cat /proc/$$/stat
.endc
.end
