// poisevtc model testbench

`timescale 1ns/1fs

module poisevtc_tb;

    localparam real HIGH = 250e-9;
    localparam real LOW = 250e-9;
    localparam real VDD = 1.8;
    localparam real COMMON = 0.9;

    real vinp = COMMON;
    real vinn = COMMON;
    real vdd = VDD;
    real vss = 0.0;
    logic clk;
    logic en = 1'b0;
    logic [4:0] code = 5'd12;
    logic outp;
    logic outn;
    logic sign;
    logic starved_outp;
    logic starved_outn;
    logic starved_sign;

    poisevtc dut (
        .vinp, .vinn, .clk, .en,
        .trim0(code[0]), .trim1(code[1]), .trim2(code[2]), .trim3(code[3]), .trim4(code[4]),
        .outp, .outn, .sign, .vdd, .vss
    );

    // Sinks too weak for the window, so the side with more to discharge misses
    poisevtc #(.I_SINK('{default: 2e-6})) starved (
        .vinp, .vinn, .clk, .en,
        .trim0(code[0]), .trim1(code[1]), .trim2(code[2]), .trim3(code[3]), .trim4(code[4]),
        .outp(starved_outp), .outn(starved_outn), .sign(starved_sign), .vdd, .vss
    );

    // Clock, high tracks
    always begin
        clk = 1'b1;
        #(HIGH * 1s);
        clk = 1'b0;
        #(LOW * 1s);
    end

    // Edge records
    realtime outp_at;
    realtime outn_at;
    realtime starved_outp_at;
    realtime starved_outn_at;
    realtime win_rise_at;
    realtime win_fall_at;
    realtime trk_rise_at;
    realtime trk_fall_at;
    realtime clock_rise_at;
    realtime clock_fall_at;
    logic sign_at_outp;
    logic sign_at_outn;
    int edges;

    always begin
        @(posedge outp);
        outp_at = $realtime;
        sign_at_outp = sign;
        edges++;
    end

    always begin
        @(posedge outn);
        outn_at = $realtime;
        sign_at_outn = sign;
        edges++;
    end

    always begin
        @(posedge sign);
        edges++;
    end

    always begin
        @(posedge starved_outp);
        starved_outp_at = $realtime;
    end

    always begin
        @(posedge starved_outn);
        starved_outn_at = $realtime;
    end

    always begin
        @(posedge dut.win);
        win_rise_at = $realtime;
        edges++;
    end

    always begin
        @(negedge dut.win);
        win_fall_at = $realtime;
    end

    always begin
        @(posedge dut.trk);
        trk_rise_at = $realtime;
        edges++;
    end

    always begin
        @(negedge dut.trk);
        trk_fall_at = $realtime;
    end

    // Stop on a pulse that rises while tracking
    always @(posedge outp or posedge outn or posedge starved_outp or posedge starved_outn) begin
        if (dut.trk) $fatal(1, "tb: FAIL a pulse rose while tracking, at %.6f ns", $realtime);
    end

    // Results of the last conversion
    real input_mv;
    real dt_ps;
    logic seen_p;
    logic seen_n;
    logic starved_seen_p;
    logic starved_seen_n;
    logic sign_end;
    logic sign_later;
    logic starved_sign_end;
    logic valid_end;

    // Stop on a failed check, report a passed one
    task automatic check(logic condition, string what);
        if (!condition) $fatal(1, "tb: FAIL %s", what);
        $display("tb: pass  %s", what);
    endtask

    function automatic logic near(real value, real expected, real tolerance);
        return value - expected <= tolerance && expected - value <= tolerance;
    endfunction

    // Set the input and clear the records, while clk is high
    task automatic start_conversion(real millivolts);
        input_mv = millivolts;
        vinp = COMMON + millivolts / 2000.0;
        vinn = COMMON - millivolts / 2000.0;
        outp_at = -1.0;
        outn_at = -1.0;
        starved_outp_at = -1.0;
        starved_outn_at = -1.0;
        win_rise_at = -1.0;
        win_fall_at = -1.0;
        trk_rise_at = -1.0;
        trk_fall_at = -1.0;
    endtask

    // Collect the results once tracking has started again
    task automatic end_conversion();
        @(posedge clk);
        clock_rise_at = $realtime;
        #5;
        if (outp || outn) $fatal(1, "tb: FAIL a pulse is still high after tracking started");
        seen_p = outp_at >= 0.0;
        seen_n = outn_at >= 0.0;
        starved_seen_p = starved_outp_at >= 0.0;
        starved_seen_n = starved_outn_at >= 0.0;
        dt_ps = seen_p && seen_n ? (outp_at - outn_at) * 1e3 : 0.0;
        sign_end = sign;
        sign_later = outp_at > outn_at ? sign_at_outp : sign_at_outn;
        starved_sign_end = starved_sign;
        valid_end = dut.valid;
        $display("tb: %8.1f mV: dt %s, sign %b, valid %b, starved instance %s%s",
                 input_mv, seen_p && seen_n ? $sformatf("%.4f ps", dt_ps) : "missing", sign_end, valid_end,
                 starved_seen_p ? "p" : "-", starved_seen_n ? "n" : "-");
    endtask

    task automatic convert(real millivolts);
        start_conversion(millivolts);
        @(negedge clk);
        clock_fall_at = $realtime;
        end_conversion();
    endtask

    // Discard three conversions and check each is flagged
    task automatic discard(string after);
        for (int k = 1; k <= 3; k++) begin
            convert(0.0);
            check(!valid_end, $sformatf("conversion %0d after %s is flagged not valid", k, after));
        end
    endtask

    // Seconds to ramp a drop above the trip, as the model's closed form
    function automatic real ramp_seconds(real drop, real capacitance, real sink);
        real conductance;
        conductance = dut.LAMBDA_SINK * sink;
        if (drop <= 0.0) return 0.0;
        if (conductance == 0.0) return capacitance * drop / sink;
        return capacitance / conductance * $ln(1.0 + conductance * drop / sink);
    endfunction

    // Time difference in ps for a settled conversion that starts from the trip levels
    function automatic real closed_form_ps(real millivolts, logic [4:0] code_value);
        real track;
        real decay;
        real common;
        real half;
        real trip_p;
        real trip_n;
        real level_p;
        real level_n;
        real sink;
        track = HIGH - dut.TRK_CLOSE + dut.TRK_OPEN;
        decay = $exp(-track / dut.TAU_TRACK);
        common = dut.VCM_RATIO * VDD;
        half = dut.GAIN * millivolts / 2000.0;
        trip_p = dut.TRIP_RATIO_P * VDD;
        trip_n = dut.TRIP_RATIO_N * VDD;
        level_p = common + half + (trip_p - common - half) * decay;
        level_n = common - half + (trip_n - common + half) * decay;
        if (level_p > VDD) level_p = VDD;
        if (level_p < 0.0) level_p = 0.0;
        if (level_n > VDD) level_n = VDD;
        if (level_n < 0.0) level_n = 0.0;
        sink = dut.I_SINK[code_value];
        return 1e12 * (ramp_seconds(level_p - trip_p, dut.CAP_P, sink) + dut.DELAY_P
                       - ramp_seconds(level_n - trip_n, dut.CAP_N, sink) - dut.DELAY_N);
    endfunction

    // Measure the gain from plus and minus 200 mV and check it and the sign
    task automatic measure_gain(logic [4:0] code_value, output real gain);
        real plus_ps;
        real expected;
        convert(200.0);
        check(valid_end && seen_p && seen_n, "+200 mV is valid with both pulses");
        check(dt_ps > 0.0 && sign_end && sign_later, "sign high at +200 mV from the later pulse on");
        plus_ps = dt_ps;
        convert(-200.0);
        check(valid_end && seen_p && seen_n, "-200 mV is valid with both pulses");
        check(dt_ps < 0.0 && !sign_end && !sign_later, "sign low at -200 mV from the later pulse on");
        gain = (plus_ps - dt_ps) / 400.0;
        expected = (closed_form_ps(200.0, code_value) - closed_form_ps(-200.0, code_value)) / 400.0;
        $display("tb: code %0d gain %.6f ps/mV, closed form %.6f ps/mV, error %.2e",
                 code_value, gain, expected, gain / expected - 1.0);
        check(near(gain / expected, 1.0, 1e-4), $sformatf("gain at code %0d within 0.01%% of the closed form", code_value));
    endtask

    real gain_default;
    real gain_high;
    real first_ps;
    logic first_sign;
    realtime en_at;
    realtime code_at;
    int edges_before;

    initial begin
        #(40e-6 * 1s);
        $fatal(1, "tb: FAIL the testbench did not finish within 40 us");
    end

    initial begin
        $display("tb: poisevtc model with its default parameters");
        en = 1'b1;
        en_at = $realtime;
        discard("enable");
        check(near(dut.current, dut.I_SINK[12] * (1.0 - $exp(-(win_rise_at - en_at) / (dut.WARM_TAU * 1s))), 1e-12),
              "sink current of the third window follows the warm-up from zero");

        // Gain at the default code
        measure_gain(12, gain_default);

        // Clock generator edges
        convert(50.0);
        check(near(trk_fall_at - clock_fall_at, dut.TRK_OPEN * 1s, 1e-6)
              && near(win_rise_at - clock_fall_at, dut.WIN_RISE * 1s, 1e-6)
              && near(win_fall_at - clock_rise_at, dut.WIN_FALL * 1s, 1e-6)
              && near(trk_rise_at - clock_rise_at, dut.TRK_CLOSE * 1s, 1e-6),
              "trk and win edges follow clk by TRK_OPEN, WIN_RISE, WIN_FALL and TRK_CLOSE");

        // Missing pulses from the starved instance, p at +200 mV and n at -200 mV
        convert(200.0);
        check(!starved_seen_p && starved_seen_n, "starved instance misses its p pulse at +200 mV");
        check(starved_sign_end, "starved instance grants n when only n trips");
        check(starved.cap[0] > starved.TRIP_RATIO_P * VDD, "starved p capacitor ends its window above the trip");
        convert(-200.0);
        check(starved_seen_p && !starved_seen_n, "starved instance misses its n pulse at -200 mV");
        check(!starved_sign_end, "starved instance leaves sign low when only p trips");

        // Swapped inputs
        convert(150.0);
        first_ps = dt_ps;
        first_sign = sign_end;
        convert(-150.0);
        check(near(dt_ps, -first_ps, 0.005) && first_ps > 0.0, "swapped inputs flip the time difference");
        check(first_sign && !sign_end, "swapped inputs flip sign");

        // Higher trim code
        code = 5'd20;
        code_at = $realtime;
        discard("a trim change");
        check(near(dut.current, dut.I_SINK[20] + (dut.I_SINK[12] - dut.I_SINK[20])
                                * $exp(-(win_rise_at - code_at) / (dut.WARM_TAU * 1s)), 1e-12),
              "sink current of the third window follows the warm-up to the new code");
        measure_gain(20, gain_high);
        check(gain_high < gain_default, $sformatf("code 20 gives a lower gain than code 12 (%.3f against %.3f ps/mV)",
                                                  gain_high, gain_default));
        code = 5'd12;
        discard("a trim change");
        convert(200.0);
        check(valid_end && sign_end, "fourth conversion after the trim change is valid");

        // Disabled for two periods
        en = 1'b0;
        #1;
        check(!outp && !outn && !sign, "en low takes outp, outn and sign low at once");
        edges_before = edges;
        start_conversion(200.0);
        repeat (4) begin
            @(clk);
            #100;
            check(!outp && !outn && !sign && !dut.trk && !dut.win, "outputs and clocks stay low while en is low");
        end
        check(edges == edges_before, "no pulse, sign or clock edge while en is low");
        check(dut.cap[0] == 0.0 && dut.cap[1] == 0.0, "both capacitors at vss while en is low");

        // en rising in the middle of a window
        @(negedge clk);
        #100;
        en = 1'b1;
        en_at = $realtime;
        end_conversion();
        check(near(win_rise_at - en_at, dut.WIN_FALL * 1s, 1e-6), "win rises WIN_FALL after en in a window");
        check(near(trk_rise_at - win_fall_at, (dut.TRK_CLOSE - dut.WIN_FALL) * 1s, 1e-6),
              "trk waits for the clock and for win to fall");
        check(near(outp_at - win_rise_at, (dut.DELAY_P + dut.OUT_DELAY) * 1s, 1e-6)
              && near(outn_at - win_rise_at, (dut.DELAY_N + dut.OUT_DELAY) * 1s, 1e-6),
              "capacitors held at vss trip at once");
        check(dut.cap[0] == 0.0 && dut.cap[1] == 0.0, "a capacitor that trips below the trip level keeps its level");
        check(!valid_end, "conversion 1 after enable is flagged not valid");
        for (int k = 2; k <= 3; k++) begin
            convert(0.0);
            check(!valid_end, $sformatf("conversion %0d after enable is flagged not valid", k));
        end
        convert(100.0);
        check(valid_end && sign_end && near(dt_ps, closed_form_ps(100.0, 12), 1e-4 * closed_form_ps(100.0, 12)),
              "fourth conversion after enable is valid and matches the closed form");

        // en falling in the middle of a window
        start_conversion(200.0);
        @(posedge dut.win);
        #3;
        en = 1'b0;
        en_at = $realtime;
        end_conversion();
        check(!seen_p && !seen_n && !outp && !outn && !sign, "en falling mid-window stops the conversion with outputs low");
        check(near(win_fall_at - en_at, dut.WIN_FALL * 1s, 1e-6), "win falls WIN_FALL after en");
        check(dut.cap[0] == 0.0 && dut.cap[1] == 0.0, "both capacitors at vss after the stop");
        en = 1'b1;
        discard("enable");
        convert(-100.0);
        check(valid_end && !sign_end && near(dt_ps, closed_form_ps(-100.0, 12), 1e-4 * -closed_form_ps(-100.0, 12)),
              "fourth conversion after the stop is valid and matches the closed form");

        // Over-range inputs, clipped at the rails
        convert(3000.0);
        check(seen_p && seen_n && sign_end && near(dt_ps, closed_form_ps(3000.0, 12), 1e-4 * closed_form_ps(3000.0, 12)),
              $sformatf("+3 V gives a clipped pulse pair (%.1f ps)", dt_ps));
        convert(-3000.0);
        check(seen_p && seen_n && !sign_end && near(dt_ps, closed_form_ps(-3000.0, 12), -1e-4 * closed_form_ps(-3000.0, 12)),
              $sformatf("-3 V gives a clipped pulse pair (%.1f ps)", dt_ps));

        $display("tb: all checks passed");
        $finish;
    end

endmodule
