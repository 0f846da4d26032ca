// filam_ctrl runs the channel's calibration, range changes and sample timing, and decodes the
// gain trim (doc/datasheet/ctrl.md).
`timescale 1ns/1ps

module filam_ctrl (
    input  logic       CLK_CAL,
    input  logic       CLK_S,
    input  logic       RST_N,
    input  logic [1:0] RANGE,
    input  logic       COMP,
    output logic       CAL,
    output logic [3:1] RSEL,
    output logic [5:0] TRIM,
    output logic       STROBE,
    output logic       PRE_EN,
    output logic       SAMPLE,
    output logic       READY,
    output logic [1:0] HRANGE,
    output logic       STUP,
    input  logic [6:0] GTRIM,
    output logic [8:0] GA,
    output logic [7:0] GB
);

    localparam logic [1:0] CODE_R1 = 2'b01;
    localparam logic [3:0] K_LAST  = 4'd15;  // edge count at READY
    localparam logic [3:0] K_STUP  = 4'd4;   // edge count at which the input start-up ends

    // ---- Reset: asynchronous assertion, release on a CLK_CAL falling edge --------------
    // One flop on the falling edge gives the release half a CLK_CAL period (20 us) to settle
    // before the first rising edge uses it; the first CAL edge comes 20 to 60 us after RST_N.
    logic rst_n_s;

    always_ff @(negedge CLK_CAL or negedge RST_N)
        if (!RST_N) rst_n_s <= 1'b0;
        else        rst_n_s <= 1'b1;

    // ---- Sequencer (CLK_CAL rising) ------------------------------------------------------
    logic [3:0] k;        // rising edges since release, saturates at K_LAST
    logic       started;  // set at k = 11, as calibration ends: SAMPLE tracks from here on
    logic       arm;      // a search cycle: STROBE follows CLK_CAL low
    logic       cal_q, pre_q, ready_q;
    logic       stup_q;   // the input mirror's start-up current and fast tail: on from reset
    logic [5:0] trim_q;

    always_ff @(posedge CLK_CAL or negedge rst_n_s)
        if (!rst_n_s) begin
            k       <= 4'd0;
            started <= 1'b0;
            arm     <= 1'b0;
            cal_q   <= 1'b0;
            pre_q   <= 1'b0;
            ready_q <= 1'b0;
            stup_q  <= 1'b1;
            trim_q  <= 6'b100000;
        end else begin
            if (k != K_LAST) k <= k + 4'd1;
            case (k)
                4'd0: begin                     // k = 1: calibration starts
                    cal_q   <= 1'b1;
                    pre_q   <= 1'b1;
                    trim_q  <= 6'b100000;
                end
                4'd4: begin                     // k = 5: MSB trial
                    trim_q <= 6'b100000;
                    arm    <= 1'b1;
                end
                4'd5, 4'd6, 4'd7, 4'd8, 4'd9: begin  // k = 6..10: decide a bit, try the next
                    if (!COMP) trim_q[4'd10 - k] <= 1'b0;
                    trim_q[4'd9 - k] <= 1'b1;
                end
                4'd10: begin                    // k = 11: decide the LSB, end calibration
                    if (!COMP) trim_q[0] <= 1'b0;
                    arm     <= 1'b0;
                    cal_q   <= 1'b0;
                    pre_q   <= 1'b0;
                    started <= 1'b1;
                end
                4'd14: ready_q <= 1'b1;         // k = 15: four release cycles done
                default: ;
            endcase
            // k = K_STUP: the input start-up ends, seven periods before the release
            if (k == K_STUP - 4'd1) stup_q <= 1'b0;
        end

    // ---- Range before READY (CLK_CAL rising) ---------------------------------------------
    // c1/c2 are two successive samples 40 us apart; c1 has a whole period to settle before it
    // is compared. A pin skew shorter than a period never shows the same passing code twice.
    // Loading stops at k = 14, one period before READY, so that range_cal is still while the
    // CLK_S side copies it at the first calibrated hold.
    logic [1:0] c1, c2, range_cal;

    always_ff @(posedge CLK_CAL or negedge rst_n_s)
        if (!rst_n_s) begin
            c1        <= 2'b00;
            c2        <= 2'b00;
            range_cal <= CODE_R1;
        end else begin
            c1 <= RANGE;
            c2 <= c1;
            if (k != 4'd0 && k < 4'd14 && c1 == c2 && c1 != 2'b00)
                range_cal <= c1;
        end

    // ---- Sample clock side (CLK_S falling) -----------------------------------------------
    // hold_en is the only flop that samples READY; its rising edge is the first calibrated
    // hold. s1/s2 are two successive CLK_S samples of RANGE; a code is taken at a hold edge
    // only when both agree and it is not 00. last_range keeps the range in use before each
    // edge, which RSEL shows from the CLK_S rise before it.
    logic       hold_en;
    logic [1:0] s1, s2, range_s, last_range;
    logic [1:0] range_use;

    always_ff @(negedge CLK_S or negedge rst_n_s)
        if (!rst_n_s) begin
            hold_en    <= 1'b0;
            s1         <= 2'b00;
            s2         <= 2'b00;
            range_s    <= CODE_R1;
            last_range <= CODE_R1;
        end else begin
            if (ready_q) hold_en <= 1'b1;
            s1         <= RANGE;
            s2         <= s1;
            last_range <= range_use;
            if (!hold_en)
                range_s <= range_cal;
            else if (s1 == s2 && s1 != 2'b00)
                range_s <= s1;
        end

    // ---- Range applied (CLK_S rising) -------------------------------------------------------
    // A code taken at a hold edge reaches RSEL at the next CLK_S rising edge, once the hold
    // switch has been off for half a period: on the hold edge itself OUT would move while the
    // switch is still turning off. apply_en hands RSEL over from range_cal at the first rise
    // after the first calibrated hold; range_cal is still from one CLK_CAL period before READY,
    // and range_s took it at that hold, so RSEL does not move at the hand-over.
    logic       apply_en;
    logic [1:0] range_apply;

    always_ff @(posedge CLK_S or negedge rst_n_s)
        if (!rst_n_s) begin
            apply_en    <= 1'b0;
            range_apply <= CODE_R1;
        end else begin
            if (hold_en) apply_en <= 1'b1;
            range_apply <= range_s;
        end

    assign range_use = apply_en ? range_apply : range_cal;

    // ---- Outputs -------------------------------------------------------------------------
    // While RST_N = 0 every output shows its reset value through RST_N itself, so the outputs
    // are defined from the first instant, before any clock edge has reached the flops (in
    // silicon the clears act at once; in simulation a flop that starts in reset sees no edge
    // on RST_N, and d_cosim's time-0 inputs are such a case).
    assign CAL    = cal_q & RST_N;
    assign PRE_EN = pre_q & RST_N;
    assign READY  = ready_q & RST_N;
    assign TRIM   = RST_N ? trim_q : 6'b100000;
    // The latch evaluates on STROBE rising (CLK_CAL falling) and is read at the next rising
    // edge, the same edge that ends STROBE: the comparator must hold COMP for the flops' hold
    // time after STROBE falls. arm changes only while CLK_CAL = 1, so the gate cannot glitch.
    assign STROBE = arm & ~CLK_CAL & RST_N;
    // Track from k = 11, the edge that ends CAL; hold_en rises only while CLK_S = 0, so SAMPLE
    // falls once there. While CAL = 1 the S/H holds: the shared ADC's charge at a connection
    // then lands on HOLD alone, not on OUT, which the comparator reads and whose driver is
    // still ringing from it 1 us later (doc/failures/gtrim_cal_adc_kick_hold.md).
    assign SAMPLE = started & (~hold_en | CLK_S) & RST_N;
    assign RSEL   = (!RST_N || cal_q) ? 3'b001
                  : {range_use == 2'b11, range_use == 2'b10, range_use == 2'b01};
    assign HRANGE = (hold_en && RST_N) ? last_range : 2'b00;
    // The start-up is on from the supply's first instant: through RST_N while in reset.
    assign STUP   = stup_q | ~RST_N;

    // ---- Gain trim (static) ----------------------------------------------------------------
    // GTRIM picks one of the ladder's 65 taps through a two-level switch tree: GA selects the
    // group of eight (t / 8, group 8 holds tap 64 only), GB the tap in it (t % 8). Codes
    // 65..127 have no tap and select tap 64, so one line of each is 1 at every code. Decoded
    // without a flop: the trim belongs to neither clock nor to the sequence, so a register
    // would only add a reset value to the tree and a clock edge before the trim reached it;
    // GTRIM changes only while the chip is configured, so a decode glitch then does no harm.
    // While CAL = 1 the tree selects tap 64, OUT itself: no current flows in R1 then, so every
    // tap reads OUT, but OUT is driven and a tap sits behind ~0.3 MOhm of R1, where the shared
    // ADC's charge at its connection would still be settling at a comparator strobe.
    localparam logic [6:0] GT_TOP = 7'd64;  // the ladder's last tap

    logic [6:0] gtap;

    assign gtap = CAL ? GT_TOP : (GTRIM > GT_TOP) ? GT_TOP : GTRIM;
    assign GA   = 9'd1 << gtap[6:3];
    assign GB   = 8'd1 << gtap[2:0];

endmodule
