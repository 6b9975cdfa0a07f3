// Self-checking testbench of tm_seq steering the test pins of the real-number model.
`timescale 1ns / 1fs

module logic_tb;

    logic       tm_en;
    logic       tm_step = 1'b0;
    logic       rst_n;
    logic [3:0] sel;
    real        inp = 1.0;
    real        vcm = 1.0;
    real        out, test_x, test_y;

    tm_seq sequencer (.tm_en, .tm_step, .rst_n, .sel);
    ccl_lpf3 filter (.inp, .vcm, .trim(3'd4), .sel, .out, .test_x, .test_y);

    // TIMING
    localparam real step_period = 250.0;    // ns, tm_step rise to rise in test mode
    localparam real step_high = 50.0;       // ns
    localparam real sample_period = 2.0;    // ns, test pins against the selected conveyor
    localparam real tone_hz = 20.0e6;
    localparam real tone_amplitude = 0.1;   // V at inp
    localparam real pin_tolerance = 1.0e-9; // V
    localparam real apart = 1.0e-6;         // V, least difference that tells two conveyors apart

    // The model updates its pins once per integration step. Samples are taken 0.3 ps off the
    // nanosecond grid to avoid racing that update, and a change of sel is allowed one step.
    localparam real sample_offset = 0.0003; // ns
    real model_step;

    `include "tm_checks.svh"

    // TONE AT INP
    // The three ladder nodes then differ in amplitude and phase, so the Y pins tell u1, u2 and u3 apart
    always #1 inp = vcm + tone_amplitude * $sin(2.0 * 3.141592653589793 * tone_hz * $realtime * 1.0e-9);

    // TM_EN MOVES ONLY WITH TM_STEP LOW
    always @(tm_en) begin
        checks++;
        if (tm_step !== 1'b0)
            fail($sformatf("tm_en moved to %b while tm_step was %b", tm_en, tm_step));
    end

    // CONVEYOR NODES INSIDE THE MODEL
    function automatic real conveyor_x(int number);
        return filter.x[number];
    endfunction

    function automatic real conveyor_y(int number);
        return filter.y[number];
    endfunction

    // CHECKS
    task automatic expect_pins_idle(string when);
        checks++;
        if (test_x != 0.0 || test_y != 0.0)
            fail($sformatf("%s: test pins at %g, %g V with no conveyor selected", when, test_x, test_y));
    endtask

    // Every sample must show the selected conveyor, and every other conveyor must differ from it
    // in at least one sample, or the comparison could not have caught a wrong selection.
    task automatic expect_conveyor(int number, real duration, string when);
        bit told_apart [1:4];
        int mismatches = 0;
        for (int other = 1; other <= 4; other++)
            told_apart[other] = other == number;

        for (int sample = 0; sample < $rtoi(duration / sample_period); sample++) begin
            checks++;
            if ($abs(test_x - conveyor_x(number)) > pin_tolerance
                    || $abs(test_y - conveyor_y(number)) > pin_tolerance) begin
                if (mismatches == 0)
                    fail($sformatf("%s: test pins at %g, %g V, u%0d has X %g and Y %g V", when,
                                   test_x, test_y, number, conveyor_x(number), conveyor_y(number)));
                mismatches++;
            end
            for (int other = 1; other <= 4; other++)
                if ($abs(conveyor_x(other) - conveyor_x(number)) > apart
                        || $abs(conveyor_y(other) - conveyor_y(number)) > apart)
                    told_apart[other] = 1'b1;
            #(sample_period);
        end

        for (int other = 1; other <= 4; other++) begin
            checks++;
            if (!told_apart[other])
                fail($sformatf("%s: u%0d and u%0d never differed, so the pins could not tell them apart",
                               when, number, other));
        end
    endtask

    // Rising edge at once, then the selection and the pins for the rest of the step period
    task automatic step_and_expect(logic [3:0] expected, string when);
        rise_and_expect(expected, model_step, when);
        if (expected == 4'b0000) begin
            expect_pins_idle(when);
            #(step_high - model_step);
            tm_step = 1'b0;
            #(step_high);
            expect_sel(expected, when);
            expect_pins_idle(when);
        end else begin
            #(step_high - model_step);
            tm_step = 1'b0;
            expect_conveyor($clog2(expected) + 1, step_period - step_high, when);
        end
    endtask

    // SEQUENCE
    initial begin
        // RESET
        // Both inputs start unknown and fall after time zero, so the clear sees an edge in the RTL too
        #(1.0 + sample_offset);
        model_step = 2.0 * filter.step_ps * 1.0e-3;
        rst_n = 1'b0;
        tm_en = 1'b0;
        #(100.0);
        expect_sel(4'b0000, "reset");
        expect_pins_idle("reset");
        rst_n = 1'b1;
        #(100.0);
        expect_sel(4'b0000, "out of reset, test mode off");
        expect_pins_idle("out of reset, test mode off");

        // ENTER TEST MODE
        tm_en = 1'b1;
        #(100.0);
        expect_sel(4'b0000, "test mode on, no step");
        expect_pins_idle("test mode on, no step");

        // FIVE STEPS
        step_and_expect(4'b0001, "step 1");
        step_and_expect(4'b0010, "step 2");
        step_and_expect(4'b0100, "step 3");
        step_and_expect(4'b1000, "step 4");
        step_and_expect(4'b0001, "step 5");

        // LEAVE WITH TM_STEP IDLE
        step_and_expect(4'b0010, "step 6");
        tm_en = 1'b0;
        #(model_step);
        expect_sel(4'b0000, "left test mode");
        expect_pins_idle("left test mode");
        #(100.0);
        expect_sel(4'b0000, "left test mode, settled");
        expect_pins_idle("left test mode, settled");

        // STEPS WHILE DISABLED
        for (int count = 1; count <= 3; count++)
            step_and_expect(4'b0000, $sformatf("disabled step %0d", count));

        // RE-ENABLE
        tm_en = 1'b1;
        #(100.0);
        expect_sel(4'b0000, "test mode on again, no step");
        step_and_expect(4'b0001, "first step after re-enable");
        step_and_expect(4'b0010, "second step after re-enable");

        // RESET IN TEST MODE
        rst_n = 1'b0;
        #(model_step);
        expect_sel(4'b0000, "reset in test mode");
        expect_pins_idle("reset in test mode");
        step_and_expect(4'b0000, "step under reset");
        rst_n = 1'b1;
        #(100.0);
        step_and_expect(4'b0001, "first step after reset in test mode");

        report_and_finish("logic_tb");
    end

endmodule
