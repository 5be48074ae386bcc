// ============================================================================
// tb_calibrate.sv -- engine and core model: calibrate, then DC codes
// ============================================================================
`timescale 1ns / 1ps

module tb_calibrate;

    localparam real   LSB       = 3.125e-3;
    localparam int    Q_UNCAL   = 34953;        // 16/30
    localparam int    MAX_CODES = 64;
    localparam int    TRACE     = 100;

    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------

    int     samples;
    int     slow_mode;
    int     dither_seed;
    int     settle;
    int     repeats;
    int     q_init;
    real    half_period;
    real    dither_rms;
    string  code_file;
    int     codes[MAX_CODES];
    int     code_count;
    int     ramp_samples;
    int     sine_samples;
    int     sine_cycles;
    real    ramp_low, ramp_high;
    real    sine_amplitude;
    string  ramp_file, sine_file, uncal_file, trace_file;

    initial begin
        samples     = 40000;
        slow_mode   = 0;
        dither_seed = 12345;
        settle      = 6;
        repeats     = 8;
        q_init      = -1;
        dither_rms  = LSB;
        void'($value$plusargs("samples=%d", samples));
        void'($value$plusargs("slow=%d", slow_mode));
        void'($value$plusargs("dither_seed=%d", dither_seed));
        void'($value$plusargs("repeats=%d", repeats));
        void'($value$plusargs("q_init=%d", q_init));
        void'($value$plusargs("dither_rms=%f", dither_rms));
        half_period = slow_mode ? 50.0 : 12.5;
        void'($value$plusargs("half_period=%f", half_period));

        ramp_samples   = 0;
        sine_samples   = 0;
        sine_cycles    = 0;
        ramp_low       = -0.45;
        ramp_high      = 0.45;
        sine_amplitude = 0.38;
        ramp_file      = "";
        sine_file      = "";
        uncal_file     = "";
        trace_file     = "";
        void'($value$plusargs("ramp_samples=%d", ramp_samples));
        void'($value$plusargs("sine_samples=%d", sine_samples));
        void'($value$plusargs("sine_cycles=%d", sine_cycles));
        void'($value$plusargs("sine_amplitude=%f", sine_amplitude));
        void'($value$plusargs("ramp_file=%s", ramp_file));
        void'($value$plusargs("sine_file=%s", sine_file));
        void'($value$plusargs("uncal_file=%s", uncal_file));
        void'($value$plusargs("trace_file=%s", trace_file));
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

    core_model model (
        .clk, .sel_sha, .sel_cal, .track, .force_d0, .fd0, .slow_bias,
        .vin, .vcal, .comp1, .comp2
    );

    amendgain_engine engine (
        .clk, .rst_n, .slow, .comp1, .comp2, .g_load, .g_in,
        .sel_sha, .sel_cal, .track, .force_d0, .fd0, .slow_bias,
        .dout, .dvalid, .g_out
    );

    initial begin
        clk = 1'b0;
        #1;
        forever #(half_period) clk = !clk;
    end

    // ------------------------------------------------------------------------
    // Calibration input
    // ------------------------------------------------------------------------
    // Gaussian dither clipped at 2.5 sigma, drawn on the rising edge that
    // starts a calibration slot, away from the falling edge where RA1 takes
    // it. With +dither_pairs=1 each draw serves two slots in a row, the +1
    // and the -1 of one LMS pair, which removes the dither from the pair
    // difference and leaves only the quantisation that it smooths.

    function automatic real dither();
        real v;
        do v = dither_rms * $dist_normal(dither_seed, 0, 1000000) / 1.0e6;
        while (v > 2.5 * dither_rms || v < -2.5 * dither_rms);
        return v;
    endfunction

    int dither_pairs;
    int cal_slots;

    initial begin
        dither_pairs = 0;
        cal_slots    = 0;
        void'($value$plusargs("dither_pairs=%d", dither_pairs));
    end

    always @(posedge clk)
        if (sel_cal) begin
            if (dither_pairs == 0 || cal_slots % 2 == 0) vcal = dither();
            cal_slots++;
        end

    // ------------------------------------------------------------------------
    // Output capture
    // ------------------------------------------------------------------------

    int  valid_count;
    real code_sum;
    int  code_min, code_max;
    int  recording;
    int  hits[256];
    int  record_fd;

    initial begin
        valid_count = 0;
        recording   = 0;
    end

    always @(negedge clk)
        if (dvalid) begin
            valid_count++;
            code_sum += dout;
            if (dout < code_min) code_min = dout;
            if (dout > code_max) code_max = dout;
            if (recording == 1) hits[dout]++;
            if (recording == 2) $fdisplay(record_fd, "%0d", dout);
        end

    task automatic wait_samples(input int n);
        int target;
        target = valid_count + n;
        while (valid_count < target) @(negedge clk);
    endtask

    task automatic convert(input int code, output int result);
        @(posedge clk) vin = (code - 128) * LSB;
        wait_samples(settle);
        code_sum = 0.0;
        code_min = 255;
        code_max = 0;
        wait_samples(repeats);
        result = int'($floor(code_sum / repeats + 0.5));
    endtask

    // ------------------------------------------------------------------------
    // Ramp and sine records
    // ------------------------------------------------------------------------
    // Each stimulus steps once per sample, on the rising edge in which TRACK
    // is high, so the SHA takes value n of the record at sample n. The ramp
    // runs 14 LSB past both ends of the range, so that an uncalibrated
    // transfer, which spans fewer codes, still reaches codes 0 and 255. The
    // model does not clip. Codes reach DVALID two samples late, so the
    // record opens after a lead of held input and closes after a tail.

    localparam int STIMULUS_HELD  = 0;
    localparam int STIMULUS_SLOW  = 1;
    localparam int STIMULUS_RAMP  = 2;
    localparam int STIMULUS_SINE  = 3;

    int stimulus;
    int sample_index;

    initial stimulus = STIMULUS_HELD;

    task automatic open_record(input string path);
        record_fd = $fopen(path, "w");
        if (record_fd == 0) begin
            $display("error: cannot write %s", path);
            $finish;
        end
    endtask

    task automatic ramp_record(input string path);
        open_record(path);
        foreach (hits[i]) hits[i] = 0;
        @(posedge clk) vin = ramp_low;
        wait_samples(settle);
        sample_index = 0;
        stimulus     = STIMULUS_RAMP;
        wait_samples(2);
        recording = 1;
        wait_samples(ramp_samples + settle);
        recording = 0;
        stimulus  = STIMULUS_HELD;
        foreach (hits[i]) $fdisplay(record_fd, "%0d", hits[i]);
        $fclose(record_fd);
    endtask

    task automatic sine_record(input string path);
        open_record(path);
        sample_index = 0;
        stimulus     = STIMULUS_SINE;
        wait_samples(settle);
        recording = 2;
        wait_samples(sine_samples);
        recording = 0;
        stimulus  = STIMULUS_HELD;
        $fclose(record_fd);
    endtask

    always @(posedge clk)
        if (track) begin
            case (stimulus)
                STIMULUS_SLOW:
                    if (!g_load)
                        vin = 0.39 * $sin(2.0 * 3.14159265358979 * $realtime / 7919.0);
                STIMULUS_RAMP:
                    vin = ramp_low + (ramp_high - ramp_low)
                          * (sample_index < ramp_samples ? sample_index : ramp_samples) / ramp_samples;
                STIMULUS_SINE:
                    vin = sine_amplitude * $sin(2.0 * 3.14159265358979 * sine_cycles
                                                * (sample_index % sine_samples) / sine_samples);
                default: ;
            endcase
            sample_index++;
        end

    // ------------------------------------------------------------------------
    // DC list
    // ------------------------------------------------------------------------

    task automatic read_codes();
        int fd, value;
        code_count = 0;
        if ($value$plusargs("code_file=%s", code_file)) begin
            fd = $fopen(code_file, "r");
            if (fd == 0) begin
                $display("error: cannot open %s", code_file);
                $finish;
            end
            while (code_count < MAX_CODES && $fscanf(fd, "%d", value) == 1) begin
                codes[code_count] = value;
                code_count++;
            end
            $fclose(fd);
        end else begin
            foreach (codes[i]) codes[i] = 0;
            codes[0] = 16;  codes[1] = 48;  codes[2] = 80;  codes[3] = 112;
            codes[4] = 143; codes[5] = 175; codes[6] = 207; codes[7] = 239;
            code_count = 8;
        end
        if (code_count == 0) begin
            $display("error: no codes to convert");
            $finish;
        end
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    real q_trace[];
    real q_final, q_sum, q_mean;
    int  mean_count, last_out, result;
    int  trace_fd;

    initial begin
        rst_n  = 1'b0;
        g_load = 1'b0;
        g_in   = 16'd0;
        vin    = 0.0;
        vcal   = 0.0;
        #2;
        slow = slow_mode[0];
        read_codes();
        q_trace = new[samples / TRACE + 1];

        // reset, released on a falling edge
        repeat (4) @(negedge clk);
        rst_n = 1'b1;

        if (q_init >= 0) begin
            g_in   = q_init[15:0];
            g_load = 1'b1;
            repeat (4) @(negedge clk);
            g_load = 1'b0;
        end

        // calibration, with a slow full-scale sine on the input
        trace_fd = 0;
        if (trace_file != "") begin
            trace_fd = $fopen(trace_file, "w");
            if (trace_fd == 0) begin
                $display("error: cannot write %s", trace_file);
                $finish;
            end
        end
        stimulus   = STIMULUS_SLOW;
        q_sum      = 0.0;
        mean_count = 0;
        for (int n = 0; n * TRACE < samples; n++) begin
            wait_samples(TRACE);
            q_trace[n] = g_out / 65536.0;
            if (trace_fd) $fdisplay(trace_fd, "%0d %.6f", (n + 1) * TRACE, q_trace[n]);
            if ((n + 1) * TRACE > samples * 3 / 4) begin
                q_sum += q_trace[n];
                mean_count++;
            end
            if ((n + 1) % (1000 / TRACE) == 0)
                $display("after %0d samples q = %.6f", (n + 1) * TRACE, q_trace[n]);
        end
        if (trace_fd) $fclose(trace_fd);
        stimulus = STIMULUS_HELD;
        q_final  = g_out / 65536.0;
        q_mean   = q_sum / mean_count;

        last_out = 0;
        for (int n = 0; n * TRACE < samples; n++)
            if (q_trace[n] > q_final * 1.001 || q_trace[n] < q_final * 0.999)
                last_out = (n + 1) * TRACE;

        $display("q = %.6f", q_final);
        $display("q_code = %0d", g_out);
        $display("g = %.6f", 1.0 / q_final);
        $display("q_mean = %.6f", q_mean);
        $display("settle_samples = %0d", last_out);
        if (samples >= 10000)
            $display("q_10000 = %.6f", q_trace[10000 / TRACE - 1]);

        // calibrated codes
        for (int i = 0; i < code_count; i++) begin
            convert(codes[i], result);
            $display("code_%0d = %0d", codes[i], result);
        end

        if (ramp_samples > 0 && ramp_file != "") ramp_record(ramp_file);
        if (sine_samples > 0 && sine_file != "") sine_record(sine_file);

        // Uncalibrated codes. G_LOAD stays high, so q stays at Cf/Cs and the
        // engine's own calibration slots cannot move it.
        g_in   = 16'(Q_UNCAL);
        g_load = 1'b1;
        wait_samples(settle);
        for (int i = 0; i < code_count; i++) begin
            convert(codes[i], result);
            $display("uncal_%0d = %0d", codes[i], result);
        end
        if (ramp_samples > 0 && uncal_file != "") ramp_record(uncal_file);
        g_load = 1'b0;

        $display("run = complete");
        $finish;
    end

endmodule
