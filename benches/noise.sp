poisevtc input-referred noise estimate

* front end: buffer and closed sampler into the capacitors, sinks on their dummies
xbiasf enf trimf0 trimf1 trimf2 trimf3 trimf4 ireff ibcf ibotaf ibcmfbf vcmf vdd 0 bias
vsourcep vinp_src 0 dc 0.9 ac 1
vsourcen vinn_src 0 dc 0.9
rsourcep vinp_src vinpf 100
rsourcen vinn_src vinnf 100
xfbnetf vinpf vinnf inpf innf bufpf bufnf 0 fbnet
xotaf inpf innf bufpf bufnf cmcf ibotaf enf vdd 0 ota
xcmfbf bufpf bufnf vcmf cmcf ibcmfbf enf vdd 0 cmfb
xsamplerf bufpf bufnf cappf capnf vdd 0 vdd 0 sampler
xcoref cappf capnf 0 enf ireff ibcf donepf donenf vdd 0 vtc_core
venf enf 0 {vdd}
vtrimf4 trimf4 0 0
vtrimf3 trimf3 0 {vdd}
vtrimf2 trimf2 0 {vdd}
vtrimf1 trimf1 0 0
vtrimf0 trimf0 0 0

* sinks: both steered onto capacitor nodes held at vcm_ref
xbiass ens trims0 trims1 trims2 trims3 trims4 irefs ibcs ibotas ibcmfbs vcms vdd 0 bias
xcores capps capns vdd ens irefs ibcs doneps donens vdd 0 vtc_core
vholdp capps 0 dc {0.65*vdd} ac 1
vholdn capns 0 dc {0.65*vdd}
hdifference difference 0 poly(2) vholdp vholdn 0 1 -1
hsum sum 0 poly(2) vholdp vholdn 0 1 1
rotas ibotas 0 100k
rcmfbs ibcmfbs 0 100k
vens ens 0 {vdd}
vtrims4 trims4 0 0
vtrims3 trims3 0 {vdd}
vtrims2 trims2 0 {vdd}
vtrims1 trims1 0 0
vtrims0 trims0 0 0

* detector: its input held at the trip while the first stage is enabled
* The copy has no bias, since its sinks discharge into the held nodes and
* only the detector's own noise is measured.
xcored trip capnd vdd end 0 0 donepd donend vdd 0 vtc_core
vtrip trip 0 dc {0.5*vdd} ac 1
vholdd capnd 0 dc {0.65*vdd}
vend end 0 {vdd}

* done lines held low, so both sinks stay on their capacitors and the detector stays enabled
vdonesp doneps 0 0
vdonesn donens 0 0
vdonedp donepd 0 0
vdonedn donend 0 0

* beta multipliers start on their running branch
.nodeset v(xbiasf.ng)=0.49 v(xbiass.ng)=0.49
.nodeset v(xbiasf.pg)={vdd-1.13} v(xbiass.pg)={vdd-1.13}
.nodeset v(xbiasf.pc)={vdd-0.92} v(xbiass.pc)={vdd-0.92}

vdd vdd 0 {vdd}
rtemperature vdd 0 1meg
.csparam supply = {vdd}

.control
let boltzmann = 1.380649e-23

* operating point: temperature, sink current, vcm
op
set point = $curplot
setplot const
let kelvin = {$point}.@rtemperature[temp] + 273.15
let isink = -{$point}.i(vholdp)
let vcm = {$point}.v(capps)
let isink_ua = isink * 1e6
let steering = {$point}.v(xcores.onp) - {$point}.v(xcores.offp)
echo "isink_ua = $&isink_ua"
echo "steering_v = $&steering"

* capacitance on a capacitor node at vcm_ref, MIM, detector gate and junctions
ac lin 1 1meg 1meg
set point = $curplot
setplot const
let capacitor = abs(imag({$point}.i(vholdp)))/(2*pi*1e6)
let capacitor_pf = capacitor*1e12
echo "capacitor_pf = $&capacitor_pf"

* front end sampled onto the capacitors, grid point 50 at 316 kHz
noise v(cappf, capnf) vsourcep dec 20 1k 1g
set integrated = $curplot
setplot previous
set spectrum = $curplot
setplot const
let gain_a = {$spectrum}.onoise_spectrum[0] / {$spectrum}.inoise_spectrum[0]
let white = {$spectrum}.onoise_spectrum[50]
let sampled = {$integrated}.onoise_total / gain_a
let ktc = sqrt(2 * boltzmann * kelvin / capacitor) / gain_a
let frontend = sqrt(sampled^2 - ktc^2)
let bandwidth = ({$integrated}.onoise_total / white)^2 / 1e6
let frontend_uv = frontend * 1e6
let ktc_uv = ktc * 1e6
echo "buffer_gain_a = $&gain_a"
echo "noise_bw_mhz = $&bandwidth"
echo "frontend_uv = $&frontend_uv"
echo "ktc_uv = $&ktc_uv"

