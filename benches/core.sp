vtc_core conversions through the sampler

.param fine = 0
.param margins = 0
.param settle = 3
.param iref_ua = 19.2
.param buffer = 0.88
.param vcm = {0.65*vdd}
.csparam vsupply = {vdd}
.csparam finesweep = {fine}
.csparam marginprobes = {margins}
.csparam settling = {settle}

* Keep reltol at 1e-5, because the default lets the ramp integration error
* move the gain by more than 1% and scatter the time difference by 10 ps.
.options method=gear reltol=1e-5

* Supplies, core supply kept apart for its current
vdd vdd 0 {vdd}
vss vss 0 0
vcore vddcore 0 {vdd}

* Bias currents, switched on at the start as after enable
iiref vdd iref dc {iref_ua*1u} pwl(0 0 10n {iref_ua*1u})
iirefac vdd iref dc 0 ac 1
iibc vdd ibc dc 2u pwl(0 0 10n 2u)

* Macro input steps of 50 mV from -250 to +250 mV, each changed 100 ns before its track phase
vcoarse coarse 0 pwl(0 -250m 499n -250m 500n -200m 999n -200m 1000n -150m 1499n -150m 1500n
+ -100m 1999n -100m 2000n -50m 2499n -50m 2500n 0m 2999n 0m 3000n 50m 3499n 50m 3500n 100m
+ 3999n 100m 4000n 150m 4499n 150m 4500n 200m 4999n 200m 5000n 250m) td={settle*500n - 100n}

* Fine steps around zero, selected with fine=1 for the run at 1.62 V, 85 C
* and high passives that looks for a step in the time difference.
vfine finestep 0 pwl(0 -10m 499n -10m 500n -9m 999n -9m 1000n -8m 1499n -8m 1500n -7m
+ 1999n -7m 2000n -6m 2499n -6m 2500n -5m 2999n -5m 3000n -4m 3499n -4m 3500n -3m
+ 3999n -3m 4000n -2m 4499n -2m 4500n -1m 4999n -1m 5000n 0 5499n 0 5500n 1m
+ 5999n 1m 6000n 2m 6499n 2m 6500n 3m 6999n 3m 7000n 4m 7499n 4m 7500n 5m
+ 7999n 5m 8000n 6m 8499n 6m 8500n 7m 8999n 7m 9000n 8m 9499n 8m 9500n 9m
+ 9999n 9m 10000n 10m) td={settle*500n - 100n}
bdiff diff 0 v = fine*v(finestep) + (1 - fine)*v(coarse)

* Buffer outputs at vcm_ref plus and minus half the input times the buffer gain, 100 Ohm a side
bsrcp srcp 0 v = vcm + 0.5*buffer*v(diff)
bsrcn srcn 0 v = vcm - 0.5*buffer*v(diff)
rsrcp srcp bufp 100
rsrcn srcn bufn 100

* Clock phases, 1 ns edges, 2 ns non-overlap, through kit drivers
vtrk trkin 0 pulse({vdd} 0 248n 1n 1n 250n 500n)
vwin winin 0 pulse(0 {vdd} 251n 1n 1n 244n 500n)
xtrk trkin vss vss vdd vdd trk sky130_fd_sc_hd__buf_2
xtrkb trkin vss vss vdd vdd trkb sky130_fd_sc_hd__inv_2
xwin winin vss vss vdd vdd win sky130_fd_sc_hd__buf_2

* Device under test

* Sampler legs as in the macro, kit devices in the bench so the core stays the only cell
xswnp bufp trk midp vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xswpp midp trkb bufp vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrsp capp midp vss sky130_fd_pr__res_high_po_0p35 L=8.5
xswnn bufn trk midn vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xswpn midn trkb bufn vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrsn capn midn vss sky130_fd_pr__res_high_po_0p35 L=8.5
xcore capp capn win vdd iref ibc donep donen vddcore vss vtc_core

