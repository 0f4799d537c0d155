// sadring_logic closed around the real-number block models, with the
// reference and VDD sources of the experiments. The PRESET_ parameters are
// the logic's own, passed through with its defaults.

`timescale 1ps / 1fs

module sadring_model_loop #(
    parameter real ANALOG_STEP_PS = 20.0,
    parameter int  PRESET_STATE         = 0,
    parameter int  PRESET_RATIO         = 8,
    parameter int  PRESET_BAND          = 0,
    parameter int  PRESET_CODE          = 128,
    parameter int  PRESET_FRACTION      = 0,
    parameter int  PRESET_INTEGRAL      = 0,
    parameter int  PRESET_PERIOD_STEPS  = 0,
    parameter int  PRESET_DCO_GAIN      = 266,
    parameter int  PRESET_ZERO_WEIGHT   = 128,
    parameter int  PRESET_GEAR          = 0,
    parameter int  PRESET_KP            = 42,
    parameter int  PRESET_KI            = 32,
    parameter int  PRESET_KQ0           = 21,
    parameter int  PRESET_ENABLE        = 0,
    parameter int  PRESET_BIAS_WAIT     = 100,
    parameter int  PRESET_LDO_WAIT      = 8
) (
    input  logic        rst_n,
    input  logic        run,
    input  longint      seed,

    // reference: phase advance, sine modulation, Gaussian jitter
    input  real         ref_advance_ps,
    input  real         modulation_ps,
    input  real         modulation_mhz,
    input  real         modulation_origin_ps,
    input  real         jitter_rms_ps,

    // VDD: sine ripple and the droop
    input  real         ripple_mv,
    input  real         ripple_mhz,
    input  real         ripple_origin_ps,
    input  real         droop_start_ps,

    // ring start against REF, and a level shifter already centred at the start
    input  real         ring_delay_ps,
    input  logic        shifter_centred,

    // spread: ring frequency and gain, TDC step, all 1.0 for the fitted blocks
    input  real         ring_scale,
    input  real         ring_gain,
    input  real         step_scale,

    // register port
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,

    output logic        ref_clock,
    output logic        ckl,
    output logic        ckout,
    output logic        lock,
    output logic [2:0]  state,
    output real         error_ps,
    output real         ref_time_ps,
    output real         ref_offset_ps,
    output int          pairs,
    output real         vdd,
    output real         vreg
);

    `include "sadring_params.svh"

    localparam real PI           = 3.141592653589793;
    localparam real REF_PERIOD   = 2000.0;
    localparam real DROOP_V      = 0.050;
    localparam real DROOP_EDGE   = 2000.0;
    localparam real DROOP_LENGTH = 100000.0;

    logic        tick;
    logic [55:0] q;
    logic        sgn;
    logic        up;
    logic        dn;
    logic        upd;
    logic        fb;
    logic        ring;
    logic        running;
    logic        ckdiv;
    logic [7:0]  d;
    logic [7:0]  b;
    logic [2:0]  p;
    logic        sync;
    logic        bias_en;
    logic        ldo_en;
    logic        pready;
    real         vrefl;
    real         vrefh;
    real         vref;
    real         frequency_ghz;
    real         coupling_mhz;

    // Gaussian numbers by Box-Muller on a xorshift64 stream
    longint unsigned state_rng;
    logic            seeded = 1'b0;

    function automatic real uniform();
        state_rng ^= state_rng << 13;
        state_rng ^= state_rng >> 7;
        state_rng ^= state_rng << 17;
        return (real'(state_rng >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gaussian();
        real u1 = uniform();
        real u2 = uniform();
        return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
    endfunction

    // reference, first rise 1 ns after run
    real nominal;
    real edge_at;

    initial begin
        ref_clock     = 1'b0;
        ref_offset_ps = 0.0;
    end

    always begin
        if (!run) begin
            ref_clock = 1'b0;
            wait (run);
            nominal = $realtime + REF_PERIOD / 2.0;
            if (!seeded) state_rng = longint'(seed) ^ 64'h9E37_79B9_7F4A_7C15;
            seeded = 1'b1;
        end
        edge_at = nominal - ref_advance_ps;
        if (modulation_ps != 0.0 && nominal >= modulation_origin_ps)
            edge_at += modulation_ps * $sin(2.0 * PI * modulation_mhz * 1.0e-6 * (nominal - modulation_origin_ps));
        if (jitter_rms_ps != 0.0) edge_at += jitter_rms_ps * gaussian();
        if (edge_at > $realtime) #(edge_at - $realtime);
        ref_offset_ps = edge_at - nominal;
        ref_clock = 1'b1;
        #(REF_PERIOD / 2.0);
        ref_clock = 1'b0;
        nominal += REF_PERIOD;
    end

    assign ckl = !ref_clock;

    // VDD and the analog time step
    real droop_time;
    real droop;

    initial begin
        tick = 1'b0;
        vdd  = vdd_v;
    end
    always #(ANALOG_STEP_PS) tick = !tick;

    // VDD, like VREF and VREG, changes after every block on the tick has read it, so the
    // blocks' order on a tick is not up to the simulator
    real supply;

    always @(tick) begin
        droop_time = $realtime - droop_start_ps;
        if (droop_start_ps < 0.0 || droop_time < 0.0) droop = 0.0;
        else if (droop_time < DROOP_EDGE) droop = DROOP_V * droop_time / DROOP_EDGE;
        else if (droop_time < DROOP_EDGE + DROOP_LENGTH) droop = DROOP_V;
        else if (droop_time < 2.0 * DROOP_EDGE + DROOP_LENGTH)
            droop = DROOP_V * (2.0 * DROOP_EDGE + DROOP_LENGTH - droop_time) / DROOP_EDGE;
        else droop = 0.0;
        supply = vdd_v - droop;
        if (ripple_mv != 0.0 && $realtime >= ripple_origin_ps)
            supply += ripple_mv * 1.0e-3 * $sin(2.0 * PI * ripple_mhz * 1.0e-6 * ($realtime - ripple_origin_ps));
        vdd <= supply;
    end

    // Without ripple the supply paths take their lowest-frequency rejection,
    // which the droop sees.
    assign coupling_mhz = ripple_mv != 0.0 ? ripple_mhz : 0.0;

    sadring_model_bias bias (
        .vdd       (vdd),
        .ripple_mhz(coupling_mhz),
        .vrefl     (vrefl),
        .vrefh     (vrefh)
    );

    sadring_model_dac #(.STEP_PS(ANALOG_STEP_PS)) dac (
        .tick (tick),
        .hold (!rst_n),
        .d    (d),
        .vrefl(vrefl),
        .vrefh(vrefh),
        .vref (vref)
    );

    sadring_model_ldo #(.STEP_PS(ANALOG_STEP_PS)) ldo (
        .tick      (tick),
        .hold      (!rst_n),
        .vref      (vref),
        .vdd       (vdd),
        .ripple_mhz(coupling_mhz),
        .vreg      (vreg)
    );

    sadring_model_dco dco (
        .b             (b),
        .enable        (run && ldo_en),
        .start_delay_ps(ring_delay_ps),
        .vreg          (vreg),
        .vdd           (vdd),
        .scale         (ring_scale),
        .gain          (ring_gain),
        .out           (ring),
        .running       (running),
        .frequency_ghz (frequency_ghz)
    );

    sadring_model_buf buffer (
        .ring            (ring),
        .running         (running),
        .centred_at_start(shifter_centred),
        .run             (run),
        .vdd             (vdd),
        .ckout           (ckout),
        .ckdiv           (ckdiv)
    );

    sadring_model_div divider (
        .ck       (ckdiv),
        .ref_clock(ref_clock),
        .sync     (sync),
        .p        (p),
        .enable   (running),
        .vdd      (vdd),
        .fb       (fb)
    );

    sadring_model_tdc tdc (
        .ref_clock  (ref_clock),
        .fb         (fb),
        .enable     (run),
        .vdd        (vdd),
        .step_scale (step_scale),
        .up         (up),
        .dn         (dn),
        .upd        (upd),
        .q          (q),
        .sgn        (sgn),
        .error_ps   (error_ps),
        .ref_time_ps(ref_time_ps),
        .pairs      (pairs)
    );

    sadring_logic #(
        .PRESET_STATE        (PRESET_STATE),
        .PRESET_RATIO        (PRESET_RATIO),
        .PRESET_BAND         (PRESET_BAND),
        .PRESET_CODE         (PRESET_CODE),
        .PRESET_FRACTION     (PRESET_FRACTION),
        .PRESET_INTEGRAL     (PRESET_INTEGRAL),
        .PRESET_PERIOD_STEPS (PRESET_PERIOD_STEPS),
        .PRESET_DCO_GAIN     (PRESET_DCO_GAIN),
        .PRESET_ZERO_WEIGHT  (PRESET_ZERO_WEIGHT),
        .PRESET_GEAR         (PRESET_GEAR),
        .PRESET_KP           (PRESET_KP),
        .PRESET_KI           (PRESET_KI),
        .PRESET_KQ0          (PRESET_KQ0),
        .PRESET_ENABLE       (PRESET_ENABLE),
        .PRESET_BIAS_WAIT    (PRESET_BIAS_WAIT),
        .PRESET_LDO_WAIT     (PRESET_LDO_WAIT)
    ) core (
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
