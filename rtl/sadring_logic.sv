// sadring loop logic, clocked by CKL (REF inverted). It holds the register
// port and drives the DAC code through the sigma-delta, the band enables and
// the divider ratio. Reset values come from the PRESET_ parameters, so a
// simulation can start the loop in any state with its measured gains.
//
// Presets for a start in LOCK from a settled state:
//   PRESET_STATE         4 for LOCK (0 START, 1 BAND, 2 TRACK, 3 FIX)
//   PRESET_ENABLE        1
//   PRESET_RATIO         N, 4..8
//   PRESET_BAND          band 0..7
//   PRESET_CODE          stored code (anchor), whole codes 0..255
//   PRESET_FRACTION      stored code's fraction, sixteenths 0..15
//   PRESET_INTEGRAL      PI integral, signed, 2^-23 code (8388608 = one code)
//   PRESET_PERIOD_STEPS  DCO period in TDC half steps (4000 / (N * step_ps)), 0 for nominal
//   PRESET_DCO_GAIN      phase per code per update, Q.10 TDC steps (266 = 0.26)
//   PRESET_ZERO_WEIGHT   adapted weight of Q = 0 readings, Q.7 (128 = 1); every
//                        entry to LOCK from FIX sets it to 9.1 ps over the TDC step
//                        unless CTRL[3] holds it
//   PRESET_KP            fraction of the error removed per update, Q0.8
//   PRESET_KI            integral gain, fraction of the error per update, Q0.14
//   PRESET_KQ0           Kp for Q = 0 readings before the zero weight, Q0.8
//   PRESET_GEAR          updates left of the fast integral that follows entry to LOCK
//                        from FIX (40 at that entry, 0 once it has run out)
// The DAC code starts at the stored code plus the integral, and the scale
// (2^18 / PRESET_DCO_GAIN) is derived, so it can't disagree with the gain.

