* poisevtc top level

.subckt poisevtc vinp vinn clk en trim0 trim1 trim2 trim3 trim4 outp outn sign vdd vss

* bias and trim
xbias en trim0 trim1 trim2 trim3 trim4 iref ibc ibota ibcmfb vcm_ref vdd vss bias

* input buffer
xfbnet vinp vinn inp inn bufp bufn vss fbnet
xota inp inn bufp bufn cmc ibota en vdd vss ota

* samplers and converter pair
xsampler bufp bufn capp capn trk trkb vdd vss sampler
xcore capp capn win en iref ibc donep donen vdd vss vtc_core

* arbiter and clocks
xarbiter donep donen win en outp outn sign vdd vss arbiter
xclockgen clk en trk trkb win vdd vss clockgen

* wire loads, estimated
* summing nodes, short runs beside the OTA
cw_inp inp vss 10f
cw_inn inn vss 10f
* buffer outputs to the samplers, across the core
cw_bufp bufp vss 40f
cw_bufn bufn vss 40f
* sampler outputs to the core's capacitor ports
cw_capp capp vss 5f
cw_capn capn vss 5f
* switch gate lines along the sampler, window line up to the core's edge
cw_trk trk vss 40f
cw_trkb trkb vss 40f
cw_win win vss 15f
* trimmed reference up to the core's edge
cw_iref iref vss 15f
* done lines to the arbiter
cw_donep donep vss 15f
cw_donen donen vss 15f
* pulse outputs to the pins
cw_outp outp vss 20f
cw_outn outn vss 20f
cw_sign sign vss 20f

.ends poisevtc
