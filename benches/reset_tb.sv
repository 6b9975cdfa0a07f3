// Reset test of the synthesised tm_seq on the kit's stdcell models, failing on any unknown output.
`timescale 1ns / 1ps

module reset_tb;

    logic       tm_en = 1'b1;
    logic       tm_step = 1'b0;
    logic       rst_n = 1'b1;
    wire  [3:0] sel;

    tm_seq sequencer (.tm_en, .tm_step, .rst_n, .sel);

    localparam real step_period = 100.0;    // ns
    localparam real step_high = 20.0;       // ns
    localparam real settle = 1.0;           // ns

    bit reset_seen = 1'b0;

    `include "tm_checks.svh"

    // NO UNKNOWN AFTER RESET
    always @(sel) begin
        if (reset_seen) begin
            checks++;
            if ($isunknown(sel))
                fail($sformatf("sel went to %b", sel));
        end
    end

    task automatic step_and_expect(logic [3:0] expected, string when);
        rise_and_expect(expected, settle, when);
        #(step_high - settle);
        tm_step = 1'b0;
        #(step_period - step_high);
        expect_sel(expected, when);
    endtask

    // SEQUENCE
    initial begin

        // POWER-UP
        // With reset and the clear both released, the flops must still hold x. A known value here
        // would mean that the models hide an unknown state, and the reset below would prove nothing.
        #(10.0);
        checks++;
        if (sel !== 4'bxxxx)
            fail($sformatf("sel is %b before reset, expected xxxx from the flops", sel));

        // RESET
        rst_n = 1'b0;
        #(settle);
        expect_sel(4'b0000, "reset asserted");
        reset_seen = 1'b1;
        #(50.0);
        expect_sel(4'b0000, "reset held");
        step_and_expect(4'b0000, "step under reset");
        tm_en = 1'b0;
        #(50.0);
        rst_n = 1'b1;
        #(50.0);
        expect_sel(4'b0000, "reset released, test mode off");

        // TEST MODE
        tm_en = 1'b1;
        #(50.0);
        expect_sel(4'b0000, "test mode on, no step");
        step_and_expect(4'b0001, "step 1");
        step_and_expect(4'b0010, "step 2");
        step_and_expect(4'b0100, "step 3");
        step_and_expect(4'b1000, "step 4");
        step_and_expect(4'b0001, "step 5");

        // LEAVE, DISABLED STEPS, RE-ENABLE
        step_and_expect(4'b0010, "step 6");
        tm_en = 1'b0;
        #(settle);
        expect_sel(4'b0000, "left test mode");
        for (int count = 1; count <= 3; count++)
            step_and_expect(4'b0000, $sformatf("disabled step %0d", count));
        tm_en = 1'b1;
        #(50.0);
        step_and_expect(4'b0001, "first step after re-enable");

        report_and_finish("reset_tb");
    end

endmodule