* Arbiter inputs and wire
xloadp donep vdd vss vss vdd vdd arbp sky130_fd_sc_hd__nand2_1
xloadn donen vdd vss vss vdd vdd arbn sky130_fd_sc_hd__nand2_1
cwirep donep 0 10f
cwiren donen 0 10f

.control
set noaskquit
save v(capp) v(capn) v(srcp) v(srcn) v(win) v(trk) v(donep) v(donen) i(vcore)
+ v(xcore.onp) v(xcore.onn) v(xcore.offp) v(xcore.detp) v(xcore.detn)
+ v(xcore.sdp) v(xcore.sdn) v(xcore.rsp) v(xcore.rsn) v(xcore.cdp) v(xcore.cdn) v(xcore.ngate)

* Probe the devices only on the schematic, where they keep their names
if marginprobes > 0
  save @m.xcore.xmskp.msky130_fd_pr__nfet_01v8[vdsat] @m.xcore.xmskn.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xcore.xmcsp.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xcore.xmcsn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  save @m.xcore.xmskp.msky130_fd_pr__nfet_01v8[id]
end

* Pick the step list
echo "fine sweep = $&finesweep"
let period = 500n
let settle = settling
if finesweep > 0
  let steps = 21
  let inputs = vector(steps) - 10
else
  let steps = 11
  let inputs = 50*vector(steps) - 250
end
let conversions = settle + steps
let tstop = conversions*period
let half = vsupply/2

* Run all conversions
* Find the gate-line pole from the reference current to the sink current
op
ac dec 40 10k 100meg
let line = vdb(xcore.rsp)
let flat = line[0] - 3
meas ac pole_hz when line=flat fall=1
let pole_mhz = pole_hz/1e6
echo "gateline_pole_mhz = $&pole_mhz"

echo "running $&conversions conversions"
tran 0.05n $&tstop 0 0.2n
wrdata core_wave.txt v(capp) v(capn) v(win) v(donep) v(donen) v(xcore.onp) v(xcore.offp) v(xcore.detp) v(xcore.sdp) v(xcore.cdp) v(xcore.ngate) v(trk)

* Build the saturation margins of sinks and cascodes
if marginprobes > 0
  let msinkp = v(xcore.sdp) - v(xcore.rsp) - @m.xcore.xmskp.msky130_fd_pr__nfet_01v8[vdsat]
  let msinkn = v(xcore.sdn) - v(xcore.rsn) - @m.xcore.xmskn.msky130_fd_pr__nfet_01v8[vdsat]
  let mcascp = v(xcore.cdp) - v(xcore.sdp) - @m.xcore.xmcsp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let mcascn = v(xcore.cdn) - v(xcore.sdn) - @m.xcore.xmcsn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let idp = @m.xcore.xmskp.msky130_fd_pr__nfet_01v8[id]
end
let errp = v(capp) - v(srcp)
let errn = v(capn) - v(srcn)

* Take the drop across the sink's degeneration as its current
let sinkdrop = v(xcore.rsp)

