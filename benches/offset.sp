poisevtc input offset

.include $ROOT/spice/poisevtc.spice
.include $ROOT/benches/harness.sp

* three settling conversions, then 0 mV and +100 mV
.param vcm_in=0.9
vinp vinp_src 0 pwl(0n {vcm_in} 1874.5n {vcm_in} 1875.5n {vcm_in+0.05})
vinn vinn_src 0 pwl(0n {vcm_in} 1874.5n {vcm_in} 1875.5n {vcm_in-0.05})

.save v(clk) v(xdut.trk) v(vinp_src) v(vinn_src) v(outp) v(outn) v(sign)
.tran 0.1n 2.52u

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata offset.txt v(clk) v(xdut.trk) v(vinp_src) v(vinn_src) v(outp) v(outn) v(sign)
.endc
.end
