// Band search: counts edges of the faster of REF and FB within a window of
// periods of the slower, then moves band and code together by the measured
// log ratio. The first window is short and jumps bands, every later one is
// long, sets the code and ends the search once the estimate is within +-4 %.
// Each window starts with a divider SYNC, which brings FB within the TDC's
// range, and two usable readings in a row then end the window early, since
// their difference is the frequency error with far finer resolution than a
// count. The decision takes three registered cycles: the log error, the band,
// then the code.

module sadring_band_search #(
    parameter int CODE_PPM      = 1300,
    parameter int BAND_STEP_PPM = 120000,
    parameter int EXIT_PPM      = 40000,
    parameter int COARSE_WINDOW = 8,
    parameter int FINE_WINDOW   = 32,
    parameter int SETTLE        = 4,
    parameter int TDC_REF_STEPS = 200
) (
    input  logic       clock,
    input  logic       rst_n,
    input  logic [3:0] fb_count,
    input  logic       up,
    input  logic       dn,
    input  logic       active,
    input  logic signed [7:0] x2,
    input  logic       usable,
    input  logic [2:0] band,
    input  logic [7:0] code,
    output logic       sync_request,
    output logic       sync_short,
    output logic       fb_waiting,
    output logic       update,
    output logic       finished,
    output logic [2:0] band_next,
    output logic [7:0] code_next
);

    // ln(x) in Q30 for x >= 1 given in Q30, by the atanh series
    function automatic logic [63:0] log_q30(input logic [63:0] value);
        logic [63:0] mantissa;
        logic [63:0] t;
        logic [63:0] t_squared;
        logic [63:0] term;
        logic [63:0] sum;
        int          exponent;
        mantissa = value;
        exponent = 0;
        for (int i = 0; i < 10; i++) begin
            if (mantissa >= 64'd2 << 30) begin
                mantissa = mantissa >> 1;
                exponent = exponent + 1;
            end
        end
        t         = ((mantissa - (64'd1 << 30)) << 30) / (mantissa + (64'd1 << 30));
        t_squared = (t * t) >> 30;
        term      = t;
        sum       = t;
        for (int k = 1; k < 8; k++) begin
            term = (term * t_squared) >> 30;
            sum  = sum + term / (2 * k + 1);
        end
        return 64'(exponent) * 64'd744261118 + 2 * sum;
    endfunction

    // codes of CODE_PPM each that span a ratio given in ppm over one
    function automatic int codes_for_ppm(input int ppm);
        logic [63:0] numerator;
        logic [63:0] denominator;
        numerator   = log_q30(64'd1073741824 + (64'd1073741824 * 64'(ppm)) / 64'd1000000);
        denominator = log_q30(64'd1073741824 + (64'd1073741824 * 64'(CODE_PPM)) / 64'd1000000);
        return int'((numerator + denominator / 2) / denominator);
    endfunction

    function automatic int codes_for_count(input int count);
        logic [63:0] numerator;
        logic [63:0] denominator;
        numerator   = log_q30(64'(count) << 30);
        denominator = log_q30(64'd1073741824 + (64'd1073741824 * 64'(CODE_PPM)) / 64'd1000000);
        return int'((numerator + denominator / 2) / denominator);
    endfunction

    localparam int BAND_CODES   = codes_for_ppm(BAND_STEP_PPM);
    localparam int EXIT_CODES   = codes_for_ppm(EXIT_PPM);
    localparam int BAND_RECIP   = (65536 + BAND_CODES / 2) / BAND_CODES;
    localparam int COUNT_LIMIT  = 127;
    // The vernier takes half of its estimate, so a ring gain over TDC step up to four
    // times nominal still converges. The ring at tt already runs 1.4 times the nominal
    // gain over step, and at three quarters the spread's 2.5 times rang for ever.
    // Beyond FAR_CODES of half estimate (about 10 %) it takes three quarters, because
    // half of a 25 % error left the DCO outside the TDC range and cost a long window.
    localparam int FAR_CODES    = 40;
    localparam int VERNIER_Q6   = (32000000 + TDC_REF_STEPS * CODE_PPM) / (2 * TDC_REF_STEPS * CODE_PPM);

    typedef enum logic [2:0] {
        IDLE,
        SETTLING,
        COUNTING,
        LOOKUP,
        SCALING,
        DECIDING
    } phase_t;

    // log table of the counts, in codes
    logic [11:0] log_table [COUNT_LIMIT + 1];
    assign log_table[0] = '0;
    for (genvar n = 1; n <= COUNT_LIMIT; n++) begin : g_log
        localparam int VALUE = codes_for_count(n);
        assign log_table[n] = 12'(VALUE);
    end

    // gated leads
    logic [1:0] lead_sync;
    logic       up_sync;
    logic       dn_sync;

    sadring_sync #(.WIDTH(2)) lead_sync_flops (
        .clock   (clock),
        .rst_n   (rst_n),
        .async_in({up, dn}),
        .sync_out(lead_sync)
    );

    assign {up_sync, dn_sync} = lead_sync;
    assign fb_waiting         = dn_sync && !up_sync;

    // window
    phase_t     phase;
    logic [2:0] settle_left;
    logic [3:0] fb_previous;
    logic [3:0] fb_delta;
    logic [6:0] ref_edges;
    logic [6:0] fb_edges;
    logic [7:0] fb_edges_sum;
    logic [6:0] ref_edges_next;
    logic [6:0] fb_edges_next;
    logic       fb_faster;
    logic       fine;
    logic [6:0] window;
    logic       window_done;
    logic signed [7:0]  x2_last;
    logic               last_usable;
    logic               last_equal;
    logic               vernier_hit;
    logic               vernier_used;
    logic signed [8:0]  vernier_drift;
    logic signed [13:0] vernier_half;
    logic [13:0]        vernier_size;
    logic signed [13:0] vernier_next;
    logic signed [8:0]  drift2;
    logic signed [13:0] count_error;

    assign fb_delta     = fb_count - fb_previous;
    assign fb_edges_sum = {1'b0, fb_edges} + {4'd0, fb_delta};
    assign window       = fine ? 7'(FINE_WINDOW) : 7'(COARSE_WINDOW);
    assign ref_edges_next = ref_edges + 1'b1;
    assign fb_edges_next  = fb_edges_sum > 8'(COUNT_LIMIT) ? 7'(COUNT_LIMIT) : fb_edges_sum[6:0];
    assign window_done    = (fb_faster ? (ref_edges_next >= window) : (fb_edges_next >= window))
                          || ref_edges_next == 7'(COUNT_LIMIT) || fb_edges_next == 7'(COUNT_LIMIT);

    // decision: offset from mid code in codes, then whole bands
    logic signed [13:0] log_error;
    logic signed [13:0] offset;
    logic signed [13:0] offset_scaled;
    logic signed [31:0] band_product;
    logic signed [4:0]  band_jump;
    logic signed [4:0]  band_target;
    logic signed [4:0]  band_moved;
    logic signed [13:0] code_target;
    logic [13:0]        log_error_size;
    logic signed [13:0] log_error_held;
    logic signed [13:0] offset_held;
    logic [2:0]         band_held;

    // the DCO runs fast when FB leads, so a falling reading means code down
    assign drift2         = 9'(x2) - 9'(x2_last);
    // the drift of the hit is registered, and its estimate taken in LOOKUP
    assign vernier_half   = 14'((32'(vernier_drift) * VERNIER_Q6 + 32'sd32) >>> 6);
    assign vernier_size   = vernier_half < 0 ? 14'(-vernier_half) : 14'(vernier_half);
    assign vernier_next   = vernier_size > 14'(FAR_CODES) ? 14'((32'(vernier_half) * 3 + 32'sd1) >>> 1) : vernier_half;
    // A reading held across a missing FB edge repeats exactly and reads as no drift,
    // so an equal pair counts only when the reading before it was equal as well.
    assign vernier_hit    = usable && last_usable && ref_edges != 0 && (drift2 != 0 || last_equal);
    assign count_error    = $signed({2'b00, log_table[ref_edges]}) - $signed({2'b00, log_table[fb_edges]});
    assign log_error      = vernier_used ? vernier_next : count_error;
    assign offset         = $signed({6'd0, code}) - 14'sd128 + log_error_held;
    assign band_product   = offset * 32'sd1 * BAND_RECIP + 32'sd32768;
    assign band_jump      = 5'(band_product >>> 16);
    assign band_target    = $signed({2'b00, band}) + band_jump;
    assign band_next      = band_held;
    assign band_moved     = $signed({2'b00, band_held}) - $signed({2'b00, band});
    assign offset_scaled  = 14'(band_moved * BAND_CODES);
    assign code_target    = 14'sd128 + offset_held - offset_scaled;
    assign code_next      = code_target < 0 ? 8'd0 : code_target > 14'sd255 ? 8'd255 : code_target[7:0];
    assign log_error_size = log_error_held < 0 ? 14'(-log_error_held) : 14'(log_error_held);

    assign update       = phase == DECIDING;
    assign sync_request = active && phase == SETTLING && settle_left == 3'(SETTLE);
    assign finished = update && (fine || vernier_used) && log_error_size <= 14'(EXIT_CODES);

    always_ff @(posedge clock or negedge rst_n) begin
        if (!rst_n) begin
            phase       <= IDLE;
            settle_left <= '0;
            fb_previous <= '0;
            ref_edges   <= '0;
            fb_edges    <= '0;
            fb_faster   <= 1'b1;
            sync_short  <= 1'b0;
            fine        <= 1'b0;
            x2_last       <= '0;
            last_usable   <= 1'b0;
            last_equal    <= 1'b0;
            vernier_used  <= 1'b0;
            vernier_drift <= '0;
            log_error_held <= '0;
            offset_held    <= '0;
            band_held      <= '0;
        end else if (!active) begin
            phase       <= SETTLING;
            settle_left <= 3'(SETTLE);
            fine        <= 1'b0;
            sync_short  <= 1'b0;
        end else begin
            case (phase)
                IDLE, SETTLING: begin
                    if (settle_left != 0) settle_left <= settle_left - 1'b1;
                    else begin
                        phase        <= COUNTING;
                        fb_previous  <= fb_count;
                        ref_edges    <= '0;
                        fb_edges     <= '0;
                        last_usable  <= 1'b0;
                        last_equal   <= 1'b0;
                        vernier_used <= 1'b0;
                        // the gated outputs say which edge leads
                        if (dn_sync && !up_sync) fb_faster <= 1'b1;
                        else if (up_sync && !dn_sync) fb_faster <= 1'b0;
                    end
                end
                COUNTING: begin
                    fb_previous <= fb_count;
                    ref_edges   <= ref_edges_next;
                    fb_edges    <= fb_edges_next;
                    x2_last     <= x2;
                    last_usable <= usable;
                    last_equal  <= usable && last_usable && drift2 == 0;
                    if (vernier_hit) begin
                        phase         <= LOOKUP;
                        vernier_used  <= 1'b1;
                        vernier_drift <= drift2;
                    end else if (window_done) phase <= LOOKUP;
                end
                LOOKUP: begin
                    phase          <= SCALING;
                    log_error_held <= log_error;
                end
                SCALING: begin
                    phase       <= DECIDING;
                    offset_held <= offset;
                    band_held   <= band_target < 0 ? 3'd0 : band_target > 5'sd7 ? 3'd7 : band_target[2:0];
                end
                DECIDING: begin
                    phase       <= SETTLING;
                    settle_left <= 3'(SETTLE);
                    fine        <= 1'b1;
                    fb_faster   <= log_error_held < 0;
                    // The next window's SYNC shortens FB's first period after a
                    // vernier that read FB slow and moved the code by half of that, so
                    // FB still runs slow, and after a count that read no difference,
                    // whose sign is open. FB's first edge then comes just before REF,
                    // and a slow FB drifts into the TDC's range at once, where a full
                    // first period can leave it beyond the range at N = 4. A count that
                    // read a difference, or a vernier's three-quarter move, can
                    // overshoot and turn FB fast, which a short first period would
                    // hold out of range for many cycles, so those keep the full period.
                    sync_short  <= vernier_used ? log_error_held > 0 && vernier_size <= 14'(FAR_CODES)
                                                : log_error_held == 0;
                end
                default: phase <= IDLE;
            endcase
        end
    end

endmodule