* Measure each conversion after the settling ones
let dt = vector(steps)
let trip_max_ns = 0
let sink_margin_mv = 1e3
let casc_margin_mv = 1e3
let track_err_mv = 0
let missing = 0
let k = 0
while k < steps
  let tstart = (settle + k)*period
  let twin0 = tstart + 240n
  let tend = tstart + 497n
  let ttrack = tstart + 247.9n

  * Find both trips after the window edge and both steering instants
  let tp = -1
  let tn = -1
  let sp = -1
  let sn = -1
  meas tran tp trig v(win) val=$&half rise=1 td=$&twin0 targ v(donep) val=$&half rise=1 td=$&twin0
  meas tran tn trig v(win) val=$&half rise=1 td=$&twin0 targ v(donen) val=$&half rise=1 td=$&twin0
  meas tran sp when v(xcore.onp)=$&half fall=1 from=$&twin0 to=$&tend
  meas tran sn when v(xcore.onn)=$&half fall=1 from=$&twin0 to=$&tend
  if tp < 0 | tn < 0 | sp < 0 | sn < 0 | tp > 245n | tn > 245n
    let missing = missing + 1
  end
  let dt[k] = (tp - tn)*1e12
  let dtk = dt[k]
  let vink = inputs[k]
  echo "input_mv = $&vink"
  echo "dt_ps = $&dtk"
  let trip_max_ns = max(trip_max_ns, 1e9*max(tp, tn))

  * Take margins at the steering instants
  if marginprobes > 0
    meas tran msp find msinkp at=$&sp
    meas tran msn find msinkn at=$&sn
    meas tran mcp find mcascp at=$&sp
    meas tran mcn find mcascn at=$&sn
    let sink_margin_mv = min(sink_margin_mv, 1e3*min(msp, msn))
    let casc_margin_mv = min(casc_margin_mv, 1e3*min(mcp, mcn))
  end

  * Take the tracking error at the end of tracking
  meas tran ep find errp at=$&ttrack
  meas tran en find errn at=$&ttrack
  let track_err_mv = max(track_err_mv, 1e3*max(abs(ep), abs(en)))
  let k = k + 1
end

* Find the smallest and largest step between neighbours
let step_min_ps = 1e6
let step_max_ps = -1e6
let k = 1
while k < steps
  let step = (dt[k] - dt[k-1])/(inputs[k] - inputs[k-1])
  let step_min_ps = min(step_min_ps, step)
  let step_max_ps = max(step_max_ps, step)
  let k = k + 1
end

* Fit the time difference against the input
let xm = mean(inputs)
let ym = mean(dt)
let gain_ps_per_mv = mean((inputs - xm)*(dt - ym))/mean((inputs - xm)^2)
let offset_ps = ym - gain_ps_per_mv*xm
let fit_dev_ps = maximum(abs(dt - offset_ps - gain_ps_per_mv*inputs))
let linearity_pct = 100*fit_dev_ps/abs(gain_ps_per_mv*(maximum(inputs) - minimum(inputs)))

* Take sink and core currents over the measured periods
let tfrom = settle*period
let tsink = tfrom + 200n
if marginprobes > 0
  meas tran isink avg idp from=$&tfrom to=$&tsink
  let isink_ua = isink*1e6
  echo "isink_ua = $&isink_ua"
end
meas tran icore avg i(vcore) from=$&tfrom to=$&tstop
let icore_ua = -icore*1e6

* Compare the sink current of the first two measured conversions with the last
let tlast = tstop - period
let tlast_end = tlast + 240n
meas tran isettled avg sinkdrop from=$&tlast to=$&tlast_end
let k = 0
while k < 2
  let twarm = (settle + k)*period
  let twarm_end = twarm + 240n
  meas tran iwarm avg sinkdrop from=$&twarm to=$&twarm_end
  let warmup_pct = 100*(iwarm - isettled)/isettled
  let conversion = settle + k + 1
  echo "warmup_conversion = $&conversion"
  echo "warmup_pct = $&warmup_pct"
  let k = k + 1
end

echo "gain_ps_per_mv = $&gain_ps_per_mv"
echo "offset_ps = $&offset_ps"
echo "fit_dev_ps = $&fit_dev_ps"
echo "linearity_pct = $&linearity_pct"
echo "step_min_ps_per_mv = $&step_min_ps"
echo "step_max_ps_per_mv = $&step_max_ps"
echo "trip_max_ns = $&trip_max_ns"
if marginprobes > 0
  echo "sink_margin_mv = $&sink_margin_mv"
  echo "casc_margin_mv = $&casc_margin_mv"
end
echo "track_err_mv = $&track_err_mv"
echo "icore_ua = $&icore_ua"
echo "missing_pulses = $&missing"

* Print the run's CPU time for the CI budget
shell cat /proc/$$/stat
.endc

.end
