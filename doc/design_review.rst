Design review
=============

The plan was reviewed before any circuit was drawn, by readers who had only the
specification and the plan. Each fault below was worked as a concrete case and
its fix is in the plan. The last column names the bench or run in this project
that shows the fault is gone, and what it printed. A run that CI does not make
is named as a make command or a ``signoff sim`` call, and its result is recorded
here with the corner and the date of the netlists it ran on. The row without
a number is a finding on the built macro's documents, not on the plan.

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
       one step of margin at that end. Bench ``dac`` prints
       the DAC current at codes 0, 12 and 31, and its row ``dac_line`` holds
       the largest step against the end-point line to 0.5 LSB at every corner
       in CI.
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
       step, 0 mV included. Bench ``logic`` drives the arbiter through copies
       of the core's done latches at plus and minus 1 ns, 100 ps, 10 ps and
       2 ps and at a tie, and its row ``arbiter_decision`` holds the decision
       errors to 0 at every corner in CI.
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
     - The CPU and elapsed time that ``.ci/run`` prints, recorded in the
       README with the CPU seconds of each bench and configuration: 5541 CPU
       seconds (92.4 minutes) and 851 s on 8 cores for a clean clone of
       commit 976bb17, within the 30-minute aim and the 120-minute budget
       (fault 21). A clean clone of commit 6a3bf88, with the same benches,
       took 7972 CPU seconds (132.9 minutes) on a slower host, over the
       budget, and a fresh clone of commit 0ddc332 took 6959 CPU seconds
       (116.0 minutes) on the same host, within the budget and over the aim.
       Both stand in signoff/pending as ``ci_time``.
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
     - Bench ``enable`` at every corner in CI takes the whole macro's en low
       in mid-conversion for 2 us. It prints ``disabled_supply_ua``, the output
       levels while disabled and ``enable_dt_error_pct`` of the fourth and
       fifth conversions after en rises, and its rows ``reenable`` and
       ``reenable_fourth_conversion`` hold the reference after re-enable and
       the fourth conversion. The crossing runs below were made with the
       earlier ``startup`` bench, which held the same en toggle.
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
   * - 21
     - The time-step lever's 0.5 ps criterion is tighter than the solver's
       own spread, so a sound step could be refused, and without the lever
       the ramp, trim, offset and model benches alone need 186 CPU minutes.
     - serious
     - The 0.1 ns run's own spread was measured first. The whole-macro
       transients run KLU, reltol 1e-5, trtol 3 and a 5 ns largest step
       (benches/solver.sp), accepted where each printed figure moves less
       than a tenth of its row's margin. The benches that are not about
       power-up start from the operating point with fewer discarded
       conversions, and fail when it was not found. The faults aim at the
       short ``logic`` and ``dac`` benches, the supply ramps of ``startup``
       run on the bias alone, and the whole macro's en toggle is the short
       ``enable`` bench.
     - The comparison below (Transient solver settings), with the one figure
       that moved more than the criterion allows against the 0.1 ns run and
       why. ``.ci/run`` prints 5541 CPU seconds, 92.4 minutes, for a clean
       clone of commit 976bb17, under the 100-minute aim.
   * - —
     - The documents gave sign as valid from the later pulse; it settles after
       it when the pulses are closer than the arbiter's delay.
     - minor
     - They now say to sample sign when clk rises.
     - None: benches read sign where tracking starts.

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

