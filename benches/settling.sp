poisevtc settling after full-scale jumps

.include $ROOT/spice/poisevtc.spice
.include $ROOT/benches/harness.sp
.include $ROOT/benches/solver.sp

* three settling conversions at 0 mV, then +250, +250, -250, +250, -250, -250 mV
* Each step lands just before tracking starts, the worst time for the buffer.
vinp vinp_src 0 pwl(0n 0.9000 1499.5n 0.9000 1500.5n 1.0250 2499.5n 1.0250 2500.5n 0.7750
+ 2999.5n 0.7750 3000.5n 1.0250 3499.5n 1.0250 3500.5n 0.7750)
vinn vinn_src 0 pwl(0n 0.9000 1499.5n 0.9000 1500.5n 0.7750 2499.5n 0.7750 2500.5n 1.0250
+ 2999.5n 1.0250 3000.5n 0.7750 3499.5n 0.7750 3500.5n 1.0250)

.save v(clk) v(xdut.trk) v(vinp_src) v(vinn_src) v(outp) v(outn) v(sign)
.tran 0.1n 4.52u 0 {max_step}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata settling.txt v(clk) v(xdut.trk) v(vinp_src) v(vinn_src) v(outp) v(outn) v(sign)

* Print the run's CPU time for the CI budget
shell cat /proc/$$/stat
.endc
.end
