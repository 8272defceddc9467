poisevtc stepped differential ramp

.include $ROOT/spice/poisevtc.spice
.include $ROOT/benches/harness.sp

* three settling conversions at 0 mV, then -250 to +250 mV in 50 mV steps
vinp vinp_src 0 pwl(0n 0.9000 1374.5n 0.9000 1375.5n 0.7750 1874.5n 0.7750 1875.5n 0.8000 2374.5n 0.8000 2375.5n 0.8250
+ 2874.5n 0.8250 2875.5n 0.8500 3374.5n 0.8500 3375.5n 0.8750 3874.5n 0.8750 3875.5n 0.9000 4374.5n 0.9000 4375.5n 0.9250
+ 4874.5n 0.9250 4875.5n 0.9500 5374.5n 0.9500 5375.5n 0.9750 5874.5n 0.9750 5875.5n 1.0000 6374.5n 1.0000 6375.5n 1.0250)
vinn vinn_src 0 pwl(0n 0.9000 1374.5n 0.9000 1375.5n 1.0250 1874.5n 1.0250 1875.5n 1.0000 2374.5n 1.0000 2375.5n 0.9750
+ 2874.5n 0.9750 2875.5n 0.9500 3374.5n 0.9500 3375.5n 0.9250 3874.5n 0.9250 3875.5n 0.9000 4374.5n 0.9000 4375.5n 0.8750
+ 4874.5n 0.8750 4875.5n 0.8500 5374.5n 0.8500 5375.5n 0.8250 5874.5n 0.8250 5875.5n 0.8000 6374.5n 0.8000 6375.5n 0.7750)

.save v(vdd) v(clk) v(xdut.trk) v(vinp_src) v(vinn_src) v(outp) v(outn) v(sign) i(vdd)
+ v(xdut.bufp) v(xdut.bufn) v(xdut.capp) v(xdut.capn)
.tran 0.1n 7.02u

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run

* power over the eleven measured conversions
meas tran supply_avg avg i(vdd) from=1.5u to=7u
meas tran supply_volts avg v(vdd) from=1.5u to=7u
let power = -supply_avg * supply_volts * 1e6
echo "power_uw = $&power"

wrdata ramp.txt v(clk) v(xdut.trk) v(vinp_src) v(vinn_src) v(outp) v(outn) v(sign) v(xdut.bufp) v(xdut.bufn) v(xdut.capp) v(xdut.capn)
.endc
.end
