// sadring_model_loop with its register port and a few probes brought out for the C++ harness

`timescale 1ps / 1fs

module sadring_bringup_top (
    input  logic        rst_n,
    input  logic        run,
    input  real         ring_scale,
    input  real         ring_gain,
    input  real         ref_advance_ps,
    input  logic        fb_stopped,

    // register port
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,

    // probes
    output logic        ckl,
    output logic        lock,
    output logic [2:0]  state,
    output logic        ldo_en,
    output int          fb_edges,
    output real         fb_last_ps,
    output int          ckout_edges,
    output real         error_ps
);

    logic        ref_clock;
    logic        ckout;
    real         ref_time_ps;
    real         ref_offset_ps;
    int          pairs;
    real         vdd;
    real         vreg;

    sadring_model_loop loop (
        .rst_n               (rst_n),
        .run                 (run),
        .seed                (64'd1),
        .ref_advance_ps      (ref_advance_ps),
        .modulation_ps       (0.0),
        .modulation_mhz      (0.0),
        .modulation_origin_ps(0.0),
        .jitter_rms_ps       (0.0),
        .ripple_mv           (0.0),
        .ripple_mhz          (0.0),
        .ripple_origin_ps    (0.0),
        .droop_start_ps      (-1.0),
        .ring_delay_ps       (500.0),
        .shifter_centred     (1'b0),
        .ring_scale          (ring_scale),
        .ring_gain           (ring_gain),
        .step_scale          (1.0),
        .psel                (psel),
        .penable             (penable),
        .pwrite              (pwrite),
        .paddr               (paddr),
        .pwdata              (pwdata),
        .prdata              (prdata),
        .ref_clock           (ref_clock),
        .ckl                 (ckl),
        .ckout               (ckout),
        .lock                (lock),
        .state               (state),
        .error_ps            (error_ps),
        .ref_time_ps         (ref_time_ps),
        .ref_offset_ps       (ref_offset_ps),
        .pairs               (pairs),
        .vdd                 (vdd),
        .vreg                (vreg)
    );

    // FB held low, as a stuck divider: the samplers keep their last code
    always @(fb_stopped) begin
        if (fb_stopped) force loop.fb = 1'b0;
        else release loop.fb;
    end

    assign ldo_en = loop.ldo_en;

    // edge counts and FB's last edge time
    initial begin
        fb_edges    = 0;
        fb_last_ps  = 0.0;
        ckout_edges = 0;
    end

    always @(posedge loop.fb) begin
        fb_edges   <= fb_edges + 1;
        fb_last_ps <= $realtime;
    end

    always @(posedge ckout) ckout_edges <= ckout_edges + 1;

endmodule
