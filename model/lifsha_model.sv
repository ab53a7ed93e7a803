// Held sample of LIFSHA in real numbers, with its power-down, wake-up and ready flag.

`timescale 1ns / 1fs

module lifsha_model (
    input  logic clk,            // sample clock: high samples, low holds; the hold edge is clk falling
    input  logic pd,             // power-down, high active, asynchronous
    input  real  vinp, vinn,     // pad voltages in V, common mode 0.9
    output real  voutp, voutn,   // held outputs in V, common mode 0.9 in hold
    output logic ready           // from an instance u_ctrl of lifsha_ctrl
);

    // PARAMETERS, typical values until +params replaces them
    real offset_mv       = 0.0;        // differential output offset
    real a1              = 5.0 / 7.0;  // vh = offset + a1 vs + a2 vs^2 + ... + a5 vs^5 at read_ns
    real a2_per_v        = 0.0;
    real a3_per_v2       = 0.0;
    real a4_per_v3       = 0.0;
    real a5_per_v4       = 0.0;
    real hold_delay_ns   = 3.3;        // hold edge at the clk pin to the first output movement
    real slew_v_per_ns   = 0.063;      // differential
    real settle_tau_ns   = 2.1;        // linear settling after slewing
    real ktc_noise_uv    = 55.0;       // sampled, rms differential at the output
    real amp_noise_uv    = 218.0;      // amplifier in hold, rms differential at the output
    real bias_start_ns   = 300.0;      // pd release to bias_ok
    real amp_recover_ns  = 150.0;      // bias_ok to the first valid hold
    real output_cm_v     = 0.9;
    real read_ns         = 40.0;       // where the next stage reads the hold
    real memory_uv_per_v = 0.0;        // share of the previous held value in a hold
    real lag_slope_ps_ns2_per_v2 = 0.0;  // lag growth with the square of the pad's slope

    // Tracking lag against pad voltage, ascending, linear between points: the sampled value
    // trails a ramp on the pad by this much, from the hold edge at the clk pin
    localparam int LAG_POINTS = 64;
    real lag_level_v [LAG_POINTS];
    real lag_ps      [LAG_POINTS];
    int  lag_count;

    localparam real SLOPE_WINDOW_NS = 5.0;  // an input that has not moved for this long is parked
    localparam real OUTPUT_STEP_NS  = 0.5;

    int  seed  = 1;
    bit  noisy = 1'b1;

    // READING +params
    initial begin
        string          path;
        logic [8*40:1]  name;  // Icarus compares and scans plain vectors, not strings
        int             file;
        int             count;
        int             millivolts;
        real            value;

        lag_count = 2;
        lag_level_v[0] = 0.55;
        lag_ps[0]      = -42.9;
        lag_level_v[1] = 1.25;
        lag_ps[1]      = -42.9;

        if ($value$plusargs("seed=%d", seed)) ;
        begin
            int flag;
            if ($value$plusargs("noise=%d", flag)) noisy = (flag != 0);
        end

        if ($value$plusargs("params=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0) begin
                $display("lifsha_model: cannot open %s", path);
                $fatal(1);
            end
            lag_count = 0;
            forever begin
                name = "";
                count = $fscanf(file, " %s %f", name, value);
                if (count == -1 || (count == 0 && $feof(file))) break;
                if (count != 2) begin
                    $display("lifsha_model: unreadable line in %s at '%0s'", path, name);
                    $fatal(1);
                end else if ($sscanf(name, "tau_%dmv_ps", millivolts) == 1) begin
                    if (lag_count == LAG_POINTS) begin
                        $display("lifsha_model: more than %0d lag points in %s", LAG_POINTS, path);
                        $fatal(1);
                    end
                    lag_level_v[lag_count] = millivolts / 1000.0;
                    lag_ps[lag_count]      = value;
                    lag_count++;
                end else begin
                    case (name)
                        "offset_mv":      offset_mv      = value;
                        "a1":             a1             = value;
                        "a2_per_v":       a2_per_v       = value;
                        "a3_per_v2":      a3_per_v2      = value;
                        "a4_per_v3":      a4_per_v3      = value;
                        "a5_per_v4":      a5_per_v4      = value;
                        "hold_delay_ns":  hold_delay_ns  = value;
                        "slew_v_per_ns":  slew_v_per_ns  = value;
                        "settle_tau_ns":  settle_tau_ns  = value;
                        "ktc_noise_uv":   ktc_noise_uv   = value;
                        "amp_noise_uv":   amp_noise_uv   = value;
                        "bias_start_ns":  bias_start_ns  = value;
                        "amp_recover_ns": amp_recover_ns = value;
                        "output_cm_v":    output_cm_v    = value;
                        "read_ns":        read_ns        = value;
                        "memory_uv_per_v": memory_uv_per_v = value;
                        "lag_slope_ps_ns2_per_v2": lag_slope_ps_ns2_per_v2 = value;
                        default: ;  // figures the bench prints for the record only
                    endcase
                end
            end
            $fclose(file);
            if (lag_count < 2) begin
                $display("lifsha_model: %s gives %0d lag points, need 2 or more", path, lag_count);
                $fatal(1);
            end
            for (int i = 1; i < lag_count; i++)
                if (lag_level_v[i] <= lag_level_v[i-1]) begin
                    $display("lifsha_model: lag points in %s are not ascending", path);
                    $fatal(1);
                end
        end
    end

    // TRACKING, each side at its own pad voltage
    function automatic real tau_ns(real v);
        int i;
        if (v <= lag_level_v[0]) return lag_ps[0] * 1e-3;
        if (v >= lag_level_v[lag_count-1]) return lag_ps[lag_count-1] * 1e-3;
        i = 1;
        while (lag_level_v[i] < v) i++;
        return (lag_ps[i-1] + (lag_ps[i] - lag_ps[i-1])
                            * (v - lag_level_v[i-1]) / (lag_level_v[i] - lag_level_v[i-1])) * 1e-3;
    endfunction

    // The pads are read as straight lines through their last two updates, so a bench
    // drives them on a grid finer than the tracking it wants to see.
    real last_p, previous_p, last_n, previous_n;
    real last_time = -1.0e9, previous_time = -2.0e9;

    always @(vinp or vinn) begin
        if ($realtime > last_time) begin
            previous_time = last_time;
            previous_p    = last_p;
            previous_n    = last_n;
        end
        last_time = $realtime;
        last_p    = vinp;
        last_n    = vinn;
    end

    function automatic real slope(real last, real previous);
        if ($realtime - last_time > SLOPE_WINDOW_NS || last_time <= previous_time)
            return 0.0;
        return (last - previous) / (last_time - previous_time);
    endfunction

    function automatic real tracked(real now, real last, real previous);
        real rate, v;
        rate = slope(last, previous);
        v = now + rate * ($realtime - last_time);
        return v - (tau_ns(v) + lag_slope_ps_ns2_per_v2 * 1e-3 * rate * rate) * rate;
    endfunction

    // STATIC TRANSFER
    function automatic real transfer(real vs);
        return offset_mv * 1e-3 + a1 * vs + a2_per_v * vs**2 + a3_per_v2 * vs**3
             + a4_per_v3 * vs**4 + a5_per_v4 * vs**5;
    endfunction

    // SLEWING AND SETTLING from the shorted output
    function automatic real settled(real target, real elapsed_ns);
        real t, span, rate_limit, slew_ns;
        t = elapsed_ns - hold_delay_ns;
        if (t <= 0.0) return 0.0;
        span = (target < 0.0) ? -target : target;
        rate_limit = slew_v_per_ns * settle_tau_ns;  // error below which the loop is linear
        if (span <= rate_limit)
            return target * (1.0 - $exp(-t / settle_tau_ns));
        slew_ns = (span - rate_limit) / slew_v_per_ns;
        if (t < slew_ns)
            return (target < 0.0) ? -slew_v_per_ns * t : slew_v_per_ns * t;
        return target - ((target < 0.0) ? -rate_limit : rate_limit)
                        * $exp(-(t - slew_ns) / settle_tau_ns);
    endfunction

    // The polynomial holds what slewing and settling leave at read_ns, so the waveform is
    // bent by that small remainder to meet the held value there.
    function automatic real hold_value(real target, real elapsed_ns);
        if (elapsed_ns >= read_ns) return target;
        return settled(target, elapsed_ns)
             + (target - settled(target, read_ns)) * elapsed_ns / read_ns;
    endfunction

    function automatic real gaussian_uv(real sigma_uv);
        return $dist_normal(seed, 0, 1000000) * 1e-6 * sigma_uv * 1e-6;
    endfunction

    // POWER-DOWN AND WAKE-UP
    logic bias_ok   = 1'b0;
    logic recovered = 1'b0;
    real  released_at = 0.0;

    initial forever begin
        bias_ok   = 1'b0;
        recovered = 1'b0;
        wait (pd === 1'b0);
        released_at = $realtime;
        fork : start_up
            begin
                #(bias_start_ns) bias_ok = 1'b1;
                #(amp_recover_ns) recovered = 1'b1;
                wait (pd !== 1'b0);
            end
            wait (pd !== 1'b0);
        join_any
        disable start_up;
    end

    lifsha_ctrl u_ctrl (.clk(clk), .pd(pd), .bias_ok(bias_ok), .ready(ready));

    // Output common mode and the share of the held value while the amplifier recovers
    function automatic real recovery();
        real share;
        if (pd !== 1'b0 || !bias_ok) return 0.0;
        if (recovered) return 1.0;
        share = ($realtime - released_at - bias_start_ns) / amp_recover_ns;
        return (share < 0.0) ? 0.0 : (share > 1.0) ? 1.0 : share;
    endfunction

    // HOLD
    real  held = 0.0;
    real  hold_edge;
    event hold_started;

    always @(negedge clk) begin
        real sp, sn, noise, target;
        sp = tracked(vinp, last_p, previous_p);
        sn = tracked(vinn, last_n, previous_n);
        noise = noisy ? gaussian_uv(ktc_noise_uv) + gaussian_uv(amp_noise_uv) : 0.0;
        // The polynomial is fitted to a hold after one at its own level, so the memory
        // acts on the previous value's distance from it
        target = transfer(sp - sn);
        held = target + memory_uv_per_v * 1e-6 * (held - target) + noise;
        hold_edge = $realtime;
        -> hold_started;
    end

    // OUTPUTS
    // Short in sampling, the settling held value in hold, clamped to vss in power-down.
    // A hold is redrawn every OUTPUT_STEP_NS from its edge.
    initial begin
        real share, differential;
        voutp = 0.0;
        voutn = 0.0;
        forever begin
            share = recovery();
            if (pd !== 1'b0) begin
                voutp = 0.0;
                voutn = 0.0;
                @(pd);
            end else if (clk !== 1'b0) begin
                voutp = output_cm_v * share;
                voutn = output_cm_v * share;
                fork : sampling
                    @(hold_started or pd or bias_ok);
                    if (share > 0.0 && share < 1.0) #(OUTPUT_STEP_NS);
                    else @(recovered);
                join_any
                disable sampling;
            end else begin
                differential = share * hold_value(held, $realtime - hold_edge);
                voutp = output_cm_v * share + differential / 2.0;
                voutn = output_cm_v * share - differential / 2.0;
                fork : holding
                    @(pd or posedge clk or hold_started);
                    #(OUTPUT_STEP_NS);
                join_any
                disable holding;
            end
        end
    end

endmodule