module sadring_logic #(
    parameter int PRESET_STATE        = 0,
    parameter int PRESET_RATIO        = 8,
    parameter int PRESET_BAND         = 0,
    parameter int PRESET_CODE         = 128,
    parameter int PRESET_FRACTION     = 0,
    parameter int PRESET_INTEGRAL     = 0,
    parameter int PRESET_PERIOD_STEPS = 0,
    parameter int PRESET_DCO_GAIN     = 266,
    parameter int PRESET_ZERO_WEIGHT  = 128,
    parameter int PRESET_GEAR         = 0,
    parameter int PRESET_KP           = 42,
    parameter int PRESET_KI           = 32,
    parameter int PRESET_KQ0          = 21,
    parameter int PRESET_ENABLE       = 0,
    parameter int PRESET_BIAS_WAIT    = 100,  // units of 16 CKL cycles: 3.2 us, above the bring-up floor of 94
    parameter int PRESET_LDO_WAIT     = 8
) (
    input  logic        ckl,
    input  logic        rst_n,

    // phase detector and TDC
    input  logic [55:0] q,
    input  logic        sgn,
    input  logic        up,
    input  logic        dn,
    input  logic        upd,
    input  logic        fb,

    // analog controls
    output logic [7:0]  d,
    output logic [7:0]  b,
    output logic [2:0]  p,
    output logic        sync,
    output logic        bias_en,
    output logic        ldo_en,
    output logic        lock,
    output logic [2:0]  state,

    // register port
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready
);

    localparam logic [7:0]  ADDRESS_CTRL   = 8'h00;
    localparam logic [7:0]  ADDRESS_STATUS = 8'h04;
    localparam logic [7:0]  ADDRESS_CODE   = 8'h08;
    localparam logic [7:0]  ADDRESS_GAIN   = 8'h0C;
    localparam logic [7:0]  ADDRESS_TIMING = 8'h10;
    localparam logic [7:0]  ADDRESS_GUARD  = 8'h14;
    localparam logic [7:0]  ADDRESS_TDC    = 8'h18;
    localparam logic [7:0]  ADDRESS_ID     = 8'h1C;
    localparam logic [31:0] IDENTITY       = 32'h5AD0_0100;

    localparam logic RATIO_PRESET_OK = PRESET_RATIO >= 4 && PRESET_RATIO <= 8;

    // registers
    logic       enable;
    logic       manual;
    logic       weight_hold;
    logic       restart;
    logic [3:0] ratio;
    logic [2:0] manual_band;
    logic [7:0] manual_code;
    logic [7:0] kp;
    logic [7:0] ki;
    logic [7:0] kq0;
    logic [7:0] bias_wait;
    logic [7:0] ldo_wait;
    logic [3:0] lock_window;
    logic [4:0] lock_run;
    logic [7:0] lock_gross_ps;
    logic [7:0] guard;
    logic [3:0] loss_limit;
    logic [3:0] search_limit;
    logic       loss_sticky;
    logic       unlock_sticky;
    logic       ratio_error;

    logic       write;
    logic [3:0] ratio_written;
    logic       ratio_refused;
    logic       lock_clear;
    logic       lock_previous;
    logic       lock_cleared;
    logic       unlock_event;

    assign write         = psel && penable && pwrite;
    assign pready        = 1'b1;
    assign ratio_written = pwdata[7:4];
    assign ratio_refused = ratio_written < 4'd4 || ratio_written > 4'd8;

    // a write that changes ratio, band, code or enable drops the flag at its own edge
    assign lock_clear = write && paddr == ADDRESS_CTRL
                     && (ratio_refused || ratio_written != ratio || pwdata[0] != enable || pwdata[1]
                         || pwdata[2] != manual
                         || ((manual || pwdata[2]) && (pwdata[10:8] != manual_band || pwdata[23:16] != manual_code)));

    // any other fall of the flag while enabled is an unlock, seen one cycle after it
    assign unlock_event = lock_previous && !lock && enable && !lock_cleared;

    // loop
    logic [11:0] code;
    logic [11:0] stored;
    logic [2:0]  band;
    logic        loss_event;
    logic        calibration_failed;
    logic [3:0]  band_searches;
    logic [5:0]  last_count;
    logic        last_sgn;
    logic        last_valid;
    logic        last_saturated;
    logic [7:0]  period_steps;
    logic [11:0] dco_gain;
    logic [11:0] scale;
    logic [7:0]  dac_code;
    logic [11:0] dither_code;
    logic [7:0]  zero_weight;

    always_ff @(posedge ckl or negedge rst_n) begin
        if (!rst_n) begin
            enable       <= PRESET_ENABLE != 0 && RATIO_PRESET_OK;
            manual       <= 1'b0;
            weight_hold  <= 1'b0;
            restart      <= 1'b0;
            ratio        <= RATIO_PRESET_OK ? 4'(PRESET_RATIO) : 4'd4;
            manual_band  <= 3'(PRESET_BAND);
            manual_code  <= 8'(PRESET_CODE);
            kp           <= 8'(PRESET_KP);
            ki           <= 8'(PRESET_KI);
            kq0          <= 8'(PRESET_KQ0);
            bias_wait    <= 8'(PRESET_BIAS_WAIT);
            ldo_wait     <= 8'(PRESET_LDO_WAIT);
            lock_window  <= 4'd1;
            lock_run     <= 5'd16;
            lock_gross_ps <= 8'd30;
            guard        <= 8'd12;
            loss_limit   <= 4'd8;
            search_limit <= 4'd4;
            loss_sticky  <= 1'b0;
            unlock_sticky <= 1'b0;
            lock_previous <= 1'b0;
            lock_cleared  <= 1'b0;
            ratio_error  <= !RATIO_PRESET_OK;
        end else begin
            restart       <= 1'b0;
            lock_previous <= lock;
            lock_cleared  <= lock_clear;
            if (loss_event) loss_sticky <= 1'b1;

            if (write) begin
                case (paddr)
                    ADDRESS_CTRL: begin
                        // a ratio outside 4..8 is refused and turns the loop off
                        if (ratio_refused) begin
                            ratio_error <= 1'b1;
                            enable      <= 1'b0;
                        end else begin
                            ratio_error <= 1'b0;
                            enable      <= pwdata[0];
                            restart     <= pwdata[1] || (enable && (ratio_written != ratio || pwdata[2] != manual));
                            ratio       <= ratio_written;
                        end
                        manual      <= pwdata[2];
                        weight_hold <= pwdata[3];
                        manual_band <= pwdata[10:8];
                        manual_code <= pwdata[23:16];
                    end
                    ADDRESS_STATUS: begin
                        if (pwdata[4])  loss_sticky   <= 1'b0;
                        if (pwdata[11]) unlock_sticky <= 1'b0;
                    end
                    ADDRESS_GAIN: begin
                        kp  <= pwdata[7:0];
                        ki  <= pwdata[15:8];
                        kq0 <= pwdata[23:16];
                    end
                    ADDRESS_TIMING: begin
                        bias_wait   <= pwdata[7:0];
                        ldo_wait    <= pwdata[15:8];
                        lock_window <= pwdata[19:16];
                        lock_run    <= pwdata[24:20];
                    end
                    ADDRESS_GUARD: begin
                        guard        <= pwdata[7:0];
                        loss_limit   <= pwdata[11:8];
                        search_limit <= pwdata[15:12];
                        lock_gross_ps <= pwdata[23:16];
                    end
                    default: ;
                endcase
            end

            // an unlock in the cycle of its clearing write stays recorded
            if (unlock_event) unlock_sticky <= 1'b1;
        end
    end

    // Read data is registered in the setup phase, when PADDR is already stable,
    // so the access phase reads a flip-flop and the port keeps zero wait states.
    logic [31:0] read_data;

    always_comb begin
        case (paddr)
            ADDRESS_CTRL:   read_data = {8'd0, manual_code, 5'd0, manual_band, ratio, weight_hold, manual, 1'b0, enable};
            ADDRESS_STATUS: read_data = {4'd0, zero_weight, band_searches, 4'd0, unlock_sticky, ratio_error, calibration_failed,
                                         last_saturated, band, loss_sticky, lock, state};
            ADDRESS_CODE:   read_data = {4'd0, stored, 4'd0, code};
            ADDRESS_GAIN:   read_data = {scale[11:4], kq0, ki, kp};
            ADDRESS_TIMING: read_data = {7'd0, lock_run, lock_window, ldo_wait, bias_wait};
            ADDRESS_GUARD:  read_data = {8'd0, lock_gross_ps, search_limit, loss_limit, guard};
            ADDRESS_TDC:    read_data = {4'd0, dco_gain, period_steps, last_valid, last_sgn, last_count};
            ADDRESS_ID:     read_data = IDENTITY;
            default:        read_data = '0;
        endcase
    end

    always_ff @(posedge ckl or negedge rst_n) begin
        if (!rst_n) prdata <= '0;
        else if (psel && !penable) prdata <= read_data;
    end

    sadring_acquisition #(
        .PRESET_STATE   (PRESET_STATE),
        .PRESET_BAND    (PRESET_BAND),
        .PRESET_CODE    (PRESET_CODE),
        .PRESET_FRACTION(PRESET_FRACTION),
        .PRESET_KP      (PRESET_KP),
        .PRESET_KI      (PRESET_KI),
        .PRESET_KQ0     (PRESET_KQ0),
        .PRESET_INTEGRAL(PRESET_INTEGRAL),
        .PRESET_PERIOD_STEPS(PRESET_PERIOD_STEPS),
        .PRESET_DCO_GAIN(PRESET_DCO_GAIN),
        .PRESET_ZERO_WEIGHT(PRESET_ZERO_WEIGHT),
        .PRESET_GEAR       (PRESET_GEAR)
    ) acquisition (
        .clock             (ckl),
        .rst_n             (rst_n),
        .enable            (enable),
        .restart           (restart),
        .manual            (manual),
        .weight_hold       (weight_hold),
        .manual_band       (manual_band),
        .manual_code       (manual_code),
        .ratio             (ratio),
        .kp                (kp),
        .ki                (ki),
        .kq0               (kq0),
        .guard             (guard),
        .bias_wait         (bias_wait),
        .ldo_wait          (ldo_wait),
        .lock_window       (lock_window),
        .lock_run          (lock_run),
        .lock_gross_ps     (lock_gross_ps),
        .lock_clear        (lock_clear),
        .loss_limit        (loss_limit),
        .search_limit      (search_limit),
        .q                 (q),
        .sgn               (sgn),
        .up                (up),
        .dn                (dn),
        .fb                (fb),
        .state             (state),
        .band              (band),
        .code              (code),
        .stored            (stored),
        .p                 (p),
        .sync              (sync),
        .bias_en           (bias_en),
        .ldo_en            (ldo_en),
        .lock              (lock),
        .loss_event        (loss_event),
        .calibration_failed(calibration_failed),
        .band_searches     (band_searches),
        .last_count        (last_count),
        .last_sgn          (last_sgn),
        .last_valid        (last_valid),
        .last_saturated    (last_saturated),
        .period_steps      (period_steps),
        .dco_gain          (dco_gain),
        .scale             (scale),
        .zero_weight       (zero_weight)
    );

    // the fraction dithers only from TRACK on
    assign dither_code = state >= 3'd2 ? code : {code[11:4], 4'd0};

    sadring_sigma_delta sigma_delta (
        .clock(ckl),
        .rst_n(rst_n),
        .code (dither_code),
        .dac  (dac_code)
    );

    assign d = dac_code;

    always_comb begin
        for (int k = 0; k < 8; k++) b[k] = 3'(k) <= band;
    end

    // UPD strobes only the analog side: a reading's freshness is judged from FB's
    // edge count in the TDC decode instead. Bit 31 is reserved in every register,
    // and the scale shows its bits 11:4 in GAIN
    logic unused;
    assign unused = ^{upd, pwdata[31], pwdata[30:25], scale[3:0]};

endmodule
