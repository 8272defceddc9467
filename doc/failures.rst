Design failures
===============

Each entry is a design attempt that did not work, with its cause and the fix
that followed. Figures come from the schematic, in the bench named, unless an
entry names another source.

Sink mirror ratio of nine
-------------------------

The first sink had nine fingers against the 2/4 reference, and gave 43 uA from
4.8 uA in the ``core`` bench at tt. The cause was the finger count itself, not
the drain voltage. The sink now has ten fingers (nfet_01v8 20/4, nf=10) and
gives 48.0 uA.

Cascode drain collapse at the steering edge
-------------------------------------------

With the steering pair driven straight from a cross-coupled NAND pair, both
steering switches were briefly off at each change-over and the cascode drain
collapsed, kicking the shared gate line. Each NAND's feedback now passes
through a kit buf_1, so the new path is fully on before the old one opens.

Detector noise without a load
-----------------------------

The detector's first stage alone gave 190 to 230 uV at its trip (``.noise`` of
the first stage over its gain, tt and ff), against 75 uV for each detector.
A 6 by 6 um MIM load on the first-stage output limits its bandwidth, and the
estimate fell to 52 uV at tt and 71 uV at ff.

Longer OTA current sources
--------------------------

Lengthening the OTA's top PMOS sources to L = 1 um, to bring the OTA offset
estimate from 2.9 to 2.3 mV, cut the common-mode phase margin to 45 degrees
at tt in the ``stability`` bench. The sources are back at L = 0.5 um. Doing
it properly needs the cmfb diode current doubled, near 8 uA more. The
offset work below took that route, with the cmfb tail at 10 uA and a zero
resistor in series with each compensation capacitor.

Small transmission gate in the buffer bench
-------------------------------------------

A 2/0.15 and 4/0.35 lvt gate, used as the switch in the ``buffer`` bench,
left 5.7% of the step unsettled at ss on the capn side. The sampler's own gate
(3/0.15 and 6/0.35 lvt) holds at most 4.17 kOhm at ss in the ``sampler`` bench.

Offset of the first cut
-----------------------

The first cut gave 10.67 mV sigma over 30 fixed seeds in the ``offset`` bench
at tt, against 8 mV. Runs with the mismatch of one block at a time put it in
the OTA (7.6 mV) and the detectors (6.1 mV), with everything else under
1.2 mV. Both were resized, as the entries below record, and the sigma fell to
2.63 mV on the schematic.

OTA input pair and current sources
----------------------------------

Eight attempts on the OTA failed before the one that stands, each on the
``stability`` or ``buffer`` bench. A 120/0.5 input pair alone cut the open-loop
differential margin to 41 degrees, through the pole that its gate capacitance
makes with fbnet. A zero resistor of 3.3 or 5 kOhm left 47 to 53 degrees with
the sampler open. Top sources split into a fixed part and a part under cmc cut
the common-mode loop gain to 1.4 dB at ss. Top sources of 80/2 or 50/2 put
up to 2 pF on cmc and left 35 to 42 degrees of common-mode margin. 64/1.5 sources
with the lvt error pair and an 8 uA tail gave 56 degrees at ff, with the pair in
triode at ss. A 280-wide pair moved the output common mode by 25 to 35 mV. A 0.6 pF
compensation capacitor with 19 kOhm left 57 to 58 degrees. The design now has a
240/0.5 pair, 64/1.5 top sources, 1/4 output sinks repeated four times, a
15 kOhm zero resistor in series with each compensation capacitor, and a
standard-threshold cmfb pair with a 10 uA tail. The OTA alone gives 2.21 mV at
the macro input and the margins are at least 62 degrees.

Small detector input devices
----------------------------

The lvt detector pair of 9/0.5 and 3/0.5 gave 6.1 mV of offset sigma at the
macro input. Standard-threshold devices of 16/1 and 8/1 matched better but
slowed the trip to 34 ns after the window at tt and bent the ramp by 0.12% of
span in the ``core`` bench. The detector now has lvt devices of 27/1.5 and
6/1.5, which give 2.2 mV for the whole core (20 seeds of the core bench) with
the trip at 23 ns.

