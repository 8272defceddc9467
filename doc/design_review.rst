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
     - Bench ``sampler`` prints ``ron_max_kohm``, run outside CI at tt, ss, ff
       and the seven crossings (recorded below). Bench ``ramp`` prints
       ``track_error_mv`` (capacitor against buffer output at the end of
       tracking) at every corner in CI. With the 15 kOhm series resistors
       (commit ac41715, core extracted) it was 1.07 mV at tt, 4.18 mV at ss and
       0.13 mV at ff. With 10.6 kOhm (commit 38adb46, core extracted) it is
       0.165 mV at tt, 0.113 mV at ss and 0.052 mV at ff, under the 0.5 mV.
   * - 2
     - Front-end noise bandwidth of 36 MHz makes the total near 420 uV.
     - serious
     - A high_po resistor in series with each sampler leg, shortened from
       15 to 10.6 kOhm to settle the track error of fault 9.
     - Bench ``noise`` prints ``noise_bw_mhz`` and the front-end term at every
       corner (4.5 to 7.0 MHz, 120 to 175 uV, schematic, commit 7db7786). With
       10.6 kOhm they are 6.8 to 10.3 MHz and 138 to 194 uV, and the total is
       233.5 uV at ss, 250.0 uV at tt and 275.1 uV at ff (commit 38adb46, core
       extracted). Bench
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
     - fbnet sized for 0.25% ratio matching. The OTA pair and the detectors
       resized after the offset breakdown below.
     - Bench ``offset`` with 30 fixed seeds at tt in CI, on the extracted core.
       The ff, 1.98 V, 0.8 V input common-mode run and the breakdown by block
       are recorded below.
   * - 8
     - Shared gate-line noise of the sinks is not common once the trips are
       10 ns apart.
     - serious
     - Gate line low-passed near 3 MHz in the core (fault 15), and the trim
       DAC's gate line filtered near 22 kHz in the bias. Three conversions
       discarded after power-up, enable or a trim change.
     - Bench ``noise`` prints ``gateline_uv`` at plus 250 mV with the real bias,
       trim DAC and filter, at every corner.
   * - 9
     - Track time constant 46 to 57 ns leaves 1.1 to 2.5% of each step.
     - minor
     - A gain error removed by the trim. Clock duty held to 50% within 2%.
       The sampler's series resistors are 10.6 kOhm, which shortens the final
       time constant at ss from near 50 ns to near 26 ns.
     - Bench ``ramp`` prints ``track_error_mv`` at every corner (0.165 mV at
       tt, 0.113 mV at ss, 0.052 mV at ff, commit 38adb46, core extracted).
   * - 10
     - CI time left out the faults and the drawn core.
     - minor on 8 cores, serious on 2
     - The budget counts them.
     - The elapsed time that ``.ci/run`` prints, recorded in the README (3527 s
       on 8 cores for a clean clone of commit 0b197c0, over the 30-minute aim).
   * - 11
     - Noise table understated once referred through A.
     - minor
     - Table recomputed at ff with every term after the buffer divided by A.
     - Bench ``noise`` prints each term, referred to the input, at every corner.
   * - 12
     - Sink compliance hot at low supply leaves 0.04 to 0.08 V of margin.
     - serious
     - Trip at 0.5 VDD, vcm_ref at 0.65 VDD, cascode and switch at most 0.2 V.
     - Bench ``core`` with ``margins=1`` prints ``sink_margin_mv`` and
       ``casc_margin_mv``. Its runs at the crossings are recorded below. CI
       does not run it.
   * - 13
     - Capacitor array A B B A over B A A B is not a mirror twin, so capp and
       capn differ in parasitic capacitance by more than 2 fF.
     - minor
     - A B A B over B A B A with dummy units, capp and capn drawn as twins.
     - ``make layout`` prints 82.13 fF on capp and 82.16 fF on capn. The
       ``core`` bench on the extracted core (``signoff sim
       signoff/vtc_core.toml core --corner tt``, commit ac41715) gives
       2.76 ps at 0 mV, 0.07 mV at the core's 41.0 ps/mV.
   * - 14
     - Taking en low stops the whole-macro transient within 20 ns.
     - serious
     - The node was the pair source nr, pushed below its diffusion resistor's
       body (see the design failures); it is held at vss while disabled. The
       start-up is held off by en, every bias gate and floating node has a
       switch to a rail, and outp, outn and sign are held low.
     - Bench ``startup`` at every corner in CI takes the whole macro's en low
       in mid-conversion for 2 us. It prints ``disabled_supply_ua``, the output
       levels while disabled and ``enable_dt_error_pct`` of the fourth and
       fifth conversions after en rises. Its crossing runs are below.
   * - 15
     - The gate line is 2.7% low at the fourth conversion at ss 85 C.
     - serious
     - Gate-line pole near 3 MHz (4 kOhm, 26 by 26 um MIM). The bias's own
       warm-up was the larger error and was mended as the design failures
       record: the DAC line sits behind a bypassed filter and trim bits are
       steered, never stopped.
     - Bench ``core`` prints ``gateline_pole_mhz`` and ``warmup_pct`` of
       conversions 4 and 5 with an ideal reference. Bench ``warmup`` (bias
       alone) prints the reference current error 1.3 to 1.5 us after
       power-up, en rising and six trim changes, held by the row ``warmup``
       (at most 0.2%) at every corner in CI.
   * - 16
     - The noise budget has no flicker term.
     - serious
     - The budget carries flicker of the sinks, the reference and the trim
       DAC from 1 kHz. Sinks degenerated by 3.1 kOhm, the reference at
       19 uA with a 2.5 ratio.
     - Bench ``noise`` prints every term at every corner in CI.

