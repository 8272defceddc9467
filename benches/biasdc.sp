bias currents and trim DAC

vsup vdd 0 {vdd}

* NMOS diode load near the receiving blocks' reference diodes
.subckt load in vss
vm in d 0
xd d d vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
.ends

* One bias per trim code, iref loaded by a diode
x0 vdd 0 0 0 0 0 iref0 ibc0 ibota0 ibcmfb0 vcm0 vdd 0 bias
xl0 iref0 0 load
x1 vdd vdd 0 0 0 0 iref1 ibc1 ibota1 ibcmfb1 vcm1 vdd 0 bias
xl1 iref1 0 load
x2 vdd 0 vdd 0 0 0 iref2 ibc2 ibota2 ibcmfb2 vcm2 vdd 0 bias
xl2 iref2 0 load
x3 vdd vdd vdd 0 0 0 iref3 ibc3 ibota3 ibcmfb3 vcm3 vdd 0 bias
xl3 iref3 0 load
x4 vdd 0 0 vdd 0 0 iref4 ibc4 ibota4 ibcmfb4 vcm4 vdd 0 bias
xl4 iref4 0 load
x5 vdd vdd 0 vdd 0 0 iref5 ibc5 ibota5 ibcmfb5 vcm5 vdd 0 bias
xl5 iref5 0 load
x6 vdd 0 vdd vdd 0 0 iref6 ibc6 ibota6 ibcmfb6 vcm6 vdd 0 bias
xl6 iref6 0 load
x7 vdd vdd vdd vdd 0 0 iref7 ibc7 ibota7 ibcmfb7 vcm7 vdd 0 bias
xl7 iref7 0 load
x8 vdd 0 0 0 vdd 0 iref8 ibc8 ibota8 ibcmfb8 vcm8 vdd 0 bias
xl8 iref8 0 load
x9 vdd vdd 0 0 vdd 0 iref9 ibc9 ibota9 ibcmfb9 vcm9 vdd 0 bias
xl9 iref9 0 load
x10 vdd 0 vdd 0 vdd 0 iref10 ibc10 ibota10 ibcmfb10 vcm10 vdd 0 bias
xl10 iref10 0 load
x11 vdd vdd vdd 0 vdd 0 iref11 ibc11 ibota11 ibcmfb11 vcm11 vdd 0 bias
xl11 iref11 0 load
x12 vdd 0 0 vdd vdd 0 iref12 ibc12 ibota12 ibcmfb12 vcm12 vdd 0 bias
xl12 iref12 0 load
x13 vdd vdd 0 vdd vdd 0 iref13 ibc13 ibota13 ibcmfb13 vcm13 vdd 0 bias
xl13 iref13 0 load
x14 vdd 0 vdd vdd vdd 0 iref14 ibc14 ibota14 ibcmfb14 vcm14 vdd 0 bias
xl14 iref14 0 load
x15 vdd vdd vdd vdd vdd 0 iref15 ibc15 ibota15 ibcmfb15 vcm15 vdd 0 bias
xl15 iref15 0 load
x16 vdd 0 0 0 0 vdd iref16 ibc16 ibota16 ibcmfb16 vcm16 vdd 0 bias
xl16 iref16 0 load
x17 vdd vdd 0 0 0 vdd iref17 ibc17 ibota17 ibcmfb17 vcm17 vdd 0 bias
xl17 iref17 0 load
x18 vdd 0 vdd 0 0 vdd iref18 ibc18 ibota18 ibcmfb18 vcm18 vdd 0 bias
xl18 iref18 0 load
x19 vdd vdd vdd 0 0 vdd iref19 ibc19 ibota19 ibcmfb19 vcm19 vdd 0 bias
xl19 iref19 0 load
x20 vdd 0 0 vdd 0 vdd iref20 ibc20 ibota20 ibcmfb20 vcm20 vdd 0 bias
xl20 iref20 0 load
x21 vdd vdd 0 vdd 0 vdd iref21 ibc21 ibota21 ibcmfb21 vcm21 vdd 0 bias
xl21 iref21 0 load
x22 vdd 0 vdd vdd 0 vdd iref22 ibc22 ibota22 ibcmfb22 vcm22 vdd 0 bias
xl22 iref22 0 load
x23 vdd vdd vdd vdd 0 vdd iref23 ibc23 ibota23 ibcmfb23 vcm23 vdd 0 bias
xl23 iref23 0 load
x24 vdd 0 0 0 vdd vdd iref24 ibc24 ibota24 ibcmfb24 vcm24 vdd 0 bias
xl24 iref24 0 load
x25 vdd vdd 0 0 vdd vdd iref25 ibc25 ibota25 ibcmfb25 vcm25 vdd 0 bias
xl25 iref25 0 load
x26 vdd 0 vdd 0 vdd vdd iref26 ibc26 ibota26 ibcmfb26 vcm26 vdd 0 bias
xl26 iref26 0 load
x27 vdd vdd vdd 0 vdd vdd iref27 ibc27 ibota27 ibcmfb27 vcm27 vdd 0 bias
xl27 iref27 0 load
x28 vdd 0 0 vdd vdd vdd iref28 ibc28 ibota28 ibcmfb28 vcm28 vdd 0 bias
xl28 iref28 0 load
x29 vdd vdd 0 vdd vdd vdd iref29 ibc29 ibota29 ibcmfb29 vcm29 vdd 0 bias
xl29 iref29 0 load
x30 vdd 0 vdd vdd vdd vdd iref30 ibc30 ibota30 ibcmfb30 vcm30 vdd 0 bias
xl30 iref30 0 load
x31 vdd vdd vdd vdd vdd vdd iref31 ibc31 ibota31 ibcmfb31 vcm31 vdd 0 bias
xl31 iref31 0 load
xla ibc12 0 load
xlb ibota12 0 load
xlc ibcmfb12 0 load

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
let iref_code[0] = i(v.xl0.vm)
let iref_code[1] = i(v.xl1.vm)
let iref_code[2] = i(v.xl2.vm)
let iref_code[3] = i(v.xl3.vm)
let iref_code[4] = i(v.xl4.vm)
let iref_code[5] = i(v.xl5.vm)
let iref_code[6] = i(v.xl6.vm)
let iref_code[7] = i(v.xl7.vm)
let iref_code[8] = i(v.xl8.vm)
let iref_code[9] = i(v.xl9.vm)
let iref_code[10] = i(v.xl10.vm)
let iref_code[11] = i(v.xl11.vm)
let iref_code[12] = i(v.xl12.vm)
let iref_code[13] = i(v.xl13.vm)
let iref_code[14] = i(v.xl14.vm)
let iref_code[15] = i(v.xl15.vm)
let iref_code[16] = i(v.xl16.vm)
let iref_code[17] = i(v.xl17.vm)
let iref_code[18] = i(v.xl18.vm)
let iref_code[19] = i(v.xl19.vm)
let iref_code[20] = i(v.xl20.vm)
let iref_code[21] = i(v.xl21.vm)
let iref_code[22] = i(v.xl22.vm)
let iref_code[23] = i(v.xl23.vm)
let iref_code[24] = i(v.xl24.vm)
let iref_code[25] = i(v.xl25.vm)
let iref_code[26] = i(v.xl26.vm)
let iref_code[27] = i(v.xl27.vm)
let iref_code[28] = i(v.xl28.vm)
let iref_code[29] = i(v.xl29.vm)
let iref_code[30] = i(v.xl30.vm)
let iref_code[31] = i(v.xl31.vm)

* Check monotonicity and the largest step
let monotonic = 1
let step_max = 0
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
let vcm_ratio = v(vcm12) / v(vdd)
let iref_load_v = v(iref12)
let ibota_load_v = v(ibota12)
echo "iref_ua = $&i0"
echo "iref_ua = $&i12"
echo "iref_ua = $&i31"
echo "iu_ua = $&unit_ua"
echo "base_units = $&base_units"
echo "dac_monotonic = $&monotonic"
echo "dac_step_max_pct = $&step_max"
echo "ibc_ua = $&ibc_ua"
echo "ibota_ua = $&ibota_ua"
echo "ibcmfb_ua = $&ibcmfb_ua"
echo "vcm_ratio = $&vcm_ratio"
echo "iref_load_v = $&iref_load_v"
echo "ibota_load_v = $&ibota_load_v"
echo "load_change_pct = $&load_change_pct"
.endc
.end
