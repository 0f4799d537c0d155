// d_cosim wrapper of sadring_logic for ngspice (built with vlnggen)
//
// The instance lists every vector MSB first, so its input list runs from
// in[63] (Q55) down to in[0] (REF) and its output list from out[25] (state
// bit 2) down to out[0] (D0). The input is split into two 32-bit halves
// because the d_cosim shim sets bits through a 32-bit shift, which corrupts
// any bit of a 64-bit port from 31 up. Both halves have the same width, so
// the generated model keeps them in the declared order.

module sadring_cosim #(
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
    parameter int PRESET_BIAS_WAIT    = 100,
    parameter int PRESET_LDO_WAIT     = 8
) (
    input  logic [31:0] in_high,
    input  logic [31:0] in_low,
    output logic [25:0] out
);

    logic [63:0] in;
    logic [31:0] prdata;
    logic        pready;

    assign in = {in_high, in_low};

    sadring_logic #(
        .PRESET_STATE    (PRESET_STATE),
        .PRESET_RATIO    (PRESET_RATIO),
        .PRESET_BAND     (PRESET_BAND),
        .PRESET_CODE     (PRESET_CODE),
        .PRESET_FRACTION (PRESET_FRACTION),
        .PRESET_INTEGRAL (PRESET_INTEGRAL),
        .PRESET_PERIOD_STEPS(PRESET_PERIOD_STEPS),
        .PRESET_DCO_GAIN (PRESET_DCO_GAIN),
        .PRESET_ZERO_WEIGHT(PRESET_ZERO_WEIGHT),
        .PRESET_GEAR       (PRESET_GEAR),
        .PRESET_KP       (PRESET_KP),
        .PRESET_KI       (PRESET_KI),
        .PRESET_KQ0      (PRESET_KQ0),
        .PRESET_ENABLE   (PRESET_ENABLE),
        .PRESET_BIAS_WAIT(PRESET_BIAS_WAIT),
        .PRESET_LDO_WAIT (PRESET_LDO_WAIT)
    ) logic_core (
        .ckl    (~in[0]),
        .fb     (in[1]),
        .rst_n  (in[2]),
        .sgn    (in[3]),
        .up     (in[4]),
        .dn     (in[5]),
        .upd    (in[6]),
        .q      (in[63:8]),
        .d      (out[7:0]),
        .b      (out[15:8]),
        .p      (out[18:16]),
        .sync   (out[19]),
        .bias_en(out[20]),
        .ldo_en (out[21]),
        .lock   (out[22]),
        .state  (out[25:23]),
        .psel   (1'b0),
        .penable(1'b0),
        .pwrite (1'b0),
        .paddr  (8'd0),
        .pwdata (32'd0),
        .prdata (prdata),
        .pready (pready)
    );

    // in[7] is a spare, and the register port is idle in simulation
    logic unused;
    assign unused = ^{in[7], prdata, pready};

endmodule
