// Start-up and three-state acquisition, then the PI filter in lock.
// START waits for bias and regulator, BAND counts edges to pick band and code,
// TRACK syncs the divider and runs the difference filter on the TDC reading
// until the frequency holds, FIX steps single codes around the stored code to
// remove the phase, and LOCK runs the PI with the stored code as its anchor.

module sadring_acquisition #(
    parameter int          PRESET_STATE    = 0,
    parameter int          PRESET_BAND     = 0,
    parameter int          PRESET_CODE     = 128,
    parameter int          PRESET_FRACTION = 0,
    parameter int          PRESET_KP       = 53,
    parameter int          PRESET_KI       = 40,
    parameter int          PRESET_KQ0      = 29,
    parameter int          PRESET_INTEGRAL = 0,
    parameter int          PRESET_PERIOD_STEPS = 0,
    parameter int          PRESET_DCO_GAIN = 266,
    parameter int          PRESET_ZERO_WEIGHT = 128,
    parameter int          PRESET_GEAR        = 0,
    parameter int          CODE_PPM        = 1300,
    parameter int          BAND_STEP_PPM   = 120000,
    parameter logic [14:0] BAND_TABLE      = {3'd7, 3'd6, 3'd4, 3'd3, 3'd1},
    parameter int          GAIN_NOMINAL    = 266,
    parameter int          TRACK_GAIN      = 39,   // 0.3 of deadbeat, /4096 of the scale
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

    logic [11:0] zero_weight_fine;
    assign zero_weight = zero_weight_fine[11:4];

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
    localparam int         FOLLOW_RUN = 64;
    localparam int         GOOD_RUN   = 16;

    // scale = 2^18 / DCO gain (Q.8 codes per TDC step at unit loop gain), within 1/4..4 of nominal
    localparam int          SCALE_ONE       = 1 << 18;
    localparam logic [11:0] SCALE_MIN       = 12'(SCALE_ONE / (4 * GAIN_NOMINAL));
    localparam logic [11:0] SCALE_MAX       = 12'(4 * SCALE_ONE / GAIN_NOMINAL);
    localparam logic [11:0] PRESET_SCALE    = 12'((SCALE_ONE + PRESET_DCO_GAIN / 2) / PRESET_DCO_GAIN);
    localparam int          PRESET_START    = PRESET_CODE * 16 + PRESET_FRACTION + (PRESET_INTEGRAL >>> 19);
    localparam logic [11:0] PRESET_DAC_CODE = PRESET_START < 0 ? 12'd0 : PRESET_START > 4095 ? 12'hFFF : 12'(PRESET_START);
    localparam logic [11:0] SCALE_NOMINAL   = 12'((SCALE_ONE + GAIN_NOMINAL / 2) / GAIN_NOMINAL);
    localparam int          GEAR_RUN        = 40;
    localparam int          ZERO_PAIRS      = 1024;
    localparam int          ZERO_TARGET     = -70;
    localparam logic [11:0] ZERO_FLOOR      = 12'd410;
    localparam int          BOOST_MAX       = 14;
    localparam int          BOOST_SHIFT     = 3;
    localparam int          BOOST_DOWN      = 2;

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

    // reading
    logic [5:0]        count;
    logic              valid;
    logic              saturated;
    logic signed [7:0] x2;
    logic              usable;

    sadring_tdc_decode decode (
        .q        (q),
        .sgn      (sgn),
        .count    (count),
        .valid    (valid),
        .saturated(saturated),
        .x2       (x2)
    );

    assign usable = valid && !saturated;

    // band search
    logic       search_sync;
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
        .fb       (fb),
        .up       (up),
        .dn       (dn),
        .active   (state == BAND),
        .x2       (x2),
        .usable   (usable),
        .band     (band),
        .code     (code[11:4]),
        .sync_request(search_sync),
        .update   (search_update),
        .finished (search_finished),
        .band_next(search_band),
        .code_next(search_code)
    );

    // gross threshold from picoseconds to TDC steps: one step is 4000 / (N * period_steps) ps
    logic [31:0] gross_product;
    logic [11:0] gross_whole;
    logic [5:0]  gross_steps;

    assign gross_product = 32'(lock_gross_ps) * 32'(ratio) * 32'(period_steps) * 32'd262;
    assign gross_whole   = 12'(gross_product >> 20);

    always_ff @(posedge clock or negedge rst_n) begin
        if (!rst_n) gross_steps <= 6'd3;
        else if (gross_whole == 0) gross_steps <= 6'd1;
        else if (gross_whole > 12'd63) gross_steps <= 6'd63;
        else gross_steps <= gross_whole[5:0];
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

    // state registers
    start_phase_t        start_phase;
    logic [11:0]         timer;
    track_phase_t        track_phase;
    logic [1:0]          skip_left;
    logic signed [7:0]   x2_previous;
    logic                previous_ok;
    logic signed [8:0]   drift2;
    logic                drift_ok;
    logic [1:0]          jump_age;
    logic                jump_up;
    logic                period_measured;
    logic [4:0]          hold_count;
    logic signed [7:0]   hold_low;
    logic signed [7:0]   hold_high;
    logic [1:0]          quiet_count;
    logic [6:0]          track_updates;
    logic [4:0]          edge_count;
    logic                gains_valid;
    logic [4:0]          measure_step;
    logic                measure_up;
    logic [2:0]          measure_shift;
    logic [11:0]         measure_base;
    logic signed [8:0]   measure_x0;
    logic signed [14:0]  measure_sum;
    logic [5:0]          fix_updates;
    logic [1:0]          fix_skip;
    logic                fix_positive;
    logic signed [33:0]  integral;
    logic [5:0]          follow_count;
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

    // TRACK arithmetic
    logic signed [8:0]  delta2;
    logic signed [8:0]  period2;
    logic signed [8:0]  delta2_comp;
    logic signed [8:0]  jump_shift2;
    logic signed [21:0] track_gain;
    logic signed [31:0] track_product;
    logic signed [15:0] track_code;
    logic [7:0]         period_sense;
    logic [7:0]         period_nominal;
    logic [15:0]        sizing;
    logic [2:0]         size_shift;
    logic signed [7:0]  hold_low_next;
    logic [8:0]         x2_size;
    logic [8:0]         wrap_limit;
    logic signed [7:0]  hold_high_next;
    logic signed [8:0]  x4;
    logic signed [14:0] area2;
    logic [14:0]        area_size;
    logic [31:0]        gain_product;
    logic [11:0]        gain_measured;

    assign delta2         = 9'(x2) - 9'(x2_previous);
    assign period2        = $signed({1'b0, period_steps});
    assign jump_shift2    = jump_up ? period2 : -period2;
    assign delta2_comp    = jump_age == 2'd1 ? delta2 - jump_shift2 : delta2;
    assign track_product  = track_gain * delta2_comp + 32'sd2048;
    assign track_code     = $signed({4'd0, code}) + 16'(track_product >>> 12);
    assign period_nominal = 8'(12'(2 * TDC_REF_STEPS) / {8'd0, ratio});
    assign period_sense   = jump_up ? 8'(delta2 - drift2) : 8'(drift2 - delta2);
    assign wrap_limit     = period_measured ? {1'b0, period_steps[7:1]} + 9'd2 : {1'b0, period_nominal} + 9'd2;
    assign hold_low_next  = x2 < hold_low ? x2 : hold_low;
    assign x2_size        = x2 < 0 ? 9'(-x2) : 9'(x2);
    assign hold_high_next = x2 > hold_high ? x2 : hold_high;

    // gain step: the largest power of two keeping the slope under 4 steps an update
    assign sizing = 16'(ratio) * 16'(period_steps);
    always_comb begin
        size_shift = 3'd1;
        for (int j = 2; j <= 6; j++)
            if ((32'(sizing) << j) <= 32'(8000000 / CODE_PPM)) size_shift = 3'(j);
    end

    // gain from the phase area of a +-step doublet of 7 updates each way (49
    // code-updates per code), Q.10; the ends are the baseline, a straight drift
    //
    // The TDC's zero bin reaches 1.17 to 1.5 steps a side where the decode assumes
    // one, so every nonzero reading comes out small. The doublet therefore steps
    // away from zero first, which keeps its readings on one side, and sums them in
    // quarter steps, a quarter step further out when Q > 0.
    assign x4            = count == 0 ? 9'(2 * 32'(x2)) : x2 > 0 ? 9'(2 * 32'(x2) + 1) : 9'(2 * 32'(x2) - 1);
    assign area2         = measure_sum - 15'(8 * 32'(measure_x0)) - 15'(8 * 32'(x4));
    assign area_size     = area2 < 0 ? 15'(-area2) : 15'(area2);
    assign gain_product  = (32'(area_size) * 32'd2675 + (32'd1 << (8 + measure_shift))) >> (9 + measure_shift);
    assign gain_measured = gain_product > 32'hFFF ? 12'hFFF : gain_product[11:0];

    // FIX rule
    logic signed [12:0] fix_offset;
    logic signed [12:0] fix_toward;
    logic signed [31:0] fix_reach;
    logic signed [31:0] fix_phase;
    logic [11:0]        fix_size;
    logic signed [15:0] fix_step;
    logic               fix_sign_change;

    assign fix_offset      = $signed({5'd0, code[11:4]}) - $signed({5'd0, stored[11:4]});
    assign fix_toward      = x2 > 0 ? fix_offset : -fix_offset;
    assign fix_size        = fix_offset < 0 ? 12'(-fix_offset) : 12'(fix_offset);
    assign fix_reach       = 32'(fix_toward) * 32'(fix_toward + 13'sd3) * $signed({20'd0, dco_gain});
    assign fix_phase       = $signed({16'd0, 8'd0, x2 < 0 ? 8'(-x2) : 8'(x2)}) <<< 10;
    assign fix_sign_change = (x2 > 0) != fix_positive;
    always_comb begin
        if (fix_reach < fix_phase) fix_step = x2 > 0 ? 16'sd16 : -16'sd16;
        else if (fix_offset > 0) fix_step = -16'sd16;
        else if (fix_offset < 0) fix_step = 16'sd16;
        else fix_step = '0;
    end

    // PI: kp is the fraction of the error removed per update (Q0.8), ki the same in
    // Q0.14, and the scale turns both into codes per TDC step. The integral is held
    // in 2^-23 code.
    logic signed [20:0] kp_scaled;
    logic signed [20:0] kq0_scaled;
    logic signed [20:0] ki_scaled;
    logic [19:0]        kq0_full;
    logic signed [20:0] gain_now;
    logic signed [20:0] kq0_boosted;
    logic [4:0]         zero_boost;
    logic               zero_run;
    logic signed [19:0] proportional;
    logic signed [33:0] integral_step;
    logic [5:0]         gear_left;
    logic signed [33:0] integral_next;
    logic signed [33:0] integral_guarded;
    logic signed [23:0] lock_fine;
    logic signed [23:0] lock_code;
    logic [3:0]         lock_residue;
    logic [33:0]        integral_size;
    logic signed [33:0] one_code;

    assign one_code         = 34'sd1 <<< 23;

    // scaled gains, registered to keep the multipliers off the loop path
    always_ff @(posedge clock or negedge rst_n) begin
        if (!rst_n) begin
            kp_scaled  <= 21'(PRESET_KP * PRESET_SCALE);
            kq0_full   <= 20'(PRESET_KQ0 * PRESET_SCALE);
            kq0_scaled <= 21'(PRESET_KQ0 * PRESET_SCALE * PRESET_ZERO_WEIGHT / 128);
            ki_scaled  <= 21'(PRESET_KI * PRESET_SCALE);
            track_gain <= 22'(TRACK_GAIN * PRESET_SCALE);
        end else begin
            kp_scaled  <= $signed({1'b0, 20'({12'd0, kp} * {8'd0, scale})});
            kq0_full   <= 20'({12'd0, kq0} * {8'd0, scale});
            kq0_scaled <= $signed({1'b0, 20'(({12'd0, kq0_full} * 32'(zero_weight_fine)) >> 11)});
            ki_scaled  <= $signed({1'b0, 20'({12'd0, ki} * {8'd0, scale})});
            track_gain <= $signed({1'b0, 21'(TRACK_GAIN * 1) * {9'd0, scale}});
        end
    end

    // Adaptive Q = 0 step. A sign detector's gain falls as the error it sees grows,
    // so sub-step modulation of 0.8 steps gave about half the bandwidth of 0.3 steps.
    // Every Q = 0 reading that ends a run of three of one sign raises the boost by
    // one eighth of KQ0, up to 14 eighths, and any other reading lowers it by two.
    // Jitter alone seldom makes such runs, a larger error does.
    assign kq0_boosted      = kq0_scaled + 21'((32'(kq0_scaled) * 32'(zero_boost)) >>> BOOST_SHIFT);
    assign gain_now         = count == 0 ? kq0_boosted : kp_scaled;
    assign proportional     = 20'((32'(gain_now) * 32'(x2) + 32'sd256) >>> 9);
    // for the first updates after FIX the integral runs four times faster, so the
    // frequency error that TRACK leaves in the stored code is gone within the lock budget
    assign integral_step    = 34'(ki_scaled * x2);
    assign integral_next    = integral + (gear_left != 0 ? integral_step <<< 2 : integral_step);
    assign integral_size    = integral_next < 0 ? 34'(-integral_next) : 34'(integral_next);
    assign integral_guarded = integral_size > ({26'd0, guard} << 23) ? '0 : integral_next;
    // The PI sum is kept in 1/256 code and its remainder below the 1/16 code step
    // is carried to the next update. Rounding it away set the Q = 0 correction
    // in whole sixteenths (3 or 4 at the nominal gain), and the bandwidth in steps of 25 %.
    assign lock_fine        = $signed({8'd0, stored, 4'd0}) + 24'(proportional)
                            + 24'(integral_guarded >>> 15) + $signed({20'd0, lock_residue});
    assign lock_code        = lock_fine >>> 4;

    // Zero-bin weight. Near lock most readings are Q = 0, a bang-bang detector whose
    // gain is set by the jitter and the TDC step. The weight starts from the step on
    // entry to LOCK (below), then the servo moves it. The signs of Q = 0 readings
    // three to five updates apart are anti-correlated by the loop's own correction,
    // more so the higher the loop gain, so each window of 1024 such pairs moves the
    // weight by its agreement count against the count a loop at the set gain gives
    // (ZERO_TARGET). At the present gains it drifts down slowly, so CTRL[3] holds it.
    logic [4:0]         sign_history;
    logic [4:0]         zero_history;
    logic signed [12:0] agreement;
    logic [10:0]        pairs;
    logic signed [2:0]  agree_now;
    logic [1:0]         pairs_now;
    logic signed [13:0] weight_error;
    logic signed [13:0] weight_next;

    always_comb begin
        agree_now = '0;
        pairs_now = '0;
        for (int j = 2; j <= 4; j++) begin
            if (count == 0 && zero_history[j]) begin
                pairs_now = pairs_now + 1'b1;
                agree_now = sgn == sign_history[j] ? agree_now + 3'sd1 : agree_now - 3'sd1;
            end
        end
    end

    assign zero_run = count == 0 && zero_history[1:0] == 2'b11 && sign_history[1:0] == {2{sgn}};

    // Starting weight: the bang-bang gain of Q = 0 readings grows with the TDC step
    // at a given jitter, so the weight is the nominal step (9.1 ps, N x period =
    // 440 half steps) over the measured one. 4766 is 2048 / 440 in Q.10.
    logic [23:0] weight_product;
    logic [11:0] weight_start;

    assign weight_product = 24'(ratio) * 24'(period_steps) * 24'd4766;
    assign weight_start   = (weight_product >> 10) > 24'd4095 ? 12'hFFF
                          : (weight_product >> 10) < 24'(ZERO_FLOOR) ? ZERO_FLOOR : 12'(weight_product >> 10);

    assign weight_error = 14'(agreement) - 14'(ZERO_TARGET);
    assign weight_next  = 14'($signed({2'b00, zero_weight_fine})) + (weight_error >>> 1);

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
            x2_previous        <= '0;
            previous_ok        <= 1'b0;
            drift2             <= '0;
            drift_ok           <= 1'b0;
            jump_age           <= '0;
            jump_up            <= 1'b0;
            period_measured    <= 1'b0;
            period_steps       <= 8'(PRESET_PERIOD_STEPS);
            hold_count         <= '0;
            hold_low           <= '0;
            hold_high          <= '0;
            quiet_count        <= '0;
            track_updates      <= '0;
            edge_count         <= '0;
            gains_valid        <= PRESET_CAL;
            dco_gain           <= 12'(PRESET_DCO_GAIN);
            scale              <= PRESET_SCALE;
            zero_weight_fine   <= 12'(PRESET_ZERO_WEIGHT * 16);
            sign_history       <= '0;
            zero_history       <= '0;
            zero_boost         <= '0;
            agreement          <= '0;
            pairs              <= '0;
            measure_step       <= '0;
            measure_up         <= 1'b0;
            measure_shift      <= 3'd1;
            measure_base       <= '0;
            measure_x0         <= '0;
            measure_sum        <= '0;
            fix_updates        <= '0;
            fix_skip           <= PRESET == FIX ? 2'd2 : 2'd0;
            fix_positive       <= 1'b0;
            integral           <= 34'(PRESET_INTEGRAL);
            lock_residue       <= '0;
            gear_left          <= 6'(PRESET_GEAR);
            follow_count       <= '0;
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

            last_count     <= count;
            last_sgn       <= sgn;
            last_valid     <= valid;
            last_saturated <= saturated;

            if (period_steps == 0) period_steps <= period_nominal;

            if (divide_done) begin
                if (divide_quotient > {12'd0, SCALE_MAX} || divide_quotient < {12'd0, SCALE_MIN}) calibration_failed <= 1'b1;
                else scale <= divide_quotient[11:0];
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
                period_measured    <= 1'b0;
                period_steps       <= '0;
                scale              <= SCALE_NOMINAL;
                dco_gain           <= 12'(GAIN_NOMINAL);
                zero_weight_fine   <= 12'd2048;
            end else if (restart || (calibration_failed && state != START)) begin
                state <= START;
                if (calibration_failed && !restart) start_phase <= HALTED;
                else start_phase <= READY;
                if (restart) begin
                    band_searches      <= '0;
                    period_steps       <= '0;
                    calibration_failed <= 1'b0;
                    gains_valid        <= 1'b0;
                    period_measured    <= 1'b0;
                    scale              <= SCALE_NOMINAL;
                    dco_gain           <= 12'(GAIN_NOMINAL);
                    zero_weight_fine   <= 12'd2048;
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
                        if (search_update) begin
                            band    <= search_band;
                            code    <= {search_code, 4'd0};
                            windows <= windows + 1'b1;
                            if (search_finished) begin
                                state         <= TRACK;
                                track_phase   <= SYNCING;
                                sync          <= 1'b1;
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
                        if (edge_count >= 5'(EDGE_RUN - 1) || track_updates >= 7'(TRACK_LIMIT)) begin
                            if (band_searches >= search_limit) calibration_failed <= 1'b1;
                            else begin
                                state         <= BAND;
                                band_searches <= band_searches + 1'b1;
                                code          <= {code[11:4], 4'd0};
                            end
                            edge_count <= '0;
                        end else begin
                            case (track_phase)
                                SYNCING: begin
                                    track_phase <= SKIPPING;
                                    skip_left   <= 2'd2;
                                    previous_ok <= 1'b0;
                                    drift_ok    <= 1'b0;
                                    hold_count  <= '0;
                                    quiet_count <= '0;
                                    jump_age    <= '0;
                                end

                                SKIPPING: begin
                                    skip_left <= skip_left - 1'b1;
                                    if (skip_left == 2'd1) track_phase <= FIRST;
                                end

                                // the first reading after SYNC is a wrap by its sign
                                FIRST: begin
                                    if (valid) begin
                                        jump_now    <= 1'b1;
                                        jump_up     <= x2 < 0;
                                        jump_age    <= 2'd2;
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
                                        if (jump_age == 2'd2) begin
                                            jump_age <= 2'd1;
                                            drift_ok <= previous_ok && !saturated;
                                            drift2   <= delta2;
                                            if (previous_ok && !saturated) code <= clamp_code(track_code);
                                        end else if (jump_age == 2'd1) begin
                                            jump_age <= 2'd0;
                                            if (previous_ok && !saturated) begin
                                                if (!period_measured && drift_ok) begin
                                                    if (period_sense >= (period_nominal >> 1) && period_sense <= (period_nominal << 1)) begin
                                                        period_steps    <= period_sense;
                                                        period_measured <= 1'b1;
                                                    end
                                                end else if (period_measured) begin
                                                    code <= clamp_code(track_code);
                                                end
                                            end
                                        end else if (saturated || x2_size > wrap_limit) begin
                                            // Wrap to the nearest DCO edge beyond half a period, so
                                            // FIX never has more than half a period to remove. Until
                                            // the period is measured the limit is a whole nominal
                                            // period, which can't make a true period under twice
                                            // nominal wrap back and forth, and each wrap gives the
                                            // measurement another chance.
                                            jump_now    <= 1'b1;
                                            jump_up     <= x2 < 0;
                                            jump_age    <= 2'd2;
                                            hold_count  <= '0;
                                            quiet_count <= '0;
                                        end else if (previous_ok) begin
                                            code <= clamp_code(track_code);

                                            // gain doublet once the frequency is close
                                            if (delta2 >= -9'sd2 && delta2 <= 9'sd2) begin
                                                if (quiet_count != 2'd3) quiet_count <= quiet_count + 1'b1;
                                            end else quiet_count <= '0;
                                            if (!gains_valid && quiet_count == 2'd3 && !divide_busy) begin
                                                track_phase   <= MEASURING;
                                                measure_up    <= x2 < 0;
                                                measure_shift <= size_shift;
                                                measure_base  <= code;
                                                measure_x0    <= x4;
                                                measure_sum   <= '0;
                                                measure_step  <= '0;
                                                code          <= clamp_code($signed({4'd0, code})
                                                               + (x2 < 0 ? 16'sd16 : -16'sd16) * (16'sd1 <<< size_shift));
                                            end

                                            // frequency lock: readings within one step for 20 updates
                                            if (gains_valid) begin
                                                if (hold_count == 0 || hold_high_next - hold_low_next > 8'sd2) begin
                                                    hold_count <= 5'd1;
                                                    hold_low   <= x2;
                                                    hold_high  <= x2;
                                                end else begin
                                                    hold_count <= hold_count + 1'b1;
                                                    hold_low   <= hold_low_next;
                                                    hold_high  <= hold_high_next;
                                                    if (hold_count + 1'b1 >= 5'(HOLD_RUN)) begin
                                                        state        <= FIX;
                                                        stored       <= code;
                                                        fix_updates  <= '0;
                                                        fix_positive <= x2 > 0;
                                                    end
                                                end
                                            end
                                        end
                                    end
                                end

                                MEASURING: begin
                                    if (!usable) begin
                                        code        <= measure_base;
                                        track_phase <= RUNNING;
                                        previous_ok <= 1'b0;
                                        quiet_count <= '0;
                                    end else begin
                                        measure_step <= measure_step + 1'b1;
                                        measure_sum  <= measure_sum + 15'(x4);
                                        if (measure_step == 5'd6)
                                            code <= clamp_code($signed({4'd0, measure_base})
                                                  - (measure_up ? 16'sd16 : -16'sd16) * (16'sd1 <<< measure_shift));
                                        if (measure_step == 5'd13) code <= measure_base;
                                        if (measure_step == 5'd16) begin
                                            track_phase  <= RUNNING;
                                            x2_previous  <= x2;
                                            previous_ok  <= 1'b1;
                                            hold_count   <= '0;
                                            gains_valid  <= 1'b1;
                                            dco_gain     <= gain_measured;
                                            divide_start <= 1'b1;
                                            // a step of the wrong sign is a DCO that can't be steered
                                            if ((area2 < 0) != measure_up || gain_measured == 0)
                                                calibration_failed <= 1'b1;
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
                            end else if (count == 0 || (count == 6'd1 && fix_size <= 12'd1) || fix_updates >= 6'(FIX_LIMIT)) begin
                                state        <= LOCK;
                                code         <= stored;
                                integral     <= '0;
                                lock_residue <= '0;
                                if (!weight_hold) zero_weight_fine <= weight_start;
                                gear_left    <= 6'(GEAR_RUN);
                                zero_history <= '0;
                                zero_boost   <= '0;
                                agreement    <= '0;
                                pairs        <= '0;
                                follow_count <= '0;
                                bad_count    <= '0;
                                good_count   <= '0;
                            end else if (fix_sign_change || fix_size > {4'd0, guard}) begin
                                code         <= stored;
                                fix_positive <= x2 > 0;
                            end else begin
                                code <= clamp_code($signed({4'd0, code}) + fix_step);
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

                    LOCK: begin
                        // A saturated reading gives no magnitude, and after a start with FB
                        // running ahead of REF it has the wrong sign, so it stays out of the PI.
                        if (usable) begin
                            // A reading of 6 steps or more is a transient the proportional
                            // path removes. Integrating it winds the integral up while the
                            // regulator sits at its dropout in a droop.
                            if (x2_size < 9'd13) integral <= integral_guarded;
                            if (gear_left != 0) gear_left <= gear_left - 1'b1;
                            code     <= lock_code < 0 ? 12'd0 : lock_code > 24'sd4095 ? CODE_TOP : lock_code[11:0];
                            lock_residue <= lock_fine[3:0];

                            if (zero_run) zero_boost <= zero_boost >= 5'(BOOST_MAX) ? 5'(BOOST_MAX) : zero_boost + 1'b1;
                            else zero_boost <= zero_boost <= 5'(BOOST_DOWN) ? '0 : zero_boost - 5'(BOOST_DOWN);
                            sign_history <= {sign_history[3:0], sgn};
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

                            // anchor follows the integral part, one code a window
                            follow_count <= follow_count + 1'b1;
                            if (follow_count == 6'(FOLLOW_RUN - 1)) begin
                                if (integral_guarded >= one_code && stored[11:4] != 8'd255) begin
                                    stored   <= stored + 12'd16;
                                    integral <= integral_guarded - one_code;
                                end else if (integral_guarded <= -one_code && stored[11:4] != 8'd0) begin
                                    stored   <= stored - 12'd16;
                                    integral <= integral_guarded + one_code;
                                end
                            end
                        end

                        if (!valid || saturated) begin
                            bad_count  <= bad_count + 1'b1;
                            good_count <= '0;
                        end else if (good_count == 5'(GOOD_RUN - 1)) begin
                            bad_count  <= '0;
                            good_count <= '0;
                        end else begin
                            good_count <= good_count + 1'b1;
                        end

                        if ((!valid || saturated) && bad_count + 1'b1 >= loss_limit) begin
                            state         <= TRACK;
                            track_phase   <= SYNCING;
                            sync          <= 1'b1;
                            track_updates <= '0;
                            code          <= stored;
                            integral      <= '0;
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
