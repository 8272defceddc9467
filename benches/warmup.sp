bias warm-up after power-up, enable and trim changes

* The reference current of the fourth conversion after an event, against its
* settled value. The clock is asynchronous to the event, so the first window
* may open at once; the fourth then opens 1.5 us after the event, and the sink
* sees the current of the 0.2 us before it. Each event is measured as the
* current averaged from 1.3 to 1.5 us after it.

.param tramp=1u ten=5u tstep=10u tback=20u tend=30u

* Steady supply for the enable and trim cases, a 1 us ramp with en tied high
vsup vdd 0 {vdd}
vramp vddr 0 pwl(0 0 {tramp} {vdd})
ven en 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})

* Trim pins: 12 to 28 (trim4 alone), 15 to 16 (every bit), 0 to 31 (every bit),
* each changed at tstep and changed back at tback, with 1 ns edges
vup up 0 pwl(0 0 {tstep} 0 {tstep+1n} {vdd} {tback} {vdd} {tback+1n} 0)
vdn dn 0 pwl(0 {vdd} {tstep} {vdd} {tstep+1n} 0 {tback} 0 {tback+1n} {vdd})

* Reference load: an nfet diode of the reference's size in vtc_core
.subckt load in vss
vm in d 0
xd d d vss vss sky130_fd_pr__nfet_01v8 W=12 L=4 nf=6
.ends

* bias ports: en trim0 trim1 trim2 trim3 trim4 iref ibc ibota ibcmfb vcm_ref vdd vss
xen en 0 0 vdd vdd 0 irefe ibce ibotae ibcmfbe vcme vdd 0 bias
xpw vddr 0 0 vddr vddr 0 irefp ibcp ibotap ibcmfbp vcmp vddr 0 bias
xa vdd 0 0 vdd vdd up irefa ibca ibotaa ibcmfba vcma vdd 0 bias
xb vdd dn dn dn dn up irefb ibcb ibotab ibcmfbb vcmb vdd 0 bias
xc vdd up up up up up irefc ibcc ibotac ibcmfbc vcmc vdd 0 bias
xle irefe 0 load
xlp irefp 0 load
xla irefa 0 load
xlb irefb 0 load
xlc irefc 0 load

.control
save i(v.xle.vm) i(v.xlp.vm) i(v.xla.vm) i(v.xlb.vm) i(v.xlc.vm)
tran 2n 30u 0 5n
let worst = 0

* Enable at 5 us and power-up (ramp ends at 1 us), settled from 25 to 30 us
meas tran fin_en avg i(v.xle.vm) from=25u to=30u
meas tran got_en avg i(v.xle.vm) from=6.3u to=6.5u
let err_en = 100*abs(got_en/fin_en - 1)
echo "warmup_enable_pct = $&err_en"
let worst = err_en
meas tran fin_pw avg i(v.xlp.vm) from=25u to=30u
meas tran got_pw avg i(v.xlp.vm) from=2.3u to=2.5u
let err_pw = 100*abs(got_pw/fin_pw - 1)
echo "warmup_powerup_pct = $&err_pw"
if err_pw > worst
  let worst = err_pw
end

* Trim changes at 10 us and back at 20 us, each against the current of the
* last 0.5 us before the next change
let wtrim = 0
meas tran a1f avg i(v.xla.vm) from=19.5u to=20u
meas tran a1g avg i(v.xla.vm) from=11.3u to=11.5u
meas tran a2f avg i(v.xla.vm) from=29.5u to=30u
meas tran a2g avg i(v.xla.vm) from=21.3u to=21.5u
meas tran b1f avg i(v.xlb.vm) from=19.5u to=20u
meas tran b1g avg i(v.xlb.vm) from=11.3u to=11.5u
meas tran b2f avg i(v.xlb.vm) from=29.5u to=30u
meas tran b2g avg i(v.xlb.vm) from=21.3u to=21.5u
meas tran c1f avg i(v.xlc.vm) from=19.5u to=20u
meas tran c1g avg i(v.xlc.vm) from=11.3u to=11.5u
meas tran c2f avg i(v.xlc.vm) from=29.5u to=30u
meas tran c2g avg i(v.xlc.vm) from=21.3u to=21.5u
let e_a1 = 100*abs(a1g/a1f - 1)
let e_a2 = 100*abs(a2g/a2f - 1)
let e_b1 = 100*abs(b1g/b1f - 1)
let e_b2 = 100*abs(b2g/b2f - 1)
let e_c1 = 100*abs(c1g/c1f - 1)
let e_c2 = 100*abs(c2g/c2f - 1)
echo "warmup_trim_12_28_pct = $&e_a1"
echo "warmup_trim_28_12_pct = $&e_a2"
echo "warmup_trim_15_16_pct = $&e_b1"
echo "warmup_trim_16_15_pct = $&e_b2"
echo "warmup_trim_0_31_pct = $&e_c1"
echo "warmup_trim_31_0_pct = $&e_c2"
foreach e $&e_a1 $&e_a2 $&e_b1 $&e_b2 $&e_c1 $&e_c2
  if $e > wtrim
    let wtrim = $e
  end
end
echo "warmup_trim_pct = $&wtrim"
if wtrim > worst
  let worst = wtrim
end
echo "warmup_pct = $&worst"
let iref_ua = fin_en*1e6
echo "iref_ua = $&iref_ua"

* Print the run's CPU time for the CI budget
shell cat /proc/$$/stat
.endc
.end
