// Start-up and three-state acquisition, then the PI filter in lock.
// START waits for bias and regulator, BAND counts edges to pick band and code,
// TRACK syncs the divider and runs the difference filter on the TDC reading
// until the frequency holds, FIX steps single codes around the stored code to
// remove the phase, and LOCK runs the PI with the stored code as its anchor.
// This module is the state machine; each state's arithmetic is a module of its
// own (sadring_track_filter, sadring_fix_reach, sadring_pi), and the gain
// products of calibration come from one sequential multiplier
// (sadring_gain_products). The reading is registered at CKL before any logic,
// so every update acts one cycle after the edge that sampled it.

module sadring_acquisition #(
    parameter int          PRESET_STATE    = 0,
    parameter int          PRESET_BAND     = 0,
    parameter int          PRESET_CODE     = 128,
    parameter int          PRESET_FRACTION = 0,
    parameter int          PRESET_KP       = 42,
    parameter int          PRESET_KI       = 32,
    parameter int          PRESET_KQ0      = 21,
    parameter int          PRESET_INTEGRAL = 0,
    parameter int          PRESET_PERIOD_STEPS = 0,
    parameter int          PRESET_DCO_GAIN = 266,
    parameter int          PRESET_ZERO_WEIGHT = 128,
    parameter int          PRESET_GEAR        = 0,
    parameter int          CODE_PPM        = 1300,
    parameter int          BAND_STEP_PPM   = 120000,
    parameter logic [14:0] BAND_TABLE      = {3'd7, 3'd6, 3'd4, 3'd3, 3'd1},
    parameter int          GAIN_NOMINAL    = 266,
    parameter int          TRACK_GAIN      = 26,   // 0.2 of deadbeat, /4096 of the scale
    parameter int          TDC_REF_STEPS   = 200,
    parameter int          TRACK_LIMIT     = 120,
    parameter int          FIX_LIMIT       = 48,
    parameter int          WINDOW_LIMIT    = 8
) (
    input  logic        clock,
    input  logic        rst_n,

    // configuration
    input  logic        enable,
    input  logic        restart,
    input  logic        manual,
    input  logic        weight_hold,
    input  logic [2:0]  manual_band,
    input  logic [7:0]  manual_code,
    input  logic [3:0]  ratio,
    input  logic [7:0]  kp,
    input  logic [7:0]  ki,
    input  logic [7:0]  kq0,
    input  logic [7:0]  guard,
    input  logic [7:0]  bias_wait,
    input  logic [7:0]  ldo_wait,
    input  logic [3:0]  lock_window,
    input  logic [4:0]  lock_run,
    input  logic [7:0]  lock_gross_ps,
    input  logic        lock_clear,
    input  logic [3:0]  loss_limit,
    input  logic [3:0]  search_limit,

    // phase detector and TDC
    input  logic [55:0] q,
    input  logic        sgn,
    input  logic        up,
    input  logic        dn,
    input  logic        fb,

    // loop
    output logic [2:0]  state,
    output logic [2:0]  band,
    output logic [11:0] code,
    output logic [11:0] stored,
    output logic [2:0]  p,
    output logic        sync,
    output logic        bias_en,
    output logic        ldo_en,
    output logic        lock,

    // status
    output logic        loss_event,
    output logic        calibration_failed,
    output logic [3:0]  band_searches,
    output logic [5:0]  last_count,
    output logic        last_sgn,
    output logic        last_valid,
    output logic        last_saturated,
    output logic [7:0]  period_steps,
    output logic [11:0] dco_gain,
    output logic [11:0] scale,
    output logic [7:0]  zero_weight
);

    localparam logic [2:0] START = 3'd0;
    localparam logic [2:0] BAND  = 3'd1;
    localparam logic [2:0] TRACK = 3'd2;
    localparam logic [2:0] FIX   = 3'd3;
    localparam logic [2:0] LOCK  = 3'd4;

    localparam logic [2:0] PRESET     = 3'(PRESET_STATE);
    localparam logic       PRESET_ON  = PRESET != START;
    localparam logic       PRESET_CAL = PRESET == FIX || PRESET == LOCK;
    localparam logic [11:0] CODE_TOP  = 12'hFFF;
    localparam int         HOLD_RUN   = 20;
    localparam int         EDGE_RUN   = 16;
    localparam int         GOOD_RUN   = 16;
    localparam int         BLIND_STEP = 8;

    // scale = 2^18 / DCO gain (Q.8 codes per TDC step at unit loop gain), within 1/4..4 of nominal
    localparam int          SCALE_ONE       = 1 << 18;
    localparam logic [11:0] SCALE_MIN       = 12'(SCALE_ONE / (4 * GAIN_NOMINAL));
    localparam logic [11:0] SCALE_MAX       = 12'(4 * SCALE_ONE / GAIN_NOMINAL);
    localparam int          PRESET_SCALE    = (SCALE_ONE + PRESET_DCO_GAIN / 2) / PRESET_DCO_GAIN;
    // the integral to the nearest sixteenth, since the sigma-delta starts with no residue
    localparam int          PRESET_START    = PRESET_CODE * 16 + PRESET_FRACTION + ((PRESET_INTEGRAL + (1 << 18)) >>> 19);
    localparam logic [11:0] PRESET_DAC_CODE = PRESET_START < 0 ? 12'd0 : PRESET_START > 4095 ? 12'hFFF : 12'(PRESET_START);
    localparam logic [11:0] SCALE_NOMINAL   = 12'((SCALE_ONE + GAIN_NOMINAL / 2) / GAIN_NOMINAL);
    localparam int          PRESET_WEIGHT   = PRESET_ZERO_WEIGHT * 16;
    localparam int          PRESET_KQ0_USED = (PRESET_KQ0 * PRESET_SCALE * PRESET_WEIGHT) >> 11;
    localparam logic [11:0] ZERO_FLOOR      = 12'd410;

    typedef enum logic [2:0] {
        SYNCING,
        SKIPPING,
        FIRST,
        RUNNING,
        MEASURING
    } track_phase_t;

    typedef enum logic [1:0] {
        BIAS_WAIT,
        LDO_WAIT,
        READY,
        HALTED
    } start_phase_t;

    // FB's edge counter, brought into CKL as Gray code
    logic [3:0] fb_gray;
    logic [3:0] fb_gray_sync;
    logic [3:0] fb_count;

    sadring_fb_counter fb_counter (
        .fb   (fb),
        .rst_n(rst_n),
        .gray (fb_gray)
    );

    sadring_sync #(.WIDTH(4)) gray_sync (
        .clock   (clock),
        .rst_n   (rst_n),
        .async_in(fb_gray),
        .sync_out(fb_gray_sync)
    );

    assign fb_count = {fb_gray_sync[3],
                       ^fb_gray_sync[3:2],
                       ^fb_gray_sync[3:1],
                       ^fb_gray_sync[3:0]};

    // reading
    logic [5:0]        count;
    logic              zero;
    logic              below_six;
    logic              valid;
    logic              saturated;
    logic              sign;
    logic signed [7:0] x2;
    logic              usable;

    sadring_tdc_decode decode (
        .clock    (clock),
        .rst_n    (rst_n),
        .q        (q),
        .sgn      (sgn),
        .fb_count (fb_count),
        .count    (count),
        .zero     (zero),
        .below_six(below_six),
        .valid    (valid),
        .saturated(saturated),
        .sign     (sign),
        .x2       (x2)
    );

    assign usable = valid && !saturated;

    // band search
    logic       search_sync;
    logic       search_sync_short;
    logic       fb_waiting;
    logic       search_update;
    logic       search_finished;
    logic [2:0] search_band;
    logic [7:0] search_code;

    sadring_band_search #(
        .CODE_PPM     (CODE_PPM),
        .BAND_STEP_PPM(BAND_STEP_PPM),
        .TDC_REF_STEPS(TDC_REF_STEPS)
    ) search (
        .clock    (clock),
        .rst_n    (rst_n),
        .fb_count (fb_count),
        .up       (up),
        .dn       (dn),
        .active   (state == BAND),
        .x2       (x2),
        .usable   (usable),
        .band     (band),
        .code     (code[11:4]),
        .sync_request(search_sync),
        .sync_short(search_sync_short),
        .fb_waiting(fb_waiting),
        .update   (search_update),
        .finished (search_finished),
        .band_next(search_band),
        .code_next(search_code)
    );

    // The DCO period in TDC half steps, N times period_steps, registered. It sizes
    // the gain doublet, the gross threshold and the Q = 0 weight's start.
    logic [11:0] periods;
    logic [7:0]  period_nominal;

    always_comb begin
        case (ratio)
            4'd4:    period_nominal = 8'(2 * TDC_REF_STEPS / 4);
            4'd5:    period_nominal = 8'(2 * TDC_REF_STEPS / 5);
            4'd6:    period_nominal = 8'(2 * TDC_REF_STEPS / 6);
            4'd7:    period_nominal = 8'(2 * TDC_REF_STEPS / 7);
            default: period_nominal = 8'(2 * TDC_REF_STEPS / 8);
        endcase
    end

    // gross threshold from picoseconds to TDC steps: one step is 4000 / (N * period_steps)
    // ps, so steps = ps x N x period_steps x 262 / 2^20, over two registered products
    logic [19:0] gross_periods;
    logic [8:0]  gross_whole;
    logic [5:0]  gross_steps;

    assign gross_whole = 9'(((29'(gross_periods) << 8) + (29'(gross_periods) << 2) + (29'(gross_periods) << 1)) >> 20);

    // Starting weight of Q = 0 readings: the nominal step (9.1 ps, N x period =
    // 440 half steps) over the measured one. 4766 is 2048 / 440 in Q.10.
    logic [23:0] weight_product;
    logic [11:0] weight_start;

    assign weight_product = 24'(periods) * 24'd4766;

    // gain step of the doublet: the largest power of two keeping the slope under 4 steps an update
    logic [2:0] size_shift;
    logic [2:0] doublet_shift;
    logic [1:0] doublet_cuts;

    always_ff @(posedge clock or negedge rst_n) begin
        if (!rst_n) begin
            periods       <= '0;
            gross_periods <= '0;
            gross_steps   <= 6'd3;
            weight_start  <= 12'd2048;
            size_shift    <= 3'd1;
            doublet_shift <= 3'd1;
        end else begin
            periods       <= 12'(ratio) * 12'(period_steps);
            gross_periods <= 20'(lock_gross_ps) * 20'(periods);
            if (gross_whole == 0) gross_steps <= 6'd1;
            else if (gross_whole > 9'd63) gross_steps <= 6'd63;
            else gross_steps <= gross_whole[5:0];
            weight_start  <= (weight_product >> 10) > 24'd4095 ? 12'hFFF
                           : (weight_product >> 10) < 24'(ZERO_FLOOR) ? ZERO_FLOOR : 12'(weight_product >> 10);
            size_shift    <= 3'd1;
            // a doublet that ran out of the TDC's range tries again at half the step
            doublet_shift <= size_shift > 3'(doublet_cuts) ? size_shift - 3'(doublet_cuts) : 3'd0;
            for (int j = 2; j <= 6; j++)
                if ((32'(periods) << j) <= 32'(8000000 / CODE_PPM)) size_shift <= 3'(j);
        end
    end

    // lock flag, counting only in LOCK and never in the cycle that leaves it
    sadring_lock_detect detect (
        .clock     (clock),
        .rst_n     (rst_n),
        .active    (state == LOCK && enable && !restart),
        .clear     (lock_clear),
        .update    (valid),
        .usable    (valid),
        .count     (count),
        .window    (lock_window),
        .run_length(lock_run),
        .gross     (gross_steps),
        .lock      (lock)
    );

    // calibration division: scale = nominal gain / measured gain
    logic        divide_start;
    logic [23:0] divide_quotient;
    logic        divide_busy;
    logic        divide_done;

    sadring_divider #(.WIDTH(24)) divider (
        .clock   (clock),
        .rst_n   (rst_n),
        .start   (divide_start),
        .dividend(24'(SCALE_ONE) + {13'd0, dco_gain[11:1]}),
        .divisor ({12'd0, dco_gain}),
        .quotient(divide_quotient),
        .busy    (divide_busy),
        .done    (divide_done)
    );

    // gains as sums of three powers of two
    logic [11:0] zero_weight_fine;
    logic signed [23:0] track_gain;
    logic signed [23:0] kp_gain;
    logic signed [23:0] ki_gain;
    logic [20:0] kq0_scaled;

    sadring_gain_products #(
        .TRACK_GAIN   (TRACK_GAIN),
        .PRESET_SCALE (PRESET_SCALE),
        .PRESET_KP    (PRESET_KP),
        .PRESET_KI    (PRESET_KI),
        .PRESET_KQ0   (PRESET_KQ0),
        .PRESET_WEIGHT(PRESET_WEIGHT)
    ) gains (
        .clock      (clock),
        .rst_n      (rst_n),
        .scale      (scale),
        .kp         (kp),
        .ki         (ki),
        .kq0        (kq0),
        .weight     (zero_weight_fine),
        .track_gain (track_gain),
        .kp_gain    (kp_gain),
        .ki_gain    (ki_gain),
        .kq0_scaled (kq0_scaled)
    );

    assign zero_weight = zero_weight_fine[11:4];

    // state registers
    start_phase_t        start_phase;
    logic [11:0]         timer;
    track_phase_t        track_phase;
    logic [1:0]          skip_left;
    logic [1:0]          slips;
    logic                blind;
    logic                blind_late;
    logic signed [7:0]   x2_previous;
    logic                previous_ok;
    logic signed [8:0]   drift2;
    logic                drift_ok;
    logic [1:0]          jump_age;
    logic                jump_up;
    logic                jump_up_rows;
    logic                period_measured;
    logic                period_missed;
    logic [4:0]          hold_count;
    logic [4:0]          hold_below;
    logic [4:0]          hold_above;
    logic [1:0]          quiet_count;
    logic [6:0]          track_updates;
    logic [4:0]          edge_count;
    logic                gains_valid;
    logic [4:0]          measure_step;
    logic                measure_up;
    logic [2:0]          measure_shift;
    logic [11:0]         measure_base;
    logic signed [8:0]   measure_x0;
    logic signed [8:0]   measure_end;
    logic signed [14:0]  measure_sum;
    logic signed [14:0]  measure_area;
    logic                measure_done;
    logic [5:0]          fix_updates;
    logic [1:0]          fix_skip;
    logic                fix_positive;
    logic signed [21:0]  fix_scaled;
    logic signed [31:0]  fix_reach_up;
    logic signed [31:0]  fix_reach_down;
    logic [3:0]          bad_count;
    logic [4:0]          good_count;
    logic [3:0]          windows;
    logic                jump_now;

    // helpers
    logic [3:0]  ratio_p;
    logic [2:0]  table_band;
    assign ratio_p    = ratio - 4'd3;
    assign table_band = ratio >= 4'd4 && ratio <= 4'd8 ? BAND_TABLE[3 * (ratio - 4'd4) +: 3] : 3'd0;

    function automatic logic [11:0] clamp_code(input logic signed [15:0] value);
        if (value < 0) return 12'd0;
        if (value > 16'sd4095) return CODE_TOP;
        return value[11:0];
    endfunction

    // TRACK
    logic signed [8:0]  delta2;
    logic [11:0]        track_code;
    logic [7:0]         period_sense;
    logic [4:0]         hold_below_next;
    logic [4:0]         hold_above_next;
    logic [4:0]         hold_next;
    logic [8:0]         x2_size;
    logic [8:0]         wrap_limit;
    logic signed [8:0]  x4;
    logic [14:0]        area_size;
    logic [11:0]        gain_measured;

    sadring_track_filter track_filter (
        .code            (code),
        .count           (count),
        .sign            (sign),
        .x2              (x2),
        .x2_previous     (x2_previous),
        .jump_age        (jump_age),
        .jump_up         (jump_up_rows),
        .period_steps    (period_steps),
        .track_gain      (track_gain),
        .area_size       (area_size),
        .measure_shift   (measure_shift),
        .delta2          (delta2),
        .track_code      (track_code),
        .gain_measured   (gain_measured)
    );

    assign period_sense   = jump_up ? 8'(delta2 - drift2) : 8'(drift2 - delta2);
    assign wrap_limit     = period_measured ? {1'b0, period_steps[7:1]} + 9'd2
                          : gains_valid || quiet_count == 2'd3 ? {1'b0, period_nominal[7:1]} + {4'd0, period_nominal[7:3]} + 9'd2
                          : {1'b0, period_nominal} + 9'd2;
    // the reading is odd, never zero: its size is the decode's magnitude, its sign SGN
    assign x2_size        = {2'd0, count, 1'b1};

    // Frequency lock counts the readings in a row that lie within one step,
    // over the step below the latest reading and over the step above it, so a
    // reading a bin away keeps the run that it shares a step with.
    always_comb begin
        if (hold_count == 0 || delta2 > 9'sd2 || delta2 < -9'sd2) begin
            hold_below_next = 5'd1;
            hold_above_next = 5'd1;
        end else if (delta2 == 9'sd2) begin
            hold_below_next = hold_above + 1'b1;
            hold_above_next = 5'd1;
        end else if (delta2 == -9'sd2) begin
            hold_below_next = 5'd1;
            hold_above_next = hold_below + 1'b1;
        end else begin
            hold_below_next = hold_below + 1'b1;
            hold_above_next = hold_above + 1'b1;
        end
        hold_next = hold_below_next > hold_above_next ? hold_below_next : hold_above_next;
    end

    // gain from the phase area of a +-step doublet of 7 updates each way (49
    // code-updates per code), Q.10; the reading before and the two after are the baseline, a
    // straight drift
    //
    // The TDC's zero bin reaches 1.17 to 1.5 steps a side where the decode assumes
    // one, so every nonzero reading comes out small. The doublet therefore steps
    // away from zero first, which keeps its readings on one side, and sums them in
    // quarter steps, a quarter step further out when Q > 0. The area is registered
    // at the last reading, and the gain taken from it in the next cycle.
    assign x4        = count == 0 ? 9'(2 * 32'(x2)) : x2 > 0 ? 9'(2 * 32'(x2) + 1) : 9'(2 * 32'(x2) - 1);
    assign area_size = measure_area < 0 ? 15'(-measure_area) : 15'(measure_area);

    // FIX
    logic signed [12:0] fix_offset;
    logic [11:0]        fix_size;
    logic               fix_short;
    logic               fix_sign_change;
    logic signed [21:0] fix_scaled_up;
    logic signed [31:0] fix_reach_up_up;
    logic signed [31:0] fix_reach_down_up;
    logic signed [21:0] fix_scaled_down;
    logic signed [31:0] fix_reach_up_down;
    logic signed [31:0] fix_reach_down_down;
    logic               fix_up;
    logic               fix_down;

    sadring_fix_reach fix_reach (
        .scaled         (fix_scaled),
        .reach_up       (fix_reach_up),
        .reach_down     (fix_reach_down),
        .gain           (dco_gain),
        .positive       (!sign),
        .error_size     (x2_size[7:0]),
        .short          (fix_short),
        .scaled_up      (fix_scaled_up),
        .reach_up_up    (fix_reach_up_up),
        .reach_down_up  (fix_reach_down_up),
        .scaled_down    (fix_scaled_down),
        .reach_up_down  (fix_reach_up_down),
        .reach_down_down(fix_reach_down_down)
    );

    assign fix_offset      = $signed({5'd0, code[11:4]}) - $signed({5'd0, stored[11:4]});
    assign fix_size        = fix_offset < 0 ? 12'(-fix_offset) : 12'(fix_offset);
    assign fix_sign_change = !sign != fix_positive;
    // a step toward the error while the reach falls short of it, else one back toward the store
    assign fix_up          = fix_short ? !sign : fix_offset < 0;
    assign fix_down        = fix_short ? sign : fix_offset > 0;

    // LOCK
    logic               lock_update;
    logic               lock_lost;
    logic               lock_enter;
    logic               weight_reset;
    logic [11:0]        lock_code;
    logic               follow_up;
    logic               follow_down;
    /* verilator lint_off UNUSEDSIGNAL */
    logic signed [33:0] integral;   // read by the benches
    /* verilator lint_on UNUSEDSIGNAL */

    assign lock_update  = enable && !restart && !calibration_failed && state == LOCK && usable;
    assign lock_lost    = enable && !restart && !calibration_failed && state == LOCK
                       && !usable && bad_count + 1'b1 >= loss_limit;
    // With GUARD 0 FIX can't step a code from the store, so LOCK follows at once.
    assign lock_enter   = enable && !restart && !calibration_failed && state == FIX && fix_skip == 0 && valid
                       && !saturated && (zero || (count == 6'd1 && fix_size <= 12'd1) || fix_updates >= 6'(FIX_LIMIT)
                                         || guard == 0);
    assign weight_reset = !enable || restart;

    sadring_pi #(
        .PRESET_INTEGRAL(PRESET_INTEGRAL),
        .PRESET_WEIGHT  (PRESET_WEIGHT),
        .PRESET_GEAR    (PRESET_GEAR),
        .PRESET_KQ0     (PRESET_KQ0_USED)
    ) pi (
        .clock           (clock),
        .rst_n           (rst_n),
        .enter           (lock_enter),
        .clear           (lock_lost),
        .update          (lock_update),
        .weight_reset    (weight_reset),
        .weight_hold     (weight_hold),
        .weight_start    (weight_start),
        .guard           (guard),
        .count           (count),
        .zero            (zero),
        .below_six       (below_six),
        .sign            (sign),
        .kp_gain         (kp_gain),
        .ki_gain         (ki_gain),
        .kq0_scaled      (kq0_scaled),
        .stored          (stored),
        .lock_code       (lock_code),
        .follow_up       (follow_up),
        .follow_down     (follow_down),
        .zero_weight_fine(zero_weight_fine),
        .integral        (integral)
    );

    // one-cycle ratio jump
    assign p = jump_now ? (jump_up ? 3'(ratio_p + 4'd1) : 3'(ratio_p - 4'd1)) : ratio_p[2:0];

    always_ff @(posedge clock or negedge rst_n) begin
        if (!rst_n) begin
            state              <= PRESET_ON ? PRESET : START;
            start_phase        <= PRESET_ON ? start_phase_t'(READY) : start_phase_t'(BIAS_WAIT);
            band               <= 3'(PRESET_BAND);
            code               <= PRESET_DAC_CODE;
            stored             <= {8'(PRESET_CODE), 4'(PRESET_FRACTION)};
            bias_en            <= PRESET_ON;
            ldo_en             <= PRESET_ON;
            sync               <= PRESET == TRACK;
            timer              <= '0;
            track_phase        <= SKIPPING;
            skip_left          <= 2'd2;
            slips              <= '0;
            blind              <= 1'b0;
            blind_late         <= 1'b0;
            x2_previous        <= '0;
            previous_ok        <= 1'b0;
            drift2             <= '0;
            drift_ok           <= 1'b0;
            jump_age           <= '0;
            jump_up            <= 1'b0;
            jump_up_rows       <= 1'b0;
            period_measured    <= 1'b0;
            period_missed      <= 1'b0;
            period_steps       <= 8'(PRESET_PERIOD_STEPS);
            hold_count         <= '0;
            hold_below         <= '0;
            hold_above         <= '0;
            quiet_count        <= '0;
            track_updates      <= '0;
            edge_count         <= '0;
            gains_valid        <= PRESET_CAL;
            dco_gain           <= 12'(PRESET_DCO_GAIN);
            scale              <= 12'(PRESET_SCALE);
            measure_step       <= '0;
            measure_up         <= 1'b0;
            measure_shift      <= 3'd1;
            doublet_cuts       <= '0;
            measure_base       <= '0;
            measure_x0         <= '0;
            measure_end        <= '0;
            measure_sum        <= '0;
            measure_area       <= '0;
            measure_done       <= 1'b0;
            fix_updates        <= '0;
            fix_skip           <= PRESET == FIX ? 2'd2 : 2'd0;
            fix_positive       <= 1'b0;
            fix_scaled         <= '0;
            fix_reach_up       <= '0;
            fix_reach_down     <= '0;
            bad_count          <= '0;
            good_count         <= '0;
            windows            <= '0;
            jump_now           <= 1'b0;
            divide_start       <= 1'b0;
            loss_event         <= 1'b0;
            calibration_failed <= 1'b0;
            band_searches      <= PRESET == BAND ? 4'd1 : 4'd0;
            last_count         <= '0;
            last_sgn           <= 1'b0;
            last_valid         <= 1'b0;
            last_saturated     <= 1'b0;
        end else begin
            sync         <= 1'b0;
            jump_now     <= 1'b0;
            divide_start <= 1'b0;
            loss_event   <= 1'b0;
            measure_done <= 1'b0;

            last_count     <= count;
            last_sgn       <= sign;
            last_valid     <= valid;
            last_saturated <= saturated;

            if (period_steps == 0) period_steps <= period_nominal;

            if (divide_done) begin
                if (divide_quotient > {12'd0, SCALE_MAX} || divide_quotient < {12'd0, SCALE_MIN}) calibration_failed <= 1'b1;
                else scale <= divide_quotient[11:0];
            end

            // the doublet's gain, from the area registered at its last reading
            if (measure_done) begin
                dco_gain     <= gain_measured;
                divide_start <= 1'b1;
                // a step of the wrong sign is a DCO that can't be steered
                if ((measure_area < 0) != measure_up || gain_measured == 0) calibration_failed <= 1'b1;
            end

            if (!enable) begin
                state              <= START;
                start_phase        <= BIAS_WAIT;
                bias_en            <= 1'b0;
                ldo_en             <= 1'b0;
                timer              <= '0;
                band_searches      <= '0;
                calibration_failed <= 1'b0;
                gains_valid        <= 1'b0;
                doublet_cuts       <= '0;
                period_measured    <= 1'b0;
                period_steps       <= '0;
                scale              <= SCALE_NOMINAL;
                dco_gain           <= 12'(GAIN_NOMINAL);
                divide_start       <= 1'b0;
            end else if (restart || (calibration_failed && state != START)) begin
                // A restart during the start-up waits keeps its place in them, so the
                // bias and the regulator are on before band search runs; this covers
                // RESTART in the write that sets ENABLE, which starts from off.
                state <= START;
                if (calibration_failed && !restart) start_phase <= HALTED;
                else if (start_phase != BIAS_WAIT && start_phase != LDO_WAIT) start_phase <= READY;
                if (restart) begin
                    band_searches      <= '0;
                    period_steps       <= '0;
                    calibration_failed <= 1'b0;
                    gains_valid        <= 1'b0;
                    doublet_cuts       <= '0;
                    period_measured    <= 1'b0;
                    scale              <= SCALE_NOMINAL;
                    dco_gain           <= 12'(GAIN_NOMINAL);
                    divide_start       <= 1'b0;
                end
            end else begin
                case (state)

                    START: begin
                        case (start_phase)
                            BIAS_WAIT: begin
                                bias_en <= 1'b1;
                                timer   <= timer + 1'b1;
                                if (timer >= {bias_wait, 4'd0}) begin
                                    timer       <= '0;
                                    start_phase <= LDO_WAIT;
                                end
                            end
                            LDO_WAIT: begin
                                ldo_en <= 1'b1;
                                timer  <= timer + 1'b1;
                                if (timer >= {ldo_wait, 4'd0}) begin
                                    timer       <= '0;
                                    start_phase <= READY;
                                end
                            end
                            READY: begin
                                if (manual) begin
                                    band <= manual_band;
                                    code <= {manual_code, 4'd0};
                                end else if (!calibration_failed) begin
                                    band          <= table_band;
                                    code          <= {8'd128, 4'd0};
                                    state         <= BAND;
                                    band_searches <= band_searches + 1'b1;
                                end
                            end
                            default: ;
                        endcase
                    end

                    // a search that never settles starts again from the table
                    BAND: begin
                        sync <= search_sync;
                        // the first count after SYNC one DCO period short puts FB's first
                        // edge within a period before REF rather than after it
                        if (search_sync && search_sync_short) begin
                            jump_now <= 1'b1;
                            jump_up  <= 1'b0;
                        end
                        if (search_update) begin
                            band    <= search_band;
                            code    <= {search_code, 4'd0};
                            windows <= windows + 1'b1;
                            if (search_finished) begin
                                state         <= TRACK;
                                track_phase   <= SYNCING;
                                sync          <= 1'b1;
                                jump_now      <= 1'b1;
                                jump_up       <= 1'b0;
                                track_updates <= '0;
                                windows       <= '0;
                            end else if (windows >= 4'(WINDOW_LIMIT - 1)) begin
                                windows <= '0;
                                band    <= table_band;
                                code    <= {8'd128, 4'd0};
                                state   <= START;
                                if (band_searches >= search_limit) calibration_failed <= 1'b1;
                            end
                        end
                    end

                    TRACK: begin
                        track_updates <= track_updates + 1'b1;
                        edge_count    <= (code[11:4] == 8'd0 || code[11:4] == 8'd255)
                                       ? edge_count + 1'b1 : '0;
                        // a new band search measures the ring's gain again where it ends
                        if (edge_count >= 5'(EDGE_RUN - 1) || track_updates >= 7'(TRACK_LIMIT)) begin
                            if (band_searches >= search_limit) calibration_failed <= 1'b1;
                            else begin
                                state         <= BAND;
                                band_searches <= band_searches + 1'b1;
                                code          <= {code[11:4], 4'd0};
                                gains_valid   <= 1'b0;
                                doublet_cuts  <= '0;
                            end
                            edge_count <= '0;
                        end else begin
                            case (track_phase)
                                SYNCING: begin
                                    track_phase <= SKIPPING;
                                    skip_left   <= 2'd2;
                                    slips       <= '0;
                                    blind       <= 1'b0;
                                    previous_ok <= 1'b0;
                                    drift_ok    <= 1'b0;
                                    hold_count  <= '0;
                                    quiet_count <= '0;
                                    jump_age    <= '0;
                                    period_missed <= 1'b0;
                                end

                                // the reading is registered, so SYNC shows a cycle later
                                SKIPPING: begin
                                    skip_left <= skip_left - 1'b1;
                                    if (skip_left == 2'd0) track_phase <= FIRST;
                                end

                                // The first reading after SYNC is a wrap by its sign. One beyond the
                                // range with FB early, while DN is still high when REF falls, is FB's
                                // first edge after REF paired with the next REF edge, as in the band
                                // search, so FB takes a short count.
                                FIRST: begin
                                    if (valid && saturated && sign && fb_waiting && slips != 2'd3) begin
                                        jump_now    <= 1'b1;
                                        jump_up     <= 1'b0;
                                        slips       <= slips + 1'b1;
                                        track_phase <= SKIPPING;
                                        skip_left   <= 2'd2;
                                    end else if (valid) begin
                                        jump_now    <= 1'b1;
                                        jump_up     <= x2 < 0;
                                        jump_age    <= 2'd3;
                                        x2_previous <= x2;
                                        previous_ok <= !saturated;
                                        drift_ok    <= 1'b0;
                                        track_phase <= RUNNING;
                                    end
                                end

                                RUNNING: begin
                                    if (!valid) begin
                                        previous_ok <= 1'b0;
                                        hold_count  <= '0;
                                    end else begin
                                        x2_previous <= x2;
                                        previous_ok <= !saturated;
                                        // The jump shows two readings after the one that asked for
                                        // it, since the reading is registered: the first of them is
                                        // a plain update, the second gives the drift, the third the jump.
                                        if (jump_age == 2'd3) begin
                                            jump_age <= 2'd2;
                                            if (previous_ok && !saturated) code <= track_code;
                                        end else if (jump_age == 2'd2) begin
                                            // the period rows take the jump's sign from a register
                                            // of their own, away from jump_up's many loads
                                            jump_age     <= 2'd1;
                                            jump_up_rows <= jump_up;
                                            drift_ok     <= previous_ok && !saturated;
                                            drift2       <= delta2;
                                            if (previous_ok && !saturated) code <= track_code;
                                        end else if (jump_age == 2'd1) begin
                                            jump_age      <= 2'd0;
                                            period_missed <= !(previous_ok && !saturated && drift_ok);
                                            if (previous_ok && !saturated) begin
                                                if (!period_measured && drift_ok) begin
                                                    if (period_sense >= (period_nominal >> 1) && period_sense <= (period_nominal << 1)) begin
                                                        period_steps    <= period_sense;
                                                        period_measured <= 1'b1;
                                                    end
                                                end else if (period_measured) begin
                                                    code <= track_code;
                                                end
                                            end
                                        end else if (saturated || x2_size > wrap_limit + (hold_count != 0 ? 9'd4 : 9'd0)) begin
                                            // Wrap to the nearest DCO edge beyond half a period, so
                                            // FIX never has more than half a period to remove. Until
                                            // the period is measured the limit is a whole nominal
                                            // period, which can't make a true period under twice
                                            // nominal wrap back and forth, and each wrap gives the
                                            // measurement another chance. Once the frequency is quiet
                                            // it is 5/8 of the nominal period, which the TDC step's
                                            // spread keeps above half the true one, so a phase that
                                            // never wrapped still comes within half a period. A hold
                                            // under way may drift a step, so it wraps two steps later.
                                            jump_now    <= 1'b1;
                                            jump_up     <= x2 < 0;
                                            jump_age    <= 2'd3;
                                            hold_count  <= '0;
                                            quiet_count <= '0;
                                            // A wrap that follows one whose readings could not measure the
                                            // period takes its update too, since at a drift near a period
                                            // every update would otherwise go to wraps.
                                            if (previous_ok && !saturated && (period_measured || period_missed)) begin
                                                code  <= track_code;
                                                blind <= 1'b0;
                                            end else begin
                                                // Two wraps the same way with no update between them
                                                // mean a drift too fast for two readings in a row in
                                                // range, so the code takes a fixed step against it.
                                                if (blind && blind_late == !sign)
                                                    code <= clamp_code($signed({4'd0, code})
                                                          + (sign ? -16'sd16 : 16'sd16) * 16'(BLIND_STEP));
                                                blind      <= 1'b1;
                                                blind_late <= !sign;
                                            end
                                        end else if (previous_ok) begin
                                            code  <= track_code;
                                            blind <= 1'b0;

                                            // gain doublet once the frequency is close
                                            if (delta2 >= -9'sd2 && delta2 <= 9'sd2) begin
                                                if (quiet_count != 2'd3) quiet_count <= quiet_count + 1'b1;
                                            end else quiet_count <= '0;
                                            if (!gains_valid && quiet_count == 2'd3 && !divide_busy && !measure_done) begin
                                                track_phase   <= MEASURING;
                                                measure_up    <= x2 < 0;
                                                measure_shift <= doublet_shift;
                                                measure_base  <= code;
                                                measure_x0    <= x4;
                                                measure_sum   <= '0;
                                                measure_step  <= '0;
                                                code          <= clamp_code($signed({4'd0, code})
                                                               + (x2 < 0 ? 16'sd16 : -16'sd16) * (16'sd1 <<< doublet_shift));
                                            end

                                            // frequency lock: readings within one step for 20 updates
                                            if (gains_valid) begin
                                                hold_count <= hold_next;
                                                hold_below <= hold_below_next;
                                                hold_above <= hold_above_next;
                                                if (hold_next >= 5'(HOLD_RUN)) begin
                                                    state          <= FIX;
                                                    stored         <= code;
                                                    fix_updates    <= '0;
                                                    fix_positive   <= x2 > 0;
                                                    fix_scaled     <= '0;
                                                    fix_reach_up   <= '0;
                                                    fix_reach_down <= '0;
                                                end
                                            end
                                        end
                                    end
                                end

                                MEASURING: begin
                                    if (!usable) begin
                                        if (doublet_cuts != 2'd2) doublet_cuts <= doublet_cuts + 1'b1;
                                        code        <= measure_base;
                                        track_phase <= RUNNING;
                                        previous_ok <= 1'b0;
                                        quiet_count <= '0;
                                    end else begin
                                        measure_step <= measure_step + 1'b1;
                                        if (measure_step < 5'd16) measure_sum <= measure_sum + 15'(x4);
                                        if (measure_step == 5'd6)
                                            code <= clamp_code($signed({4'd0, measure_base})
                                                  - (measure_up ? 16'sd16 : -16'sd16) * (16'sd1 <<< measure_shift));
                                        if (measure_step == 5'd13) code <= measure_base;
                                        if (measure_step == 5'd16) measure_end <= x4;
                                        if (measure_step == 5'd17) begin
                                            track_phase  <= RUNNING;
                                            x2_previous  <= x2;
                                            previous_ok  <= 1'b1;
                                            hold_count   <= '0;
                                            gains_valid  <= 1'b1;
                                            measure_area <= measure_sum - 15'(8 * 32'(measure_x0)) - 15'(4 * (32'(measure_end) + 32'(x4)));
                                            measure_done <= 1'b1;
                                        end
                                    end
                                end

                                default: track_phase <= RUNNING;
                            endcase
                        end
                    end

                    // a FIX preset starts on a held reading, so the first two are skipped
                    FIX: begin
                        if (fix_skip != 0) begin
                            fix_skip     <= fix_skip - 1'b1;
                            fix_positive <= x2 > 0;
                        end else if (valid) begin
                            fix_updates <= fix_updates + 1'b1;
                            if (saturated) begin
                                bad_count <= bad_count + 1'b1;
                            // A stored code half a code off can hold the phase one bin out
                            // while FIX toggles next to it, so a Q = 1 reading near the stored
                            // code ends FIX too; the lock flag takes Q = 1 as inside.
                            end else if (lock_enter) begin
                                state      <= LOCK;
                                code       <= stored;
                                bad_count  <= '0;
                                good_count <= '0;
                            end else if (fix_sign_change || fix_size > {4'd0, guard}) begin
                                code           <= stored;
                                fix_positive   <= x2 > 0;
                                fix_scaled     <= '0;
                                fix_reach_up   <= '0;
                                fix_reach_down <= '0;
                            end else if (fix_up && code[11:4] != 8'd255) begin
                                code           <= code + 12'd16;
                                fix_scaled     <= fix_scaled_up;
                                fix_reach_up   <= fix_reach_up_up;
                                fix_reach_down <= fix_reach_down_up;
                            end else if (fix_down && code[11:4] != 8'd0) begin
                                code           <= code - 12'd16;
                                fix_scaled     <= fix_scaled_down;
                                fix_reach_up   <= fix_reach_up_down;
                                fix_reach_down <= fix_reach_down_down;
                            end
                        end else begin
                            bad_count <= bad_count + 1'b1;
                        end
                        if (bad_count >= loss_limit) begin
                            state         <= TRACK;
                            track_phase   <= SYNCING;
                            sync          <= 1'b1;
                            track_updates <= '0;
                            code          <= stored;
                            bad_count     <= '0;
                        end
                    end

                    // A saturated reading gives no magnitude, and after a start with FB
                    // running ahead of REF it has the wrong sign, so it stays out of the
                    // PI. A reading with no FB edge since the last one is stale, and
                    // counts toward the loss like a bad one.
                    LOCK: begin
                        if (lock_update) begin
                            code <= lock_code;
                            if (follow_up) stored <= stored + 12'd16;
                            else if (follow_down) stored <= stored - 12'd16;
                        end

                        if (!usable) begin
                            bad_count  <= bad_count + 1'b1;
                            good_count <= '0;
                        end else if (good_count == 5'(GOOD_RUN - 1)) begin
                            bad_count  <= '0;
                            good_count <= '0;
                        end else begin
                            good_count <= good_count + 1'b1;
                        end

                        if (lock_lost) begin
                            state         <= TRACK;
                            track_phase   <= SYNCING;
                            sync          <= 1'b1;
                            track_updates <= '0;
                            code          <= stored;
                            bad_count     <= '0;
                            loss_event    <= 1'b1;
                        end
                    end

                    default: state <= START;
                endcase
            end
        end
    end

endmodule
