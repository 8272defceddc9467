# poisevtc

poisevtc is a differential voltage-to-time front end for the baseband ADC of a SKY130 low-IF receiver. It samples the channel filter's output at 2 MS/s and gives two pulses whose rising edges are 40 ps apart for each mV of differential input. A fully differential buffer drives two 2 pF sampling capacitors through transmission gates. When the clock falls, each capacitor is discharged by a matched, cascoded 50 uA sink until an inverter detector trips, so the time difference is C times the differential input over I. Each side's done latch steers its own sink back to a dummy as soon as it trips, so a sink never stops and never leaves saturation, and neither side disturbs the other while it is still converting. An arbiter gives the sign, and a 5-bit trim of the sink current sets the gain in production.

```
 vinp ─┬─ fbnet ─┬─ ota ─┬─ sampler ── capp ─┬─ vtc_core ── donep ─┬─ arbiter ── outp
 vinn ─┘  (Rin,  └─ cmfb ┘   (TG and     capn ─┘  (2 pF, sink,  donen ─┘  (SR latch,   outn
          Rf)                15 kOhm)              detector,             filter,      sign
                                                   done latch)           buffers)
 clk, en ── clockgen ── trk, trkb, win
 en, trim0..4 ── bias ── iref (trimmed), ibc, ibota, ibcmfb, vcm_ref
```

The circuit is a first cut on transistors. Every block is drawn as an xschem schematic and simulated with junction areas and estimated wire loads. No block is laid out yet.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vinp, vinn | input | Differential input, plus and minus 250 mV around 0.9 V, at most 100 Ohm a side |
| clk | input | 2 MHz, 50% duty within 2%. High tracks, low converts |
| en | input | High enables the macro. Low removes all bias and holds the outputs low |
| trim0 to trim4 | input | Static trim code of the sink current, trim4 the MSB, default 12 (01100). The gain falls as the code rises |
| outp, outn | output | Pulse pair. Each rises when its side's detector trips and falls when the window closes |
| sign | output | High when vinp is above vinn. Valid from the later pulse until the next window |
| vdd, vss | supply | 1.62 to 1.98 V, -40 to 85 C |

The time difference is t(outp) minus t(outn). The first three conversions after power-up, enable or a trim change are not valid, because the sinks' low-passed gate line is still settling.

## Results

Every figure below comes from the schematic in ngspice, at the corner named. tt is 1.8 V and 27 C, ss is 1.62 V, -40 C with high resistance and capacitance, ff is 1.98 V, 85 C with low resistance and capacitance. The noise figure is an estimate from `.noise`, because ngspice has no periodic noise analysis for this clocked circuit.

The figures were made by `signoff run signoff/poisevtc.toml` on the netlists of commit 7db7786 (13.7 minutes on 8 cores, 99 CPU minutes), except where a row names another run.

| Figure | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| Conversion errors on the 11-step ramp (`ramp`) | 0 | 0 | 0 | 0 | met |
| Gain after trim, ps/mV (`trim`) | 38.8 to 41.2 | 40.30 (code 9) | 39.62 (code 23) | 39.82 (code 1) | met |
| Linearity after trim, % of span (`trim`) | 1.0 (stretch 0.3) | 0.016 | 0.029 | 0.018 | met, stretch met |
| Gain at the default code 12, ps/mV (`trim`) | 34 to 46 (stretch) | 36.97 | 51.32 | 27.66 | stretch missed |
| Input-referred noise, uV rms, estimate (`noise`) | 300 | 320.6 | 323.0 | 335.0 | missed |
| Offset sigma, 30 fixed seeds, mV (`offset`) | 8 | 10.67 | | | missed |
| Differential loop phase margin, deg, sampler closed and open (`stability`) | 55 | 83.0, 64.6 | 83.5, 65.9 | 84.7, 64.6 | met |
| Common-mode loop phase margin, deg, sampler closed and open (`stability`) | 55 | 96.2, 66.0 | 107.8, 74.9 | 96.2, 63.1 | met |
| Reference after start-up over a forced start, 1 us ramp, 100 us ramp, en (`startup`) | 0.98 to 1.02 | 1.000 each | 1.000 each | 1.000 each | met |
| Power while converting, uW (`ramp`) | 500 at tt | 373.7 | 264.2 | 492.4 | met |
| Buffer closed-loop gain (`ramp`) | | 0.886 | 0.887 | 0.877 | |
| Front-end noise bandwidth, MHz (`noise`) | | 5.6 | 4.5 | 7.0 | |
| Bias supply current with en low, uA (`startup`) | | 0.00007 | 0.00004 | 0.001 | |
| Model gain against the transistors | 2% | | | | not built |

![Time difference against the input at tt](doc/ramp_transfer.png)

![One conversion at +250 mV at tt](doc/ramp_waveforms.png)

Both plots come from the `ramp` bench at tt in the run above, drawn by doc/plot_ramp.py from its waveform file.

