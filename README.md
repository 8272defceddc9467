# poisevtc

poisevtc is a differential voltage-to-time front end for the baseband ADC of a SKY130 low-IF receiver. It samples the channel filter's output at 2 MS/s and gives two pulses whose rising edges are 40 ps apart for each mV of differential input. A fully differential buffer drives two 2 pF sampling capacitors through transmission gates. When the clock falls, each capacitor is discharged by a matched, cascoded 50 uA sink until an inverter detector trips, so the time difference is C times the differential input over I. Each side's done latch steers its own sink back to a dummy as soon as it trips, so a sink never stops and never leaves saturation, and neither side disturbs the other while it is still converting. An arbiter gives the sign, and a 5-bit trim of the sink current sets the gain in production.

```
 vinp ─┬─ fbnet ─┬─ ota ─┬─ sampler ── capp ─┬─ vtc_core ── donep ─┬─ arbiter ── outp
 vinn ─┘  (Rin,  └─ cmfb ┘   (TG and     capn ─┘  (2 pF, sink,  donen ─┘  (SR latch,   outn
          Rf)                10.6 kOhm)            detector,             filter,      sign
                                                   done latch)           buffers)
 clk, en ── clockgen ── trk, trkb, win
 en, trim0..4 ── bias ── iref (trimmed), ibc, ibota, ibcmfb, vcm_ref
```

Every block is an xschem schematic, simulated with junction areas and estimated wire loads. vtc_core, the matched converter pair with its capacitors, sinks and detectors, is also drawn in Magic, and the macro configuration simulates its extracted layout in place of its schematic.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vinp, vinn | input | Differential input, plus and minus 250 mV around 0.9 V, at most 100 Ohm a side |
| clk | input | 2 MHz, 50% duty within 2%. High tracks, low converts |
| en | input | High enables the macro. Low removes all bias, holds the start-up off, pulls every bias gate and floating node to a rail, and holds outp, outn and sign low |
| trim0 to trim4 | input | Static trim code of the sink current, trim4 the MSB, default 12 (01100). The gain falls as the code rises |
| outp, outn | output | Pulse pair. Each rises when its side's detector trips and falls when the window closes |
| sign | output | High when vinp is above vinn. Valid from the rising edge of clk until the next window opens. When the pulses are close it settles after the later pulse, so sample it when clk rises |
| vdd, vss | supply | 1.62 to 1.98 V, -40 to 85 C |

The time difference is t(outp) minus t(outn). The first three conversions after power-up, enable or a trim change are not valid, while the bias and the sinks' low-passed gate line settle. From the fourth, the reference current is within 0.2% of its settled value at every corner (the `warmup` row).

## Results

tt is 1.8 V and 27 C, ss is 1.62 V, -40 C with high resistance and capacitance, ff is 1.98 V, 85 C with low resistance and capacitance. Unless a row says otherwise, the figures come from the CI run of commit 976bb17 in a clean clone (`.ci/run`, which calls `make test` and so `signoff run signoff/poisevtc.toml`). In that configuration vtc_core is its extracted layout and every other block its schematic ("core extracted" below). "Schematic" means every block from its schematic. The noise figures are estimates from `.noise`, because ngspice has no periodic noise analysis for this clocked circuit.

