// Test-mode sequencer that steps a one-hot conveyor select.
module tm_seq (
    input  logic       tm_en,
    input  logic       tm_step,
    input  logic       rst_n,
    output logic [3:0] sel
);

    logic clear_n;

    // Leaving test mode clears the ring at once, with no step edge needed.
    // tm_en only moves while tm_step is low, so the clear never races an edge.
    assign clear_n = rst_n & tm_en;

    // RING OF FOUR
    // A zero low part loads a one at the bottom, so a cleared ring restarts at
    // 0001 and a ring with a stray extra bit works its way back to one-hot.
    always_ff @(posedge tm_step or negedge clear_n) begin
        if (!clear_n)
            sel <= 4'b0000;
        else
            sel <= {sel[2:0], ~|sel[2:0]};
    end

endmodule
