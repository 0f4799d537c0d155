// Divider by 3 + P: P is taken at each FB rise, SYNC restarts the count at the
// next REF rise, and FB follows the count through a VDD-domain delay

`timescale 1ps / 1fs

module sadring_model_div (
    input  logic       ck,
    input  logic       ref_clock,
    input  logic       sync,
    input  logic [2:0] p,
    input  logic       enable,
    input  real        vdd,
    output logic       fb
);

    `include "sadring_params.svh"

    logic divided;
    int   count;
    int   ratio;
    int   restarts_asked;
    int   restarts_done;
    real  delay_ps;

    initial begin
        divided        = 1'b0;
        count          = 0;
        ratio          = 0;
        restarts_asked = 0;
        restarts_done  = 0;
    end

    always @(posedge ref_clock) if (sync) restarts_asked <= restarts_asked + 1;

    // FB rises at the first edge after a start, then every ratio edges
    always @(posedge ck or negedge enable) begin
        if (!enable) begin
            count   = 0;
            divided = 1'b0;
            ratio   = 0;
        end else if (restarts_done != restarts_asked) begin
            restarts_done = restarts_asked;
            count   = 0;
            divided = 1'b0;
            ratio   = 3 + int'(p);
        end else begin
            count = count + 1;
            if (ratio == 0 || count >= ratio) begin
                count   = 0;
                divided = 1'b1;
                ratio   = 3 + int'(p);
            end else if (count == (ratio + 1) / 2) begin
                divided = 1'b0;
            end
        end
    end

    assign delay_ps = div_delay_ps + div_kvdd_ps_per_mv * 1000.0 * (vdd - vdd_v);

    sadring_model_delay to_fb (.in(divided), .delay_ps(delay_ps), .out(fb));

endmodule