Sink thermal noise
------------------

The first cut's noise estimate was 320 to 335 uV. Splitting ``.noise`` by
device showed that the sinks' own term (200 uV at tt) is their thermal
noise, 136 uV a side, rather than flicker, and that the term common to both
sinks (171 uV) comes from the bias core's devices, the gate-line resistor and
the mirror reference. A degeneration of 3.1 kOhm (0.14 V) under each sink, with
the reference at 19 uA (ratio 2.5) and the bias core and trim DAC at four
times their current, brought the estimate to 234 to 268 uV. A wider sink
(56/4) with the same degeneration gave only 158 uV for the sink term against
130 uV at 20/4, because its gm rises.

Degenerated sink in triode
--------------------------

With the degeneration added and the cascode bias unchanged, the sink drain sat
at 0.40 V and the sink had only 0.25 V across it, below its saturation
voltage, so the cascode bias noise reached the sink current. A long cascode
bias diode (lvt 0.42/16) then put the sink drain at 0.70 V at ss and 85 C,
where the cascode went 127 mV into triode at the steering instant, because its
overdrive near 0.8 V grows hot with the falling mobility. The bias diode is
now 0.42/4 over a 112 kOhm poly resistor that carries the degeneration drop,
the cascodes are 32/0.5 and the steering switches 8/0.15, and the least margins
in the ``core`` bench are 80 mV for the sinks (ff) and 59 mV for the cascodes
(ss at 85 C, 1.62 V).

Mirror units narrower than their diode
--------------------------------------

After the bias core went to four-finger devices, the ibc, ibota and ibcmfb
mirrors were still made of W = 1 units. They gave 1.67 times their current,
through the narrow-width shift of the threshold against the W = 4 diode, and
the power at tt rose to 512 uW. The mirrors now use W = 4 units (4, 9 and 4 of
them), and the power is 399 uW.

Gate-line capacitor of 2 pF
---------------------------

With 2 pF on the gate line and 13 kOhm in RF, the pole was 1.48 MHz at ss and
85 C in the ``core`` bench. The reference's own impedance, near 16 kOhm with
its degeneration, is most of the series resistance, so the line now has 4 kOhm
and a 26 by 26 um capacitor, and the pole is 2.71 MHz there and 3.30 MHz at tt.

Pair source below its body when disabled
----------------------------------------

Taking en low stopped ngspice within 20 ns. The pair's gate fell fast, and M2
coupled that fall onto the source node nr, which reached vss only through the
130 kOhm resistor string. ngspice cannot take an n-diffusion resistor's
terminal more than 0.1 V below its body, so the transient stopped at nr =
-99.998 mV. A switch (M88) now holds nr at vss while disabled, and the dip is
12 mV. Every other node that floated while disabled got its own switch.

Sample after a full-scale jump
------------------------------

A full-scale step (500 mV) that lands just before tracking leaves the next
sample 0.78 mV off at ss in the ``settling`` bench, because the capacitor's
settling starts late while the buffer slews. The larger detector raised it to
0.96 mV. Wider sampler switches (6/0.15 and 12/0.35) bring it to 0.75 mV. A
step 125 ns before tracking leaves 0.03 mV.

The full-scale step of the ``settling`` bench now leaves 0.30 mV at ss on the
macro with the extracted core (commit ac41715), after the OTA was resized.

Bias warm-up after enable
-------------------------

With the gate-line pole raised, a whole-macro run that takes en low for 2 us
in mid-conversion still gave the fourth conversion after en rises 63% off at
tt (``startup`` bench). The bias itself was slow. Its start-up pulled the
mirror gate line to 0.27 V, the reference rose to 5.6 times its value, and it
then relaxed with a time constant near 1 us, because that one gate line held
the core's mirror and all 80 DAC and output units, near 14 pF, driven by a
2.2 uA branch. Four attempts followed, each on the schematic with a bias-only
deck that steps en and the trim code. Those decks were scratch runs, not kept;
benches/warmup.sp is their successor. The noise figures below come from the
``noise`` bench with ``--schematic`` at tt.

1. A weaker start-up device (0.42/8) cut the overshoot to 1.85 times, but
   the 1 us tail stayed, and the reference took 9 us to come within 0.1%.
