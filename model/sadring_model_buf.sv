// Buffer: ring to CKOUT and to CKDIV through VDD-domain stages, behind the
// AC-coupled level shifter, which passes no edge until it has centred

`timescale 1ps / 1fs

module sadring_model_buf (
    input  logic ring,
    input  logic running,
    input  logic centred_at_start,
    input  logic run,
    input  real  vdd,
    output logic ckout,
    output logic ckdiv
);

    `include "sadring_params.svh"

    real  centred_from;
    logic first_start = 1'b1;
    logic shifted;
    real  out_delay_ps;
    real  divider_delay_ps;

    initial centred_from = 0.0;

    // every run starts afresh, so a preset run restarted by the bench is centred again
    always @(posedge run) first_start = 1'b1;

    always @(posedge running) begin
        if (!(first_start && centred_at_start)) centred_from = $realtime + shift_centre_ns * 1000.0;
        first_start = 1'b0;
    end

    always @(ring) shifted = ring && running && $realtime >= centred_from;

    assign out_delay_ps = buf_delay_ps + buf_kvdd_ps_per_mv * 1000.0 * (vdd - vdd_v);
    assign divider_delay_ps = bufdiv_delay_ps + bufdiv_kvdd_ps_per_mv * 1000.0 * (vdd - vdd_v);

    sadring_model_delay to_ckout (.in(shifted), .delay_ps(out_delay_ps), .out(ckout));
    sadring_model_delay to_ckdiv (.in(shifted), .delay_ps(divider_delay_ps), .out(ckdiv));

endmodule
