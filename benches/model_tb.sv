// Drives the ccl_lpf3 model with a small step or a 10 MHz tone and writes out against time.
`timescale 1ps / 1fs

module model_tb;

    real inp, vcm, out, test_x, test_y;
    logic [2:0] trim;
    logic [3:0] sel;

    ccl_lpf3 dut (.inp(inp), .vcm(vcm), .trim(trim), .sel(sel), .out(out), .test_x(test_x), .test_y(test_y));

    // SETTINGS
    // +mode=step|tone +code=N +record=PATH +length_ns=T; samples every 20 ps
    localparam real SAMPLE_PS = 20.0;
    localparam real STEP_V = 0.01;          // small step, the model is linear
    localparam real TONE_V = 0.1;           // 100 mV peak, as the func bench
    localparam real TONE_HZ = 10.0e6;
    localparam real PI = 3.141592653589793;

    string mode, path;
    int code, file;
    real length_ns, now_s;

    initial begin
        if (!$value$plusargs("mode=%s", mode) || !$value$plusargs("code=%d", code)
                || !$value$plusargs("record=%s", path) || !$value$plusargs("length_ns=%f", length_ns))
            $fatal(1, "model_tb: needs +mode, +code, +record and +length_ns");
        if (mode != "step" && mode != "tone")
            $fatal(1, "model_tb: unknown mode %s", mode);
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "model_tb: cannot write %s", path);
        trim = code[2:0];
        sel = 4'b0000;
        vcm = 1.0;
        inp = 1.0;

        // The model starts at its operating point; the first 100 ps record it before the step
        while ($realtime < length_ns * 1000.0) begin
            now_s = $realtime * 1e-12;
            if (mode == "step")
                inp = $realtime < 100.0 ? 1.0 : 1.0 + STEP_V;
            else
                inp = 1.0 + TONE_V * $sin(2.0 * PI * TONE_HZ * now_s);
            #(SAMPLE_PS);
            $fdisplay(file, "%.6e %.12e %.12e", $realtime * 1e-12, inp, out);
        end
        $fclose(file);
        $finish;
    end

endmodule
