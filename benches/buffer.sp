Input buffer closed-loop figures

.param vcm_in=0.9 vid_step=0.27
.param ib_ota=5u ib_cmfb=2u

vdd vdd 0 {vdd}

* bias currents and vcm_ref
iota_a vdd ibota_a {ib_ota}
icmfb_a vdd ibcmfb_a {ib_cmfb}
iota_t vdd ibota_t {ib_ota}
icmfb_t vdd ibcmfb_t {ib_cmfb}
vref vcm_ref 0 {0.65*vdd}

* static copy for the dc, ac and common-mode figures
vcm_a cm_a 0 {vcm_in}
vd vd 0 dc 0 ac 1
ep_a sp_a cm_a vd 0 0.5
en_a sn_a cm_a vd 0 -0.5
rsp_a sp_a vinp_a 100
rsn_a sn_a vinn_a 100
xfb_a vinp_a vinn_a inp_a inn_a outp_a outn_a 0 fbnet
xota_a inp_a inn_a outp_a outn_a cmc_a ibota_a vdd vdd 0 ota
xcm_a outp_a outn_a vcm_ref cmc_a ibcmfb_a vdd vdd 0 cmfb
xrsp_a outp_a lp_a 0 sky130_fd_pr__res_high_po W=1.41 L=63.8
xswp_a lp_a capp_a 0 sky130_fd_pr__res_high_po W=1.41 L=7.5
xcp_a capp_a 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=4
xrsn_a outn_a ln_a 0 sky130_fd_pr__res_high_po W=1.41 L=63.8
xswn_a ln_a capn_a 0 sky130_fd_pr__res_high_po W=1.41 L=7.5
xcn_a capn_a 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=4

* transient copy, input step then the sampler closes at 200 ns
vsp_t sp_t 0 pwl(0 {vcm_in} 10n {vcm_in} 11n {vcm_in+vid_step/2})
vsn_t sn_t 0 pwl(0 {vcm_in} 10n {vcm_in} 11n {vcm_in-vid_step/2})
rsp_t sp_t vinp_t 100
rsn_t sn_t vinn_t 100
vsupo vdd vddo_t 0
vsupc vdd vddc_t 0
xfb_t vinp_t vinn_t inp_t inn_t outp_t outn_t 0 fbnet
xota_t inp_t inn_t outp_t outn_t cmc_t ibota_t vdd vddo_t 0 ota
xcm_t outp_t outn_t vcm_ref cmc_t ibcmfb_t vdd vddc_t 0 cmfb

* sampler legs, series poly and a kit transmission gate into 2 pF
vtrk trk 0 pwl(0 0 200n 0 201n {vdd})
vtrkb trkb 0 pwl(0 {vdd} 200n {vdd} 201n 0)
xrsp_t outp_t lp_t 0 sky130_fd_pr__res_high_po W=1.41 L=63.8
xswnp lp_t trk capp_t 0 sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15
xswpp lp_t trkb capp_t vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35
xcp_t capp_t 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=4
xrsn_t outn_t ln_t 0 sky130_fd_pr__res_high_po W=1.41 L=63.8
xswnn ln_t trk capn_t 0 sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15
xswpn ln_t trkb capn_t vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35
xcn_t capn_t 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 m=4

* both capacitors start at the detector trip
.ic v(capp_t)={0.5*vdd} v(capn_t)={0.5*vdd}

.control
set noaskquit
save vd vinp_a vinn_a outp_a outn_a vcm_ref outp_t outn_t capp_t capn_t vsupo#branch vsupc#branch

* closed-loop gain from a small differential sweep
echo "buffer: dc gain"
dc vd -0.05 0.05 0.05
let vod = v(outp_a) - v(outn_a)
let gain = (vod[2] - vod[0])/0.1
let vocm_mv = 1000*((v(outp_a)[1] + v(outn_a)[1])/2 - v(vcm_ref)[1])
echo "gain_closed = $&gain"
echo "vocm_error_mv = $&vocm_mv"

* bandwidth at the buffer outputs with the sampler closed
echo "buffer: bandwidth"
ac dec 40 10k 1g
let hdb = db(v(outp_a) - v(outn_a))
let freq = real(frequency)
let npts = length(freq)
let target = hdb[0] - 3
let k = 0
let hit = -1
while k < npts - 1
  if hdb[k] >= target
    if hdb[k+1] < target
      let hit = k
      break
    end
  end
  let k = k + 1
end
if hit < 0
  echo "error: no -3 dB point below 1 GHz"
  quit 1
end
let x = (target - hdb[hit])/(hdb[hit+1] - hdb[hit])
let bw = freq[hit]*exp(x*ln(freq[hit+1]/freq[hit]))/1e6
echo "bw_mhz = $&bw"

* supply currents, then the sampler step
echo "buffer: sampler step"
tran 0.1n 420n
linearize
let i0 = 1500
let i1 = 1950
let iota_ua = 1e6*mean(i(vsupo)[i0,i1])
let icmfb_ua = 1e6*mean(i(vsupc)[i0,i1])
let vtarget = mean(v(outp_t)[i0,i1])
let vtargetn = mean(v(outn_t)[i0,i1])
let vstart = v(capp_t)[i0]
let vstartn = v(capn_t)[i0]

* read each capacitor 210 ns after the gate edge
let iend = 4105
let err = 100*(vtarget - v(capp_t)[iend])/(vtarget - vstart)
let errn = 100*(vtargetn - v(capn_t)[iend])/(vtargetn - vstartn)
echo "iota_ua = $&iota_ua"
echo "icmfb_ua = $&icmfb_ua"
echo "settle_err_pct = $&err"
echo "settle_err_n_pct = $&errn"
wrdata step.txt v(outp_t) v(outn_t) v(capp_t) v(capn_t)

* Print the run's CPU time for the CI budget
shell cat /proc/$$/stat
.endc
.end