Runs made outside CI
--------------------

Each run below was made once with ``signoff sim``, on the netlists of commit
ac41715 unless it names another. Where the macro configuration is named,
vtc_core is its extracted layout; ``--schematic`` and the block benches use
the schematic.

Source resistance (fault 4)
   ``signoff sim signoff/poisevtc.toml ramp --corner tt --at rsource=0,100,1000``,
   schematic, default code 12, commit 7db7786. The gain over the eleven steps
   was 37.051 ps/mV with no source resistance, 36.963 ps/mV with 100 Ohm a
   side (0.24% lower) and 36.193 ps/mV with 1 kOhm a side (2.3% lower). The
   buffer's closed-loop gain read 0.8878, 0.8857 and 0.8673. The datasheet
   must state the source limit of 100 Ohm a side.

Sampler switch (fault 1)
   ``signoff sim signoff/poisevtc.toml sampler --corner tt,ss,ff``, schematic,
   commit 7db7786. The transmission gate alone, over 0.90 to 1.45 V, is at
   most 1.38 kOhm at tt, 4.17 kOhm at ss and 0.96 kOhm at ff, against
   5 kOhm. The switches have since been widened (6/0.15 and 12/0.35); the
   crossing runs below use them.

Arbiter at a tie (fault 5)
   ``signoff sim signoff/poisevtc.toml logic --corner tt,ss,ff``, schematic,
   commit 7db7786. With donep and donen 0 ps, 10 ps and 1 ns apart in both
   orders, sign is at a full level (below 0.1 uV or at vdd) at the next rise
   of trk at every corner. The non-overlap of trk and win is 1.78 ns at tt,
   1.78 ns at ss and 1.30 ns at ff, the least of both edges.

Offset, one block at a time (fault 7 and the first cut)
   ``benches/offset.sp`` at tt, schematic, on the first cut (commit 7db7786),
   with the mismatch of one group of devices switched on and the rest
   nominal. The sigma at the macro input was: detectors 6.08 mV (25 samples),
   OTA 7.59 mV (16), sinks, reference, cascodes and steering 1.11 mV (20),
   fbnet 0.31 mV (19), arbiter 0.46 mV (20), the core's logic cells
   0.25 mV (20), capacitors 0.08 mV (20), sampler 0.06 mV (20), cmfb and
   bias 0.00 mV (20 each). Their root sum, 9.8 mV, stands against the
   10.67 mV of all mismatch at once (30 samples). The groups are independent
   draws, so single samples do not add up. The OTA pair and top sources and
   the detectors were resized (design failures), and the OTA alone fell to
   2.21 mV and the core alone to 2.22 mV (20 samples of the core bench).

Offset at the worst common mode (fault 7)
   ``signoff sim signoff/poisevtc.toml offset --corner ff --at vcm_in=0.8``,
   30 fixed-seed samples at ff, 1.98 V, 85 C with 0.8 V of input common mode,
   extracted core: 3.95 mV sigma (samples from -8.49 to +7.82 mV), against
   8 mV. The CI row holds the tt figure.

Sample after a full-scale jump
   ``signoff sim signoff/poisevtc.toml settling --corner tt,ss,ff``, extracted
   core. A 500 mV step that lands 0.5 ns before tracking leaves the next
   sample 0.104 mV off at tt, 0.303 mV at ss and 0.034 mV at ff (0.021, 0.061
   and 0.007% of span). The first cut left 0.78 mV at ss; the wider sampler
   switches and the resized OTA took it down.

