Design failures
===============

Each entry is a design attempt that did not work, with its cause and the fix
that followed. Figures come from the schematic, in the bench named.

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
it properly needs the cmfb diode current doubled, near 8 uA more.

Small transmission gate in the buffer bench
-------------------------------------------

A 2/0.15 and 4/0.35 lvt gate, used as the switch in the ``buffer`` bench,
left 5.7% of the step unsettled at ss on the capn side. The sampler's own gate
(3/0.15 and 6/0.35 lvt) holds at most 4.17 kOhm at ss in the ``sampler`` bench.

Open misses
-----------

These are not fixed yet and stand in signoff/pending where a row judges them.

* The capacitor error at the end of tracking is 0.96 mV at ss and 1.18 mV at
  ss, 85 C in the ``core`` bench, and 0.97 mV at tt and 3.90 mV at ss in the
  ``ramp`` bench with the real buffer, against 0.5 mV. The cause is the 15 kOhm resistor,
  the switch and the buffer's output resistance at high R and C, near 40 ns
  with 2 pF. It is a gain error that the trim removes, and the resistor is not
  reduced because it sets the noise bandwidth.
* The sink gate line does not settle in three conversions after power-up at
  the slow corners. It is 4 mV low after 1.74 us at ss, 85 C (large-signal time
  constant near 330 ns), so the first measured conversion has 2.7% less sink
  current. The bias also overshoots to 60 to 80 uA of reference for about 3 us
  after power-up or enable, because its start-up pulls the mirror gates low.
* The sink's saturation margin does not follow the trim code. At ff with the
  highest code (7.3 uA) it is 6 mV (``core`` bench with ``iref_ua``).
* The noise estimate is 320.6 to 335.0 uV rms over the corners in the
  ``noise`` bench, against 300 uV. The sinks' own current noise over the ramp
  (194 to 208 uV) and the current common to both sinks between the trips
  (159 to 198 uV) are both dominated by flicker noise of the sinks and their
  reference, which the plan's budget left out.
* The offset sigma is 10.67 mV at tt over 30 fixed seeds in the ``offset``
  bench, and 10.78 mV at ff with 0.8 V input common mode, against 8 mV. The
  OTA's own offset estimate is near 2.9 mV against the planned 2.0 mV, and it
  counts twice.
* The trimmed reference moves with the supply, 4.4% from 1.62 to 1.98 V at
  ss and 2.7% at ff (forced-start reference of the ``startup`` bench, run with
  ``--at vdd`` at the other supply), because the
  weak-inversion pair of the beta multiplier has no cascode. The trim holds
  only at the supply it was made at until an NMOS cascode is added there.