* find the detector trip on a 5 mV grid from 1.2 V down
* Every dc sweep point falls back to gmin stepping in this circuit, so the
* crossing is found by bisection with one operating point a step. The two grid
* points around it are then interpolated, as meas does on a swept curve.
let level = supply * 0.5
let low = 0
let high = 120
let low_found = 0
let high_found = 0
let count = 0
while high - low > 1 & count < 10
  let middle = floor((low + high) / 2)
  alter vtrip dc = 1.2 - 0.005 * middle
  op
  set point = $curplot
  setplot const
  let detector_middle = {$point}.v(xcored.detp)
  if detector_middle < level
    let low = middle
    let detector_low = detector_middle
    let low_found = 1
  else
    let high = middle
    let detector_high = detector_middle
    let high_found = 1
  end
  let count = count + 1
end
if low_found = 0 | high_found = 0 | high - low > 1
  echo "error: the detector does not trip between 1.2 and 0.6 V"
  quit 1
end
let trip_low = 1.2 - 0.005 * low
let trip_high = 1.2 - 0.005 * high
let trip = trip_low + (level - detector_low) * (trip_high - trip_low) / (detector_high - detector_low)
alter vtrip dc = trip
echo "trip_v = $&trip"

* detector first stage, output noise over its own gain
noise v(xcored.detp) vtrip dec 20 1k 10g
set integrated = $curplot
setplot previous
set spectrum = $curplot
setplot const
let detector_gain = {$spectrum}.onoise_spectrum[0] / {$spectrum}.inoise_spectrum[0]
let detector_one = {$integrated}.onoise_total / detector_gain
let detector = sqrt(2) * detector_one / gain_a
let detector_one_uv = detector_one * 1e6
let detector_uv = detector * 1e6
echo "detector_gain = $&detector_gain"
echo "detector_one_uv = $&detector_one_uv"
echo "detector_uv = $&detector_uv"

* sinks and the current common to both, over the full band
noise v(difference) vholdp dec 20 1k 1g
setplot previous
set difference = $curplot
noise v(sum) vholdp dec 20 1k 1g
setplot previous
set sum = $curplot
setplot const
let frequency = {$difference}.frequency
let difference_spectrum = {$difference}.onoise_spectrum
let common_spectrum = sqrt(abs({$sum}.onoise_spectrum^2 - difference_spectrum^2)) / 2
let step = frequency[1, length(frequency) - 1] - frequency[0, length(frequency) - 2]

* own noise of each sink, integrated over its ramp
* Integrating a current for a time T passes it with the weight T^2 sinc^2(pi f T).
let ramp_time = capacitor * (vcm - trip) / isink
let argument = pi * frequency * ramp_time
let density = difference_spectrum^2 * (ramp_time * sin(argument) / argument)^2
let lower = density[0, length(density) - 2]
let upper = density[1, length(density) - 1]
let trapezoids = step * (lower + upper) / 2
let sink = sqrt(mean(trapezoids) * length(trapezoids)) / capacitor / gain_a
let ramp_ns = ramp_time * 1e9
let sink_uv = sink * 1e6
echo "ramp_ns = $&ramp_ns"
echo "sink_uv = $&sink_uv"

* common current from the reference, trim DAC and gate line, at +250 mV
* Only the later side integrates it between the two trips, so its weight uses that interval.
let separation = gain_a * 0.25 * capacitor / isink
let argument = pi * frequency * separation
let density = common_spectrum^2 * (separation * sin(argument) / argument)^2
let lower = density[0, length(density) - 2]
let upper = density[1, length(density) - 1]
let trapezoids = step * (lower + upper) / 2
let gateline = sqrt(mean(trapezoids) * length(trapezoids)) / capacitor / gain_a
let separation_ns = separation * 1e9
let gateline_uv = gateline * 1e6
echo "separation_ns = $&separation_ns"
echo "gateline_uv = $&gateline_uv"

* total, an estimate because the circuit is clocked
echo "noise: input_uv is an estimate from .noise, since ngspice has no periodic noise analysis"
let total = sqrt(sampled^2 + detector^2 + sink^2 + gateline^2)
let input_uv = total * 1e6
echo "input_uv = $&input_uv"

* Print the run's CPU time for the CI budget
shell cat /proc/$$/stat
.endc
.end
