// Logic under test closed around the behavioural PFD, TDC, oscillator and divider

`timescale 1ps / 1fs

module sadring_loop_model #(
    parameter int PRESET_STATE    = 0,
    parameter int PRESET_RATIO    = 8,
    parameter int PRESET_BAND     = 0,
    parameter int PRESET_CODE     = 128,
    parameter int PRESET_ENABLE   = 0,
    parameter int PRESET_PERIOD_STEPS = 0,
    parameter int PRESET_DCO_GAIN = 266
) (
    input  logic        rst_n,
    input  logic        run,
    input  real         start_delay,
    input  real         base_ghz,
    input  real         band_ratio,
    input  real         code_ppm,
    input  real         drift,
    input  real         step_ps,
    input  real         shift_ps,
    input  logic        shift_strobe,
    input  real         modulation_ps,
    input  real         modulation_mhz,
    input  real         jitter_ps,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        ckl,
    output logic [2:0]  state,
    output logic        lock,
    output logic [7:0]  d,
    output logic [7:0]  b,
    output logic [2:0]  p,
    output logic        bias_en,
    output logic        ldo_en,
    output real         phase_ps,
    output real         ref_offset_ps,
    output int          pairs
);

    localparam real HALF_PS = 1000.0;

    logic        ref_clock;
    logic        dco;
    logic        fb;
    logic        sync;
    logic        up;
    logic        dn;
    logic        upd;
    logic [55:0] q;
    logic        sgn;
    logic        pready;
    logic        strobe_seen;

    // reference, 500 MHz, first edge 1 ns after run; its rising edges carry the
    // sinusoidal phase modulation, counted from the edge where it was switched on
    real    modulation_next;
    longint modulation_edge;

    initial begin
        ref_clock       = 1'b0;
        strobe_seen     = 1'b0;
        ref_offset_ps   = 0.0;
        modulation_edge = 0;
    end

    always begin
        if (!run) begin
            ref_clock = 1'b0;
            ref_offset_ps = 0.0;
            wait (run);
            #(HALF_PS);
        end
        ref_clock = 1'b1;
        #(HALF_PS);
        ref_clock = 1'b0;
        modulation_edge = modulation_edge + 1;
        modulation_next = modulation_ps == 0.0 ? 0.0
                        : modulation_ps * $sin(2.0 * 3.14159265358979 * modulation_mhz * 2.0e-3 * real'(modulation_edge));
        if (modulation_ps == 0.0) modulation_edge = 0;
        if (shift_strobe != strobe_seen) begin
            strobe_seen = shift_strobe;
            #(HALF_PS + shift_ps + modulation_next - ref_offset_ps);
        end else begin
            #(HALF_PS + modulation_next - ref_offset_ps);
        end
        ref_offset_ps = modulation_next;
    end

    assign ckl = ~ref_clock;

    sadring_dco_model oscillator (
        .d          (d),
        .b          (b),
        .run        (run && ldo_en),
        .start_delay(start_delay),
        .base_ghz   (base_ghz),
        .band_ratio (band_ratio),
        .code_ppm   (code_ppm),
        .drift      (drift),
        .clock      (dco)
    );

    sadring_divider_model divider (
        .dco      (dco),
        .ref_clock(ref_clock),
        .sync     (sync),
        .p        (p),
        .run      (run && ldo_en),
        .fb       (fb)
    );

    sadring_pfd_model pfd (
        .step_ps  (step_ps),
        .jitter_ps(jitter_ps),
        .ref_clock(ref_clock),
        .fb       (fb),
        .run      (run),
        .up       (up),
        .dn       (dn),
        .upd      (upd),
        .q        (q),
        .sgn      (sgn),
        .phase_ps (phase_ps),
        .pairs    (pairs)
    );

    sadring_logic #(
        .PRESET_STATE    (PRESET_STATE),
        .PRESET_RATIO    (PRESET_RATIO),
        .PRESET_BAND     (PRESET_BAND),
        .PRESET_CODE     (PRESET_CODE),
        .PRESET_ENABLE   (PRESET_ENABLE),
        .PRESET_PERIOD_STEPS(PRESET_PERIOD_STEPS),
        .PRESET_DCO_GAIN (PRESET_DCO_GAIN),
        .PRESET_BIAS_WAIT(2),
        .PRESET_LDO_WAIT (1)
    ) dut (
        .ckl    (ckl),
        .rst_n  (rst_n),
        .q      (q),
        .sgn    (sgn),
        .up     (up),
        .dn     (dn),
        .upd    (upd),
        .fb     (fb),
        .d      (d),
        .b      (b),
        .p      (p),
        .sync   (sync),
        .bias_en(bias_en),
        .ldo_en (ldo_en),
        .lock   (lock),
        .state  (state),
        .psel   (psel),
        .penable(penable),
        .pwrite (pwrite),
        .paddr  (paddr),
        .pwdata (pwdata),
        .prdata (prdata),
        .pready (pready)
    );

endmodule
