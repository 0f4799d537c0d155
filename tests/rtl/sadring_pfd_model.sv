// Three-state PFD and start-stop TDC, 56 steps, mid-rise

`timescale 1ps / 1fs

module sadring_pfd_model (
    input  real         step_ps,
    input  real         jitter_ps,
    input  logic        ref_clock,
    input  logic        fb,
    input  logic        run,
    output logic        up,
    output logic        dn,
    output logic        upd,
    output logic [55:0] q,
    output logic        sgn,
    output real         phase_ps,
    output int          pairs
);

    real ref_time;
    real fb_time;

    // Gaussian jitter on the detected lag, Box-Muller on a fixed-seed xorshift,
    // so every run sees the same sequence
    logic [31:0] noise_state = 32'h2545_F491;

    function automatic real uniform();
        noise_state = noise_state ^ (noise_state << 13);
        noise_state = noise_state ^ (noise_state >> 17);
        noise_state = noise_state ^ (noise_state << 5);
        return (real'(noise_state) + 1.0) / 4294967297.0;
    endfunction

    function automatic real gaussian();
        real radius;
        radius = $sqrt(-2.0 * $ln(uniform()));
        return radius * $cos(2.0 * 3.14159265358979 * uniform());
    endfunction

    initial begin
        up       = 1'b0;
        dn       = 1'b0;
        upd      = 1'b0;
        q        = '0;
        sgn      = 1'b0;
        phase_ps = 0.0;
        pairs    = 0;
    end

    task automatic finish_pair(input real lag_ps);
        int   steps;
        real  size;
        real  seen;
        seen  = jitter_ps == 0.0 ? lag_ps : lag_ps + jitter_ps * gaussian();
        size  = seen < 0.0 ? -seen : seen;
        steps = int'($floor(size / step_ps));
        if (steps > 56) steps = 56;
        up       = 1'b0;
        dn       = 1'b0;
        phase_ps = lag_ps;
        pairs    = pairs + 1;
        q       <= #30 (steps == 0) ? 56'd0 : (56'hFF_FFFF_FFFF_FFFF >> (56 - steps));
        if (jitter_ps != 0.0) sgn <= #30 seen < 0.0;
        upd     <= #40 1'b1;
        upd     <= #140 1'b0;
    endtask

    // a pair left open when the loop stops is dropped
    always @(negedge run) begin
        up = 1'b0;
        dn = 1'b0;
    end

    always @(posedge ref_clock) begin
        if (run) begin
            sgn <= #20 fb;
            if (dn) finish_pair(fb_time - $realtime);
            else if (!up) begin
                up       = 1'b1;
                ref_time = $realtime;
            end
        end
    end

    always @(posedge fb) begin
        if (run) begin
            if (up) finish_pair($realtime - ref_time);
            else if (!dn) begin
                dn      = 1'b1;
                fb_time = $realtime;
            end
        end
    end

endmodule
