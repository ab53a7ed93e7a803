// Sine record of the model: the differential output 40 ns after each hold edge, one line a hold.

`timescale 1ns / 1fs

module record_tb;

    logic clk = 1'b1;
    logic pd  = 1'b0;
    real  vinp = 0.9, vinn = 0.9;
    real  voutp, voutn;
    logic ready;

    lifsha_model dut (.*);

    localparam real PERIOD_NS   = 100.0;
    localparam real AMPLITUDE_V = 0.35;   // a side, 1.4 Vpp differential
    localparam real INPUT_STEP_NS = 0.25;
    localparam real READ_NS     = 40.0;

    real   frequency_hz;
    int    holds;
    string path;
    int    file;

    initial begin
        if (!$value$plusargs("frequency_hz=%f", frequency_hz) || !$value$plusargs("holds=%d", holds)
            || !$value$plusargs("out=%s", path)) begin
            $display("record_tb: needs +frequency_hz=F +holds=N +out=FILE");
            $finish(1);
        end
        file = $fopen(path, "w");
        if (file == 0) begin
            $display("record_tb: cannot write %s", path);
            $finish(1);
        end
        $fdisplay(file, "edge_ns outd");
    end

    // CLOCK: first hold edge at 50 ns, as in the sfdr deck
    always begin
        #(PERIOD_NS / 2) clk = 1'b0;
        #(PERIOD_NS / 2) clk = 1'b1;
    end

    // INPUT: updated off the clock edges, so that no update races a sampling instant
    initial begin
        real phase;
        #(INPUT_STEP_NS / 2);
        forever begin
            phase = 2.0 * 3.14159265358979323846 * frequency_hz * $realtime * 1e-9;
            vinp = 0.9 + AMPLITUDE_V * $sin(phase);
            vinn = 0.9 - AMPLITUDE_V * $sin(phase);
            #(INPUT_STEP_NS);
        end
    end

    // RECORD: read 1 ps after the output's own update at 40 ns
    int count = 0;
    always @(negedge clk) begin
        real edge_ns;
        edge_ns = $realtime;
        #(READ_NS + 0.001);
        $fdisplay(file, "%.4f %.9e", edge_ns, voutp - voutn);
        count++;
        if (count == holds) begin
            $fclose(file);
            $finish(0);
        end
    end

endmodule
