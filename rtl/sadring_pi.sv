// LOCK's proportional-integral filter around the stored code. The proportional
// path takes the reading through Kp, or through the adapted Q = 0 weight for a
// reading in the zero bin, and the integral enters the code from its register,
// so one carry-save sum and a clamp follow the reading; the integral's update is
// one sum too. The stored code follows the integral's whole codes, and the Q = 0
// weight is servoed from the signs of Q = 0 readings a few updates apart.

module sadring_pi #(
    parameter int PRESET_INTEGRAL = 0,
    parameter int PRESET_WEIGHT   = 2048,
    parameter int PRESET_GEAR     = 0,
    parameter int PRESET_KQ0      = 1920
) (
    input  logic               clock,
    input  logic               rst_n,

    // control from the state machine
    input  logic               enter,
    input  logic               clear,
    input  logic               update,
    input  logic               weight_reset,
    input  logic               weight_hold,
    input  logic [11:0]        weight_start,
    input  logic [7:0]         guard,

    // reading and gains
    input  logic [5:0]         count,
    input  logic               zero,       // count == 0 for an update's reading
    input  logic               below_six,  // count < 6 for an update's reading
    input  logic               sign,
    input  logic signed [23:0] kp_gain,
    input  logic signed [23:0] ki_gain,
    input  logic [20:0]        kq0_scaled,
    input  logic [11:0]        stored,

    output logic [11:0]        lock_code,
    output logic               follow_up,
    output logic               follow_down,
    output logic [11:0]        zero_weight_fine,
    output logic signed [33:0] integral
);

    localparam int          GEAR_RUN    = 40;
    localparam int          FOLLOW_RUN  = 64;
    localparam int          ZERO_PAIRS  = 1024;
    localparam int          ZERO_TARGET = -70;
    localparam logic [11:0] ZERO_FLOOR  = 12'd410;
    localparam int          BOOST_MAX   = 14;
    localparam int          BOOST_DOWN  = 2;

    // The integral is held in 2^-23 code and saturates at 2^10 codes, past any guard.
    localparam logic signed [33:0] ONE_CODE = 34'sd1 <<< 23;
    localparam logic signed [33:0] CEILING  = (34'sd1 <<< 33) - 34'sd1;

    logic [3:0]         residue;
    logic [5:0]         gear_left;
    logic [5:0]         follow_count;
    logic [4:0]         zero_boost;
    logic [4:0]         sign_history;
    logic [4:0]         zero_history;
    logic signed [12:0] agreement;
    logic [10:0]        pairs;
    logic [25:0]        kq0_boosted;

    // guard: an integral beyond D codes is dropped before it reaches the code. The
    // compare takes the top bits only: for a negative integral x, -x > D 2^23
    // exactly when ~x >= D 2^23, so no negation is needed.
    logic [10:0]        integral_top;
    logic [10:0]        integral_top_inverse;
    logic               integral_beyond;
    logic signed [33:0] integral_kept;

    assign integral_top         = integral[33:23];
    assign integral_top_inverse = ~integral[33:23];
    assign integral_beyond      = integral[33] ? integral_top_inverse >= {3'd0, guard}
                                               : integral_top > {3'd0, guard}
                                                 || (integral_top == {3'd0, guard} && integral[22:0] != '0);
    assign integral_kept        = integral_beyond ? '0 : integral;

    // proportional and code: one sum in 2^-17 code, then the clamp. The proportional
    // path goes into the sum as Kp's rows, or for a reading in the zero bin as the
    // boosted Q = 0 gain, inverted for a negative sign with its carry-in beside it.
    // The zero bin and the integral's cut-off at 6 steps come from the line's own
    // taps, so they do not wait for the encoder.
    logic signed [35:0] code_base;
    logic signed [35:0] zero_term;
    logic signed [35:0] total;
    logic signed [35:0] fine;
    logic signed [35:0] whole;
    logic signed [33:0] integral_part;

    assign integral_part = integral_kept >>> 15;
    assign zero_term     = !zero ? 36'sd0 : sign ? ~$signed({10'd0, kq0_boosted}) : $signed({10'd0, kq0_boosted});
    // every operand signed, so that no shift in the sum turns logical
    assign code_base     = ($signed(36'(stored)) <<< 13) + ($signed(36'(residue)) <<< 9) + (36'(integral_part) <<< 9)
                         + zero_term + $signed({35'd0, zero && sign}) + 36'sd256;

    sadring_row_product kp_product (
        .gain    (kp_gain),
        .size    ({count, 1'b1}),
        .negative(sign),
        .enable  (!zero),
        .scale   (2'd0),
        .addend  (code_base),
        .sum     (total)
    );

    assign fine      = total >>> 9;
    assign whole     = fine >>> 4;
    assign lock_code = whole < 0 ? 12'd0 : whole > 36'sd4095 ? 12'hFFF : whole[11:0];

    // integral step, four times faster for the first updates after FIX. The step
    // of a whole code into the stored code is decided from registers, so it joins
    // the sum as an addend; the integral register takes the sum only on an update.
    logic signed [35:0] integral_base;
    logic signed [35:0] integral_next;
    logic signed [33:0] integral_limited;
    logic               follow_now;
    logic               follow_up_due;
    logic               follow_down_due;

    assign follow_now      = follow_count == 6'(FOLLOW_RUN - 1);
    assign follow_up_due   = follow_now && integral_kept >= ONE_CODE && stored[11:4] != 8'd255;
    assign follow_down_due = follow_now && integral_kept <= -ONE_CODE && stored[11:4] != 8'd0;
    assign follow_up       = update && follow_up_due;
    assign follow_down     = update && follow_down_due;
    assign integral_base   = 36'(integral_kept) - (follow_up_due ? 36'(ONE_CODE) : 36'sd0)
                           + (follow_down_due ? 36'(ONE_CODE) : 36'sd0);

    // A reading of 6 steps or more is a transient the proportional path removes.
    // Integrating it winds the integral up while the regulator sits at its
    // dropout in a droop.
    sadring_row_product ki_product (
        .gain    (ki_gain),
        .size    ({count, 1'b1}),
        .negative(sign),
        .enable  (below_six),
        .scale   (gear_left != 0 ? 2'd2 : 2'd0),
        .addend  (integral_base),
        .sum     (integral_next)
    );

    // saturation from the top bits: the sum overflows 34 bits only when they differ
    assign integral_limited = integral_next[35:33] == 3'b000 || integral_next[35:33] == 3'b111 ? integral_next[33:0]
                            : integral_next[35] ? -CEILING : CEILING;

    // Zero-bin weight. Near lock most readings are Q = 0, a bang-bang detector
    // whose gain is set by the jitter and the TDC step. The signs of Q = 0
    // readings three to five updates apart are anti-correlated by the loop's own
    // correction, more so the higher the loop gain, so each window of 1024 such
    // pairs moves the weight by its agreement count against the count a loop at
    // the set gain gives (ZERO_TARGET).
    logic signed [2:0]  agree_now;
    logic [1:0]         pairs_now;
    logic signed [13:0] weight_next;
    logic               zero_run;
    logic [4:0]         boost_next;

    always_comb begin
        agree_now = '0;
        pairs_now = '0;
        for (int j = 2; j <= 4; j++) begin
            if (count == 0 && zero_history[j]) begin
                pairs_now = pairs_now + 1'b1;
                agree_now = sign == sign_history[j] ? agree_now + 3'sd1 : agree_now - 3'sd1;
            end
        end
    end

    assign weight_next = 14'($signed({2'b00, zero_weight_fine})) + ((14'(agreement) - 14'(ZERO_TARGET)) >>> 1);

    // Adaptive Q = 0 step. A sign detector's gain falls as the error it sees
    // grows, so sub-step modulation of 0.8 steps gave about half the bandwidth of
    // 0.3 steps. Every Q = 0 reading that ends a run of three of one sign raises
    // the boost by one eighth of KQ0, up to 14 eighths, and any other reading
    // lowers it by two. Jitter alone seldom makes such runs, a larger error does.
    // The boosted gain for each of the boost's next values is formed from
    // registers, and the reading only picks one.
    logic [4:0]  boost_up;
    logic [4:0]  boost_down;
    logic [25:0] boosted_same;
    logic [25:0] boosted_up;
    logic [25:0] boosted_down;

    assign zero_run     = count == 0 && zero_history[1:0] == 2'b11 && sign_history[1:0] == {2{sign}};
    assign boost_up     = zero_boost >= 5'(BOOST_MAX) ? 5'(BOOST_MAX) : zero_boost + 1'b1;
    assign boost_down   = zero_boost <= 5'(BOOST_DOWN) ? '0 : zero_boost - 5'(BOOST_DOWN);
    assign boosted_same = 26'(kq0_scaled) + 26'((27'(kq0_scaled) * 27'(zero_boost)) >> 3);
    assign boosted_up   = 26'(kq0_scaled) + 26'((27'(kq0_scaled) * 27'(boost_up)) >> 3);
    assign boosted_down = 26'(kq0_scaled) + 26'((27'(kq0_scaled) * 27'(boost_down)) >> 3);

    always_comb begin
        boost_next = zero_boost;
        if (enter) boost_next = '0;
        else if (update) boost_next = zero_run ? boost_up : boost_down;
    end

    always_ff @(posedge clock or negedge rst_n) begin
        if (!rst_n) begin
            integral         <= 34'(PRESET_INTEGRAL);
            residue          <= '0;
            gear_left        <= 6'(PRESET_GEAR);
            follow_count     <= '0;
            zero_boost       <= '0;
            sign_history     <= '0;
            zero_history     <= '0;
            agreement        <= '0;
            pairs            <= '0;
            zero_weight_fine <= 12'(PRESET_WEIGHT);
            kq0_boosted      <= 26'(PRESET_KQ0);
        end else begin
            zero_boost  <= boost_next;
            kq0_boosted <= enter ? 26'(kq0_scaled) : !update ? boosted_same : zero_run ? boosted_up : boosted_down;

            if (weight_reset) zero_weight_fine <= 12'd2048;

            if (enter) begin
                integral     <= '0;
                residue      <= '0;
                gear_left    <= 6'(GEAR_RUN);
                zero_history <= '0;
                agreement    <= '0;
                pairs        <= '0;
                follow_count <= '0;
                if (!weight_hold) zero_weight_fine <= weight_start;
            end else if (clear) begin
                integral <= '0;
            end else if (update) begin
                integral     <= integral_limited;
                residue      <= fine[3:0];
                follow_count <= follow_count + 1'b1;
                if (gear_left != 0) gear_left <= gear_left - 1'b1;
                sign_history <= {sign_history[3:0], sign};
                zero_history <= {zero_history[3:0], count == 0};

                if (weight_hold) begin
                    agreement <= '0;
                    pairs     <= '0;
                end else if (11'(pairs + 11'(pairs_now)) >= 11'(ZERO_PAIRS)) begin
                    agreement <= '0;
                    pairs     <= '0;
                    if (weight_next > 14'sd4095) zero_weight_fine <= 12'hFFF;
                    else if (weight_next < 14'($signed({2'b00, ZERO_FLOOR}))) zero_weight_fine <= ZERO_FLOOR;
                    else zero_weight_fine <= 12'(weight_next);
                end else begin
                    agreement <= agreement + 13'(agree_now);
                    pairs     <= pairs + 11'(pairs_now);
                end
            end
        end
    end

endmodule
