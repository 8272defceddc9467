poisevtc input offset

.include $ROOT/spice/poisevtc.spice
.include $ROOT/benches/harness.sp
.include $ROOT/benches/solver.sp

* 0 mV, then +100 mV
* The run starts from the operating point, where the capacitors already hold
* the input, so the zero-input conversion needs no settling conversion before it.
.param vcm_in=0.9
vinp vinp_src 0 pwl(0n {vcm_in} 374.5n {vcm_in} 375.5n {vcm_in+0.05})
vinn vinn_src 0 pwl(0n {vcm_in} 374.5n {vcm_in} 375.5n {vcm_in-0.05})

.save v(clk) v(xdut.trk) v(vinp_src) v(vinn_src) v(outp) v(outn) v(sign) v(xdut.xcore.rsref)
.tran 0.1n 1.02u 0 {max_step}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata offset.txt v(clk) v(xdut.trk) v(vinp_src) v(vinn_src) v(outp) v(outn) v(sign) v(xdut.xcore.rsref)

* Print the run's CPU time for the CI budget
shell cat /proc/$$/stat
.endc
.end