Offset on the schematic
   ``signoff sim signoff/poisevtc.toml offset --corner tt --schematic``, 30
   fixed-seed samples: 3.65 mV sigma (-6.77 to +6.88 mV), against 8 mV.

Crossings of the ranges
   ``signoff sim benches/crossings.toml BENCH --corner CROSSINGS``, where
   benches/crossings.toml adds seven corners to the macro configuration:
   ss at 1.98 V and -40 C; ss at 1.62 V and 85 C with high R and C (the
   plan's tightest headroom); ff at 1.62 V and 85 C; ss devices with low R
   and C at -40 and 85 C; ff devices with high R and C at -40 and 85 C. The
   core ran with ``--at margins=1 --schematic`` for its device probes. No
   block stopped working and no row was missed. The least and largest
   figures over the seven crossings:

   .. list-table::
      :header-rows: 1
      :widths: 14 50 36

      * - Bench
        - Figure
        - Result over the seven crossings
      * - sampler
        - ``ron_max_kohm``, charge injection
        - 0.41 to 1.96 kOhm (ss low R and C, cold), against 5 kOhm; 0.02 to
          0.94 mV common to both sides
      * - logic
        - non-overlap of trk and win, sign level
        - at least 1.14 ns (ss, 1.98 V, cold); sign full level at every tie
      * - buffer
        - closed-loop gain, output common-mode error, bandwidth
        - 0.880 to 0.929; -10.3 to 6.1 mV; 21.5 to 32.5 MHz. The step left
          after the track phase is 1.0 to 2.7% with high R and C (fault 9)
      * - stability
        - phase margins, sampler closed and open
        - differential 62.3 to 86.9 deg, common mode 62.0 to 92.0 deg,
          against 55
      * - core
        - gate-line pole, sink and cascode margins, linearity, warm-up
        - pole 2.68 MHz (ff high R and C, hot) to 4.19 MHz; sink margin at
          least 89 mV (ff at 1.62 V, hot), cascode margin at least 91 mV
          (ss at 1.62 V, hot, high R and C); 0.041 to 0.088% of span;
          warm-up of conversions 4 and 5 0.000%
      * - biasdc
        - DAC unit current, monotonic, largest step
        - 0.459 to 0.681 uA; monotonic; steps at most 4.18%. The run at ss,
          1.98 V, cold was killed (ngspice exit -9) among eight parallel
          runs, and gave 0.467 uA when rerun alone
      * - warmup
        - reference error 1.3 to 1.5 us after power-up, en and six trim
          changes
        - at most 0.042% (ff high R and C, hot), against 0.2%
      * - startup
        - start-up ratio, en toggle in mid-conversion
        - 1.000 to 1.0003; conversions 4 and 5 after en rises within 0.051%
          in sink current and 0.20% in time difference (ss at 1.62 V, hot);
          outputs below 0.1 uV while disabled
      * - trim
        - code and trimmed gain
        - ss low R and C hot needs code 2 (40.28 ps/mV), ff high R and C
          cold code 25 (40.16 ps/mV, linearity 0.236%), after the DAC
          units were widened. The other five crossings ran before the
          widening, with codes 4 to 28 that lie inside those ends

   The supply current with en low, taken 1 to 2 us after en falls, is 0.01 to
   0.49 uA at six of the crossings and 3.5 to 4.3 uA at ss at 1.98 V cold and
   at ss at 85 C. An operating point of the disabled macro at ss, 1.98 V,
   -40 C put all of it in the kit's dlygate4sd3_1 cells of clockgen and the
   arbiter: in each of the nine, the off pfet_01v8_hvt of the second stage
   carries 0.48 uA under the kit's ss model. It flows while enabled too.

Trim at the ends of the range
   ``signoff sim benches/crossings.toml trim --corner ss,ff,ss_low_rc_hot,ff_high_rc_cold``,
   extracted core, after the DAC units were widened to 4.35 um. The codes
   were 28 at ss (39.69 ps/mV), 2 at ff (39.76 ps/mV), 2 at ss with low R and
   C at 85 C (40.28 ps/mV) and 25 at ff with high R and C at -40 C
   (40.16 ps/mV). The same run before the widening, at ss, ff and all seven
   crossings on the same netlists with 4 um units, chose
   code 31, the last, at ss (39.87 ps/mV) and 3 at ff, with 4 to 28 at the
   crossings; the largest linearity was 0.234% (ff with high R and C, cold).