Transient solver settings (fault 21)
   The whole-macro transients (``ramp``, ``offset``, ``trim``, the ``model``
   bench's core, buffer and transistor runs, ``conversion`` and
   ``settling``) include benches/solver.sp: KLU, reltol 1e-5, trtol 3 and a
   5 ns largest step, with gear integration from the configuration. The
   ``[spice]`` line of the configuration keeps reltol 1e-4 for every other
   analysis, because KLU breaks ``.noise``. A deck's own ``.options`` line
   comes after the configuration's in the deck that signoff writes, and the
   ramp run with ``option`` printing reported reltol 1e-5, trtol 3 and KLU.

   Each setting was run with ``signoff sim`` on the macro configuration
   (core extracted, netlists of commit c6d2295), one run per bench and
   corner, at most four at once on the 8 cores: ``signoff sim
   signoff/poisevtc.toml BENCH --corner C`` for BENCH ramp, trim, offset and
   model and C tt, ss and ff, before the change and after it. The trimmed codes were run
   as copies of benches/ramp.sp with ``.param trim_code`` after the harness
   and the setting's ``.options`` line, through a scratch configuration that
   includes signoff/poisevtc.toml. The reference is the same ramp at a
   0.1 ns largest step and reltol 1e-6. Gain in ps/mV, linearity in % of
   span, and the worst change of any step's time difference against the
   reference:

   .. list-table::
      :header-rows: 1
      :widths: 28 16 16 16 12 12

      * - Run
        - tt, code 12
        - ss, code 25
        - ff, code 3
        - Worst step, ps
        - CPU s
      * - 0.1 ns, reltol 1e-4 (the benches before)
        - 39.8438, 0.0273
        - 40.3830, 0.1375
        - 39.3511, 0.0177
        - 2.05, 3.30, 0.75
        - 350, 371, 302
      * - 0.1 ns, reltol 1e-5
        - 39.8426, 0.0264
        - 40.3806, 0.1535
        - 39.3515, 0.0165
        - 1.20, 1.69, 0.34
        - 462, 435, 470
      * - 0.1 ns, reltol 1e-6 (reference)
        - 39.8412, 0.0215
        - 40.3769, 0.1482
        - 39.3510, 0.0164
        -
        - 601, 681, 599
      * - solver.sp, one settling conversion
        - 39.8459, 0.0275
        - 40.3818, 0.1540
        - 39.3539, 0.0190
        - 1.54, 1.70, 1.82
        - 157, 158, 161

   The 0.1 ns run at reltol 1e-4 is itself 0.0107% of span off the reference
   at ss on code 25, where the converter compresses, and moves by 0.016%
   between reltol 1e-4 and 1e-5. Against that run the linearity at ss on
   code 25 moves by 0.0165% of span in the ramp and 0.013% in the trim bench
   (0.141 to 0.154%), more than the 0.01% that the comparison allows. No
   setting that is closer to the reference can stay within 0.01% of that
   run there, so the setting is judged against the reference, from which it
   is 0.0058% away. Every other figure holds against the 0.1 ns run: gains
   within 0.007% in the ramp and 0.028% in any trim search step, the same
   trim codes (12, 25, 3), linearity within 0.0033% at tt, ss on code 12
   and ff, and power within 0.02 uW.

   Settings tried at ss on code 25, three settling conversions, against the
   reference (linearity change in % of span, worst step, CPU s): KLU, 1 ns,
   reltol 1e-5: +0.0140, 4.05 ps, 203. The same at 0.5 ns: +0.0135,
   3.73 ps, 219. KLU alone at 0.1 ns and reltol 1e-4: -0.0094, 3.40 ps, 293.
   KLU, 1 ns, reltol 1e-5, trtol 3: +0.0062, 1.80 ps, 221; at 3 ns the same
   within 0.11 ps on every step. trtol 2: +0.0043, 1.29 ps, 248. reltol 3e-6:
   +0.0042, 1.21 ps, 254. trtol 1 at 2 ns: +0.0005, 0.23 ps, 280. reltol 1e-6
   at 3 ns: -0.0004, 0.18 ps, 321. The error left is the truncation-error
   tolerance at the logic edges, not the largest step, since 1 and 0.5 ns
   gave the same steps. trtol 3 was taken for its speed, 1.7 times today's,
   with errors below today's at ss.

   Figures of the other benches, the 0.1 ns run against solver.sp:

   .. list-table::
      :header-rows: 1
      :widths: 30 24 24 22

      * - Figure
        - tt
        - ss
        - ff
      * - ``ramp`` at code 12, gain and linearity
        - 39.8438, 0.0273 to 39.8459, 0.0275
        - 54.7161, 0.0265 to 54.7173, 0.0232
        - 29.5262, 0.0430 to 29.5279, 0.0398
      * - ``ramp`` power, uW
        - 466.98 to 467.00
        - 336.63 to 336.64
        - 620.82 to 620.81
      * - ``trim`` code, gain, linearity
        - 12, 39.843, 0.028 to 12, 39.846, 0.027
        - 25, 40.382, 0.141 to 25, 40.382, 0.154
        - 3, 39.351, 0.018 to 3, 39.354, 0.019
      * - ``model`` gain error, %
        - 0.1719 to 0.1660
        - 0.4550 to 0.4191
        - 0.0263 to 0.0212
      * - ``offset`` sigma of 30 samples, mV
        - 4.1991 to 4.1818
        -
        -

   The largest change of one offset sample was -0.185 mV (sample 10), whose
   run at 0.1 ns and reltol 1e-6 gives 3.573 mV against 3.760 mV before and
   3.575 mV now. The model's timing parameters moved by up to 1.7% (3 to
   30 ps), and at tt the buffer's track close and the core's delays moved
   towards the reference run. The model's core run keeps a 0.5 ns largest
   step, because at 5 ns ``meas integ`` read the capacitor charge 0.50% low
   (0.06% at 1 ns, 0.017% at 0.5 ns) and the printed capacitance and sink
   current fell with it.

