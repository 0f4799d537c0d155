// Divider by 3 + P, as sadring_div restarts: SYNC parks the divider, FB low from
// the first CK edge after SYNC rises, until the REF rise that samples SYNC has
// passed its flip-flop and gate (div_release_ps). FB rises at the first CK edge
// after that release and every ratio edges from there, P taken at each FB rise.
// FB follows the count through a VDD-domain delay.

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
    logic parked;
    logic sync_sampled;
    logic sync_seen;
    logic restart;
    int   count;
    int   ratio;
    real  delay_ps;

    initial begin
        divided      = 1'b0;
        parked       = 1'b0;
        sync_sampled = 1'b0;
        count        = 0;
        ratio        = 0;
    end

    // SYNC as REF's rising edge samples it, seen by the restart gate a release later
    always @(posedge ref_clock) sync_sampled <= sync;

    sadring_model_delay to_release (.in(sync_sampled), .delay_ps(div_release_ps), .out(sync_seen));

    assign restart = sync && !sync_seen;

    // FB rises at the first edge after a start or a release, then every ratio edges
    always @(posedge ck or negedge enable) begin
        if (!enable) begin
            count   = 0;
            divided = 1'b0;
            ratio   = 0;
            parked  = 1'b0;
        end else if (restart) begin
            count   = 0;
            divided = 1'b0;
            parked  = 1'b1;
        end else if (parked) begin
            parked  = 1'b0;
            count   = 0;
            divided = 1'b1;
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
