// Ring frequency law f(band, VREG) from the fitted grid; needs sadring_params.svh first

localparam int POINTS = $size(dco_vreg_v);
localparam int MIDDLE = POINTS / 2;

// ln f through three grid points at a time
function automatic real parabola(input int band, input int first, input real v);
    real sum = 0.0;
    for (int i = 0; i < 3; i++) begin
        real term = $ln(dco_f_ghz[band][first + i]);
        for (int m = 0; m < 3; m++)
            if (m != i) term *= (v - dco_vreg_v[first + m]) / (dco_vreg_v[first + i] - dco_vreg_v[first + m]);
        sum += term;
    end
    return sum;
endfunction

// Inside the grid the two parabolas either side of a segment are blended across it, so f
// stays continuous and the ring's bend between points is kept. Straight ln f segments read
// the typical ring at 4.0 GHz 0.1 % slow. Beyond the ends f follows the end segments.
function automatic real grid_ghz(input int band, input real v);
    int  k = 0;
    real slope, t;
    while (k < POINTS - 2 && v > dco_vreg_v[k + 1]) k++;
    if (POINTS < 3 || v < dco_vreg_v[0] || v > dco_vreg_v[POINTS - 1]) begin
        slope = $ln(dco_f_ghz[band][k + 1] / dco_f_ghz[band][k]) / (dco_vreg_v[k + 1] - dco_vreg_v[k]);
        return dco_f_ghz[band][k] * $exp(slope * (v - dco_vreg_v[k]));
    end
    if (k == 0) return $exp(parabola(band, 0, v));
    if (k == POINTS - 2) return $exp(parabola(band, POINTS - 3, v));
    t = (v - dco_vreg_v[k]) / (dco_vreg_v[k + 1] - dco_vreg_v[k]);
    return $exp((1.0 - t) * parabola(band, k - 1, v) + t * parabola(band, k, v));
endfunction
