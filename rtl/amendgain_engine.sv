// ============================================================================
// amendgain_engine.sv -- queue, gain calibration and code reconstruction
// ============================================================================
`timescale 1ns / 1ps

module amendgain_engine (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        slow,
    input  logic        comp1,
    input  logic        comp2,
    input  logic        g_load,
    input  logic [15:0] g_in,
    output logic        sel_sha,
    output logic        sel_cal,
    output logic        track,
    output logic        force_d0,
    output logic        fd0,
    output logic        slow_bias,
    output logic [7:0]  dout,
    output logic        dvalid,
    output logic [15:0] g_out
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------
    // X is signed with 16 fraction bits, and so are the weights q^i. The gain
    // register holds q with 30 fraction bits so that the finest LMS step of
    // 2^-14 keeps every bit of the pair difference.

    localparam int XW          = 20;
    localparam int XF          = 16;
    localparam int QF          = 30;
    localparam int HOLD_CYCLES = 4096;
    localparam int CODE_DELAY  = 11;

    localparam logic [15:0]   Q_RESET   = 16'd34953;   // 16/30
    localparam logic [QF-1:0] Q_ACC_RST = {Q_RESET, {(QF-16){1'b0}}};

    localparam logic [10:0] GEAR_1   = 11'd256;
    localparam logic [10:0] GEAR_2   = 11'd768;
    localparam logic [10:0] GEAR_END = 11'd1792;

    // ------------------------------------------------------------------------
    // Reset release
    // ------------------------------------------------------------------------

    logic run_meta, run;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {run, run_meta} <= 2'b00;
        else        {run, run_meta} <= {run_meta, 1'b1};

    // ------------------------------------------------------------------------
    // Pattern counters
    // ------------------------------------------------------------------------
    // conv_count is the master cycle within a 5-cycle conversion slot and
    // sample_count the cycle within a 6-cycle sample period. Both are zero
    // together once every 30 cycles, at the 60-phase boundary. They come out
    // of reset at their last value so that the first rising edge starts phase 0.

    logic [2:0] conv_count, sample_count;
    logic [2:0] conv_next, sample_next;
    logic       boundary_next;

    assign conv_next     = (conv_count   == 3'd4) ? 3'd0 : conv_count   + 3'd1;
    assign sample_next   = (sample_count == 3'd5) ? 3'd0 : sample_count + 3'd1;
    assign boundary_next = (conv_next == 3'd0) && (sample_next == 3'd0);

    always_ff @(posedge clk or negedge run)
        if (!run) begin
            conv_count   <= 3'd4;
            sample_count <= 3'd5;
        end else begin
            conv_count   <= conv_next;
            sample_count <= sample_next;
        end

    // ------------------------------------------------------------------------
    // Mode, hold window and input synchronisers
    // ------------------------------------------------------------------------

    logic        slow_meta, slow_sync;
    logic        load_meta, load_sync;
    logic        mode;
    logic        started;
    logic        hold;
    logic [11:0] hold_count;

    // The SLOW synchroniser is held in reset only by RST_N, so it already
    // carries the pin's level when run rises. The first cycle after reset
    // takes that mode with no hold window, and only later changes wait for
    // a boundary and hold.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {slow_sync, slow_meta} <= 2'b00;
        else        {slow_sync, slow_meta} <= {slow_meta, slow};

    always_ff @(posedge clk or negedge run)
        if (!run) begin
            {load_sync, load_meta} <= 2'b00;
            mode       <= 1'b0;
            started    <= 1'b0;
            hold       <= 1'b0;
            hold_count <= '0;
        end else begin
            {load_sync, load_meta} <= {load_meta, g_load};
            started <= 1'b1;
            if (!started) begin
                mode <= slow_sync;
            end else if (boundary_next && (slow_sync != mode)) begin
                mode       <= slow_sync;
                hold       <= 1'b1;
                hold_count <= 12'(HOLD_CYCLES - 1);
            end else if (hold) begin
                if (hold_count == '0) hold <= 1'b0;
                else                  hold_count <= hold_count - 12'd1;
            end
        end

    // In reset the bias follows the pin itself, because the clock may be
    // held still then and the synchroniser would keep the amplifiers at full
    // bias until the first cycle after reset.
    assign slow_bias = started ? mode : slow;

    // ------------------------------------------------------------------------
    // Queue and P1 controls
    // ------------------------------------------------------------------------
    // Registered on the falling edge, so each value passes the drivers' latch
    // in P2 and acts in the next P1. A sample tracked in an earlier P1 is
    // ready two phases later, which is always true by the time it is seen
    // here at a slot start.

    logic held, held_valid, slot_valid;
    logic slot_start, track_due, take;

    assign slot_start = (conv_next == 3'd0);
    assign track_due  = (sample_next == 3'd0);
    assign take       = slot_start && held;

    always_ff @(negedge clk or negedge run)
        if (!run) begin
            sel_sha    <= 1'b0;
            sel_cal    <= 1'b0;
            track      <= 1'b0;
            slot_valid <= 1'b0;
            held       <= 1'b0;
            held_valid <= 1'b0;
        end else begin
            sel_sha    <= take;
            sel_cal    <= slot_start && !held;
            track      <= track_due;
            slot_valid <= take ? held_valid : !hold;
            if (track_due) begin
                held       <= 1'b1;
                held_valid <= !hold;
            end else if (take) begin
                held <= 1'b0;
            end
        end

    // ------------------------------------------------------------------------
    // Decision capture
    // ------------------------------------------------------------------------
    // Each decision is read one phase after its comparator changed: COMP1 on
    // the rising edge, COMP2 on the falling edge. d0 to d9 of one slot arrive
    // on ten consecutive edges and the last one (d9) at the falling edge of
    // the cycle with conv_count 0.

    logic [4:0] decision_even, decision_odd;
    logic [2:0] odd_index;

    assign odd_index = (conv_count == 3'd0) ? 3'd4 : conv_count - 3'd1;

    always_ff @(posedge clk or negedge run)
        if (!run) decision_even <= '0;
        else      decision_even[conv_count] <= comp1;

    always_ff @(negedge clk or negedge run)
        if (!run) decision_odd <= '0;
        else      decision_odd[odd_index] <= comp2;

    // d1 to d7 are copied on the rising edge, which leaves only d9 on a
    // half-cycle path into the sum.
    logic [3:0] odd_rise;

    always_ff @(posedge clk or negedge run)
        if (!run) odd_rise <= '0;
        else      odd_rise <= decision_odd[3:0];

    // ------------------------------------------------------------------------
    // P2 controls and slot tags
    // ------------------------------------------------------------------------
    // A slot's tag is taken at its first rising edge and moves to last_* when
    // the next slot starts, where the sum of the slot's word finds it.

    logic polarity;
    logic tag_cal, tag_valid, tag_plus;
    logic last_cal, last_valid, last_plus;

    always_ff @(posedge clk or negedge run)
        if (!run) begin
            force_d0   <= 1'b0;
            fd0        <= 1'b0;
            polarity   <= 1'b1;
            tag_cal    <= 1'b0;
            tag_valid  <= 1'b0;
            tag_plus   <= 1'b0;
            last_cal   <= 1'b0;
            last_valid <= 1'b0;
            last_plus  <= 1'b0;
        end else begin
            force_d0 <= sel_cal;
            fd0      <= sel_cal && polarity;
            if (sel_cal) polarity <= !polarity;
            if (conv_next == 3'd0) begin
                tag_cal    <= sel_cal;
                tag_valid  <= slot_valid;
                tag_plus   <= polarity;
                last_cal   <= tag_cal;
                last_valid <= tag_valid;
                last_plus  <= tag_plus;
            end
        end

    // ------------------------------------------------------------------------
    // Gain registers
    // ------------------------------------------------------------------------

    logic [QF-1:0] q_acc [2];
    logic [10:0]   pairs [2];
    logic [15:0]   q_active;

    assign q_active = q_acc[mode][QF-1:QF-16];
    assign g_out    = q_active;

    // ------------------------------------------------------------------------
    // Weights
    // ------------------------------------------------------------------------
    // weight[i] holds q^i for i = 2 to 9, and q itself serves as q^1. One
    // multiplier refreshes them in rising order, one a cycle, and each
    // weight is formed from the one below, so a new q has reached every
    // weight within 15 cycles. q moves at most once every 60 cycles, one
    // cycle after the slot that closes a pair is summed, and only the next
    // such slot, 59 cycles later, needs the weights of one q, so the lag is
    // never seen by a calibration pair. A sample summed in those 15 cycles
    // may take old and new weights mixed. The weights follow G_LOAD just as
    // fast, which the first codes after a preset need.

    function automatic logic [15:0] scale(input logic [15:0] weight, input logic [15:0] factor);
        logic [31:0] product;
        product = weight * factor + 32'd32768;
        scale   = product[31:16];
    endfunction

    function automatic logic [15:0] reset_weight(input int power);
        reset_weight = Q_RESET;
        for (int i = 2; i <= power; i++) reset_weight = scale(reset_weight, Q_RESET);
    endfunction

    logic [15:0] weight [2:9];
    logic [3:0]  weight_index;
    logic [15:0] weight_below, product, last_product;

    // last_product is the weight written on the edge before, weight[i - 1]
    assign weight_below = (weight_index == 4'd2) ? q_active : last_product;
    assign product      = scale(weight_below, q_active);

    always_ff @(posedge clk or negedge run)
        if (!run) begin
            weight_index <= 4'd2;
            last_product <= reset_weight(9);
            for (int i = 2; i <= 9; i++) weight[i] <= reset_weight(i);
        end else begin
            for (int i = 2; i <= 9; i++)
                if (weight_index == 4'(i)) weight[i] <= product;
            last_product <= product;
            weight_index <= (weight_index == 4'd9) ? 4'd2 : weight_index + 4'd1;
        end

    // ------------------------------------------------------------------------
    // Reconstruction
    // ------------------------------------------------------------------------
    // X = d0 + d1 q + d2 q^2 + ... + d9 q^9 with every d at +1 or -1, summed
    // in the register x_sum as the decisions arrive, two terms a cycle: d0 to
    // d2 on the rising edge with conv_count 2, d3 and d4 on the next, d5 and
    // d6 on the one after, each odd decision from its rising-edge copy. The
    // rising edge with conv_count 0 adds d7 and d8, and d9, captured on the
    // falling edge only half a cycle before, merely picks one of the two sums
    // formed for both of its values. x_sum then holds the slot's sum for one
    // cycle, and the code is taken on that edge from its low 20 bits, as X
    // is a 20-bit word.
    //
    // A calibration slot with d0 = +1 only keeps its decisions. The
    // following one with d0 = -1, which closes the pair, sums X+ - X- in 21
    // bits instead: each term is (d+ - d-) q^i, zero where the two
    // decisions agree and twice the weight where they differ.

    localparam logic signed [XW:0] ONE = (XW+1)'(1) <<< XF;

    logic                 load_now;
    logic                 pair_slot, d0;
    logic [9:1]           plus_word;
    logic [15:0]          size_b, size_c;
    logic                 plus_b, plus_c, kept_b, kept_c;
    logic signed [XW:0]   x_sum, base, head_x, x_up, x_down, word_x;
    logic [7:0]           word_code;

    assign load_now = (conv_count == 3'd0);
    assign d0       = tag_cal ? tag_plus : decision_even[0];

    // The operands of each edge by the cycle it ends. On the edge with
    // conv_count 1 x_sum keeps its value and pair_slot takes the new slot's.
    assign size_b = (conv_count == 3'd2) ? q_active
                  : (conv_count == 3'd3) ? weight[3]
                  : (conv_count == 3'd4) ? weight[5] : weight[7];
    assign size_c = (conv_count == 3'd2) ? weight[2]
                  : (conv_count == 3'd3) ? weight[4]
                  : (conv_count == 3'd4) ? weight[6] : weight[8];
    assign plus_b = (conv_count == 3'd2) ? odd_rise[0]
                  : (conv_count == 3'd3) ? odd_rise[1]
                  : (conv_count == 3'd4) ? odd_rise[2] : odd_rise[3];
    assign plus_c = (conv_count == 3'd2) ? decision_even[1]
                  : (conv_count == 3'd3) ? decision_even[2]
                  : (conv_count == 3'd4) ? decision_even[3] : decision_even[4];
    assign kept_b = (conv_count == 3'd2) ? plus_word[1]
                  : (conv_count == 3'd3) ? plus_word[3]
                  : (conv_count == 3'd4) ? plus_word[5] : plus_word[7];
    assign kept_c = (conv_count == 3'd2) ? plus_word[2]
                  : (conv_count == 3'd3) ? plus_word[4]
                  : (conv_count == 3'd4) ? plus_word[6] : plus_word[8];

    // d q^i, or (d+ - d-) q^i in a slot that closes a pair
    function automatic logic signed [XW:0] term(input logic pair, input logic kept, input logic plus,
                                                input logic [15:0] size);
        logic signed [XW:0] value;
        value = $signed({{(XW-15){1'b0}}, size});
        if (!pair)             term = plus ? value : -value;
        else if (kept == plus) term = '0;
        else                   term = kept ? value <<< 1 : -(value <<< 1);
    endfunction

    assign base   = (conv_count != 3'd2) ? x_sum : pair_slot ? ONE <<< 1 : d0 ? ONE : -ONE;
    assign head_x = base + term(pair_slot, kept_b, plus_b, size_b) + term(pair_slot, kept_c, plus_c, size_c);
    assign x_up   = head_x + term(pair_slot, plus_word[9], 1'b1, weight[9]);
    assign x_down = head_x + term(pair_slot, plus_word[9], 1'b0, weight[9]);
    assign word_x = decision_odd[4] ? x_up : x_down;

    always_ff @(posedge clk or negedge run)
        if (!run) begin
            x_sum     <= '0;
            pair_slot <= 1'b0;
            plus_word <= '0;
        end else begin
            if (load_now)                x_sum <= word_x;
            else if (conv_count != 3'd1) x_sum <= head_x;
            if (conv_count == 3'd1) pair_slot <= tag_cal && !tag_plus;
            if (load_now && last_cal && last_plus)
                plus_word <= {decision_odd[4], decision_even[4], odd_rise[3], decision_even[3], odd_rise[2],
                              decision_even[2], odd_rise[1], decision_even[1], odd_rise[0]};
        end

    // code = X / 2^10 + 128, rounded half up and clamped to 0 to 255: X from
    // bit 9 up, plus 1 to round and 256 for the offset, then halved
    function automatic logic [7:0] to_code(input logic signed [XW-1:0] x);
        logic signed [XW-9:0] scaled;
        scaled = (XW-8)'($signed(x[XW-1:9])) + (XW-8)'(257);
        if (scaled[XW-9])                to_code = 8'd0;
        else if (scaled[XW-10:9] != '0)  to_code = 8'd255;
        else                             to_code = scaled[8:1];
    endfunction

    assign word_code = to_code(word_x[XW-1:0]);

    // ------------------------------------------------------------------------
    // Calibration
    // ------------------------------------------------------------------------
    // A calibration result is registered and updates q one cycle later. One
    // with d0 = +1 is kept, and the following one with d0 = -1 closes the
    // pair. X+ - X- = 2(1 - q g) for a residue gain g, so q moves up by the
    // difference times 2^-shift. The step is coarse for the first pairs after
    // reset and shrinks to 2^-14 once 1792 pairs have run.

    function automatic logic [QF-1:0] lms(input logic [QF-1:0] q, input logic signed [XW:0] diff,
                                          input logic [10:0] count);
        logic signed [XW+6:0] q_step;
        logic signed [QF+1:0] q_sum;
        if (count < GEAR_1)        q_step = (XW+7)'(diff) <<< 6;
        else if (count < GEAR_2)   q_step = (XW+7)'(diff) <<< 4;
        else if (count < GEAR_END) q_step = (XW+7)'(diff) <<< 2;
        else                       q_step = (XW+7)'(diff);
        q_sum = $signed({2'b00, q}) + (QF+2)'(q_step);
        if (q_sum[QF+1])    lms = '0;     // below zero
        else if (q_sum[QF]) lms = '1;     // 1 or more
        else                lms = q_sum[QF-1:0];
    endfunction

    logic               cal_ready, cal_valid, cal_plus;
    logic               plus_valid;
    logic               update;
    logic signed [XW:0] pair_diff;

    // x_sum holds X+ - X- for the cycle after the slot that closes the pair
    assign pair_diff = x_sum;

    assign update = cal_ready && !cal_plus && cal_valid && plus_valid && !hold && !load_sync;

    always_ff @(posedge clk or negedge run)
        if (!run) begin
            cal_ready  <= 1'b0;
            cal_valid  <= 1'b0;
            cal_plus   <= 1'b0;
            plus_valid <= 1'b0;
            q_acc[0]   <= Q_ACC_RST;
            q_acc[1]   <= Q_ACC_RST;
            pairs[0]   <= '0;
            pairs[1]   <= '0;
        end else begin
            cal_ready <= load_now && last_cal;
            if (load_now && last_cal) begin
                cal_valid <= last_valid;
                cal_plus  <= last_plus;
            end

            if (hold) begin
                plus_valid <= 1'b0;
            end else if (cal_ready) begin
                plus_valid <= cal_plus && cal_valid;
            end

            // A preset is taken as converged, so its mode goes straight to the
            // finest step. While G_LOAD stays high, q stays at G_IN.
            if (load_sync) begin
                q_acc[mode] <= {g_in, {(QF-16){1'b0}}};
                pairs[mode] <= GEAR_END;
            end else if (update) begin
                q_acc[mode] <= lms(q_acc[mode], pair_diff, pairs[mode]);
                if (pairs[mode] != GEAR_END) pairs[mode] <= pairs[mode] + 11'd1;
            end
        end

    // ------------------------------------------------------------------------
    // Output
    // ------------------------------------------------------------------------
    // A sample's code is due 11 cycles after its track phase began. The
    // sample that waited longest in the queue is summed on that very edge
    // and goes straight out, and every other one waits in pending, which is
    // always empty by the time the next sample is summed.

    logic       sample_ready, output_due, out_valid;
    logic [7:0] pending_code;
    logic       pending_valid;

    assign sample_ready = load_now && !last_cal;
    assign output_due   = (sample_next == 3'(CODE_DELAY % 6));
    assign out_valid    = (sample_ready ? last_valid : pending_valid) && !hold;

    always_ff @(posedge clk or negedge run)
        if (!run) begin
            pending_code  <= 8'd0;
            pending_valid <= 1'b0;
            dout          <= 8'd0;
            dvalid        <= 1'b0;
        end else begin
            dvalid <= 1'b0;
            if (output_due) begin
                pending_valid <= 1'b0;
                if (out_valid) begin
                    dout   <= sample_ready ? word_code : pending_code;
                    dvalid <= 1'b1;
                end
            end else if (sample_ready) begin
                pending_code  <= word_code;
                pending_valid <= last_valid;
            end
        end

endmodule
