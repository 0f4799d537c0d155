// TDC reading: Q and SGN registered at CKL with no logic before them, then the
// thermometer decoded by an edge detect and an encoder into a signed half-step
// reading. A reading counts as new only if FB has clocked its edge counter
// since the reading before, so a stopped FB leaves no valid reading behind.

module sadring_tdc_decode (
    input  logic              clock,
    input  logic              rst_n,
    input  logic [55:0]       q,
    input  logic              sgn,
    input  logic [3:0]        fb_count,
    output logic [5:0]        count,
    output logic              zero,
    output logic              below_six,
    output logic              valid,
    output logic              saturated,
    output logic              sign,
    output logic signed [7:0] x2
);

    logic [55:0] q_held;
    logic        sgn_held;
    logic [3:0]  fb_seen;
    logic        fresh;
    logic [55:0] edges;
    logic [54:0] bubbles;
    logic        ordered;
    logic [7:0]  magnitude;

    always_ff @(posedge clock or negedge rst_n) begin
        if (!rst_n) begin
            q_held   <= '0;
            sgn_held <= 1'b0;
            fb_seen  <= '0;
        end else begin
            q_held   <= q;
            sgn_held <= sgn;
            fb_seen  <= fb_count;
        end
    end

    // The synchronized count lags the reading by a cycle, so freshness is judged
    // one reading late. In lock FB clocks it once a cycle and every reading is new.
    assign fresh = fb_count != fb_seen;

    // edge detect: one 1-to-0 step at most, and no 0 below a 1
    assign edges   = q_held & ~{1'b0, q_held[55:1]};
    assign bubbles = q_held[55:1] & ~q_held[54:0];
    assign ordered = bubbles == '0;

    // the ones count is the position of the edge plus one
    always_comb begin
        count = '0;
        for (int k = 0; k < 56; k++)
            if (edges[k]) count = count | 6'(k + 1);
    end

    // For an ordered reading these are count == 0 and count < 6, taken from the
    // line's own taps so that the loop update does not wait for the encoder.
    assign zero  = !q_held[0];
    assign below_six = !q_held[5];

    assign valid     = ordered && fresh;
    assign saturated = ordered && q_held[55];
    assign sign      = sgn_held;

    // SGN = 1 when FB leads, so the reading is negative and the code goes down
    assign magnitude = {1'b0, count, 1'b1};
    assign x2        = sgn_held ? -$signed(magnitude) : $signed(magnitude);

endmodule