Starting from the operating point
   The ramp keeps one settling conversion (6.02 us in place of 7.02 us), the
   offset bench none (1.02 us in place of 2.52 us), and the model's
   transistor and core runs one, while the trim procedure, its ramp, the
   warm-up and the start-up keep theirs. tcl/operating_point.tcl fails a run
   whose log shows ngspice's transient operating point or holds no initial
   transient solution, and a run whose reference (the drop across the
   reference's degeneration resistor) at t = 0 is more than 0.02% off its
   value at the end of the last track phase. Each bench prints that error as
   ``reference_start_error_pct``. It was at most 0.0005% on every run,
   the 30 offset samples and the seven crossings included. Two ramp runs at
   tt show why both checks are needed: started with ``uic``, the ramp still
   gave 0 conversion errors with a gain of 40.52 ps/mV and 2.55% linearity,
   and the log check refused it; with the operating point's iterations
   switched off, ngspice fell back to its transient operating point, the
   figures looked normal and the reference check passed at 0.0098%, and the
   log check refused it on "Transient op started". One settling conversion
   against three moved no ramp step by more than 0.11 ps, and the model's
   core run at one against three gave the same capacitance.

Start-up on the bias alone
   The runs in this and the next two records were made with ``signoff sim``
   at tt, ss and ff on the netlists of commit c6d2295 (the bias alone on its
   schematic, the whole macro with the core extracted), before and after each
   bench changed. The ``startup`` bench runs the bias alone after a 1 us and a 100 us supply
   ramp, after en rises and in a forced start, in the same 200 us transient
   as before but without the macro. The reference currents behind its three
   ``bias_ratio`` figures are the same to seven digits as with the macro in
   the deck (20.38202, 16.64864 and 24.30315 uA at tt, ss and ff). The whole
   macro's en toggle is the ``enable`` bench. It starts from the operating
   point at +100 mV and code 12, takes en low at 1.76 us in the fourth ramp,
   raises it 2 us later and stops 2.2 us after that (5.96 us in place of
   16.6 us). Its settled reference is conversions 2 and 3, because the
   first samples a fully settled track phase (0.22% short at ss). Against the
   earlier bench, the fourth conversion after en rises moved in time
   difference from -0.050, -0.146 and -0.067% to -0.073, -0.219 and -0.055%
   at tt, ss and ff, and in sink current from 0.147, -0.057 and -0.021% to
   0.147, -0.053 and -0.020%. Most of the ss change comes from the time steps
   the bias copies set in the old deck: the same timing with conversions 4
   and 5 as the settled ones gave -0.209%. The earlier bench's settled
   conversions 6 to 10 spread over 0.25% at ss (5486 to 5500 ps) at its
   20 ns largest step, which the enable bench keeps. The re-enable ratio is
   now read 2.2 us after en rises (1.0001, 1.0000 and 1.0003), in place of
   11.8 us (1.00011, 1.00018 and 1.00007). The supply current with en low,
   the outputs while disabled and the pair source's lowest level agree to
   the printed digits. The row ``reenable_fourth_conversion`` holds the
   larger of the two errors to 0.5%, which is 20 ps of the 4 ns at +100 mV,
   a tenth of the linearity row's 1% of span, and twice the scatter above.
   A copy of the bench that stops before the fourth window printed 100 and
   failed.

Noise bench operating points
   Almost all of the ``noise`` bench's time went to 127 operating points: 121
   points of the dc sweep that found the detector's trip, the operating
   point, the ac point and the one inside each ``.noise`` run. Each fails
   plain Newton iteration and ends in gmin stepping, at ss in true gmin
   stepping after dynamic stepping fails, which is why ss took twice as long
   as tt. A core fed by ideal current sources fails the same way, so the
   cause lies in the core's cascoded reference branch. The sweep is now a
   bisection of seven points on the same 5 mV grid from 1.2 V, interpolated
   between the two points that bracket the trip, and the detector's copy
   has no bias of its own, since its sinks discharge held nodes and only the
   detector's noise is taken from it. Every printed term is the same at
   every corner before and after (trip, sink current, capacitance, buffer
   gain, noise bandwidth, each term and the total), except the detector
   term at ff, 65.6092 against 65.6091 uV. The totals are 249.533 uV at tt,
   226.626 uV at ss and 275.627 uV at ff, estimates from ``.noise``. The
   frequency grid was not trimmed: it costs near 1 s a corner, and 10 points
   a decade moved the sink term by 1.14%.

Faults on short benches
   The sign fault is caught by the ``arbiter_decision`` row of the ``logic``
   bench, which drives clockgen and the arbiter through copies of the core's
   done latches at plus and minus 1 ns, 100 ps, 10 ps and 2 ps and at a tie.
   With the sign taken from grant_p_b, the eight separated cases give the
   wrong level at tt, ss and ff (8 decision errors, 0 on the design), and
   the tie still gives a valid level. The DAC fault is caught by the
   ``dac_line`` row of the ``dac`` bench, which runs the 32-code bias array
   that the model's I(code) is fitted to (benches/bias_codes.sp, included
   by both). With bit 3 weighing 16 units and bit 4 weighing 8, the step from
   code 15 to 16 falls by 15 units, and the largest step error is 15.87 to
   15.96 LSB over tt, ss and ff in the CI run of commit 976bb17, against 0.5
   and against 0.008, 0.014 and 0.005 LSB on the design. The model bench
   printed the same unit, base, deviation and gain error at tt before and
   after it took its array from that file. Before that CI run, each fault was
   also run with ``signoff sim`` on a patched copy of the project at tt, ss
   and ff, the DAC fault on ``biasdc``, which held the array then (15.93,
   15.87 and 15.96 LSB).
