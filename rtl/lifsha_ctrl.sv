// Ready flag: marks every hold from the first settled one after a power-down release.

module lifsha_ctrl #(
    // Hold edges from the release of clear to the hold that ready marks, the two
    // synchroniser edges included. At ss_cold the differential hold settles by the
    // third and the output common mode comes within 15 mV of vcm by the fifth.
    parameter int READY_HOLDS = 6
) (
    input  logic clk,      // sample clock: high samples, low holds
    input  logic pd,       // power-down, high active, asynchronous
    input  logic bias_ok,  // high once the constant-gm bias has started
    output logic ready     // high in every hold from the first settled one
);

    localparam int COUNT_BITS = $clog2(READY_HOLDS + 1);

    // pd, or a bias that has not started, clears ready at once, so that ready stays
    // low through a supply ramp with pd low
    logic clear;
    assign clear = pd | ~bias_ok;

    // SYNCHRONISER: clear is asynchronous to the hold edges
    logic [1:0] released;
    always_ff @(negedge clk or posedge clear) begin
        if (clear) released <= 2'b00;
        else       released <= {released[0], 1'b1};
    end

    // HOLD COUNT: the two synchroniser edges are holds counted already
    logic [COUNT_BITS-1:0] holds;
    always_ff @(negedge clk or posedge clear) begin
        if (clear) begin
            holds <= COUNT_BITS'(2);
            ready <= 1'b0;
        end else if (released[1] && !ready) begin
            holds <= holds + 1'b1;
            ready <= (holds == COUNT_BITS'(READY_HOLDS - 1));
        end
    end

endmodule