| Figure | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| Conversion errors on the 11-step ramp (`ramp`) | 0 | 0 | 0 | 0 | core extracted | met |
| Gain after trim, ps/mV (`trim`) | 38.8 to 41.2 | 39.85 (code 12) | 40.38 (code 25) | 39.35 (code 3) | core extracted | met |
| Linearity after trim, % of span (`trim`) | 1.0 (stretch 0.3) | 0.027 | 0.154 | 0.019 | core extracted | met, stretch met |
| Gain at the default code 12, ps/mV (`trim`) | 34 to 46 (stretch) | 39.84 | 54.71 | 29.52 | core extracted | stretch missed |
| Input-referred noise, uV rms, estimate (`noise`) | 300 | 249.5 | 226.6 | 275.6 | core extracted | met |
| The same on the schematic (`signoff sim signoff/poisevtc.toml noise --corner tt,ss,ff --schematic`, commit c8fda46, before the 10.6 kOhm sampler resistors) | 300 | 237.4 | 224.0 | 262.9 | schematic | met |
| Offset sigma, 30 fixed seeds, mV (`offset`) | 8 | 4.18 | | | core extracted | met |
| The same on the schematic (`signoff sim signoff/poisevtc.toml offset --corner tt --schematic`, commit ac41715, before the bias cascodes) | 8 | 3.65 | | | schematic | met |
| Differential loop phase margin, deg, sampler closed and open (`stability`) | 55 | 87.6, 63.7 | 88.4, 62.7 | 86.6, 64.4 | schematic | met |
| Common-mode loop phase margin, deg, sampler closed and open (`stability`) | 55 | 83.5, 65.8 | 88.5, 70.5 | 79.2, 61.5 | schematic | met |
| Reference after start-up over a forced start: 1 us ramp, 100 us ramp, en step (`startup`) | 0.98 to 1.02 | 1.000 | 1.000 | 1.000 | schematic (bias) | met |
| Reference after a whole-macro re-enable over its value before (`reenable`, a row of this design) | 0.98 to 1.02 | 1.0001 | 1.0000 | 1.0003 | core extracted | met |
| Reference error of the fourth conversion after power-up, en or a trim change, % (`warmup`, a row of this design) | 0.2 | 0.076 | 0.073 | 0.149 | schematic (bias) | met |
| Fourth conversion after a whole-macro en toggle, the larger of its time difference and sink current errors against settled, % (`reenable_fourth_conversion`, a row of this design) | 0.5 | 0.147 | 0.219 | 0.055 | core extracted | met |
| The same, time difference and sink current errors, % (`enable`) | | -0.073, 0.147 | -0.219, -0.053 | -0.055, -0.020 | core extracted | |
| Supply current with en low, uA (`enable`) | | 0.014 | 0.17 | 0.49 | core extracted | |
| Arbiter decision errors at plus and minus 1 ns, 100 ps, 10 ps and 2 ps and a tie (`arbiter_decision`, a row of this design) | 0 | 0 | 0 | 0 | schematic (clockgen, arbiter) | met |
| Largest step of the trim DAC line against its end-point line, LSB (`dac_line`, a row of this design) | 0.5 | 0.008 | 0.014 | 0.005 | schematic (bias) | met |
| Power while converting at code 12, uW (`ramp`) | 500 at tt | 467.0 | 336.6 | 620.8 | core extracted | met at tt |
| Buffer closed-loop gain (`ramp`) | | 0.904 | 0.910 | 0.896 | core extracted | |
| Capacitor at the core's input, pF (`noise`) | | 2.32 | 2.49 | 2.16 | core extracted | |
| Model gain against the transistors at the model's trim code, % (`model`) | 2 | 0.17 (code 12) | 0.42 (code 25) | 0.02 (code 3) | model and core extracted | met |

The noise estimate is the root sum of four terms, each referred to the input through the buffer gain: the buffer and fbnet sampled with kT/C (167 uV at tt), the two detectors at their trip (45 uV), each sink's own current noise integrated over its ramp (128 uV), and the current common to both sinks integrated between the two trips at +250 mV (107 uV). The front-end term rose from 142 uV when the sampler's series resistors went from 15 to 10.6 kOhm to settle the track error. The last two include the flicker noise of the sinks, their reference and the trim DAC from 1 kHz.

The power at tt rose with the bias's warm-up fix, which added a 13 uA line driver and a dump that carries the trim bits that are off: 406 uW in an earlier ramp run on the schematic before it, 453 uW with it (core extracted, DAC units 4 um wide), and 467 uW once the DAC units were widened to 4.35 um to centre the trim range. ff is not judged for power; it reaches 621 uW there.

Three planted faults are [[fault]] entries, each a patch in tests/faults that a test applies to a copy, and each is aimed at a short bench:

| Fault | Slip | Caught by | Figure under the fault (CI of commit 976bb17) |
|---|---|---|---|
| `sign_from_wrong_grant` | The arbiter's sign taken from the wrong side's grant | `arbiter_decision` on the `logic` bench | 8 decision errors at every corner, against 0 |
| `dac_units_on_wrong_bit` | The bit-3 drain line of the trim DAC run into half of the bit-4 row in xschem/bias.sch, so bit 3 weighs 16 units and bit 4 weighs 8 | `dac_line` on the `dac` bench | 15.87 to 15.96 LSB, against 0.5 |
| `capacitor_unit_on_wrong_side` | One capacitor unit of capp wired to capn in layout/vtc_core.tcl | LVS of vtc_core | capp has three units and capn five |

