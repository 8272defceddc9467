OTA and common-mode loop stability

.param vcm_in=0.9

vdd vdd 0 {vdd}

* input source, 100 Ohm a side
vcm cm 0 {vcm_in}
rsp cm vinp 100
rsn cm vinn 100

* bias cells at the default code, one for each copy
xbias_c vdd 0 0 vdd vdd 0 iref_c ibc_c ibota_c ibcmfb_c vcm_ref vdd 0 bias
xbias_o vdd 0 0 vdd vdd 0 iref_o ibc_o ibota_o ibcmfb_o vcm_ref_o vdd 0 bias
xiref_o iref_o iref_o 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4
xibc_o ibc_o ibc_o 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=10
.nodeset v(xbias_c.ng)=0.49 v(xbias_o.ng)=0.49
.nodeset v(xbias_c.pg)={vdd-1.13} v(xbias_o.pg)={vdd-1.13}
.nodeset v(xbias_c.pc)={vdd-0.92} v(xbias_o.pc)={vdd-0.92}

* buffer with the sampler closed onto the converter capacitors, sinks on their dummies
xfb_c vinp vinn inp_c inn_c outp_c outn_c 0 fbnet
xota_c inp_c inn_c oap_c oan_c cmc_c ibota_c vdd vdd 0 ota
xcm_c outp_c outn_c vcm_ref cmc_c ibcmfb_c vdd vdd 0 cmfb
xsampler_c outp_c outn_c capp_c capn_c vdd 0 vdd 0 sampler
xcore_c capp_c capn_c 0 vdd iref_c ibc_c donep_c donen_c vdd 0 vtc_core

* buffer with the sampler open, wire load only
xfb_o vinp vinn inp_o inn_o outp_o outn_o 0 fbnet
xota_o inp_o inn_o oap_o oan_o cmc_o ibota_o vdd vdd 0 ota
xcm_o outp_o outn_o vcm_ref_o cmc_o ibcmfb_o vdd vdd 0 cmfb
cwp_o outp_o 0 50f
cwn_o outn_o 0 50f

