// Divider by 3 + P, P loaded at each FB rising edge, SYNC restarts on REF,
// FB out 80 ps after the DCO edge

`timescale 1ps / 1fs

module sadring_divider_model (
    input  logic       dco,
    input  logic       ref_clock,
    input  logic       sync,
    input  logic [2:0] p,
    input  logic       run,
    output logic       fb
);

    localparam real LATENCY_PS = 80.0;

    logic divided;

    always @(divided) fb <= #(LATENCY_PS) divided;

    int count;
    int ratio;
    int restarts_asked;
    int restarts_done;

    initial begin
        divided        = 1'b0;
        count          = 0;
        ratio          = 0;
        restarts_asked = 0;
        restarts_done  = 0;
    end

    always @(posedge ref_clock) if (sync) restarts_asked <= restarts_asked + 1;

    // FB rises at the first DCO edge after start, then every ratio edges
    always @(posedge dco or negedge run) begin
        if (!run) begin
            count = 0;
            divided = 1'b0;
            ratio = 0;
        end else if (restarts_done != restarts_asked) begin
            restarts_done = restarts_asked;
            count = 0;
            divided = 1'b0;
            ratio = 3 + int'(p);
        end else begin
            count = count + 1;
            if (ratio == 0 || count >= ratio) begin
                count = 0;
                divided = 1'b1;
                ratio = 3 + int'(p);
            end else if (count == (ratio + 1) / 2) begin
                divided = 1'b0;
            end
        end
    end

endmodule
