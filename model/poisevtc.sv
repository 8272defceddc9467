// poisevtc behavioural model

`timescale 1ns/1fs

module poisevtc #(
    // Buffer and sampler
    parameter real GAIN = 0.935,
    parameter real TAU_TRACK = 45e-9,
    parameter real VCM_RATIO = 0.65,

    // Capacitors and sinks
    parameter real CAP_P = 2.06e-12,
    parameter real CAP_N = 2.06e-12,
    parameter real I_SINK [32] = '{
        1.34e-6 * 24, 1.34e-6 * 25, 1.34e-6 * 26, 1.34e-6 * 27, 1.34e-6 * 28, 1.34e-6 * 29, 1.34e-6 * 30, 1.34e-6 * 31,
        1.34e-6 * 32, 1.34e-6 * 33, 1.34e-6 * 34, 1.34e-6 * 35, 1.34e-6 * 36, 1.34e-6 * 37, 1.34e-6 * 38, 1.34e-6 * 39,
        1.34e-6 * 40, 1.34e-6 * 41, 1.34e-6 * 42, 1.34e-6 * 43, 1.34e-6 * 44, 1.34e-6 * 45, 1.34e-6 * 46, 1.34e-6 * 47,
        1.34e-6 * 48, 1.34e-6 * 49, 1.34e-6 * 50, 1.34e-6 * 51, 1.34e-6 * 52, 1.34e-6 * 53, 1.34e-6 * 54, 1.34e-6 * 55
    },
    parameter real LAMBDA_SINK = 0.2,
    parameter real WARM_TAU = 150e-9,

    // Detectors
    parameter real TRIP_RATIO_P = 0.5,
    parameter real TRIP_RATIO_N = 0.5,
    parameter real DELAY_P = 1.5e-9,
    parameter real DELAY_N = 1.5e-9,

    // Clock generator and output buffers
    parameter real TRK_CLOSE = 2e-9,
    parameter real TRK_OPEN = 0.5e-9,
    parameter real WIN_RISE = 2.5e-9,
    parameter real WIN_FALL = 1e-9,
    parameter real OUT_DELAY = 0.3e-9
) (
    input real vinp,
    input real vinn,
    input logic clk,
    input logic en,
    input logic trim0,
    input logic trim1,
    input logic trim2,
    input logic trim3,
    input logic trim4,
    output logic outp,
    output logic outn,
    output logic sign,
    input real vdd,
    input real vss
);

    // Every parameter is in seconds, amperes, farads or siemens. A time in
    // seconds times the literal 1s gives it in this module's unit for a delay.

    localparam int P = 0;
    localparam int N = 1;
    localparam real CAP [2] = '{CAP_P, CAP_N};
    localparam real TRIP_RATIO [2] = '{TRIP_RATIO_P, TRIP_RATIO_N};
    localparam real DELAY [2] = '{DELAY_P, DELAY_N};

    // Clock generator
    //
    // trk = clk and en and not win_late, win = not clk and en and not trk_late.
    // The gates take the edges that follow clk or en directly, and each delay
    // chain takes the rest of the edge that waits for the other signal to fall.
    localparam real TRK_CHAIN = WIN_RISE - TRK_OPEN - WIN_FALL;
    localparam real WIN_CHAIN = TRK_CLOSE - WIN_FALL - TRK_OPEN;

    logic trk;
    logic win;
    logic trk_late;
    logic win_late;

    assign #(TRK_OPEN * 1s) trk = clk && en && !win_late;
    assign #(WIN_FALL * 1s) win = !clk && en && !trk_late;
    assign #(TRK_CHAIN * 1s) trk_late = trk;
    assign #(WIN_CHAIN * 1s) win_late = win;

    initial begin
        if (TRK_CHAIN < 0.0 || WIN_CHAIN < 0.0) begin
            $fatal(1, "poisevtc: the clock delays leave a negative delay chain (WIN_RISE %g s, TRK_CLOSE %g s)",
                   WIN_RISE, TRK_CLOSE);
        end
    end

    // Converter state
    wire [4:0] code = {trim4, trim3, trim2, trim1, trim0};
    logic [4:0] last_code;
    logic enabled;

    real cap [2];
    real start [2];
    real hold [2];
    real trip [2];
    real ramp [2];
    logic done [2];
    logic pulse [2];
    logic sign_held;
    real current;
    realtime track_start;
    realtime window_start;
    int conversions;
    int window_serial;
    int pulse_serial;

    // Only the benches read valid, by its hierarchical name
    // verilator lint_off UNUSEDSIGNAL
    logic valid;
    // verilator lint_on UNUSEDSIGNAL

    real sink_from;
    real sink_to;
    realtime sink_since;

    // Level at a fraction of the supply
    function automatic real supply_fraction(real ratio);
        return vss + ratio * (vdd - vss);
    endfunction

    function automatic real clip(real level);
        if (level > vdd) return vdd;
        if (level < vss) return vss;
        return level;
    endfunction

    // Sink current on its way from the last restart to its new value
    function automatic real sink_current();
        if (WARM_TAU <= 0.0) return sink_to;
        return sink_to + (sink_from - sink_to) * $exp(-($realtime - sink_since) / (WARM_TAU * 1s));
    endfunction

    // Seconds from a held level down to the trip
    function automatic real ramp_time(real level, real threshold, real sink, real capacitance);
        real drop;
        real conductance;
        drop = level - threshold;
        conductance = LAMBDA_SINK * sink;
        if (drop <= 0.0) return 0.0;
        if (conductance == 0.0) return capacitance * drop / sink;
        return capacitance / conductance * $ln(1.0 + conductance * drop / sink);
    endfunction

    // Level after ramping for some seconds from a held level
    function automatic real ramp_level(real level, real threshold, real sink, real capacitance, real seconds);
        real drop;
        real conductance;
        conductance = LAMBDA_SINK * sink;
        if (conductance == 0.0) begin
            drop = level - threshold - sink * seconds / capacitance;
        end else begin
            drop = (level - threshold + sink / conductance) * $exp(-conductance * seconds / capacitance) - sink / conductance;
        end
        return clip(threshold + drop);
    endfunction

    // Restart the sink warm-up and the discard count
    task automatic restart(real from);
        sink_from = from;
        sink_to = I_SINK[code];
        sink_since = $realtime;
        conversions = 0;
    endtask

    // Enable, disable and trim change
    //
    // One block sees en and the code together, so an enable and a code that
    // arrive in the same time step restart the sinks once, from zero, at the new code.
    always @(en or code) begin
        if (en && !enabled) begin
            restart(0.0);
            valid = 0;
            cap[P] = vss;
            cap[N] = vss;
        end else if (!en && enabled) begin
            window_serial++;
            pulse_serial++;
            for (int side = 0; side < 2; side++) begin
                cap[side] = vss;
                done[side] = 0;
                pulse[side] = 0;
            end
            valid = 0;
        end else if (en && code != last_code) begin
            restart(sink_current());
        end
        enabled = en;
        last_code = code;
    end

    // The edge handlers below work out real levels step by step, so they use
    // blocking assignments.
    // verilator lint_off BLKSEQ

    // Start tracking from the levels the last conversion left
    always @(posedge trk) begin
        pulse_serial++;
        for (int side = 0; side < 2; side++) begin
            start[side] = cap[side];
            pulse[side] = 0;
        end
        track_start = $realtime;
    end

    // Hold what the capacitors settled to, clipped at the rails
    always @(negedge trk) begin : hold_sample
        real common;
        real half;
        real decay;
        if (enabled) begin
            common = supply_fraction(VCM_RATIO);
            half = GAIN * (vinp - vinn) / 2.0;
            decay = $exp(-($realtime - track_start) / (TAU_TRACK * 1s));
            cap[P] = clip(common + half + (start[P] - common - half) * decay);
            cap[N] = clip(common - half + (start[N] - common + half) * decay);
        end
    end

    // Open the window: both sinks onto their capacitors
    always @(posedge win) begin
        valid = conversions >= 3;
        conversions++;
        window_serial++;
        window_start = $realtime;
        current = sink_current();
        for (int side = 0; side < 2; side++) begin
            hold[side] = cap[side];
            trip[side] = supply_fraction(TRIP_RATIO[side]);
            ramp[side] = ramp_time(hold[side], trip[side], current, CAP[side]);
            done[side] = 0;
        end
        fork
            latch_sign(1'b0, window_serial);
            finish(P, window_serial);
            finish(N, window_serial);
        join_none
    end

    // Close the window: a side still ramping has no pulse and keeps its level
    always @(negedge win) begin
        window_serial++;
        for (int side = 0; side < 2; side++) begin
            if (enabled && !done[side]) begin
                cap[side] = ramp_level(hold[side], trip[side], current, CAP[side], ($realtime - window_start) / 1s);
            end
            done[side] = 0;
        end
    end

    // Trip one side, steer its sink off and raise its pulse
    //
    // A ramp longer than a second is left unscheduled, because its delay
    // would overflow the simulation time.
    task automatic finish(int side, int window);
        int pulse_window;
        if (current <= 0.0 || ramp[side] + DELAY[side] >= 1.0) return;
        // A level below the trip with no detector delay gives #0, which is intended
        // verilator lint_off ZERODLY
        #((ramp[side] + DELAY[side]) * 1s);
        // verilator lint_on ZERODLY
        if (window != window_serial) return;

        done[side] = 1;
        if (cap[side] > trip[side]) cap[side] = trip[side];

        // Grant the arbiter to n when it trips first, which includes a missing p pulse
        if (side == N && ramp[N] + DELAY[N] < ramp[P] + DELAY[P]) begin
            fork
                latch_sign(1'b1, window);
            join_none
        end

        pulse_window = pulse_serial;
        #(OUT_DELAY * 1s);
        if (pulse_window == pulse_serial) pulse[side] = 1;
    endtask

    // Pass the arbiter to sign while win holds the latch open
    task automatic latch_sign(logic level, int window);
        #(OUT_DELAY * 1s);
        if (window == window_serial) sign_held = level;
    endtask

    // verilator lint_on BLKSEQ

    assign outp = pulse[P] && en;
    assign outn = pulse[N] && en;
    assign sign = sign_held && en;

endmodule