2. A separate DAC gate line, driven by a 24-unit diode from an nfet copy of
   the pair's diode, with a smaller core, came within 0.1% 1.1 us after en at
   tt and 1.8 us at ss. Its noise estimate was 388 uV at tt, with the
   term common to both sinks at 324 uV: the pair's diode at 2.2 uA reached the
   sinks with nothing but the 3 MHz gate-line pole to filter it, because the
   slow line had been the filter.
3. The line, fed through a copy of the core current, drives the DAC gates
   through a 450 kOhm resistor that filters it near 22 kHz, and an lvt switch
   shorts that resistor until a timer, armed by en low or by the supply
   rising, runs out near 2 us after the core starts. Enable now settled within
   0.1% in 1.0 to 1.2 us and the noise was 242 uV at tt. A trim change from 12
   to 28 took 10 to 18 us to settle, because a bit's units stopped while
   switched off and restarted through their drain capacitance against the
   filtered gates.
4. Bits steered to a dump instead of switched off, with one shared dump
   cascode, still took 10 us: the output and dump nodes moved by 26 and 97 mV
   when 16 units changed sides, and the units' drain capacitance kicked the
   filtered gates by 0.9 mV. A cascode for each bit, holding its units'
   drains still, with the off side dumped straight to vss, left 4 us at ss,
   because the bit's node then swung by 1.1 V.

The bias now has a cascode for each bit and dumps an off bit into a diode of
the reference's size, so the steered node moves by at most 0.3 V. A trim step
settles to 0.1% within 6 ns at tt, ss and ff and within 1.5 us at ff, 85 C,
1.62 V, where it is within 0.14% after 0.3 us. After en rises the fourth
conversion is within 0.08% of the settled time difference at tt, ss and ff
(``startup`` bench, schematic). The dump carries the off bits' current, near
10 uA at code 12, and the line near 13 uA, so the bias takes 107 uW at tt
against 62 uW before.

Resistor ends swapped in the bias redraw
----------------------------------------

The first wired drawing of the bias reversed the two ends of every resistor in
the PTAT and vcm_ref chains (``XR1 nr r1`` where the deck has ``XR1 r1 nr``).
The kit resistor symbols list pin M before pin P, so the first node of each
line is the end at pin M, and the drawing had been made with P taken as the
first node. The chains are now drawn with P and M read from the netlist in the
symbol's order, and the netlist that ``make netlist`` writes is the same as
before, line for line. You can compare it with a copy of the earlier netlist
(``before/bias.spice``) like this::

    diff <(sort before/bias.spice) <(sort build/xschem/bias.spice)

Model settling from the buffer's dc gain
----------------------------------------

The first fit (``signoff sim signoff/poisevtc.toml model --corner tt`` on the
work that became commit 3cfb727, core extracted, other blocks schematic) took A
as the buffer's differential output before tracking and
fitted the settling of the sample towards it. At tt the sample was 0.9067 of
the input against 0.9044 for the buffer, so no settling fits. The capacitors
pull the buffer's common mode down when the sampler closes, and the
differential gain recovers with it. The fit now reads the capacitor
differential 50 ns before the hold and at the hold, and fits A and its time
constant to those two points (0.9117 and 47.8 ns at tt).

Sink output conductance in amperes per volt
-------------------------------------------

In the same kind of run (``model`` bench at tt, core extracted, its core run
read again by the fit), with one output conductance in A/V for every code,
referred to each code's own
trip level, the sink units found at codes 6 and 25 differed by 2.8% at tt, so
the model would have missed the transistors by near 1.4% at either end of the
trim range. The sink's rise with level is now relative (per volt, 0.21 at tt),
and every code's current is referred to one trip level a side, as in the
model. The units now agree within 0.26% at tt, 0.29% at ss and 0.34% at ff
(``signoff sim signoff/poisevtc.toml model --corner tt,ss,ff``, commit 3cfb727).

Track error with 15 kOhm series resistors
-----------------------------------------

