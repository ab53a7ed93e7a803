// Self-checking bench of the ready flag, around the real-number model with its noise off.

`timescale 1ns/1ps

module lifsha_tb;

    // CHECK LIMITS
    // The hold count is this bench's own figure, kept apart from the RTL's parameter so
    // that a slip in the RTL shows here; change both by hand together.
    localparam int  READY_HOLDS = 6;         // hold edges from the later of release and bias_ok
    localparam real PERIOD      = 100.0;     // ns
    localparam real READ_DELAY  = 40.0;      // ns after the hold edge
    localparam real HOLD_ERROR  = 0.5e-3;    // V, marked hold against the settled one
    localparam real VCM         = 0.9;       // V
    localparam real FULL_SCALE  = 0.7;       // V, differential peak at the pads
    localparam real GAIN        = 5.0 / 7.0;
    localparam real GAIN_ERROR  = 0.1;       // relative, sanity of the settled holds

    // STIMULUS
    logic clk = 1'b1;
    logic pd  = 1'b1;
    real  vinp = VCM;
    real  vinn = VCM;
    real  voutp, voutn;
    logic ready;

    lifsha_model dut (
        .clk   (clk),
        .pd    (pd),
        .vinp  (vinp),
        .vinn  (vinn),
        .voutp (voutp),
        .voutn (voutn),
        .ready (ready)
    );

    always #(PERIOD / 2) clk = ~clk;

    int failures = 0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0.3f ns: %s", $realtime, message);
    endtask

    // RELEASE TRACKING
    // The count runs from the later of the pd release and bias_ok. A hold edge at the very
    // instant of that release is a race in Icarus as it is a metastable edge in silicon,
    // so ready may then rise one edge sooner.
    logic lifted;
    assign lifted = (pd === 1'b0) && (dut.bias_ok === 1'b1);

    realtime lift_time = -1.0;
    realtime hold_time = -1.0;   // latest hold edge
    realtime pd_rise   = 0.0;
    realtime ready_rise = -1.0;
    int      edges = 0;          // hold edges after the lift
    bit      edge_at_lift = 1'b0;
    int      lifts = 0;
    int      rises = 0;

    always @(posedge lifted) begin
        lift_time    = $realtime;
        edges        = 0;
        edge_at_lift = (hold_time == $realtime);
        lifts++;
    end

    always @(negedge clk) begin
        hold_time = $realtime;
        if (lifted) begin
            if ($realtime == lift_time) edge_at_lift = 1'b1;
            else                        edges++;
        end
    end

    always @(posedge pd) pd_rise = $realtime;

    // READY STATE
    // 0 low, 1 high, 2 either (an edge at the lift, or within one clock of pd rising)
    function automatic int expected_ready();
        if (!lifted) begin
            if (pd === 1'b1 && $realtime - pd_rise < PERIOD) return 2;
            return 0;
        end
        if (edges >= READY_HOLDS) return 1;
        if (edge_at_lift && edges == READY_HOLDS - 1) return 2;
        return 0;
    endfunction

    task automatic check_state(input string where);
        int    expected;
        string state;
        expected = expected_ready();
        if (lifted) state = $sformatf("%0d hold edges after the lift", edges);
        else        state = "clear active";
        if (expected == 2) begin
            if (ready !== 1'b0 && ready !== 1'b1)
                fail($sformatf("ready is %b %s", ready, where));
        end else if (ready !== expected[0]) begin
            fail($sformatf("ready is %b %s, expected %0d (%s)", ready, where, expected, state));
        end
    endtask

    // Sampled 1 ps after each clock edge, once the edge's updates have landed
    always @(clk) begin
        #0.001;
        if (clk) check_state("after a rising clock edge");
        else     check_state("after a hold edge");
    end

    always @(posedge ready) begin
        ready_rise = $realtime;
        rises++;
        if (edge_at_lift)
            $display("note at %0.3f ns: the lift at %0.3f ns fell on a hold edge; ready rose on hold edge %0d after it",
                $realtime, lift_time, edges);
        if ($realtime != hold_time)
            fail("ready rose away from a hold edge");
        else if (!lifted)
            fail("ready rose while pd or the bias flag was clearing it");
        else if (!(edges == READY_HOLDS || (edge_at_lift && edges == READY_HOLDS - 1)))
            fail($sformatf("ready rose on hold edge %0d after the lift at %0.3f ns, expected %0d",
                edges, lift_time, READY_HOLDS));
    end

    always @(negedge ready) begin
        if (lifted) fail("ready fell with pd low and the bias flag high");
    end

    // Low one clock after pd rises at the latest
    always @(posedge pd) begin
        #(PERIOD);
        if (ready !== 1'b0) fail($sformatf("ready is %b one clock after pd rose", ready));
    end

    // MARKED HOLDS
    // Each hold that ready marks is read 40 ns after its edge and checked at the end
    // against the settled hold for the same input.
    int      input_index = 0;       // 0 for +FULL_SCALE, 1 for -FULL_SCALE
    real     settled[2];
    bit      settled_known[2];
    real     marked_value[$];
    int      marked_input[$];
    realtime marked_time[$];

    always @(negedge clk) begin : read_marked
        realtime edge_time;
        edge_time = $realtime;
        #(READ_DELAY);
        if (ready === 1'b1 && pd === 1'b0 && ready_rise >= 0.0 && ready_rise <= edge_time) begin
            marked_value.push_back(voutp - voutn);
            marked_input.push_back(input_index);
            marked_time.push_back(edge_time);
        end
    end

    // SEQUENCE STEPS
    task automatic apply_input(input int index);
        input_index = index;
        vinp = VCM + (index == 0 ? 0.5 : -0.5) * FULL_SCALE;
        vinn = VCM - (index == 0 ? 0.5 : -0.5) * FULL_SCALE;
    endtask

    // pd falls phase ns after a rising clock edge
    task automatic release_at(input real phase);
        @(posedge clk);
        #(phase);
        pd = 1'b0;
    endtask

    task automatic power_down_at(input real phase);
        @(posedge clk);
        #(phase);
        pd = 1'b1;
    endtask

    // Held differential value of the next hold, at the read time
    task automatic read_hold(output real value);
        @(negedge clk);
        #(READ_DELAY);
        value = voutp - voutn;
    endtask

    task automatic expect_lifts(input int count, input string step);
        if (lifts != count)
            fail($sformatf("%s: %0d releases of the clear seen, expected %0d", step, lifts, count));
    endtask

    task automatic expect_rises(input int count, input string step);
        if (rises != count)
            fail($sformatf("%s: ready rose %0d times, expected %0d", step, rises, count));
    endtask

    // SEQUENCE
    initial begin
        real value;
        int  index;
        int  noise;

        if (!$value$plusargs("noise=%d", noise) || noise != 0)
            fail("the model's noise is on; run with +noise=0");

        apply_input(0);
        #1000;

        // settled holds, with releases at 0 and 25 ns after the rising edge
        release_at(0.0);
        #2500;
        read_hold(value);
        settled[0] = value;
        settled_known[0] = 1'b1;
        power_down_at(10.0);
        expect_lifts(1, "release at 0 ns");
        expect_rises(1, "release at 0 ns");

        apply_input(1);
        #2000;
        release_at(25.0);
        #2500;
        read_hold(value);
        settled[1] = value;
        settled_known[1] = 1'b1;
        power_down_at(60.0);
        expect_lifts(2, "release at 25 ns");
        expect_rises(2, "release at 25 ns");

        // releases at 50 and 75 ns
        apply_input(0);
        #2000;
        release_at(50.0);
        #1500;
        power_down_at(35.0);
        expect_lifts(3, "release at 50 ns");
        expect_rises(3, "release at 50 ns");

        apply_input(1);
        #1000;
        release_at(75.0);
        #1500;
        expect_lifts(4, "release at 75 ns");
        expect_rises(4, "release at 75 ns");

        // pd pulse shorter than a clock period, ready high
        @(posedge clk);
        #70.0;
        pd = 1'b1;
        #40.0;
        pd = 1'b0;
        #1500;
        expect_lifts(5, "short pd pulse");
        expect_rises(5, "short pd pulse");

        // bias flag dropping with pd low
        @(posedge clk);
        #40.0;
        force dut.bias_ok = 1'b0;
        #0.001;
        if (ready !== 1'b0) fail($sformatf("ready is %b 1 ps after the bias flag dropped", ready));
        #250.0;

        // A released variable keeps its forced value until the model next assigns it, so
        // the flag is forced back high, the model's own value with pd low, before the release.
        force dut.bias_ok = 1'b1;
        release dut.bias_ok;
        #1500;
        expect_lifts(6, "bias flag drop");
        expect_rises(6, "bias flag drop");

        // supply ramp with pd low, the bias flag held low
        power_down_at(20.0);
        #1000;
        force dut.bias_ok = 1'b0;
        release_at(50.0);
        #3000;
        power_down_at(10.0);
        release dut.bias_ok;
        expect_lifts(6, "supply ramp");
        expect_rises(6, "supply ramp");

        // a last release after the ramp
        apply_input(0);
        #1000;
        release_at(25.0);
        #1500;
        power_down_at(0.0);
        #500;
        expect_lifts(7, "release after the supply ramp");
        expect_rises(7, "release after the supply ramp");

        // SETTLED HOLDS
        for (index = 0; index < 2; index++) begin
            real nominal;
            nominal = (index == 0 ? 1.0 : -1.0) * GAIN * FULL_SCALE;
            if (!settled_known[index])
                fail($sformatf("no settled hold for input %0d", index));
            else if (settled[index] != settled[index]
                     || (settled[index] - nominal) > GAIN_ERROR * FULL_SCALE * GAIN
                     || (nominal - settled[index]) > GAIN_ERROR * FULL_SCALE * GAIN)
                fail($sformatf("settled hold %0.6f V for input %0d, nominal %0.6f V",
                    settled[index], index, nominal));
        end

        if (marked_value.size() == 0) fail("no hold was marked by ready");
        foreach (marked_value[i]) begin
            real error;
            error = marked_value[i] - settled[marked_input[i]];
            if (!(error <= HOLD_ERROR && -error <= HOLD_ERROR)) begin
                failures++;
                $display("FAIL at %0.3f ns: hold marked by ready is %0.6f V, %0.4f mV from the settled %0.6f V",
                    marked_time[i], marked_value[i], error * 1e3, settled[marked_input[i]]);
            end
        end

        $display("marked holds checked: %0d", marked_value.size());
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
