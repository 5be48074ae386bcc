// ============================================================================
// tb_engine.sv -- self-checking tests of the calibration engine
// ============================================================================
`timescale 1ns / 1ps

module tb_engine;

    localparam real LSB     = 3.125e-3;
    localparam real VREF    = 0.4;
    localparam real FAST    = 12.5;
    localparam real SLOW    = 50.0;
    localparam int  LATENCY = 11;

    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------

    string test;
    real   g_fast, g_slow;
    int    samples;
    int    dither_seed;
    int    dither_pairs;
    string target;
    real   q_start;

    initial begin
        test         = "none";
        g_fast       = 1.84;
        g_slow       = 1.85;
        samples      = 20000;
        dither_seed  = 4321;
        dither_pairs = 0;
        void'($value$plusargs("test=%s", test));
        void'($value$plusargs("g1_fast=%f", g_fast));
        void'($value$plusargs("g1_slow=%f", g_slow));
        void'($value$plusargs("samples=%d", samples));
        void'($value$plusargs("dither_seed=%d", dither_seed));
        void'($value$plusargs("dither_pairs=%d", dither_pairs));
        target  = "gain";
        q_start = 0.0;
        void'($value$plusargs("target=%s", target));
        void'($value$plusargs("q_start=%f", q_start));
    end

    // ------------------------------------------------------------------------
    // Core and engine
    // ------------------------------------------------------------------------

    logic        clk, rst_n, slow, g_load;
    logic [15:0] g_in;
    logic        comp1, comp2;
    logic        sel_sha, sel_cal, track, force_d0, fd0, slow_bias;
    logic [7:0]  dout;
    logic        dvalid;
    logic [15:0] g_out;
    real         vin, vcal;
    real         half_period;

    core_model model (
        .clk, .sel_sha, .sel_cal, .track, .force_d0, .fd0, .slow_bias,
        .vin, .vcal, .comp1, .comp2
    );

    amendgain_engine engine (
        .clk, .rst_n, .slow, .comp1, .comp2, .g_load, .g_in,
        .sel_sha, .sel_cal, .track, .force_d0, .fd0, .slow_bias,
        .dout, .dvalid, .g_out
    );

    bit clock_still;

    initial begin
        half_period = FAST;
        clock_still = 0;
        clk = 1'b0;
        #1;
        forever #(half_period) if (!clock_still) clk = !clk;
    end

    // ------------------------------------------------------------------------
    // Bookkeeping
    // ------------------------------------------------------------------------

    int failures, checks;
    int cycle;
    int valid_count;

    initial begin
        failures    = 0;
        checks      = 0;
        cycle       = 0;
        valid_count = 0;
    end

    always @(posedge clk) cycle++;
    always @(negedge clk) if (dvalid) valid_count++;

    task automatic check(input string name, input bit ok, input string detail);
        checks++;
        if (ok) $display("PASS %s: %s", name, detail);
        else begin
            failures++;
            $display("FAIL %s: %s", name, detail);
        end
    endtask

    task automatic finish();
        $display("checks = %0d failures = %0d", checks, failures);
        $display("end of test %s", test);
        $finish;
    endtask

    task automatic wait_samples(input int n);
        int target;
        target = valid_count + n;
        while (valid_count < target) @(negedge clk);
    endtask

    function automatic real relative(input real a, input real b);
        return (a - b) / b;
    endfunction

    function automatic real magnitude(input real a);
        return a < 0.0 ? -a : a;
    endfunction

    function automatic int q_code(input real g);
        return int'($floor(65536.0 / g + 0.5));
    endfunction

    // ------------------------------------------------------------------------
    // Calibration input
    // ------------------------------------------------------------------------

    int cal_slots;

    function automatic real dither();
        real v;
        do v = LSB * $dist_normal(dither_seed, 0, 1000000) / 1.0e6;
        while (v > 2.5 * LSB || v < -2.5 * LSB);
        return v;
    endfunction

    initial cal_slots = 0;

    always @(posedge clk)
        if (sel_cal) begin
            if (dither_pairs == 0 || cal_slots % 2 == 0) vcal = dither();
            cal_slots++;
        end

    // ------------------------------------------------------------------------
    // Common steps
    // ------------------------------------------------------------------------

    task automatic start(input bit slow_pin);
        rst_n  = 1'b0;
        slow   = slow_pin;
        g_load = 1'b0;
        g_in   = 16'd0;
        vin    = 0.0;
        vcal   = 0.0;
        half_period = slow_pin ? SLOW : FAST;
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
    endtask

    task automatic preset(input int code);
        @(negedge clk);
        g_in   = code[15:0];
        g_load = 1'b1;
        repeat (4) @(negedge clk);
        g_load = 1'b0;
    endtask

    task automatic convert(input real volts, output int code);
        @(posedge clk) vin = volts;
        wait_samples(5);
        code = dout;
    endtask

    // ------------------------------------------------------------------------
    // Fixed point of the LMS loop
    // ------------------------------------------------------------------------
    // Worked from the residue equation v' = g v - d r Vref + offset, apart
    // from the model's own code, so that an amplifier or sign swapped in the
    // model or the engine moves q away from it. RA1 takes the even residues
    // and RA2 the odd ones. The loop rests where the mean of X+ - X- over the
    // clipped dither is zero.

    real fixed_g[2], fixed_r[2], fixed_vos[2], fixed_off[2];

    function automatic real plusarg_real(input string name, input real value);
        real v;
        if ($value$plusargs({name, "=%f"}, v)) value = v;
        return value;
    endfunction

    initial begin
        fixed_g[0]   = plusarg_real("g1_fast", 1.84);
        fixed_g[1]   = plusarg_real("g2_fast", 1.84);
        fixed_r[0]   = plusarg_real("r1_fast", fixed_g[0] / 2.0);
        fixed_r[1]   = plusarg_real("r2_fast", fixed_g[1] / 2.0);
        fixed_vos[0] = plusarg_real("vos1_fast", 0.0);
        fixed_vos[1] = plusarg_real("vos2_fast", 0.0);
        fixed_off[0] = plusarg_real("off1_fast", 0.0);
        fixed_off[1] = plusarg_real("off2_fast", 0.0);
    end

    function automatic real forced_word(input bit plus, input real vcal_in, input real q);
        real v, x, weight;
        bit  d;
        v      = vcal_in;
        x      = 0.0;
        weight = 1.0;
        for (int i = 0; i < 10; i++) begin
            d      = (i == 0) ? plus : (v > fixed_vos[i % 2]);
            x      = d ? x + weight : x - weight;
            v      = fixed_g[i % 2] * v - (d ? fixed_r[i % 2] : -fixed_r[i % 2]) * VREF + fixed_off[i % 2];
            weight = weight * q;
        end
        return x;
    endfunction

    function automatic real pair_mean(input real q);
        real v, density, sum, total;
        sum   = 0.0;
        total = 0.0;
        for (int k = 0; k <= 800; k++) begin
            v       = LSB * (-2.5 + 5.0 * k / 800.0);
            density = $exp(-0.5 * (v / LSB) * (v / LSB));
            sum    += density * (forced_word(1'b1, v, q) - forced_word(1'b0, v, q));
            total  += density;
        end
        return sum / total;
    endfunction

    // bisection, X+ - X- falls as q rises
    function automatic real fixed_point();
        real low, high, middle;
        low  = 0.45;
        high = 0.62;
        if (pair_mean(low) <= 0.0 || pair_mean(high) >= 0.0) return -1.0;
        repeat (40) begin
            middle = (low + high) / 2.0;
            if (pair_mean(middle) > 0.0) low = middle;
            else                         high = middle;
        end
        return (low + high) / 2.0;
    endfunction

    // ------------------------------------------------------------------------
    // converge: q against 1/g or the fixed point after calibration
    // ------------------------------------------------------------------------
    // With +dither_pairs=1 the pair difference carries no dither, so the mean
    // of q over the last quarter shows the loop's own fixed point. With
    // independent dither the same mean still carries about 0.02% rms of
    // dither noise at 20000 samples. +target=fixed compares q with the fixed
    // point above instead of 1/g, and +q_start deposits q after reset with
    // the gear counter still at zero, so the loop can start above 1/g.

    task automatic test_converge(input real limit_pct);
        real q_true, q_fixed, q_now, q_sum, error_pct, worst;
        int  count, last_out;
        string name;
        start(1'b0);
        q_fixed = fixed_point();
        name    = (target == "fixed") ? "fixed point" : "1/g";
        q_true  = (target == "fixed") ? q_fixed : 1.0 / g_fast;
        $display("g1 = %.5f g2 = %.5f r1/g1 = %.5f r2/g2 = %.5f q_fixed = %.6f (%.4f%% off 1/g1)",
                 fixed_g[0], fixed_g[1], fixed_r[0] / fixed_g[0], fixed_r[1] / fixed_g[1],
                 q_fixed, 100.0 * relative(q_fixed, 1.0 / g_fast));
        if (target == "fixed")
            check("fixed_point", q_fixed > 0.0, "bisection brackets the fixed point");
        if (q_start > 0.0) begin
            wait (engine.run);
            @(negedge clk);
            engine.q_acc[0] = 30'(longint'(q_start * 1073741824.0));
            check("start_side", (q_start > q_true) == (q_start > 1.0 / g_fast),
                  $sformatf("q starts at %.6f, on the same side of %s (%.6f) as of 1/g", q_start, name, q_true));
        end
        #1;
        $display("q_start = %.6f", g_out / 65536.0);
        q_sum    = 0.0;
        count    = 0;
        last_out = 0;
        worst    = 0.0;
        for (int n = 100; n <= samples; n += 100) begin
            wait_samples(100);
            q_now = g_out / 65536.0;
            if (magnitude(relative(q_now, q_true)) > 1.0e-3) last_out = n;
            if (n > samples * 3 / 4) begin
                q_sum += q_now;
                count++;
                if (magnitude(relative(q_now, q_true)) > worst)
                    worst = magnitude(relative(q_now, q_true));
            end
        end
        error_pct = 100.0 * relative(q_sum / count, q_true);
        $display("g = %.4f q_true = %.6f q_mean = %.6f error_pct = %.5f worst_pct = %.5f settle_samples = %0d",
                 g_fast, q_true, q_sum / count, error_pct, 100.0 * worst, last_out);
        check("converge_mean", magnitude(error_pct) <= limit_pct,
              $sformatf("mean q off %s by %.5f%% (limit %.3f%%)", name, error_pct, limit_pct));
        check("converge_time", last_out <= 10000,
              $sformatf("q within 0.1%% of %s for good after %0d samples (limit 10000)", name, last_out));
    endtask

    // ------------------------------------------------------------------------
    // transfer: every code centre with q preset to 1/g
    // ------------------------------------------------------------------------

    task automatic test_transfer();
        int code, wrong, first_wrong;
        start(1'b0);
        preset(q_code(g_fast));
        wrong       = 0;
        first_wrong = -1;
        for (int c = 0; c < 256; c++) begin
            convert((c - 128) * LSB, code);
            if (code != c) begin
                wrong++;
                if (first_wrong < 0) first_wrong = c;
                $display("code %0d converted to %0d", c, code);
            end
        end
        check("transfer", wrong == 0,
              $sformatf("%0d of 256 code centres wrong (first %0d)", wrong, first_wrong));
    endtask

    // ------------------------------------------------------------------------
    // overrange: inputs beyond full scale clamp
    // ------------------------------------------------------------------------

    task automatic test_overrange();
        real volts[6];
        int  expect_code[6];
        int  code;
        start(1'b0);
        preset(q_code(g_fast));
        volts       = '{0.41, 0.5, 0.7, -0.41, -0.5, -0.7};
        expect_code = '{255, 255, 255, 0, 0, 0};
        for (int i = 0; i < 6; i++) begin
            convert(volts[i], code);
            check("overrange", code == expect_code[i],
                  $sformatf("%.3f V gives code %0d, expected %0d", volts[i], code, expect_code[i]));
        end
    endtask

    // ------------------------------------------------------------------------
    // schedule: the 60-phase pattern and forced d0
    // ------------------------------------------------------------------------
    // Phases are counted from the P1 in which track and sel_cal are both set,
    // which is phase 0. The P1 controls are read at each rising edge, when
    // the drivers' latch holds them, and the P2 controls at each falling edge.

    task automatic test_schedule();
        int    phase, patterns, bad_p1, bad_p2, bad_alternation, forces;
        logic  last_fd0;
        bit    synced;
        string seen;
        start(1'b0);
        synced          = 0;
        phase           = 0;
        patterns        = 0;
        bad_p1          = 0;
        bad_p2          = 0;
        bad_alternation = 0;
        forces          = 0;
        last_fd0        = 1'b0;
        while (patterns < 100) begin
            @(posedge clk);
            #1;
            if (!synced && track && sel_cal) begin
                synced = 1;
                phase  = 0;
            end
            if (!synced) continue;
            if (phase == 60) begin
                phase = 0;
                patterns++;
                if (patterns == 100) break;
            end
            if (track   != (phase % 12 == 0))                   bad_p1++;
            if (sel_cal != (phase == 0))                        bad_p1++;
            if (sel_sha != (phase % 10 == 0 && phase != 0))     bad_p1++;
            @(negedge clk);
            #1;
            phase++;
            if (force_d0 != (phase == 1)) bad_p2++;
            if (force_d0) begin
                if (forces > 0 && fd0 == last_fd0) bad_alternation++;
                last_fd0 = fd0;
                forces++;
            end else if (fd0) begin
                bad_p2++;
            end
            phase++;
        end
        check("schedule_p1", bad_p1 == 0,
              $sformatf("%0d wrong P1 controls over %0d patterns", bad_p1, patterns));
        check("schedule_p2", bad_p2 == 0 && forces == patterns,
              $sformatf("%0d wrong P2 controls, %0d forced slots in %0d patterns", bad_p2, forces, patterns));
        check("forced_alternates", bad_alternation == 0,
              $sformatf("%0d forced d0 repeats over %0d forced slots", bad_alternation, forces));
    endtask

    // ------------------------------------------------------------------------
    // latency: one DVALID per sample, a fixed delay, the right sample
    // ------------------------------------------------------------------------
    // Each sample gets its own input, set on the rising edge that starts its
    // track phase, so the code identifies the sample. DVALID must follow the
    // track phase by exactly LATENCY master cycles.

    int tracked_cycle[$];
    int tracked_code[$];
    bit feeding;
    int feed_cycle;
    int next_code;

    initial begin
        feeding   = 0;
        next_code = 3;
    end

    always @(posedge clk) begin
        #1;
        if (feeding && track) begin
            vin = (next_code - 128) * LSB;
            tracked_cycle.push_back(cycle);
            tracked_code.push_back(next_code);
            next_code = (next_code + 37) % 256;
        end
    end

    task automatic test_latency();
        int last_valid, gap_bad, latency_bad, code_bad, outputs, latency;
        start(1'b0);
        preset(q_code(g_fast));
        last_valid  = -1;
        gap_bad     = 0;
        latency_bad = 0;
        code_bad    = 0;
        outputs     = 0;
        feeding     = 1;
        feed_cycle  = cycle;
        while (outputs < 500) begin
            @(posedge clk);
            #2;
            if (!dvalid || cycle - LATENCY <= feed_cycle) continue;
            outputs++;
            if (last_valid >= 0 && cycle - last_valid != 6) gap_bad++;
            last_valid = cycle;

            while (tracked_cycle.size() > 0 && cycle - tracked_cycle[0] > LATENCY) begin
                void'(tracked_cycle.pop_front());
                void'(tracked_code.pop_front());
            end
            latency = (tracked_cycle.size() > 0) ? cycle - tracked_cycle[0] : -1;
            if (latency != LATENCY) latency_bad++;
            else begin
                if (dout != tracked_code[0]) code_bad++;
                void'(tracked_cycle.pop_front());
                void'(tracked_code.pop_front());
            end
        end
        feeding = 0;
        check("dvalid_period", gap_bad == 0,
              $sformatf("%0d DVALID gaps other than 6 cycles in %0d outputs", gap_bad, outputs));
        check("dvalid_latency", latency_bad == 0,
              $sformatf("%0d outputs not %0d cycles after their track phase", latency_bad, LATENCY));
        check("dvalid_code", code_bad == 0,
              $sformatf("%0d outputs with another sample's code", code_bad));
    endtask

    // ------------------------------------------------------------------------
    // mode: SLOW in both directions
    // ------------------------------------------------------------------------
    // SLOW moves 10 us before the clock does. Until then the model runs at
    // quarter bias with the fast clock and its gain is far too low, so any
    // update inside the window would pull q away.

    int last_dvalid_cycle;
    int window_outputs;
    int bias_cycle;
    bit bias_at_boundary;

    always @(posedge clk) begin
        #1;
        if (dvalid) last_dvalid_cycle = cycle;
    end

    task automatic mode_change(input bit to_slow, input real q_fast_before, input real q_slow_before);
        int  first_after, first_code, code;
        bit  clock_in_window;
        logic [29:0] q_fast_start, q_slow_start;
        real q_fast_after, q_slow_after, drift_fast, drift_slow;
        string name;
        name = to_slow ? "to_slow" : "to_fast";

        vin  = 0.1;
        slow = to_slow;
        bias_cycle = -1;
        fork
            begin
                #10000;
                half_period     = to_slow ? SLOW : FAST;
                clock_in_window = engine.hold;
            end
            begin
                @(slow_bias);
                #1;
                bias_cycle       = cycle;
                bias_at_boundary = track && sel_cal;
                q_fast_start     = engine.q_acc[0];
                q_slow_start     = engine.q_acc[1];
            end
        join

        window_outputs = 0;
        while (cycle < bias_cycle + 4096) begin
            @(posedge clk);
            #1;
            if (dvalid) window_outputs++;
        end
        q_fast_after = engine.q_acc[0][29:14] / 65536.0;
        q_slow_after = engine.q_acc[1][29:14] / 65536.0;
        check({name, "_frozen"}, engine.q_acc[0] == q_fast_start && engine.q_acc[1] == q_slow_start,
              "no q update inside the window");

        while (!dvalid) begin
            @(posedge clk);
            #1;
        end
        first_after = cycle - bias_cycle;
        first_code  = dout;

        drift_fast = 100.0 * relative(q_fast_after, q_fast_before);
        drift_slow = 100.0 * relative(q_slow_after, q_slow_before);
        check({name, "_boundary"}, bias_at_boundary,
              "slow_bias changed with the P1 of phase 0");
        check({name, "_window"}, window_outputs == 0 && first_after > 4096 + LATENCY - 6,
              $sformatf("%0d DVALID in the window, first after %0d cycles", window_outputs, first_after));
        check({name, "_clock"}, clock_in_window,
              "CLK changed period inside the window");
        check({name, "_q"}, magnitude(drift_fast) <= 0.05 && magnitude(drift_slow) <= 0.05,
              $sformatf("q moved by %.5f%% (fast) and %.5f%% (slow)", drift_fast, drift_slow));
        check({name, "_first_code"}, first_code == 160,
              $sformatf("first code after the window %0d for 0.1 V, expected 160", first_code));

        convert(0.1, code);
        check({name, "_code"}, code == 160, $sformatf("0.1 V gives code %0d after the change", code));
    endtask

    task automatic test_mode();
        real q_fast, q_slow;
        start(1'b0);
        preset(q_code(g_fast));

        // bring up slow mode and preset its register
        slow = 1'b1;
        #10000;
        half_period = SLOW;
        wait_samples(20);
        preset(q_code(g_slow));
        wait_samples(300);

        // slow to fast, then back
        q_fast = engine.q_acc[0][29:14] / 65536.0;
        q_slow = engine.q_acc[1][29:14] / 65536.0;
        mode_change(1'b0, q_fast, q_slow);
        wait_samples(300);
        q_fast = engine.q_acc[0][29:14] / 65536.0;
        q_slow = engine.q_acc[1][29:14] / 65536.0;
        mode_change(1'b1, q_fast, q_slow);
    endtask

    // ------------------------------------------------------------------------
    // preset: G_LOAD sets the current mode's q
    // ------------------------------------------------------------------------

    task automatic test_preset();
        int  target, other_before, held_bad;
        real drift;
        start(1'b0);
        wait_samples(20);
        target       = q_code(g_fast);
        other_before = engine.q_acc[1][29:14];

        @(negedge clk);
        g_in   = target[15:0];
        g_load = 1'b1;
        repeat (4) @(negedge clk);
        check("preset_load", g_out == target,
              $sformatf("g_out %0d after G_LOAD of %0d", g_out, target));

        held_bad = 0;
        g_in = 16'd30000;
        repeat (3) @(negedge clk);
        for (int n = 0; n < 600; n++) begin
            @(negedge clk);
            if (g_out != 16'd30000) held_bad++;
        end
        check("preset_held", held_bad == 0,
              $sformatf("g_out left G_IN on %0d cycles while G_LOAD was high", held_bad));

        g_in = target[15:0];
        repeat (4) @(negedge clk);
        g_load = 1'b0;
        wait_samples(1000);
        drift = 100.0 * relative(g_out, target);
        check("preset_final_step", magnitude(drift) <= 0.05,
              $sformatf("q moved %.5f%% over 1000 samples after the preset", drift));
        check("preset_mode", engine.q_acc[1][29:14] == other_before,
              "the slow-mode register kept its value");
    endtask

    // ------------------------------------------------------------------------
    // reset: no unknown output, before or after release
    // ------------------------------------------------------------------------

    // Every output bit that is ever X or Z at a look is counted once
    logic [30:0] unknown_bits;

    function automatic bit outputs_known();
        logic [30:0] bits;
        bits = {sel_sha, sel_cal, track, force_d0, fd0, slow_bias, dout, dvalid, g_out};
        for (int i = 0; i < 31; i++)
            if (bits[i] === 1'bx || bits[i] === 1'bz) unknown_bits[i] = 1'b1;
        return !$isunknown(bits);
    endfunction

    task automatic test_reset();
        int unknown;
        unknown_bits = '0;
        unknown = 0;
        rst_n = 1'b0;
        slow  = 1'b0;
        g_load = 1'b0;
        g_in  = 16'd0;
        vin   = 0.0;
        vcal  = 0.0;
        #3;
        if (!outputs_known()) unknown++;
        repeat (10) @(negedge clk) if (!outputs_known()) unknown++;
        rst_n = 1'b1;
        repeat (2000) begin
            @(posedge clk);
            #1;
            if (!outputs_known()) unknown++;
            @(negedge clk);
            #1;
            if (!outputs_known()) unknown++;
        end

        // assert mid-run, between edges
        #3;
        rst_n = 1'b0;
        #1;
        if (!outputs_known() || dvalid || sel_sha || sel_cal || track || force_d0) unknown++;
        repeat (5) @(negedge clk);
        rst_n = 1'b1;
        repeat (200) @(negedge clk) if (!outputs_known()) unknown++;
        check("reset_known", unknown == 0,
              $sformatf("%0d samples of the outputs held X or Z", unknown));
        $display("unknown_outputs = %0d", $countones(unknown_bits));
    endtask

    // ------------------------------------------------------------------------
    // reset_bias: SLOW_BIAS follows SLOW in reset
    // ------------------------------------------------------------------------
    // The pin is moved with the clock running and with it held still, as the
    // benches hold it through the analog start-up. After release the bias
    // must neither drop nor start a mode-change window.

    task automatic test_reset_bias();
        int wrong, drops, windows;

        // clock running, SLOW high
        rst_n       = 1'b0;
        slow        = 1'b1;
        g_load      = 1'b0;
        g_in        = 16'd0;
        vin         = 0.0;
        vcal        = 0.0;
        half_period = SLOW;
        #3;
        wrong = (slow_bias !== 1'b1);
        repeat (10) @(negedge clk) if (slow_bias !== 1'b1) wrong++;
        check("reset_bias_running", wrong == 0,
              $sformatf("SLOW_BIAS low on %0d of 11 looks in reset with SLOW high", wrong));

        // clock held still, SLOW toggled
        wrong = 0;
        @(negedge clk);
        clock_still = 1;
        for (int n = 0; n < 6; n++) begin
            #200;
            slow = !slow;
            #1;
            if (slow_bias !== slow) wrong++;
        end
        check("reset_bias_still", wrong == 0,
              $sformatf("SLOW_BIAS missed %0d of 6 moves of SLOW with the clock held still", wrong));

        // release in slow mode
        slow = 1'b1;
        #200;
        clock_still = 0;
        repeat (3) @(negedge clk);
        drops   = 0;
        windows = 0;
        fork
            begin
                #(2.0 * half_period + 1.0);
                rst_n = 1'b1;
            end
            repeat (400) begin
                @(clk);
                #1;
                if (slow_bias !== 1'b1) drops++;
                if (engine.hold)        windows++;
            end
        join
        check("reset_bias_release", drops == 0 && windows == 0,
              $sformatf("SLOW_BIAS low on %0d of 400 edges after release, hold on %0d", drops, windows));
        check("reset_bias_mode", engine.mode == 1'b1, "slow mode taken after release");

        // mid-run reset keeps the bias, then SLOW low in reset clears it
        wrong = 0;
        #3;
        rst_n = 1'b0;
        #1;
        if (slow_bias !== 1'b1) wrong++;
        repeat (5) @(negedge clk) if (slow_bias !== 1'b1) wrong++;
        slow = 1'b0;
        #1;
        if (slow_bias !== 1'b0) wrong++;
        repeat (5) @(negedge clk) if (slow_bias !== 1'b0) wrong++;
        rst_n = 1'b1;
        repeat (400) begin
            @(clk);
            #1;
            if (slow_bias !== 1'b0 || engine.hold) wrong++;
        end
        check("reset_bias_fast", wrong == 0,
              $sformatf("SLOW_BIAS or hold wrong on %0d looks around a reset into fast mode", wrong));
    endtask

    // ------------------------------------------------------------------------
    // Dispatch
    // ------------------------------------------------------------------------

    initial begin
        #2;
        if      (test == "converge")  test_converge(0.01);
        else if (test == "settle")    test_converge(0.05);
        else if (test == "transfer")  test_transfer();
        else if (test == "overrange") test_overrange();
        else if (test == "schedule")  test_schedule();
        else if (test == "latency")   test_latency();
        else if (test == "mode")      test_mode();
        else if (test == "preset")    test_preset();
        else if (test == "reset")     test_reset();
        else if (test == "reset_bias") test_reset_bias();
        else check("dispatch", 1'b0, {"unknown test ", test});
        finish();
    end

endmodule