With 15 kOhm in series with each sampler leg, the capacitor was still 1.07 mV
at tt, 4.18 mV at ss and 0.13 mV at ff short of the buffer output at the end
of tracking (``ramp`` bench, core extracted, commit ac41715), against 0.5 mV.
At ss the capacitors end a conversion near 0.61 V, well below the trip, and
climb near 0.45 V while tracking. The buffer output dips by near 165 mV when
trk rises and recovers in near 50 ns, and the error then decays with near
48 ns, most of it the series resistor. The switches give 0.46 to 1.96 kOhm at
ss (``sampler`` bench) and trk is already high for 247 ns, so neither was a
lever. The resistors are now 10.6 kOhm (L = 8.5 um). The error is 0.165 mV
at tt, 0.113 mV at ss and 0.052 mV at ff, and the noise estimate rises from
255.7 to 275.1 uV at ff (``ramp`` and ``noise`` benches, core extracted,
commit 38adb46).

Bias reference following the supply
-----------------------------------

The reference at code 12 moved 5.9% at ss, 4.4% at tt and 3.7% at ff from
1.62 to 1.98 V (``signoff sim signoff/poisevtc.toml biasdc --corner C --at
vdd=1.62,1.98``, bias schematic, commit f74e8b0). Operating points at both
supplies put it in two drains that sit one PMOS source-gate drop below vdd.
The drain of the K = 8 side of the weak-inversion pair went from 0.32 to
0.67 V at ss while its diode partner stayed at 0.58 V, and through the drain
barrier lowering of its L = 1 um devices the core current rose 4.05%. The
drain of the line mirror's output half added 1.6%.

The first fix cascoded both halves of the pair and of the line mirror with
40/1 devices, biased from a diode fed by a PMOS on the pair's gate line pg
(commit 5b784db). It met the supply figure (0.21 to 0.40%), but the core then
had a second stable state. ng could rise with the cascodes still off, the
start-up released, and a scratch transient at ff took near 39 us after en to
start. The cascode bias now comes from a copy of the pc branch, which follows
ng, so the cascodes rise whenever the core does, and the cascodes are 10/0.5
to load that bias lightly (commit 6f166ed). The reference moves 0.33% at ss,
0.24% at tt and 0.22% at ff over the supply range, and the ``startup`` bench
gives 1.0000 to 1.0002 of a forced start at tt, ss and ff.

Cascode bias overshoot at enable
--------------------------------

With the cascode bias nc fed by a full copy of the pc branch (M126 1.68/16,
M127 0.42/5), the fourth conversion after en rises was 0.26% low at ff in the
``warmup`` bench (bias schematic, commit e443e3f), against 0.2%. At enable the start-up pulls
pc near 0.04 V, M126 turns fully on and nc overshoots to 1.24 V. The core
current dips while nc falls back, the line overshoots by 15 mV, and the DAC
gates follow it through the shorted filter resistor for near 1 us. Copies of
twice and four times the current gave 0.71% and 1.59%, a quarter copy gave
1.03% and a 0.1 pF capacitor on nc gave 0.38% (trial netlists, not kept). A half copy (M126 0.84/16,
M127 0.42/10) gives 0.073% at tt, 0.073% at ss and 0.167% at ff, and the
DAC unit current still moves 0.37% at ss and 0.39% at ff over the supply
range (``warmup`` and ``biasdc`` benches, bias schematic, the netlist of
commit 0b197c0 before its six en switches on the DAC steering nodes).

Untrimmed gain spread
---------------------

The gain before trim at code 12 was 39.70 ps/mV at tt, 56.92 at ss and 28.72
at ff (``ramp`` bench, core extracted, commit ac41715), against the stretch
row's 34 to 46. Runs of the bias with one condition at a time moved from tt
(``biasdc`` bench with extra corners, bias schematic, commit f74e8b0) split
the ss and ff gain ratios into these factors, with the capacitor, the buffer
gain and the sink mirror taken from the model fit:

.. list-table::
   :header-rows: 1

   * - Factor
     - ss
     - ff
   * - Temperature of the PTAT current
     - 1.138
     - 0.915
   * - n-diffusion resistor corner
     - 1.104
     - 0.897
   * - MIM capacitor corner
     - 1.117
     - 0.891
   * - Supply
     - 1.031
     - 0.983
   * - Transistors, buffer gain and sink mirror
     - 0.976
     - 0.966

