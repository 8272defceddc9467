bias currents at the default code

vsup vdd 0 {vdd}

* Code 12 with every output loaded by a diode
.subckt diode_load in vss
vm in d 0
xd d d vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
.ends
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
let i12 = i(v.xld.vm) * 1e6
let ibc_ua = i(v.xla.vm) * 1e6
let ibota_ua = i(v.xlb.vm) * 1e6
let ibcmfb_ua = i(v.xlc.vm) * 1e6
let vcm_ratio = v(vfull) / v(vdd)
let iref_load_v = v(ifull)
let ibota_load_v = v(ofull)
echo "iref_ua = $&i12"
echo "ibc_ua = $&ibc_ua"
echo "ibota_ua = $&ibota_ua"
echo "ibcmfb_ua = $&ibcmfb_ua"
echo "vcm_ratio = $&vcm_ratio"
echo "iref_load_v = $&iref_load_v"
echo "ibota_load_v = $&ibota_load_v"
echo "load_change_pct = $&load_change_pct"

* Print the run's CPU time for the CI budget
shell cat /proc/$$/stat
.endc
.end
