* poisevtc bench surroundings

* inputs through the source resistance
.param rsource=100
rsourcep vinp_src vinp {rsource}
rsourcen vinn_src vinn {rsource}

* trim pins from a code
.param trim_code=12
vtrim4 trim4 0 {vdd*floor(trim_code/16)}
vtrim3 trim3 0 {vdd*(floor(trim_code/8)-2*floor(trim_code/16))}
vtrim2 trim2 0 {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
vtrim1 trim1 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
vtrim0 trim0 0 {vdd*(trim_code-2*floor(trim_code/2))}

* supply and enable
vdd vdd 0 {vdd}
ven en 0 {vdd}

* clock, 2 MHz, through a kit inverter; high tracks, low converts
* track_time moves the rising edge of clk, so the sampling instant stays at 250 ns
.param track_time=250n
vclock clock_src 0 pulse(0 {vdd} 250n 1n 1n {499n-track_time} 500n)
xclock clock_src 0 0 vdd vdd clk sky130_fd_sc_hd__inv_1

* macro
xdut vinp vinn clk en trim0 trim1 trim2 trim3 trim4 outp outn sign vdd 0 poisevtc

* time-to-digital converter inputs
xloadp outp 0 0 vdd vdd loadp sky130_fd_sc_hd__buf_2
xloadn outn 0 0 vdd vdd loadn sky130_fd_sc_hd__buf_2
xloads sign 0 0 vdd vdd loads sky130_fd_sc_hd__buf_2
cloadp outp 0 30f
cloadn outn 0 30f
cloads sign 0 30f