The DAC fault moves the model. The `dac` bench runs the same 32-code bias array (benches/bias_codes.sp) that the `model` bench fits its I(code) to, and with this fault the model's DAC line missed the transistors by 20.6% at tt, 4.9% at ss and 9.9% at ff (CI of commit 0b197c0, when the `model_agreement` row caught it). The `function` rows still judge the whole macro's sign on the ramp.

![Time difference against the input at tt](doc/ramp_transfer.png)

![One conversion at +250 mV at tt](doc/ramp_waveforms.png)

Both plots come from the `ramp` bench at tt in the CI run of commit c8fda46 (core extracted), drawn by doc/plot_ramp.py from its waveform file.

The [datasheet](doc/datasheet.rst) gives every figure with its source and run, with the gain drift across temperature after a 27 C trim, the gain against every trim code, the sensitivities and the model's parameters. Open items stand in [signoff/pending](signoff/pending) with their reason: the CI time of the last two clean-clone runs, the untrimmed gain spread, a stretch row whose best figure and three design attempts are in [doc/failures.rst](doc/failures.rst), the architecture's track-phase figures, which the 10.6 kOhm sampler resistors have overtaken, the architecture's timing of sign, and the solver comparison's one miss, at ss on code 25. The crossings of the specification's ranges, the sample after a full-scale jump and the runs for each design-review fault are recorded in doc/design_review.rst with the commands that made them.

## Layout

vtc_core is the drawn block. layout/vtc_core.tcl draws it in Magic with the kit's device generators and standard cells, and `make layout` runs it, checks it with Magic's full rules and extracts it. The core is 128 um wide and 147 um tall. The capacitor array is at the top, then the detectors beside their capacitor taps with the done latches between them, the steering switches and cascodes, the two sink rows with the reference in the middle, and the degeneration resistors. The gate-line filter and the cascode bias are placed at the bottom, outside the matched rows. The positive side is drawn on the left and the negative side is its mirror image.

The enable inverter sits at the outer end of the positive logic row. Its output drops to the two capacitor pull-downs beside the outer steering dummies, and runs down the centre line to a line under the resistor channel. That line feeds the two sink-drain pull-downs at the open ends of the sink channel and the reference and gate-line pull-downs beside the filter resistor. The capacitor pull-downs are mirror images of each other, as are the sink-drain pull-downs, and the enable line does not run along capp or capn.

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | No violation |
| LVS against build/xschem/vtc_core.spice | 117 devices and 10 ports match |
| Wiring capacitance to ground of capp and capn (`make layout`) | 82.13 fF and 82.16 fF |

| Linearity of the core alone, extracted, over the capacitor voltages of plus and minus 250 mV at the macro input (`core`) | 0.040% at tt, 0.045% at ss, 0.074% at ff, at most 1% |
| Planted layout fault (one capacitor unit wired to the other side) | caught by LVS |

The rows come from the CI run of commit 976bb17, `make layout` and then `signoff run signoff/vtc_core.toml`, which ended SIGNOFF PASS.

![vtc_core layout](doc/vtc_core_layout.png)

The picture is drawn by doc/plot_layout.py from build/layout/vtc_core.gds.

## Tools

You need these on the machine:

| Tool | Used for |
|---|---|
| signoff | The project's sign-off. `signoff run signoff/poisevtc.toml` runs every bench at every corner and judges each figure against the specification. Only a last line of SIGNOFF PASS is signed off |
| ngspice 45 | Every simulation |
| xschem | Netlists of the leaf cells, from xschem/*.sch |
| tclsh 8.6 | The pulse measurement, the trim procedure and their tests |
| Verilator 5.046 (`verilator` on PATH, run with `--binary --timing`) | The behavioural model, its testbench and its runner |
| make | The flow |
| The sky130A PDK under $PDK_ROOT | Devices, models and standard cells |
| Python 3 with matplotlib, and a Python with the klayout module | doc/plot_ramp.py and doc/plot_layout.py, which draw the README's pictures; the tests do not use them |

signoff runs ngspice with `set ngbehavior=hsa`, which the kit's models need. A bench deck run by hand without it gave a sink ramp near 10% steeper at tt, so put that line in a `.spiceinit` beside such a deck. signoff runs every simulation at `reltol=1e-4` with gear integration. The whole-macro transients (`ramp`, `offset`, `trim`, the `model` bench's runs, `conversion` and `settling`) also include benches/solver.sp, which sets KLU, reltol 1e-5, trtol 3 and a 5 ns largest step. That holds every time difference of the ramp within 2 ps of a run at reltol 1e-6 and a 0.1 ns step at tt, ss and ff, at near twice the speed of the 0.1 ns runs that the benches made before (`ramp` bench at each corner's trimmed code, core extracted, netlists of commit c6d2295). The linearity at ss on code 25 moves 0.0165% of span from the old 0.1 ns run, more than the 0.01% that the comparison allows, and stands in signoff/pending. Keep KLU out of `.noise` decks, which it breaks. The comparison is recorded in doc/design_review.rst. The `ramp`, `offset` and `model` benches start from the operating point and discard one conversion or none, and tcl/operating_point.tcl fails such a run when ngspice did not find its operating point or the reference at t = 0 is more than 0.02% off its settled value.

## Getting started

On a fresh machine of this kind, install the two Debian packages and run the ramp at typical:

```
apt-get update && apt-get install -y make tcl
make sim CORNER=tt
```

`make sim` prints the time difference of each of the eleven samples from -250 to +250 mV, the sign level at the start of tracking, the conversion error count, the power and the buffer's closed-loop gain.

To run the tests (the netlists, the top-level check, `make layout`, the Tcl tests of the measurement code, the model tests, then `signoff run` on signoff/poisevtc.toml and signoff/vtc_core.toml), use:

```
make test
```

CI runs the same command from `.ci/run`, after printing signoff/pending, and ends by printing the CPU time (user and system of every process) and the elapsed time of the whole run. `make test` prints the CPU seconds of each configuration and of each bench's ngspice runs, which every deck records at its end from /proc. The CI run of commit 976bb17 in a clean clone with an empty HOME and the shared lock beside it took 5541 CPU seconds (92.4 minutes) and 851 s of elapsed time on 8 cores, and ended SIGNOFF PASS for both poisevtc and vtc_core with every planted fault caught. A fresh clone of commit 547fd7f with nothing beside it (so signoff compared no lock) gave the same figures and verdicts in 4901 CPU seconds (81.7 minutes) and 750 s. A clean clone of commit 6a3bf88, whose benches and netlists are the same, gave the same verdicts in 7972 CPU seconds (132.9 minutes) and 1198 s on a slower host, where the `logic` bench's ngspice at tt took 74 s, and 67.4 s when run alone (`signoff sim signoff/poisevtc.toml logic --corner tt` on a clone of commit 7e76959, schematic), against 60 s in the CI of commit 976bb17. A fresh clone of commit 0ddc332 with nothing beside it, on the same host, gave the same verdicts in 6959 CPU seconds (116.0 minutes) and 1067 s, within the budget and over the aim. Both runs stand in signoff/pending. The budget is 120 CPU minutes (aim 100), so that a machine with 2 cores finishes within CI's 120 minutes, and 20 minutes on 8 cores.

| Bench or configuration | Rows | ngspice CPU s at tt, ss, ff (CI of commit 976bb17) |
|---|---|---|
| `trim` | gain_trimmed, linearity, both stretch rows | 529, 578, 593 |
| `offset` | offset (30 samples at tt) | 884 in all |
| `model` | model_agreement | 211, 286, 236 |
| `ramp` | function_typical, function, power | 168, 165, 154 |
| `dac` | dac_line | 44, 104, 53 |
| `startup` | startup | 75, 66, 56 |
| `enable` | reenable, reenable_fourth_conversion | 57, 57, 65 |
| `logic` | arbiter_decision | 60, 56, 61 |
| `warmup` | warmup | 52, 65, 51 |
| `noise` | noise | 32, 52, 19 |
| `stability` | phase_margin_dm, phase_margin_cm | 9, 18, 7 |
| Faults `sign_from_wrong_grant` and `dac_units_on_wrong_bit` | their rows at every corner | 188 and 225 |
| signoff/poisevtc.toml, every process | | 5329 |
| `core` in signoff/vtc_core.toml | linearity | 57, 58, 55 |
| signoff/vtc_core.toml, every process | | 185 |

The model bench's figures include only its ngspice runs, not its Verilator build. The rest of the run (netlists, layout, the Tcl and model tests, signoff's own work) took near 30 CPU seconds. The trim search at ss, near 10 minutes in series, sets the elapsed time.

## Make targets

| Target | Action |
|---|---|
| `make sim CORNER=tt` | The whole macro on the stepped ramp, one time difference a sample |
| `make trim CORNER=ss` | The production trim procedure at that corner, then an 11-step ramp at the chosen code |
| `make mc` | The offset bench with its 30 fixed-seed mismatch samples at tt |
| `make test` | Netlists, top-level check, Tcl tests, model tests and `signoff run` |
| `make topcheck` | Netlists xschem/poisevtc.sch and fails at the first port, instance, node or value that differs from spice/poisevtc.spice |
| `make model-test` | Verilates and runs the model testbench, then the model runner on tests/cases/model_stimulus.txt with the tt example parameters, and checks that it refuses a garbled stimulus. Build products go to build/model |
| `make layout` | Draws vtc_core in Magic, checks it with Magic's full rules, extracts it and prints the capacitance to ground of capp and capn |
| `make model CORNER=tt` | Fits the behavioural model from block runs at that corner, runs it and the whole macro at the model's trim code, and prints every parameter and the gain error |
| `make model-codes` | The model's gain at every trim code at tt, ss and ff, from the fits kept in build/model (fitting first where none is kept) |
| `make model-linearity` | A 501-point sweep of the model over plus and minus 250 mV at its trim code, at tt, ss and ff |
| `make drift` | The production trim at 27 C at tt, ss and ff, then the gain at each chosen code at -40, 27 and 85 C and the reference current at code 12, printed as tables and drawn in doc/gain_drift.png |
| `make sensitivity` | The gain and offset at tt and code 12 with the source resistance, input common mode, track time or supply moved, one table each |
| `make codes` | The gain at codes 0, 8, 16, 24 and 31 at tt |
| `make conversion` | One conversion at +100 mV at tt with its timing, drawn in doc/conversion.png |

The last four run outside CI through benches/records.toml, with vtc_core extracted, and keep their runs in build/records. Each runs at most `JOBS` simulations at once (4 unless you set it). The model records use the fits that `make model` keeps in build/model.

## Trim procedure

tcl/trim.tcl is the tester procedure. At each code it runs five conversions, discards three while the gate line settles, and measures the gain from plus and minus 200 mV. It searches the five bits from the MSB, keeping a bit while the gain is still above 40 ps/mV, then compares the last code with its neighbour and keeps the one nearer 40 ps/mV. A missing pulse, a time difference of the wrong sign, or a gain outside 20 to 100 ps/mV stops it with an error and no code. tcl/pulses.tcl measures the pulse pair for the trim procedure and the ramp and offset benches. tcl/gain.tcl measures the gain the same way at one code (`code`, default 12), for the records above. It also takes the input common mode (`vcm_in`), the source resistance (`rsource`) and the track time (`track_time`, the high phase of clk, default 250 ns) from the run's parameters, for example `signoff sim benches/records.toml gain --corner tt --at vcm_in=0.8`.

## Behavioural model

model/poisevtc.sv is a real-number SystemVerilog model of the macro. Its ports are those of spice/poisevtc.spice in the same order, with vinp, vinn, vdd and vss as real inputs in volts. The parameters are in SI units and stand together at the top of the module. Their defaults are rough tt values, and the fit replaces them with values from the block runs of a corner.

While trk is high, each capacitor settles with TAU_TRACK towards vcm plus or minus GAIN times half the differential input, where vcm is VCM_RATIO of the supply. The held level is clipped to the rails. When win rises, each side ramps down at I_SINK[code] (1 + LAMBDA_SINK (v - v_trip)) / C until it reaches TRIP_RATIO of the supply, and its done follows DELAY later. A side that has not finished by the time win falls has no pulse, and its capacitor keeps the level its ramp has reached. outp and outn rise OUT_DELAY after their done and fall when trk rises, where the done latches of the macro drop them when win falls, TRK_CLOSE less WIN_FALL earlier. No measurement uses the falling edges. trk and win come from clk and en through the gating of clockgen, so en can also rise or fall within a window. The sink current approaches each new value with WARM_TAU after en rises or the trim code changes, and the internal signal valid is low for the first three conversions after either. Edges are scheduled with real delays on a 1 fs grid, so a time difference is rounded by at most 1 fs.

tcl/model_fit.tcl is the `model` bench. At its corner it runs the bias at every code from benches/bias_codes.sp, the array that the `dac` bench judges (the DAC line I = Iu (Nb + code)), the core at codes 6 and 25 with their own bias, sampler, clock generator and arbiter (capacitance from the charge into each capacitor, sink current from the ramp times of two start levels, the sink's rise with level, trip and delay of each side), and the buffer and sampler over one track phase loaded by the core (A and its settling). It writes the parameter file, builds the runner, runs the model at every code, picks the code nearest 40 ps/mV and runs the whole macro there on transistors, from its operating point with one discarded conversion. It prints each parameter, both gains and `gain_error_pct`, which the `model_agreement` row holds to 2%. The fit keeps its parameter file in build/model/CORNER for the records and for your own system benches.

model/poisevtc_tb.sv checks the model against its closed form with the default parameters, and stops with an error at the first miss. model/poisevtc_run.sv runs a list of conversions for the fit. It takes its parameter overrides from a file named poisevtc_params.svh, found through `+incdir` when it is verilated, with named overrides such as `.GAIN(0.93),` and no comma after the last one. model/poisevtc_params_tt.svh is the tt example.

| Plusarg | Default | Meaning |
|---|---|---|
| `+stimulus=FILE` | none | One conversion a line, as the integers `<code> <input in uV>`. Blank lines and lines starting with # are skipped. Any other line stops the run with an error |
| `+vdd_mv=N` | 1800 | Supply in mV |
| `+high_ps=N` | 250000 | Time clk is high (tracking) in each period |
| `+period_ps=N` | 500000 | Clock period |

The runner drives clk high from time zero, as benches/harness.sp does, with en high throughout and the input common mode at 0.9 V. The input and code of conversion k are applied at k periods less a quarter period. After each window it prints one line such as

```
conversion 3 code 12 input_uv 200000 dt_ps 7951.4220 tp_ps 19757.7820 sign 1 valid 1
```

and at the end `conversions = N`. dt_ps is t(outp) minus t(outn), and tp_ps is t(outp) less the fall of clk that starts the conversion, each `missing` when its pulse is missing. The example line is from the model with the tt example parameters, in `make model-test` on tests/cases/model_stimulus.txt.

## Files

| Folder | Contents |
|---|---|
| xschem | Leaf schematics and symbols (bias, ota, cmfb, fbnet, sampler, vtc_core, arbiter, clockgen), and the top-level symbol and schematic, poisevtc, for placing the macro |
| spice | The simulated top level, poisevtc.spice, which instantiates the leaves and carries the estimated wire loads. xschem/poisevtc.sch must match it, which `make topcheck` checks |
| benches | ngspice testbenches and their Tcl post scripts, solver.sp with the whole-macro transients' solver settings, bias_codes.sp with the 32-code bias array of the `dac` bench and the model fit, crossings.toml, which adds the crossings of the ranges for runs outside CI, and records.toml with records.tcl, which add the gain and conversion benches for the records and print their tables |
| tcl | Pulse-pair measurement, the operating-point checks, the trim procedure, the gain at one code, the model fit and records, the top-level check, and cpu_report.tcl, which `make test` runs after each configuration to print its CPU seconds by bench |
| model | The behavioural model, its testbench, the runner for the fit and the tt example of its parameter file |
| tests | Tests of the Tcl code and the model runner, with their inputs in tests/cases, and the planted-fault patches in tests/faults |
| signoff | The sign-off configuration, the locked limits and the pending list |
| layout | vtc_core.tcl, the Magic script that draws vtc_core, and check.tcl, which `make layout` runs on it |
| doc | The design review table with the runs made outside CI, the record of failed design attempts, the ramp, layout, gain drift and conversion pictures and the scripts that draw them |
