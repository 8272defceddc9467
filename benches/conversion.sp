poisevtc one conversion at +100 mV

.include $ROOT/spice/poisevtc.spice
.include $ROOT/benches/harness.sp
.include $ROOT/benches/solver.sp

* three settling conversions at 0 mV, then +100 mV
vinp vinp_src 0 pwl(0n 0.9000 1374.5n 0.9000 1375.5n 0.9500)
vinn vinn_src 0 pwl(0n 0.9000 1374.5n 0.9000 1375.5n 0.8500)

.save v(clk) v(xdut.trk) v(xdut.win) v(xdut.capp) v(xdut.capn) v(xdut.xcore.detp) v(xdut.xcore.detn)
+ v(xdut.donep) v(xdut.donen) v(outp) v(outn) v(sign) v(vinp_src) v(vinn_src)
.tran 0.1n 2.02u 0 {max_step}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata conversion.txt v(clk) v(xdut.trk) v(xdut.win) v(xdut.capp) v(xdut.capn) v(xdut.xcore.detp) v(xdut.xcore.detn) v(xdut.donep) v(xdut.donen) v(outp) v(outn) v(sign) v(vinp_src) v(vinn_src)

* Print the run's CPU time for the CI budget
shell cat /proc/$$/stat
.endc
.end
