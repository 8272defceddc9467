// poisevtc model runner

`timescale 1ns/1fs

module poisevtc_run;

    localparam real COMMON = 0.9;

    real vinp = COMMON;
    real vinn = COMMON;
    real vdd = 1.8;
    real vss = 0.0;
    logic clk = 1'b0;
    logic en = 1'b0;
    logic [4:0] code = 5'd0;
    logic outp;
    logic outn;
    logic sign;

    poisevtc #(
`include "poisevtc_params.svh"
    ) dut (
        .vinp, .vinn, .clk, .en,
        .trim0(code[0]), .trim1(code[1]), .trim2(code[2]), .trim3(code[3]), .trim4(code[4]),
        .outp, .outn, .sign, .vdd, .vss
    );

    typedef string words_t [$];

    string path;
    int vdd_mv;
    int high_ps;
    int period_ps;
    int codes [$];
    int inputs_uv [$];
    realtime outp_at;
    realtime outn_at;

    // Split a line at blanks
    function automatic words_t split(string line);
        words_t words;
        int first;
        first = -1;
        for (int i = 0; i <= line.len(); i++) begin
            if (i == line.len() || line[i] == " " || line[i] == "\t" || line[i] == "\n" || line[i] == "\r") begin
                if (first >= 0) words.push_back(line.substr(first, i - 1));
                first = -1;
            end else if (first < 0) begin
                first = i;
            end
        end
        return words;
    endfunction

    // Read a decimal integer of at most nine digits, with an optional sign
    function automatic logic parse_integer(string text, output int value);
        int first;
        first = text.len() > 0 && (text[0] == "-" || text[0] == "+") ? 1 : 0;
        value = 0;
        if (text.len() == first || text.len() - first > 9) return 1'b0;
        for (int i = first; i < text.len(); i++) begin
            if (text[i] < "0" || text[i] > "9") return 1'b0;
            value = value * 10 + int'(text[i]) - int'("0");
        end
        if (text[0] == "-") value = -value;
        return 1'b1;
    endfunction

    // Read the conversions, one "<code> <input in uV>" a line
    task automatic read_stimulus();
        int file;
        int number;
        int code_value;
        int input_uv;
        string line;
        words_t words;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "poisevtc_run: cannot open the stimulus file %s", path);
        number = 0;
        while ($fgets(line, file) > 0) begin
            number++;
            while (line.len() > 0 && (line[line.len() - 1] == "\n" || line[line.len() - 1] == "\r")) begin
                line = line.substr(0, line.len() - 2);
            end
            words = split(line);
            if (words.size() == 0 || words[0][0] == "#") continue;
            if (words.size() != 2 || !parse_integer(words[0], code_value) || !parse_integer(words[1], input_uv)
                || code_value < 0 || code_value > 31) begin
                $fatal(1, "poisevtc_run: %s line %0d is not \"<code 0 to 31> <input in uV>\": %s",
                       path, number, line);
            end
            codes.push_back(code_value);
            inputs_uv.push_back(input_uv);
        end
        $fclose(file);
        if (codes.size() == 0) $fatal(1, "poisevtc_run: %s holds no conversion", path);
    endtask

    // Drive the input and the trim code of one conversion
    task automatic apply(int k);
        vinp = COMMON + inputs_uv[k] * 0.5e-6;
        vinn = COMMON - inputs_uv[k] * 0.5e-6;
        code = codes[k][4:0];
    endtask

    // Wait until an absolute time in ps, so that rounding never accumulates
    task automatic wait_until(real picoseconds);
        // verilator lint_off ZERODLY
        #(picoseconds * 1ps - $realtime);
        // verilator lint_on ZERODLY
    endtask

    // Print one conversion once tracking has started again
    task automatic report(int k);
        string dt_text;
        string tp_text;
        dt_text = outp_at >= 0.0 && outn_at >= 0.0 ? $sformatf("%.4f", (outp_at - outn_at) * 1e3) : "missing";
        tp_text = outp_at >= 0.0 ? $sformatf("%.4f", (outp_at - (real'(k) * period_ps + high_ps) * 1ps) * 1e3) : "missing";
        $display("conversion %0d code %0d input_uv %0d dt_ps %s tp_ps %s sign %0d valid %0d",
                 k, codes[k], inputs_uv[k], dt_text, tp_text, sign, dut.valid);
    endtask

    always begin
        @(posedge outp);
        outp_at = $realtime;
    end

    always begin
        @(posedge outn);
        outn_at = $realtime;
    end

    initial begin
        if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "poisevtc_run: give the stimulus file as +stimulus=FILE");
        if (!$value$plusargs("vdd_mv=%d", vdd_mv)) vdd_mv = 1800;
        if (!$value$plusargs("high_ps=%d", high_ps)) high_ps = 250000;
        if (!$value$plusargs("period_ps=%d", period_ps)) period_ps = 500000;
        if (vdd_mv <= 0 || high_ps <= 0 || period_ps <= high_ps) begin
            $fatal(1, "poisevtc_run: +vdd_mv=%0d +high_ps=%0d +period_ps=%0d is not a supply and a clock",
                   vdd_mv, high_ps, period_ps);
        end
        read_stimulus();
        $display("poisevtc_run: %0d conversions from %s, vdd %0d mV, clk high %0d ps of %0d ps",
                 codes.size(), path, vdd_mv, high_ps, period_ps);

        // Start tracking with the first conversion applied
        vdd = vdd_mv * 1e-3;
        apply(0);
        en = 1'b1;
        clk = 1'b1;

        fork
            begin : clock
                for (int k = 0; k < codes.size(); k++) begin
                    wait_until(real'(k) * period_ps + high_ps);
                    clk = 1'b0;
                    wait_until(real'(k + 1) * period_ps);
                    clk = 1'b1;
                end
            end

            // Each input and code arrive a quarter period before their conversion's clock
            begin : stimulus
                for (int k = 1; k < codes.size(); k++) begin
                    wait_until(real'(k) * period_ps - period_ps / 4.0);
                    apply(k);
                end
            end

            begin : watchdog
                wait_until((real'(codes.size()) + 1.0) * period_ps);
                $fatal(1, "poisevtc_run: tracking did not restart after the last conversion");
            end
        join_none

        // The first track edge starts conversion 0, and each later one ends a conversion
        for (int k = -1; k < codes.size(); k++) begin
            @(posedge dut.trk);
            if (k >= 0) report(k);
            outp_at = -1.0;
            outn_at = -1.0;
        end

        $display("conversions = %0d", codes.size());
        $finish;
    end

endmodule
