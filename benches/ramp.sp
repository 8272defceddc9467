poisevtc stepped differential ramp

.include $ROOT/spice/poisevtc.spice
.include $ROOT/benches/harness.sp
.include $ROOT/benches/solver.sp

* one settling conversion at 0 mV, then -250 to +250 mV in 50 mV steps
* The run starts from the operating point, so one conversion is enough to
* leave the capacitors at the level that every later conversion starts from.
vinp vinp_src 0 pwl(0n 0.9000 374.5n 0.9000 375.5n 0.7750 874.5n 0.7750 875.5n 0.8000 1374.5n 0.8000 1375.5n 0.8250
+ 1874.5n 0.8250 1875.5n 0.8500 2374.5n 0.8500 2375.5n 0.8750 2874.5n 0.8750 2875.5n 0.9000 3374.5n 0.9000 3375.5n 0.9250
+ 3874.5n 0.9250 3875.5n 0.9500 4374.5n 0.9500 4375.5n 0.9750 4874.5n 0.9750 4875.5n 1.0000 5374.5n 1.0000 5375.5n 1.0250)
vinn vinn_src 0 pwl(0n 0.9000 374.5n 0.9000 375.5n 1.0250 874.5n 1.0250 875.5n 1.0000 1374.5n 1.0000 1375.5n 0.9750
+ 1874.5n 0.9750 1875.5n 0.9500 2374.5n 0.9500 2375.5n 0.9250 2874.5n 0.9250 2875.5n 0.9000 3374.5n 0.9000 3375.5n 0.8750
+ 3874.5n 0.8750 3875.5n 0.8500 4374.5n 0.8500 4375.5n 0.8250 4874.5n 0.8250 4875.5n 0.8000 5374.5n 0.8000 5375.5n 0.7750)

.save v(vdd) v(clk) v(xdut.trk) v(vinp_src) v(vinn_src) v(outp) v(outn) v(sign) i(vdd)
+ v(xdut.bufp) v(xdut.bufn) v(xdut.capp) v(xdut.capn) v(xdut.xcore.rsref)
.tran 0.1n 6.02u 0 {max_step}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run

* power over the eleven measured conversions
meas tran supply_avg avg i(vdd) from=0.5u to=6u
meas tran supply_volts avg v(vdd) from=0.5u to=6u
let power = -supply_avg * supply_volts * 1e6
echo "power_uw = $&power"

wrdata ramp.txt v(clk) v(xdut.trk) v(vinp_src) v(vinn_src) v(outp) v(outn) v(sign) v(xdut.bufp) v(xdut.bufn) v(xdut.capp) v(xdut.capn) v(xdut.xcore.rsref)

* Print the run's CPU time for the CI budget
shell cat /proc/$$/stat
.endc
.end
