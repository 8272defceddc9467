Design review
=============

The plan was reviewed before any circuit was drawn, by readers who had only the
specification and the plan. Each fault below was worked as a concrete case and
its fix is in the plan. The last column names the bench or run in this project
that shows the fault is gone, and what it printed. A run that CI does not make
is named as a make command or a ``signoff sim`` call, and its result is recorded
here with the corner and the date of the netlists it ran on.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Sampler dead band at ss, 1.62 V, -40 C with standard-threshold switches
       (track time constant 170 to 290 ns against a 248 ns track phase).
     - serious
     - Both sampler devices are lvt, switch at most 5 kOhm over 0.90 to 1.45 V.
     - Bench ``sampler`` prints ``ron_max_kohm``, run outside CI at tt, ss and ff
       (recorded below). Bench ``ramp`` prints ``track_error_mv`` (capacitor
       against buffer output at the end of tracking) at every corner in CI.
       That error is 0.97 mV at tt and 3.90 mV at ss, above 0.5 mV, and stays
       open.
   * - 2
     - Front-end noise bandwidth of 36 MHz makes the total near 420 uV.
     - serious
     - A high_po resistor near 15 kOhm in series with each sampler leg.
     - Bench ``noise`` prints ``noise_bw_mhz`` and the front-end term at every
       corner (4.5 to 7.0 MHz, 120 to 175 uV, schematic, commit 7db7786). Bench
       ``ramp`` prints ``buffer_gain`` at every corner (0.877 to 0.887).
   * - 3
     - Trim range off centre, ss needs a code above 31.
     - serious
     - Nb near 24, Iu near 1.34 uA at the sink, default code 12.
     - Bench ``trim`` prints ``trim_code`` and the trimmed gain at ss, tt and ff.
       In the CI run of commit 7db7786 (schematic) it chose code 23 at ss, 9 at
       tt and 1 at ff, with 39.62, 40.30 and 39.82 ps/mV. Code 1 at ff leaves
       one step of margin at that end. Bench ``biasdc``, run outside CI, prints
       the DAC current at codes 0, 12 and 31.
   * - 4
     - A 1 kOhm source moves the gain 2.5%, which the trim cannot see.
     - serious
     - Inputs driven by op-amp outputs of at most 100 Ohm a side. Every bench
       uses 100 Ohm a side.
     - ``signoff sim signoff/poisevtc.toml ramp --corner tt --at rsource=0,100,1000``,
       run once outside CI.
   * - 5
     - The arbiter can stay metastable at 0 mV, so a sign row fails at random.
     - serious
     - Sign judged beyond plus and minus 25 mV. Metastability filter, full level
       on sign before tracking starts.
     - Bench ``ramp`` prints ``sign_level`` at the start of tracking for every
       step, 0 mV included. Bench ``logic``, run outside CI, drives the arbiter
       with 0 and 10 ps separations.
   * - 6
     - Sink noise at 0.15 V overdrive reaches 141 to 170 uV differential.
     - serious
     - Sink overdrive near 0.3 V. Detectors held to 75 uV each at the trip.
     - Bench ``noise`` prints ``sink_uv`` from the measured sink current noise and
       ramp time, at every corner.
   * - 7
     - fbnet offset understated, total near 7 mV at 1.98 V with 0.8 V input
       common mode.
     - serious
     - fbnet sized for 0.25% ratio matching.
     - Bench ``offset`` with 30 fixed seeds at tt in CI. The ff, 1.98 V, 0.8 V
       input common-mode run outside CI is recorded below.
   * - 8
     - Shared gate-line noise of the sinks is not common once the trips are
       10 ns apart.
     - serious
     - Gate line low-passed at 1 MHz or below. Three conversions discarded after
       power-up, enable or a trim change.
     - Bench ``noise`` prints ``gateline_uv`` at plus 250 mV with the real bias,
       trim DAC and filter, at every corner.
   * - 9
     - Track time constant 46 to 57 ns leaves 1.1 to 2.5% of each step.
     - minor
     - A gain error removed by the trim. Clock duty held to 50% within 2%.
     - Bench ``ramp`` prints ``track_error_mv`` at every corner.
   * - 10
     - CI time left out the faults and the drawn core.
     - minor on 8 cores, serious on 2
     - The budget counts them.
     - The elapsed time that ``.ci/run`` prints, recorded in the README (778 s
       on 8 cores for a clean clone).
   * - 11
     - Noise table understated once referred through A.
     - minor
     - Table recomputed at ff with every term after the buffer divided by A.
     - Bench ``noise`` prints each term, referred to the input, at every corner.
   * - 12
     - Sink compliance hot at low supply leaves 0.04 to 0.08 V of margin.
     - serious
     - Trip at 0.5 VDD, vcm_ref at 0.65 VDD, cascode and switch at most 0.2 V.
     - Bench ``core`` prints ``sink_margin_mv`` and ``casc_margin_mv``. Its plus
       and minus 10 mV sweep at 1.62 V, 85 C with high passives is recorded
       below. CI does not run it.

Runs made outside CI
--------------------

Source resistance (fault 4)
   ``signoff sim signoff/poisevtc.toml ramp --corner tt --at rsource=0,100,1000``,
   schematic, default code 12. The gain over the eleven steps was 37.051 ps/mV
   with no source resistance, 36.963 ps/mV with 100 Ohm a side (0.24% lower)
   and 36.193 ps/mV with 1 kOhm a side (2.3% lower). The buffer's closed-loop
   gain read 0.8878, 0.8857 and 0.8673. The datasheet must state the source
   limit of 100 Ohm a side.

Sampler switch (fault 1)
   ``signoff sim signoff/poisevtc.toml sampler --corner tt,ss,ff``, schematic.
   The transmission gate alone, over 0.90 to 1.45 V, is at most 1.38 kOhm at
   tt, 4.17 kOhm at ss and 0.96 kOhm at ff, against 5 kOhm.

Arbiter at a tie (fault 5)
   ``signoff sim signoff/poisevtc.toml logic --corner tt,ss,ff``, schematic.
   With donep and donen 0 ps, 10 ps and 1 ns apart in both orders, sign is at
   a full level (below 0.1 uV or at vdd) at the next rise of trk at every
   corner. The non-overlap of trk and win is 1.78 ns at tt, 1.78 ns at ss and
   1.30 ns at ff, the least of both edges.

Sink compliance hot at low supply (fault 12)
   ``signoff sim signoff/poisevtc.toml core --corner ss --at temp=85 --at fine=1 --at settle=8``,
   schematic, 1.62 V, 85 C, high R and C, bench sources for iref (4.8 uA) and
   ibc. Over plus and minus 10 mV in 1 mV steps the local gain lies between
   46.34 and 48.04 ps/mV, the largest deviation from the best-fit line is
   1.06 ps, and no step shows near zero. The least sink margin to saturation
   at the steering instant is 178 mV and the least cascode margin 128 mV. With
   three settling conversions in place of eight, the first step reads
   54.18 ps/mV because the gate line has not settled, as recorded in the
   design failures.

Offset at the worst common mode (fault 7)
   ``signoff sim signoff/poisevtc.toml offset --corner ff --at vcm_in=0.8``,
   schematic, 30 fixed-seed samples at ff, 1.98 V, 85 C with 0.8 V of input
   common mode. The sigma is 10.78 mV (samples from -18.98 to +23.03 mV),
   against 10.67 mV at tt with 0.9 V in CI, so the fbnet term does not
   dominate. Both miss 8 mV and the offset row stays pending.