The noise estimate is the root sum of four terms, each referred to the input through the buffer gain: the buffer and fbnet sampled with kT/C, the two detectors at their trip, each sink's own current noise integrated over its ramp, and the current common to both sinks integrated between the two trips at +250 mV. The last two include the flicker noise of the sinks and their reference from 1 kHz.

Rows not met yet stand in [signoff/pending](signoff/pending) with their best figure and reason. The model and the planted faults are not built yet.

## Layout

vtc_core is the drawn block. layout/vtc_core.tcl draws it in Magic with the kit's device generators and standard cells, and `make layout` runs it, checks it with Magic's full rules and extracts it. The core is 128 um wide and 147 um tall. The capacitor array is at the top, then the detectors beside their capacitor taps with the done latches between them, the steering switches and cascodes, the two sink rows with the reference in the middle, and the degeneration resistors. The gate-line filter and the cascode bias are placed at the bottom, outside the matched rows. The positive side is drawn on the left and the negative side is its mirror image.

The enable inverter sits at the outer end of the positive logic row. Its output drops to the two capacitor pull-downs beside the outer steering dummies, and runs down the centre line to a line under the resistor channel. That line feeds the two sink-drain pull-downs at the open ends of the sink channel and the reference and gate-line pull-downs beside the filter resistor. The capacitor pull-downs are mirror images of each other, as are the sink-drain pull-downs, and the enable line does not run along capp or capn.

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | No violation |
| LVS against build/xschem/vtc_core.spice | 117 devices and 10 ports match |
| Wiring capacitance to ground of capp and capn (`make layout`) | 82.13 fF and 82.16 fF |

The DRC and LVS rows come from `signoff run signoff/vtc_core.toml --only drc,lvs,pex` after `make layout`.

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
| make | The flow |
| The sky130A PDK under $PDK_ROOT | Devices, models and standard cells |

signoff runs ngspice with `set ngbehavior=hsa`, which the kit's models need. A bench deck run by hand without it gave a sink ramp near 10% steeper at tt, so put that line in a `.spiceinit` beside such a deck. The benches run at `reltol=1e-4` with gear integration. In the ramp at tt (schematic, 2 us runs made by hand with hsa), the capacitor slope agreed within 0.01% at 1e-4, 1e-5 and 1e-6, and an absolute detector crossing within 9 ps.

## Getting started

On a fresh machine of this kind, install the two Debian packages and run the ramp at typical:

```
apt-get update && apt-get install -y make tcl
make sim CORNER=tt
```

`make sim` prints the time difference of each of the eleven samples from -250 to +250 mV, the sign level at the start of tracking, the conversion error count, the power and the buffer's closed-loop gain.

To run the tests (the Tcl tests of the measurement code, then `signoff run` on signoff/poisevtc.toml), use:

```
make test
```

CI runs the same command from `.ci/run`, after printing signoff/pending. A whole CI run in a clean clone took 778 s on 8 cores (90 CPU minutes), with the last line SIGNOFF OPEN, so expect near 50 minutes on 2 cores.

## Make targets

| Target | Action |
|---|---|
| `make sim CORNER=tt` | The whole macro on the stepped ramp, one time difference a sample |
| `make trim CORNER=ss` | The production trim procedure at that corner, then an 11-step ramp at the chosen code |
| `make mc` | The offset bench with its 30 fixed-seed mismatch samples at tt |
| `make test` | Netlists, Tcl tests and `signoff run` |
| `make layout` | Draws vtc_core in Magic, checks it with Magic's full rules, extracts it and prints the capacitance to ground of capp and capn |
| `make model` | Not built yet. It stops with a message |

## Trim procedure

tcl/trim.tcl is the tester procedure. At each code it runs five conversions, discards three while the gate line settles, and measures the gain from plus and minus 200 mV. It searches the five bits from the MSB, keeping a bit while the gain is still above 40 ps/mV, then compares the last code with its neighbour and keeps the one nearer 40 ps/mV. A missing pulse, a time difference of the wrong sign, or a gain outside 20 to 100 ps/mV stops it with an error and no code. tcl/pulses.tcl measures the pulse pair for the trim procedure and the ramp and offset benches.

## Files

| Folder | Contents |
|---|---|
| xschem | Leaf schematics and symbols: bias, ota, cmfb, fbnet, sampler, vtc_core, arbiter, clockgen |
| spice | The top level, poisevtc.spice, which instantiates the leaves and carries the estimated wire loads |
| benches | ngspice testbenches and their Tcl post scripts |
| tcl | Pulse-pair measurement and the trim procedure |
| tests | Tests of the Tcl code, with their inputs in tests/cases |
| signoff | The sign-off configuration, the locked limits and the pending list |
| layout | vtc_core.tcl, the Magic script that draws vtc_core, and check.tcl, which `make layout` runs on it |
| doc | The design review table, the record of failed design attempts and the layout picture of vtc_core |
