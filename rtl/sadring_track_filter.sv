// TRACK's arithmetic: the difference filter on successive readings and the
// gain read from the phase area of a code doublet. The difference is never
// formed before the gain: the reading's rows come from its magnitude and sign,
// the previous reading's rows and the period's after a ratio jump from
// registers, so every row goes into one sum with the code.

module sadring_track_filter (
    input  logic [11:0]        code,
    input  logic [5:0]         count,
    input  logic               sign,
    input  logic signed [7:0]  x2,
    input  logic signed [7:0]  x2_previous,
    input  logic [1:0]         jump_age,
    input  logic               jump_up,
    input  logic [7:0]         period_steps,
    input  logic signed [23:0] track_gain,
    input  logic [14:0]        area_size,
    input  logic [2:0]         measure_shift,
    output logic signed [8:0]  delta2,
    output logic [11:0]        track_code,
    output logic [11:0]        gain_measured
);

    logic signed [35:0] gain_wide;
    logic signed [35:0] previous_rows [8];
    logic signed [35:0] previous_sum;
    logic signed [35:0] period_sum;
    logic signed [35:0] track_sum;
    logic signed [35:0] track_whole;

    assign delta2 = 9'(x2) - 9'(x2_previous);

    // code step in 1/16 code: the TRACK gain in 1/4096 of the scale times the
    // difference. The previous reading's rows go in subtracted and straight from
    // its two's complement bits: -g p = p7 g 2^7 + sum over j < 7 of p_j (~g) 2^j,
    // plus p's low seven bits for the inverses' missing ones.
    assign gain_wide = $signed({{12{track_gain[23]}}, track_gain});

    always_comb begin
        for (int j = 0; j < 7; j++)
            previous_rows[j] = x2_previous[j] ? ~gain_wide <<< j : 36'sd0;
        previous_rows[7] = x2_previous[7] ? gain_wide <<< 7 : 36'sd0;
        previous_sum = ($signed(36'(code)) <<< 12) + 36'sd2048 + $signed({29'd0, x2_previous[6:0]});
        for (int j = 0; j < 8; j++)
            previous_sum = previous_sum + previous_rows[j];
    end

    // The reading right after a one-cycle ratio jump carries the jump's period.
    // Its rows join the sum beside the previous reading's, so that no adder lies
    // ahead of either.
    sadring_row_product #(.SIZE_BITS(8)) period_rows (
        .gain    (track_gain),
        .size    (period_steps),
        .negative(jump_up),
        .enable  (jump_age == 2'd1),
        .scale   (2'd0),
        .addend  (previous_sum),
        .sum     (period_sum)
    );

    sadring_row_product reading_rows (
        .gain    (track_gain),
        .size    ({count, 1'b1}),
        .negative(sign),
        .enable  (1'b1),
        .scale   (2'd0),
        .addend  (period_sum),
        .sum     (track_sum)
    );

    assign track_whole = track_sum >>> 12;
    assign track_code  = track_whole < 0 ? 12'd0 : track_whole > 36'sd4095 ? 12'hFFF : track_whole[11:0];

    // gain from the doublet's area: 49 code-updates a code, Q.10 (2675 = 2^10 x 2^9 / 49 / 4)
    logic [31:0] gain_product;
    assign gain_product  = (32'(area_size) * 32'd2675 + (32'd1 << (8 + measure_shift))) >> (9 + measure_shift);
    assign gain_measured = gain_product > 32'hFFF ? 12'hFFF : gain_product[11:0];

endmodule