Their products are 1.415 and 0.695 against the measured 1.434 and 0.723, and
the 4% left at ff was not traced. The capacitor alone gives a ratio of 1.255
between ss and ff, and every kit resistor moves with it, so a bias set by a
resistor alone cannot go below near 1.48, against the 1.353 that the row
allows. A share of the reference
that falls with temperature, and with the slow corner, is the lever.

1. A Vgs/R share added to the sink line, three PTAT units to two Vgs/R
   units, gives a reference flat in temperature (-1.0% and +0.5% at -40 and
   85 C at tt). The reference at code 12 was 20.41, 18.91 and 22.29 uA at tt,
   ss and ff, which predicts 39.7, 47.8 and 32.2 ps/mV, short at both ends
   (bias runs on the bias of commit f74e8b0, trial not committed).
2. Two PTAT units to three Vgs/R units gave 40.19, 45.84 and 34.05 ps/mV
   (``ramp`` bench, core extracted, the same trial), inside the row by less
   than 0.2 ps/mV at ss and ff. The drift after a 27 C trim turns to -7.1% at
   -40 C and +5.7% at 85 C, the bias takes 34 to 37 uA against 25 to 39 uA,
   and the OTA and cmfb biases follow the new reference. A 0.45 pF capacitor
   in the share's loop first left the fourth conversion after en 4.35% off at
   ss, and 36 um2 brought it to 0.008%.
3. The same share added, as a netlist, to the bias with the cascoded pair and
   line mirror and to the 10.6 kOhm sampler resistors gave 40.18, 44.72 and
   34.62 ps/mV (``ramp`` bench, core extracted, trial on commit e443e3f, not
   committed). The cascodes remove the supply factor, so both ends keep near
   0.6 ps/mV or more.

The share is not in the design yet. It must be drawn into the bias with the
cascodes, and its noise, trim codes at every corner and drift must be run
before it replaces the PTAT line.

Larger time steps at the default truncation tolerance
-----------------------------------------------------

The whole-macro transients first stepped at most 0.1 ns. A largest step of
0.5, 1 or 2 ns alone, at reltol 1e-4, moved the ramp's linearity at tt from
0.027% to 0.109, 0.111 and 0.091% of span, and a 0.2 ns step stopped the run
with a timestep too small at 4 us. KLU with a 1 ns step and reltol 1e-5 held
tt, ff and ss on code 12, but moved ss on code 25 by 0.014% of span against a
0.1 ns, reltol 1e-6 run, with steps up to 4 ps off (``ramp`` bench, core
extracted, netlists of commit c6d2295). The cause was the truncation-error
tolerance at the logic edges, not the largest step, since 1 ns and 0.5 ns
gave the same steps. trtol 3 with reltol 1e-5 brought it to 0.006% and
1.8 ps, and benches/solver.sp carries it with a 5 ns step. Against the old
0.1 ns, reltol 1e-4 run, which is itself 0.011% off the reference there, the
linearity at ss on code 25 still moves 0.0165% of span, more than the 0.01%
the comparison allows, and this stands in signoff/pending.

Capacitor charge on a coarse time step
--------------------------------------

With the 5 ns largest step in the ``model`` bench's core run, ``meas integ``
read the charge into each capacitor 0.50% low at tt, because it sums the
saved points by the trapezoid rule. The fitted capacitance and sink current
both fell by that much, so the model's gain held, but the printed parameters
did not. The core run keeps a 0.5 ns largest step, which reads 0.017% low
against a 0.1 ns, reltol 1e-6 run (core extracted, netlists of commit
c6d2295).

Noise bench plots after extra operating points
----------------------------------------------

The first bisection for the detector's trip in the ``noise`` bench added
seven operating points, which renumbered ngspice's plots, so the bench read
its noise spectra from the wrong plots. Each analysis's plot is now taken by
name from ``$curplot`` as it finishes. A grid of 10 points a decade in place
of 20 was tried next and moved the sink term by 1.14% at tt, more than the
1% allowed, so the grid stays at 20.
