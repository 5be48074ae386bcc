// ============================================================================
// core_model.sv -- real-number model of the analog core
// ============================================================================
`timescale 1ns / 1ps

module core_model (
    input  logic clk,
    input  logic sel_sha,
    input  logic sel_cal,
    input  logic track,
    input  logic force_d0,
    input  logic fd0,
    input  logic slow_bias,
    input  real  vin,
    input  real  vcal,
    output logic comp1,
    output logic comp2
);

    localparam real VREF = 0.4;

    // ------------------------------------------------------------------------
    // Parameters, index 0 fast mode and 1 slow mode
    // ------------------------------------------------------------------------

    real g1[2], g2[2];
    real r1[2], r2[2];
    real cubic1[2], cubic2[2];
    real vos1[2], vos2[2], vos1_fresh[2];
    real comp_noise[2];
    real off1[2], off2[2];
    real sha_gain[2], sha_offset[2], sha_cubic[2];
    real noise[2];

    // Quarter bias with the fast clock still running leaves the amplifiers
    // far from settled, which is what the mode-change window must ride out.
    real g_starved;
    real starved_period;
    real comp_delay;
    integer seed;

    function automatic real mode_arg(input string name, input int m, input real value);
        real v;
        if ($value$plusargs({name, "=%f"}, v)) value = v;
        if (m == 0 && $value$plusargs({name, "_fast=%f"}, v)) value = v;
        if (m == 1 && $value$plusargs({name, "_slow=%f"}, v)) value = v;
        return value;
    endfunction

    initial begin
        for (int m = 0; m < 2; m++) begin
            g1[m]         = mode_arg("g1", m, 1.84);
            g2[m]         = mode_arg("g2", m, 1.84);
            // Cr/Cf is half of Cs/Cf unless r is given
            r1[m]         = mode_arg("r1", m, g1[m] / 2.0);
            r2[m]         = mode_arg("r2", m, g2[m] / 2.0);
            cubic1[m]     = mode_arg("cubic1", m, 0.0);
            cubic2[m]     = mode_arg("cubic2", m, 0.0);
            vos1[m]       = mode_arg("vos1", m, 0.0);
            vos2[m]       = mode_arg("vos2", m, 0.0);
            // COMP1 on a fresh input (SHA or CAL) sits at their common mode
            vos1_fresh[m] = mode_arg("vos1_fresh", m, vos1[m]);
            comp_noise[m] = mode_arg("comp_noise", m, 0.0);
            off1[m]       = mode_arg("off1", m, 0.0);
            off2[m]       = mode_arg("off2", m, 0.0);
            sha_gain[m]   = mode_arg("sha_gain", m, 1.0);
            sha_offset[m] = mode_arg("sha_offset", m, 0.0);
            sha_cubic[m]  = mode_arg("sha_cubic", m, 0.0);
            noise[m]      = mode_arg("noise", m, 0.0);
        end

        g_starved      = 1.3;
        starved_period = 60.0;
        comp_delay     = 0.5;
        seed           = 1;
        void'($value$plusargs("g_starved=%f", g_starved));
        void'($value$plusargs("starved_period=%f", starved_period));
        void'($value$plusargs("comp_delay=%f", comp_delay));
        void'($value$plusargs("model_seed=%d", seed));
    end

    // ------------------------------------------------------------------------
    // Helpers
    // ------------------------------------------------------------------------

    // noise is input-referred and drawn at every sampling instant, and
    // comp_noise at every decision
    function real gaussian(input real rms);
        if (rms == 0.0) return 0.0;
        return rms * $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // cubic is the third-order term of the amplifier, relative and in 1/V^2
    function real residue(input real v, input logic d, input real g, input real r,
                          input real cubic, input real offset);
        return g * (v + cubic * v * v * v) - (d ? r : -r) * VREF + offset;
    endfunction

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------

    int   mode;
    logic starved;
    real  last_rise, period;
    logic p1_sha, p1_cal, p1_track;
    real  sha_held;
    real  v1, v2, out1, out2;
    real  gain1, gain2, ref1, ref2;
    real  threshold1;
    logic d1, d2;

    initial begin
        comp1     = 1'b0;
        comp2     = 1'b0;
        last_rise = 0.0;
        period    = 1.0e9;
        sha_held  = 0.0;
        out1      = 0.0;
        out2      = 0.0;
        p1_sha    = 1'b0;
        p1_cal    = 1'b0;
        p1_track  = 1'b0;
    end

    task pick_mode;
        mode    = slow_bias ? 1 : 0;
        starved = slow_bias && (period < starved_period);
        gain1   = starved ? g_starved       : g1[mode];
        gain2   = starved ? g_starved       : g2[mode];
        ref1    = starved ? g_starved / 2.0 : r1[mode];
        ref2    = starved ? g_starved / 2.0 : r2[mode];
    endtask

    // ------------------------------------------------------------------------
    // End of P2: RA2 samples RA1, COMP2 decides, RA2 amplifies in P1
    // ------------------------------------------------------------------------

    always @(posedge clk) begin
        period    = $realtime - last_rise;
        last_rise = $realtime;
        pick_mode();

        v2 = out1 + gaussian(noise[mode]);
        d2 = (v2 + gaussian(comp_noise[mode]) > vos2[mode]);
        comp2 <= #(comp_delay) d2;
        out2 = residue(v2, d2, gain2, ref2, cubic2[mode], off2[mode]);

        // drivers' latches close on the P1 controls
        p1_sha   = sel_sha;
        p1_cal   = sel_cal;
        p1_track = track;
    end

    // ------------------------------------------------------------------------
    // End of P1: SHA and RA1 sample, COMP1 decides, RA1 amplifies in P2
    // ------------------------------------------------------------------------
    // The SHA output is only valid in hold. While it tracks, its op-amp sits
    // in unity gain and a transfer would see zero.

    always @(negedge clk) begin
        pick_mode();
        if (p1_sha)      v1 = p1_track ? 0.0 : sha_held;
        else if (p1_cal) v1 = vcal;
        else             v1 = out2;
        v1 = v1 + gaussian(noise[mode]);

        if (p1_track)
            sha_held = sha_gain[mode] * (vin + sha_cubic[mode] * vin * vin * vin)
                     + sha_offset[mode] + gaussian(noise[mode]);

        threshold1 = (p1_sha || p1_cal) ? vos1_fresh[mode] : vos1[mode];
        d1 = (v1 + gaussian(comp_noise[mode]) > threshold1);
        comp1 <= #(comp_delay) d1;
        out1 = residue(v1, force_d0 ? fd0 : d1, gain1, ref1, cubic1[mode], off1[mode]);
    end

endmodule
