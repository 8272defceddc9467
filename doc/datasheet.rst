poisevtc datasheet
==================

poisevtc is a differential voltage-to-time front end for the baseband ADC of a
SKY130 low-IF receiver. It samples the channel filter's output at 2 MS/s and
gives a pair of pulses whose rising edges are 40 ps apart for each mV of
differential input. A time-to-digital converter behind it turns that time
difference into a code.

The input is buffered by a fully differential folded-cascode OTA with resistive
feedback and sampled onto two 2 pF MIM capacitors. When the clock falls, each
capacitor is discharged by a matched, cascoded sink of about 50 uA until an
inverter detector trips, so the time difference is the buffer gain times C
times the differential input over I. Each side's done latch steers its own
sink to a dummy as soon as it trips. An arbiter gives the sign, and a 5-bit
trim of the sink current sets the gain in production.

Every block is an xschem schematic. vtc_core, the matched converter pair, is
also drawn in Magic, and the figures marked "core extracted" below simulate its
extracted layout with every other block on its schematic. The symbol
xschem/poisevtc.sym and the top-level schematic xschem/poisevtc.sch place the
macro, and spice/poisevtc.spice is the netlist that the benches simulate.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Pin
     - Direction
     - Function
   * - vinp, vinn
     - input
     - Differential input, plus and minus 250 mV around a common mode of 0.9 V
       (0.8 to 1.0 V). Drive it from a source of at most 100 Ohm a side.
   * - clk
     - input
     - 2 MHz sample clock, 50% duty within 2%. High tracks, low converts.
   * - en
     - input
     - High enables the macro. Low removes every bias current, holds the
       start-up off, pulls each floating node to a rail and holds outp, outn
       and sign low.
   * - trim0 to trim4
     - input
     - Static trim code of the sink current, trim4 the MSB. The default code is
       12, and the gain falls as the code rises.
   * - outp, outn
     - output
     - Pulse pair. Each rises when its side's detector trips and falls when the
       window closes.
   * - sign
     - output
     - High when vinp is above vinn. Valid from the rising edge of clk until
       the next window opens. When the pulses are close it settles after the
       later pulse, so sample it when clk rises.
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Note
   * - Supply
     - 1.62 to 1.98 V
     -
   * - Temperature
     - -40 to 85 C
     -
   * - Differential input
     - plus and minus 250 mV
     - Linear range
   * - Input common mode
     - 0.8 to 1.0 V
     -
   * - Source resistance
     - at most 100 Ohm a side
     - The gain moves with it, see Sensitivities
   * - Clock
     - 2 MHz, 50% duty within 2%
     - Through a logic driver with edges near 1 ns
   * - Output load
     - one sky130_fd_sc_hd__buf_2 input and 30 fF a pin
     - As in every bench

One conversion
--------------

The clock is high for tracking and low for converting. When clk falls, trk
opens the sampler first. About 1.7 ns later win steers both sinks onto their
capacitors, and each capacitor ramps down at about 21 mV/ns (tt) from its sample
until its detector trips. The trip sets that side's done latch, which raises
its pulse and steers its own sink back to its dummy, so the capacitor comes to
rest just below the trip. The arbiter latches which side tripped first, and
sign follows the earlier pulse by the arbiter's delay (0.72 ns at +100 mV in
the table below), so when the pulses are closer than that it settles after the
later one. Sample it when clk rises. When clk rises, win falls and clears the
done latches and both pulses, and trk closes the sampler again.

.. list-table:: One conversion at +100 mV, tt, code 12, core extracted
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - clk falling to win rising
     - 2.07 ns
   * - trk falling to win rising (non-overlap)
     - 1.77 ns
   * - Ramp slope of capp and capn, 1.06 to 0.90 V
     - 20.96 and 20.99 mV/ns
   * - Trip level (capacitor where the detector output crosses vdd/2)
     - 0.817 V on both sides
   * - win to donep and donen
     - 20.95 and 16.98 ns
   * - win to outp and outn
     - 21.32 and 17.35 ns
   * - Time difference
     - 3972.5 ps
   * - sign
     - low 0.41 ns after win, high 18.07 ns after win, 3.25 ns before the
       later pulse

The plot shows the conversion at +100 mV at tt, code 12, core extracted
(``make conversion``, which runs
``signoff sim benches/records.toml conversion --corner tt``, commit 1a9c1aa).
The records made with ``make drift``, ``make sensitivity``, ``make codes`` and
``make conversion`` ran in a clone at commit b60af35, whose files are those of
commit 1a9c1aa here.

.. image:: conversion.png
   :width: 480