* loop breaks at the OTA outputs
* Each output has a series voltage injection and a shunt current injection (Tian's method), so the
* loading of the OTA by fbnet, cmfb and the sampler is kept at every frequency.
vinjp_c outp_c jp_c dc 0 ac 0
vretp_c jp_c oap_c dc 0
iinjp_c 0 outp_c dc 0 ac 0
vinjn_c outn_c jn_c dc 0 ac 0
vretn_c jn_c oan_c dc 0
iinjn_c 0 outn_c dc 0 ac 0
vinjp_o outp_o jp_o dc 0 ac 0
vretp_o jp_o oap_o dc 0
iinjp_o 0 outp_o dc 0 ac 0
vinjn_o outn_o jn_o dc 0 ac 0
vretn_o jn_o oan_o dc 0
iinjn_o 0 outn_o dc 0 ac 0

.control
set noaskquit

echo "stability: operating point"
op
print v(outp_c) v(outn_c) v(cmc_c) v(outp_o) v(outn_o) v(cmc_o)

* differential, voltage injection
alter @vinjp_c[acmag] = 1
alter @vinjn_c[acmag] = 1
alter @vinjn_c[acphase] = 180
alter @vinjp_o[acmag] = 1
alter @vinjn_o[acmag] = 1
alter @vinjn_o[acphase] = 180
ac dec 40 10k 3g
let tv_dm_c = -(v(oap_c) - v(oan_c))/(v(outp_c) - v(outn_c))
let tv_dm_o = -(v(oap_o) - v(oan_o))/(v(outp_o) - v(outn_o))
set p_dmv = $curplot

* differential, current injection
alter @vinjp_c[acmag] = 0
alter @vinjn_c[acmag] = 0
alter @vinjp_o[acmag] = 0
alter @vinjn_o[acmag] = 0
alter @iinjp_c[acmag] = 1
alter @iinjn_c[acmag] = 1
alter @iinjn_c[acphase] = 180
alter @iinjp_o[acmag] = 1
alter @iinjn_o[acmag] = 1
alter @iinjn_o[acphase] = 180
ac dec 40 10k 3g
let ir_c = i(vretp_c) - i(vretn_c)
let ir_o = i(vretp_o) - i(vretn_o)
let ti_dm_c = ir_c/(2 - ir_c)
let ti_dm_o = ir_o/(2 - ir_o)
set p_dmi = $curplot

* common mode, voltage injection
alter @iinjp_c[acmag] = 0
alter @iinjn_c[acmag] = 0
alter @iinjp_o[acmag] = 0
alter @iinjn_o[acmag] = 0
alter @vinjp_c[acmag] = 1
alter @vinjn_c[acmag] = 1
alter @vinjn_c[acphase] = 0
alter @vinjp_o[acmag] = 1
alter @vinjn_o[acmag] = 1
alter @vinjn_o[acphase] = 0
ac dec 40 10k 3g
let tv_cm_c = -(v(oap_c) + v(oan_c))/(v(outp_c) + v(outn_c))
let tv_cm_o = -(v(oap_o) + v(oan_o))/(v(outp_o) + v(outn_o))
set p_cmv = $curplot

* common mode, current injection
alter @vinjp_c[acmag] = 0
alter @vinjn_c[acmag] = 0
alter @vinjp_o[acmag] = 0
alter @vinjn_o[acmag] = 0
alter @iinjp_c[acmag] = 1
alter @iinjn_c[acmag] = 1
alter @iinjn_c[acphase] = 0
alter @iinjp_o[acmag] = 1
alter @iinjn_o[acmag] = 1
alter @iinjn_o[acphase] = 0
ac dec 40 10k 3g
let jr_c = i(vretp_c) + i(vretn_c)
let jr_o = i(vretp_o) + i(vretn_o)
let ti_cm_c = jr_c/(2 - jr_c)
let ti_cm_o = jr_o/(2 - jr_o)

* combine the two injections into the loop gain
let tvd = {$p_dmv}.tv_dm_c
let tid = {$p_dmi}.ti_dm_c
let t_dm_c = (tvd*tid - 1)/(tvd + tid + 2)
let tvd = {$p_dmv}.tv_dm_o
let tid = {$p_dmi}.ti_dm_o
let t_dm_o = (tvd*tid - 1)/(tvd + tid + 2)
let tvc = {$p_cmv}.tv_cm_c
let t_cm_c = (tvc*ti_cm_c - 1)/(tvc + ti_cm_c + 2)
let tvc = {$p_cmv}.tv_cm_o
let t_cm_o = (tvc*ti_cm_o - 1)/(tvc + ti_cm_o + 2)

let mag_dm_c = mag(t_dm_c)
let mag_dm_o = mag(t_dm_o)
let mag_cm_c = mag(t_cm_c)
let mag_cm_o = mag(t_cm_o)
let ph_dm_c = 180/pi*cph(t_dm_c)
let ph_dm_o = 180/pi*cph(t_dm_o)
let ph_cm_c = 180/pi*cph(t_cm_c)
let ph_cm_o = 180/pi*cph(t_cm_o)
let db_dm_c = db(t_dm_c)
let db_dm_o = db(t_dm_o)
let db_cm_c = db(t_cm_c)
let db_cm_o = db(t_cm_o)
wrdata loopgain.txt db_dm_c ph_dm_c db_dm_o ph_dm_o db_cm_c ph_cm_c db_cm_o ph_cm_o

* measure each loop, sampler closed then open
let freq = real(frequency)
let npts = length(freq)
foreach case c o
  echo "stability: sampler $case"
  foreach loop dm cm
    let gmag = db_{$loop}_{$case}
    let gph = ph_{$loop}_{$case}

    * find the last downward crossing of 0 dB
    let k = npts - 2
    let hit = -1
    while k >= 0
      if gmag[k] >= 0
        if gmag[k+1] < 0
          let hit = k
          break
        end
      end
      let k = k - 1
    end
    if hit < 0
      echo "error: the $loop loop gain never crosses 0 dB"
      quit 1
    end

    * interpolate frequency on a log axis and phase linearly
    let x = -gmag[hit]/(gmag[hit+1] - gmag[hit])
    let ugf_mhz = freq[hit]*exp(x*ln(freq[hit+1]/freq[hit]))/1e6
    let pm = 180 + gph[hit] + x*(gph[hit+1] - gph[hit])
    let lg = gmag[0]
    echo "pm_{$loop}_deg = $&pm"
    echo "ugf_{$loop}_mhz = $&ugf_mhz"
    echo "loopgain_{$loop}_db = $&lg"
  end
end

* Print the run's CPU time for the CI budget
shell cat /proc/$$/stat
.endc
.end
