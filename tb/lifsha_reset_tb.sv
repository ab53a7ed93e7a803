// Reset test of the ready flag from power-up, for the RTL or the gate netlist.

`timescale 1ns/1ps

module lifsha_reset_tb;

    localparam real PERIOD     = 100.0;   // ns
    localparam real BIAS_START = 300.0;   // ns from pd falling to the bias flag
    localparam real SAMPLE     = 5.0;     // ns between samples of ready

    // STIMULUS
    // Every register starts unknown, and the bias flag too until the bias settles.
    logic clk     = 1'b1;
    logic pd      = 1'b1;
    logic bias_ok = 1'bx;
    wire  ready;

    lifsha_ctrl u_ctrl (
        .clk     (clk),
        .pd      (pd),
        .bias_ok (bias_ok),
        .ready   (ready)
    );

    always #(PERIOD / 2) clk = ~clk;

    always @(negedge pd) begin : bias_start
        #(BIAS_START);
        if (pd === 1'b0) bias_ok = 1'b1;
    end

    always @(posedge pd) bias_ok = 1'b0;

    // RESET AND SAMPLES
    // The reset counts as applied once a hold edge has passed with pd high.
    bit reset_applied = 1'b0;
    int unknown_outputs = 0;
    int samples = 0;
    int rises = 0;

    task automatic sample(input string where);
        samples++;
        if (ready !== 1'b0 && ready !== 1'b1) begin
            unknown_outputs++;
            $display("UNKNOWN at %0.3f ns: ready is %b %s", $realtime, ready, where);
        end
    endtask

    always @(negedge clk) begin
        if (pd === 1'b1 && !reset_applied) begin
            #0.001;
            reset_applied = 1'b1;
        end
    end

    always @(ready) begin
        if (reset_applied) sample("on a change");
        if (ready === 1'b1) rises++;
    end

    initial begin
        wait (reset_applied);
        forever begin
            sample("on the sample grid");
            #(SAMPLE);
        end
    end

    // SEQUENCE
    initial begin
        #20;
        bias_ok = 1'b0;
        #1000;

        // release, count, second power-down
        @(posedge clk);
        #30.0;
        pd = 1'b0;
        #1500;
        @(posedge clk);
        #10.0;
        pd = 1'b1;
        #1000;

        // a second release and a bias flag drop with pd low
        @(posedge clk);
        #75.0;
        pd = 1'b0;
        #1500;
        bias_ok = 1'b0;
        #300;
        bias_ok = 1'b1;
        #1000;
        pd = 1'b1;
        #500;

        if (!reset_applied) begin
            unknown_outputs++;
            $display("UNKNOWN: the reset was never applied");
        end
        $display("samples: %0d, rises of ready: %0d", samples, rises);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