Enable, trim and the discarded conversions
------------------------------------------

After power-up, after en rises and after the trim code changes, discard the
first three conversions while the bias and the sinks' filtered gate line
settle. From the fourth, the reference current is within 0.2% of its settled
value at every corner. The trim pins are static: change them only with en low
or before three discarded conversions.

With en low the macro draws 0.014 uA at tt, 0.17 uA at ss and 0.49 uA at ff
(``enable`` bench, CI run of commit 976bb17, core extracted). The ``enable``
bench takes en low in the middle of a conversion for 2 us, and the fourth
conversion after en rises again is within 0.22% of its settled time difference
and 0.15% of its settled sink current (same run).

The gain is trimmed at test with tcl/trim.tcl. It applies plus and minus
200 mV, measures the time difference of each conversion after three discarded
ones, and searches the five bits from the MSB, then keeps the nearer of the last
code and its neighbour. A missing pulse, a time difference of the wrong sign or
a gain outside 20 to 100 ps/mV stops it with an error and no code.

Results at the corners
----------------------

tt is 1.8 V and 27 C. ss is 1.62 V and -40 C with high resistance and
capacitance. ff is 1.98 V and 85 C with low resistance and capacitance. The
source column says whether a figure comes from the model, from every block on
its schematic, or from the transistors with the extracted core ("core
extracted"). Unless a row names another run, the figure comes from the CI run
of commit 976bb17 in a clean clone (``.ci/run``, which runs
``signoff run signoff/poisevtc.toml``). Rows that name commit ac41715 or
c8fda46 ran before the sampler's series resistors went from 15 to 10.6 kOhm
and the bias pair and line mirror were cascoded, and were not run again.

.. list-table::
   :header-rows: 1
   :widths: 34 12 11 11 11 21

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - Source and run
   * - Gain after trim, ps/mV
     - 38.8 to 41.2
     - 39.85 (code 12)
     - 40.38 (code 25)
     - 39.35 (code 3)
     - core extracted, ``trim``
   * - Linearity after trim, largest deviation from the best-fit line over
       plus and minus 250 mV, % of span (11 steps)
     - 1 (stretch 0.3)
     - 0.027
     - 0.154
     - 0.019
     - core extracted, ``trim``
   * - Gain before trim (code 12), ps/mV
     - 34 to 46 (stretch)
     - 39.84
     - 54.71
     - 29.52
     - core extracted, ``trim``
   * - Input-referred noise, uV rms, estimate from ``.noise``
     - 300
     - 249.5
     - 226.6
     - 275.6
     - core extracted, ``noise``
   * - The same with every block on its schematic
     - 300
     - 237.4
     - 224.0
     - 262.9
     - schematic, ``signoff sim signoff/poisevtc.toml noise --schematic``,
       commit c8fda46
   * - Offset sigma, 30 fixed seeds, mV
     - 8
     - 4.18
     -
     -
     - core extracted, ``offset``
   * - The same with every block on its schematic
     - 8
     - 3.65
     -
     -
     - schematic, ``signoff sim signoff/poisevtc.toml offset --schematic``,
       commit ac41715
   * - Offset sigma at 0.8 V input common mode, mV
     - 8
     -
     -
     - 3.95
     - core extracted, ``signoff sim signoff/poisevtc.toml offset --corner ff
       --at vcm_in=0.8``, commit ac41715
   * - Differential loop phase margin, sampler closed and open, degrees
     - 55
     - 87.6, 63.7
     - 88.4, 62.7
     - 86.6, 64.4
     - schematic, ``stability``
   * - Common-mode loop phase margin, sampler closed and open, degrees
     - 55
     - 83.5, 65.8
     - 88.5, 70.5
     - 79.2, 61.5
     - schematic, ``stability``
   * - Reference after start-up against a forced start (1 us and 100 us
       supply ramps, en step)
     - 0.98 to 1.02
     - 1.000
     - 1.000
     - 1.000
     - schematic (bias), ``startup``
   * - Reference after a whole-macro re-enable against its value before
       en fell (a row of this design)
     - 0.98 to 1.02
     - 1.0001
     - 1.0000
     - 1.0003
     - core extracted, ``enable``
   * - Fourth conversion after a whole-macro re-enable, larger of its time
       difference and sink current errors against settled, % (a row of
       this design)
     - 0.5
     - 0.147
     - 0.219
     - 0.055
     - core extracted, ``enable``
   * - Reference error when the fourth conversion after power-up, en or a
       trim change starts, %
     - 0.2
     - 0.076
     - 0.073
     - 0.149
     - schematic (bias), ``warmup``
   * - Power while converting at code 12, uW
     - 500 at tt
     - 467.0
     - 336.6
     - 620.8
     - core extracted, ``ramp``
   * - Model gain against the transistors at the model's trim code, %
     - 2
     - 0.17 (code 12)
     - 0.42 (code 25)
     - 0.02 (code 3)
     - model and core extracted, ``model``

The noise is an estimate. ngspice has no periodic noise analysis, so the
``noise`` bench adds four ``.noise`` terms, each referred to the input through
the buffer gain: the buffer and feedback network sampled with kT/C, the two
detectors at their trip, each sink's own current noise over its ramp, and the
current common to both sinks between the two trips at +250 mV. The sink terms
include flicker noise from 1 kHz.

Power is judged at tt only. At ff it reaches 621 uW, because the PTAT bias
raises every current with temperature.

Gain drift across temperature
-----------------------------

The drift, the gain against code, the source, common-mode and track-time
sensitivities, the conversion plot and the model's sweeps below ran before the
sampler's series resistors went from 15 to 10.6 kOhm and the bias pair and
line mirror were cascoded (commits 38adb46 to 0b197c0), and they were not run
again. Those changes move the untrimmed gain by a few percent at the ss and ff
corners, which the trim removes, and they have not been run across
temperature.

The gain is trimmed once, at 27 C. Each process corner below was trimmed with
the production procedure at 27 C at the supply, resistance and capacitance of
its corner, and the code was kept while the temperature moved. Every figure is
on transistors with the extracted core (``make drift``, commit 1a9c1aa, which
runs ``signoff sim benches/records.toml trim`` and then the ``gain`` bench of
benches/records.toml at -40, 27 and 85 C).

.. list-table::
   :header-rows: 1
   :widths: 28 12 15 15 15 15

   * - Process, supply
     - Code
     - -40 C, ps/mV
     - 27 C, ps/mV
     - 85 C, ps/mV
     - Change from 27 C
   * - tt, 1.8 V
     - 12
     - 45.27
     - 39.70
     - 36.17
     - +14.0%, -8.9%
   * - ss, 1.62 V, high R and C
     - 21
     - 45.62
     - 39.56
     - 35.86
     - +15.3%, -9.3%
   * - ff, 1.98 V, low R and C
     - 4
     - 45.54
     - 40.28
     - 36.92
     - +13.1%, -8.3%

The drift is set by the bias. The sink current comes from a PTAT beta
multiplier, I = n UT ln(K)/R, and the kit resistor's temperature coefficient
cancels less than half of the 1/T of UT/R, so the current still rises with
temperature. The gain is A C / I, and A and C hardly move, so the gain falls
as the current rises. The reference current at code 12 (``signoff sim signoff/poisevtc.toml biasdc
--at temp=-40,27,85``, bias schematic, in the same make drift run) moves 1600
to 1830 ppm/K, and the gain follows its inverse within 0.3 to 0.4 points of a
percent at every corner (tt: 17.94, 20.41 and 22.31 uA at -40, 27 and 85 C,
so 1/I moves +13.8% and -8.5%). If your system needs the gain within 3% over
temperature, trim again at the operating temperature or correct the gain in
the TDC from a temperature reading.

.. image:: gain_drift.png
   :width: 480

Gain against the trim code
--------------------------

The sink current is I = Iu (Nb + code), with Nb near 24 units, so the gain
falls as the code rises. The table and the plot come from the model fitted at
each corner (``make model-codes``, commit 3cfb727), each code measured after
three discarded conversions from plus and minus 200 mV as the trim procedure
does. The bias run behind each fit found every code within 0.01 units of the
line.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Code
     - tt, ps/mV
     - ss, ps/mV
     - ff, ps/mV
   * - 0
     - 59.45
     - 85.31
     - 43.07
   * - 2
     - 54.88
     - 78.76
     - 39.76
   * - 12 (default)
     - 39.64
     - 56.90
     - 28.72
   * - 27
     - 27.98
     - 40.17
     - 20.27
   * - 31
     - 25.95
     - 37.25
     - 18.80
   * - Step between neighbours
     - 1.8% to 4.2%
     - 1.8% to 4.2%
     - 1.8% to 4.2%

At ss the highest code still reaches 6.9% below 40 ps/mV, and at ff the lowest
code 7.7% above it, so the trim covers both corners with that margin. The
largest step, 4.2% at code 0, leaves at most 2.1% after trim.

The crosses in the plot are the same measurement on transistors with the
extracted core at tt (``make codes``, commit 1a9c1aa). The model is within
0.2% of them up to code 16, 0.42% low at code 24 and 1.06% low at code 31,
where the sink's effective current rises less than the line through codes 6
and 25.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Code at tt
     - Transistors, ps/mV
     - Model, ps/mV
     - Model error
   * - 0
     - 59.532
     - 59.448
     - -0.14%
   * - 8
     - 44.656
     - 44.591
     - -0.15%
   * - 16
     - 35.743
     - 35.675
     - -0.19%
   * - 24
     - 29.855
     - 29.731
     - -0.42%
   * - 31
     - 26.226
     - 25.948
     - -1.06%

.. image:: gain_codes.png
   :width: 480

Linearity
---------

The linearity row is judged on transistors with the extracted core, on the
11-step ramp at the trimmed code that the ``trim`` bench runs in CI: 0.027% of
span at tt, 0.199% at ss and 0.020% at ff, against 1% (stretch 0.3%). The
largest deviation at ss comes from the sink's compliance as the capacitor
nears the trip.

``make model-linearity`` sweeps the model over plus and minus 250 mV in 501
steps of 1 mV at its own trim code (commit 3cfb727). The largest deviation is
0.0035% of span at tt, 0.0020% at ss and 0.0013% at ff. The model carries only the
sink's rise with level, which is common to both sides and cancels in the time
difference, so the model's sweep shows the resolution of the record and not
the macro's linearity. Use the transistor figures.

The reference thesis (Implementing a Highly-linear Voltage-to-time Converter
Circuit, section 3.2) reports the average relative linearity error of one
pulse width against its best-fit line, 0.045% before layout and 0.079% after.
The same figure for poisevtc's outp delay from the falling clock edge is:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Sweep
     - tt
     - ss
     - ff
   * - Transistors, core extracted, 11 steps at the trimmed code (waveforms of
       the ``trim`` bench, CI run of commit c8fda46, read by
       ``tclsh tcl/model_records.tcl ramp``)
     - 0.015%
     - 0.068%
     - 0.004%
   * - Model, 501 steps at its trim code (``make model-linearity``, commit
       3cfb727)
     - 0.066%
     - 0.041%
     - 0.041%

The one-sided figure is not the specification's linearity. A single side's
delay bends with the sink's rise with level, which the differential output
cancels, so the model's one-sided error exceeds the transistors' at tt and ff.

.. image:: linearity.png
   :width: 480

Sensitivities
-------------

Each figure is the gain at tt, code 12, measured as the trim procedure does,
with one condition changed (``make sensitivity``, commit 1a9c1aa, transistors
with the extracted core). The offset is that of the fit through plus and minus
200 mV, without mismatch.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Gain, ps/mV
     - Change
     - Offset, mV
   * - Source resistance 0 Ohm a side
     - 39.792
     - +0.24%
     - -0.023
   * - Source resistance 100 Ohm a side (the benches)
     - 39.698
     -
     - -0.029
   * - Source resistance 1 kOhm a side
     - 38.861
     - -2.11%
     - 0.002
   * - Input common mode 0.8 V
     - 39.674
     - -0.06%
     - -0.036
   * - Input common mode 1.0 V
     - 39.715
     - +0.04%
     - -0.051
   * - Track time 240 ns (clk duty 48%)
     - 39.671
     - -0.07%
     - -0.048
   * - Track time 260 ns (clk duty 52%)
     - 39.719
     - +0.05%
     - -0.073
   * - Supply 1.62 V
     - 39.865
     - +0.04%
     - 0.062
   * - Supply 1.98 V
     - 39.823
     - -0.07%
     - -0.043

The source resistance adds to the feedback network's input resistance, so the
gain falls by near 0.24% for each 100 Ohm a side and the trim cannot see a
source that differs from the tester's. Keep the source at 100 Ohm a side or
below, or trim with the receiver's own filter driving the input. A clock duty
of 50% within 2% moves the gain by less than 0.1%, because the sample is
nearly settled after 240 ns.

The supply rows ran later, on the cascoded bias and the 10.6 kOhm sampler
resistors (``signoff sim benches/records.toml gain --corner tt --at
vdd=1.62,1.8,1.98``, commit 0b197c0, transistors with the extracted core),
and their change is against 39.849 ps/mV at 1.8 V in that run. The gain moves
less than 0.1% over the supply range, so you can trim at any supply in it.
Before the pair and the line mirror of the bias were cascoded, their drains
followed vdd and the gain moved +2.02% and -1.82% (``make sensitivity``,
commit 1a9c1aa). The trim DAC's unit current now moves 0.27% at tt, 0.37% at
ss and 0.39% at ff from 1.62 to 1.98 V (``signoff sim signoff/poisevtc.toml biasdc --corner C
--at vdd=1.62,1.98``, bias schematic, commit 0b197c0, when biasdc held the
32-code array that the ``dac`` bench runs now).

Behavioural model
-----------------

model/poisevtc.sv is a real-number SystemVerilog model with the same ports as
the macro, which Verilator runs. It models the buffer gain A with its settling
over the track phase, each side's capacitor, the sink current at each trim code
with its rise with the capacitor level, each side's trip level and delay, the
clock generator's edges, the arbiter's sign, en and the three discarded
conversions. tcl/model_fit.tcl takes its parameters from block runs at the same
corner:

* the bias at every code, loaded like the core's reference, gives the line
  I = Iu (Nb + code) of the trim DAC (the same array that the ``dac`` bench
  judges),
* the core at codes 6 and 25, each with its own bias, sampler, clock generator
  and arbiter, fed from stiff buffer outputs, gives the capacitance (from the
  charge into each capacitor between two levels), the sink current at each code
  (from the ramp times of two start levels), its rise with level, the trip
  level and the delay of each side,
* the buffer, feedback network, sampler and clock generator over one track
  phase of the bench clock, loaded by the core, give A and its settling time
  constant.

The fit then runs the model at every code, picks the code nearest 40 ps/mV,
and runs the whole macro on transistors at that code. Both are measured the
way the trim procedure measures, so the difference is the model's gain error.
``make model CORNER=tt`` prints each parameter and the error, and CI runs the
same bench at every corner. Use the parameter files that the fit leaves in
build/model/CORNER to simulate the macro in a system bench.

.. list-table:: Fitted parameters (``model`` bench, CI run of commit 976bb17)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - tt
     - ss
     - ff
   * - Buffer gain A, settled through the sampler
     - 0.9111
     - 0.9137
     - 0.9038
   * - Settling time constant while tracking, ns
     - 41.2
     - 36.9
     - 41.9
   * - Capacitance a side, pF
     - 2.229
     - 2.490
     - 1.985
   * - Sink unit Iu, uA, and base Nb, units
     - 1.315, 24.01
     - 1.088, 24.02
     - 1.626, 24.01
   * - Sink rise with level, per V
     - 0.206
     - 0.144
     - 0.109
   * - Trip level, V
     - 0.815
     - 0.648
     - 0.978
   * - Delay beyond the ramp, ns
     - 2.40
     - 3.00
     - 2.71
   * - Model gain at code 12, ps/mV
     - 39.78
     - 54.68
     - 29.52

The capacitance is the charge into each capacitor's node, so it contains the
MIM units, the wiring, the detector input and the steering switch junctions.
The sink current is an effective one that gives the measured ramp time
between two start levels, so it contains the charge that the steering switch
shares with the capacitor when the window opens. The two codes give units
0.26% to 0.34% apart, which is the largest part of the model's error.

The model does not carry the macro's own nonlinearity beyond the sink's rise
with level, and it has no mismatch, noise or supply dependence of the bias.
Use it for gain, pulse timing and the sign that the rising clk samples, and
the transistor figures for linearity, offset and noise. The model raises sign
together with the earlier pulse, while the macro's sign comes later through the
arbiter's delay cell and latch.

A planted slip in the trim DAC's wiring (half of the bit-4 units on the bit-3
line) moves the model's DAC line, and the model then missed the transistors by
20.6% at tt, 4.9% at ss and 9.9% at ff (``dac_units_on_wrong_bit``, CI run of
commit 0b197c0). CI now catches it on the ``dac`` bench, whose ``dac_line``
row reads 15.87 to 15.96 LSB under the slip against a limit of 0.5 (CI run of
commit 976bb17).

Layout
------

The drawn core is 128 um wide and 147 um tall. It passes the kit's KLayout DRC
deck and Magic's full rules with no violation, and LVS matches 117 devices and
10 ports (CI run of commit 976bb17, ``signoff run signoff/vtc_core.toml``).

.. image:: vtc_core_layout.png
   :width: 360

Open items
----------

One figure is not met, the stretch row for the gain before trim, and it stands
in signoff/pending with its best figure. At code 12 the gain is 54.71 ps/mV at
ss and 29.52 ps/mV at ff (``trim`` bench, core extracted, CI run of commit
976bb17), against 34 to 46 ps/mV. The trim covers it. The MIM capacitor and every kit
resistor spread the same way, so a reference set by a resistor alone cannot
meet the row. A share of the reference that follows Vgs/R met it in a trial
netlist (40.18, 44.72 and 34.62 ps/mV at tt, ss and ff), and the design
failures record its three attempts. It is not part of this design yet.
