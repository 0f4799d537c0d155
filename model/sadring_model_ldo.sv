// Regulator: VREG = min(VREF + offset, VDD - dropout) through one pole and a slew
// limit, plus VDD ripple through the PSRR at the run's ripple frequency

`timescale 1ps / 1fs

module sadring_model_ldo #(
    parameter real STEP_PS = 20.0
) (
    input  logic tick,
    input  logic hold,
    input  real  vref,
    input  real  vdd,
    input  real  ripple_mhz,
    output real  vreg
);

    `include "sadring_params.svh"

    localparam real DECAY    = $exp(-2.0 * 3.141592653589793 * ldo_bw_mhz * 1.0e-6 * STEP_PS);
    localparam real SLEW_MAX = ldo_slew_v_per_ns * STEP_PS / 1000.0;

    // The fit gives the PSRR's magnitude only, so the ripple reaches VREG
    // in phase with VDD.
    function automatic real rejection_db(input real mhz);
        int last = $size(psrr_mhz) - 1;
        if (mhz <= psrr_mhz[0]) return ldo_psrr_db[0];
        if (mhz >= psrr_mhz[last]) return ldo_psrr_db[last];
        for (int k = 0; k < last; k++)
            if (mhz <= psrr_mhz[k + 1])
                return ldo_psrr_db[k] + (ldo_psrr_db[k + 1] - ldo_psrr_db[k])
                     * $ln(mhz / psrr_mhz[k]) / $ln(psrr_mhz[k + 1] / psrr_mhz[k]);
        return ldo_psrr_db[last];
    endfunction

    real  gain;
    real  target;
    real  held;
    real  change;

    assign gain = $pow(10.0, -rejection_db(ripple_mhz) / 20.0);

    always @(tick) begin
        target = vref + ldo_offset_v < vdd - ldo_dropout_v ? vref + ldo_offset_v : vdd - ldo_dropout_v;
        // settled while held, so the run starts with the regulator ready
        if (hold) held = target;
        else begin
            change = (target - held) * (1.0 - DECAY);
            if (change > SLEW_MAX) change = SLEW_MAX;
            if (change < -SLEW_MAX) change = -SLEW_MAX;
            held = held + change;
        end
        vreg <= held + gain * (vdd - vdd_v);
    end

endmodule
