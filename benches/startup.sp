bias start-up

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
save v(vcm3) i(vsup3) i(vsup4) i(v.xl1a.vm) i(v.xl2a.vm) i(v.xl3a.vm) i(v.xl4a.vm) v(x4.su) v(x1.pg) v(x2.pg) v(x3.pg) v(x4.pg)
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

wrdata startup.txt i(v.xl1a.vm) i(v.xl2a.vm) i(v.xl3a.vm) i(v.xl4a.vm) v(x4.su)

* Print the run's CPU time for the CI budget
shell cat /proc/$$/stat
.endc
.end
