// Loop gains after calibration. One shift-add multiplier forms each gain
// product from the scale, and each product used by the loop is then rounded to
// three signed powers of two, whose sum is held as the gain. Any change of an
// input reruns the sequence, TRACK's gain first.

module sadring_gain_products #(
    parameter int TRACK_GAIN    = 26,
    parameter int PRESET_SCALE  = 985,
    parameter int PRESET_KP     = 42,
    parameter int PRESET_KI     = 32,
    parameter int PRESET_KQ0    = 21,
    parameter int PRESET_WEIGHT = 2048
) (
    input  logic        clock,
    input  logic        rst_n,
    input  logic [11:0] scale,
    input  logic [7:0]  kp,
    input  logic [7:0]  ki,
    input  logic [7:0]  kq0,
    input  logic [11:0] weight,
    output logic signed [23:0] track_gain,
    output logic signed [23:0] kp_gain,
    output logic signed [23:0] ki_gain,
    output logic [20:0] kq0_scaled
);

    // the greedy rounding of a product to three signed powers of two, for the presets
    function automatic logic signed [23:0] rounded_gain(input int value);
        int clamped;
        int residue;
        int size;
        int top;
        int exponent;
        clamped = value > 32'h1F_FFFF ? 32'h1F_FFFF : value;
        residue = clamped;
        for (int i = 0; i < 3; i++) begin
            size = residue < 0 ? -residue : residue;
            if (size != 0) begin
                top = 0;
                for (int k = 0; k < 22; k++)
                    if (((size >> k) & 1) != 0) top = k;
                exponent = top != 0 && ((size >> (top - 1)) & 1) != 0 ? top + 1 : top;
                residue  = residue < 0 ? residue + (1 << exponent) : residue - (1 << exponent);
            end
        end
        return 24'(clamped - residue);
    endfunction

    localparam int KQ0_FULL = PRESET_KQ0 * PRESET_SCALE;

    typedef enum logic [2:0] {
        TRACK,
        PROPORTIONAL,
        INTEGRAL,
        ZERO_FULL,
        ZERO_WEIGHTED,
        IDLE
    } product_t;

    // inputs as the running sequence took them
    logic [11:0] scale_taken;
    logic [7:0]  kp_taken;
    logic [7:0]  ki_taken;
    logic [7:0]  kq0_taken;
    logic [11:0] weight_taken;
    logic        changed;

    assign changed = scale != scale_taken || kp != kp_taken || ki != ki_taken || kq0 != kq0_taken
                  || weight != weight_taken;

    // multiplier: four multiplier bits a cycle, most significant first; the
    // accumulator moves up a nibble and adds the multiplicand times the nibble
    product_t    product;
    logic [3:0]  nibbles_left;
    logic [19:0] multiplicand;
    logic [11:0] multiplier;
    logic [31:0] accumulator;
    logic [19:0] kq0_full;
    logic        rounding;
    logic [1:0]  term_index;
    logic [21:0] residue;
    logic        residue_negative;
    logic signed [23:0] rounded;

    logic [31:0] accumulator_next;
    assign accumulator_next = {accumulator[27:0], 4'd0} + 32'({12'd0, multiplicand} * {28'd0, multiplier[11:8]});

    // greedy rounding: the nearest power of two to the residue, one term a cycle.
    // The residue is kept as its size and sign, so a term takes no negation.
    // Rounding down clears the top bit, and rounding up leaves the power less
    // the size, which is the size's two's complement below the power.
    logic [4:0]  top;
    logic        round_up;
    logic [4:0]  exponent;
    logic [21:0] power;
    logic [21:0] below;
    logic [21:0] residue_down;
    logic [21:0] residue_up;

    always_comb begin
        top = '0;
        for (int k = 0; k < 22; k++)
            if (residue[k]) top = 5'(k);
    end
    assign round_up = top != 0 && residue[top - 1];
    assign exponent = top + 5'(round_up);
    assign power    = 22'd1 << exponent;
    always_comb begin
        for (int k = 0; k < 22; k++)
            below[k] = 5'(k) < exponent;
    end
    assign residue_down = residue & ~(22'd1 << top);
    assign residue_up   = (~residue + 1'b1) & below;

    always_ff @(posedge clock or negedge rst_n) begin
        if (!rst_n) begin
            scale_taken  <= 12'(PRESET_SCALE);
            kp_taken     <= 8'(PRESET_KP);
            ki_taken     <= 8'(PRESET_KI);
            kq0_taken    <= 8'(PRESET_KQ0);
            weight_taken <= 12'(PRESET_WEIGHT);
            product      <= IDLE;
            nibbles_left     <= '0;
            multiplicand <= '0;
            multiplier   <= '0;
            accumulator  <= '0;
            rounding     <= 1'b0;
            term_index   <= '0;
            residue      <= '0;
            residue_negative <= 1'b0;
            rounded      <= '0;
            kq0_full     <= 20'(KQ0_FULL);
            track_gain   <= rounded_gain(TRACK_GAIN * PRESET_SCALE);
            kp_gain      <= rounded_gain(PRESET_KP * PRESET_SCALE);
            ki_gain      <= rounded_gain(PRESET_KI * PRESET_SCALE);
            kq0_scaled   <= 21'((KQ0_FULL * PRESET_WEIGHT) >> 11);
        end else if (product == IDLE) begin
            // a change of the Q = 0 weight alone reruns only its own product
            if (changed) begin
                scale_taken  <= scale;
                kp_taken     <= kp;
                ki_taken     <= ki;
                kq0_taken    <= kq0;
                weight_taken <= weight;
                accumulator  <= '0;
                nibbles_left     <= 4'd3;
                if (scale == scale_taken && kp == kp_taken && ki == ki_taken && kq0 == kq0_taken) begin
                    product      <= ZERO_WEIGHTED;
                    multiplicand <= kq0_full;
                    multiplier   <= weight;
                end else begin
                    product      <= TRACK;
                    multiplicand <= {8'd0, 12'(TRACK_GAIN)};
                    multiplier   <= scale;
                end
            end
        end else if (nibbles_left != 0) begin
            accumulator <= accumulator_next;
            multiplier  <= {multiplier[7:0], 4'd0};
            nibbles_left    <= nibbles_left - 1'b1;
            if (nibbles_left == 4'd1) begin
                rounding   <= product != ZERO_FULL && product != ZERO_WEIGHTED;
                term_index <= '0;
                residue    <= 22'(accumulator_next > 32'h1F_FFFF ? 32'h1F_FFFF : accumulator_next);
                residue_negative <= 1'b0;
                rounded    <= '0;
            end
        end else if (rounding) begin
            if (residue != 0) begin
                residue          <= round_up ? residue_up : residue_down;
                residue_negative <= residue_negative ^ round_up;
                rounded          <= residue_negative ? rounded - $signed({2'd0, power}) : rounded + $signed({2'd0, power});
            end
            term_index <= term_index + 1'b1;
            if (term_index == 2'd2) rounding <= 1'b0;
        end else begin
            // the finished product goes out, and the next one starts
            case (product)
                TRACK:         track_gain  <= rounded;
                PROPORTIONAL:  kp_gain     <= rounded;
                INTEGRAL:      ki_gain     <= rounded;
                ZERO_FULL:     kq0_full    <= accumulator[19:0];
                ZERO_WEIGHTED: kq0_scaled  <= 21'(accumulator >> 11);
                default: ;
            endcase
            nibbles_left    <= 4'd3;
            accumulator <= '0;
            case (product)
                TRACK: begin
                    product      <= PROPORTIONAL;
                    multiplicand <= {12'd0, kp_taken};
                    multiplier   <= scale_taken;
                end
                PROPORTIONAL: begin
                    product      <= INTEGRAL;
                    multiplicand <= {12'd0, ki_taken};
                    multiplier   <= scale_taken;
                end
                INTEGRAL: begin
                    product      <= ZERO_FULL;
                    multiplicand <= {12'd0, kq0_taken};
                    multiplier   <= scale_taken;
                end
                ZERO_FULL: begin
                    product      <= ZERO_WEIGHTED;
                    multiplicand <= accumulator[19:0];
                    multiplier   <= weight_taken;
                end
                default: begin
                    product  <= IDLE;
                    nibbles_left <= '0;
                end
            endcase
        end
    end

endmodule
