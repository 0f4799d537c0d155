// VREFH regulator with its dropout clamp, VREFL divided from it, VDD through the VREF path

`timescale 1ps / 1fs

module sadring_model_bias (
    input  real vdd,
    input  real ripple_mhz,
    output real vrefl,
    output real vrefh
);

    `include "sadring_params.svh"

    // rejection at the ripple frequency, log-frequency interpolation, ends held
    function automatic real rejection_db(input real mhz);
        int last = $size(psrr_mhz) - 1;
        if (mhz <= psrr_mhz[0]) return vref_psrr_db[0];
        if (mhz >= psrr_mhz[last]) return vref_psrr_db[last];
        for (int k = 0; k < last; k++)
            if (mhz <= psrr_mhz[k + 1])
                return vref_psrr_db[k] + (vref_psrr_db[k + 1] - vref_psrr_db[k])
                     * $ln(mhz / psrr_mhz[k]) / $ln(psrr_mhz[k + 1] / psrr_mhz[k]);
        return vref_psrr_db[last];
    endfunction

    real gain;
    real held;
    real coupled;

    assign gain = $pow(10.0, -rejection_db(ripple_mhz) / 20.0);

    always_comb begin
        held    = dac_vrefh_v < vdd - vrefh_dropout_v ? dac_vrefh_v : vdd - vrefh_dropout_v;
        coupled = gain * (vdd - vdd_v);
        vrefh   = held + coupled;
        vrefl   = held * dac_vrefl_v / dac_vrefh_v + coupled;
    end

endmodule
