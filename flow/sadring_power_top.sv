// Cold start at N = 8 and a locked stretch of the routed logic around the real-number model

`timescale 1ps / 1fs

module sadring_power_top (
    output logic complete
);

    localparam int  RATIO          = 8;
    localparam int  LOCKED_CYCLES  = 2000;
    localparam int  LOCK_LIMIT     = 3000;
    localparam int  POLL_CYCLES    = 4;
    localparam real LOCK_WINDOW_PS = 30.0;

    localparam logic [7:0] ADDRESS_CTRL   = 8'h00;
    localparam logic [7:0] ADDRESS_STATUS = 8'h04;

    localparam logic [2:0] START = 3'd0;
    localparam logic [2:0] BAND  = 3'd1;
    localparam logic [2:0] TRACK = 3'd2;
    localparam logic [2:0] FIX   = 3'd3;
    localparam logic [2:0] LOCK  = 3'd4;

    logic        rst_n;
    logic        run;
    logic        psel;
    logic        penable;
    logic        pwrite;
    logic [7:0]  paddr;
    logic [31:0] pwdata;
    logic [31:0] prdata;
    logic        ref_clock;
    logic        ckl;
    logic        ckout;
    logic        lock;
    logic [2:0]  state;
    real         error_ps;
    real         ref_time_ps;
    real         ref_offset_ps;
    int          pairs;
    real         vdd;
    real         vreg;

    sadring_model_loop loop (
        .rst_n               (rst_n),
        .run                 (run),
        .seed                (64'd1),
        .ref_advance_ps      (0.0),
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
        .ring_scale          (1.0),
        .ring_gain           (1.0),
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

    // cycle count and the states seen
    int         cycles = 0;
    int         band_entry = -1;
    int         lock_rise = -1;
    logic [7:0] visited = '0;

    always @(posedge ckl) cycles <= cycles + 1;

    // read a picosecond after the edge, once the netlist has settled
    always @(posedge ckl) begin
        #1;
        if (run && rst_n) visited[state] = 1'b1;
        if (state == BAND && band_entry < 0) band_entry = cycles;
        if (lock && lock_rise < 0) lock_rise = cycles;
    end

    // register port
    task automatic tick(input int count = 1);
        repeat (count) @(posedge ckl);
        #1;
    endtask

    task automatic idle_bus();
        psel    = 1'b0;
        penable = 1'b0;
        pwrite  = 1'b0;
    endtask

    task automatic write_register(input logic [7:0] address, input logic [31:0] value);
        psel    = 1'b1;
        pwrite  = 1'b1;
        penable = 1'b0;
        paddr   = address;
        pwdata  = value;
        tick();
        penable = 1'b1;
        tick();
        idle_bus();
    endtask

    task automatic read_register(input logic [7:0] address, output logic [31:0] value);
        psel    = 1'b1;
        pwrite  = 1'b0;
        penable = 1'b0;
        paddr   = address;
        tick();
        penable = 1'b1;
        #1;
        value = prdata;
        tick();
        idle_bus();
    endtask

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    logic [31:0] control;
    logic [31:0] readback;
    int          enabled_at;
    int          window_start;
    real         window_start_ps;
    real         worst_ps;

    initial begin
        complete  = 1'b0;
        run       = 1'b0;
        rst_n     = 1'b1;
        paddr     = '0;
        pwdata    = '0;
        idle_bus();

        // The reset needs a falling edge, since two-state signals start low.
        #1;
        rst_n = 1'b0;
        #5000;
        run = 1'b1;
        #500;
        rst_n = 1'b1;
        tick(2);

        // ratio with the loop off, then enable
        control = 32'(RATIO) << 4;
        write_register(ADDRESS_CTRL, control);
        read_register(ADDRESS_CTRL, readback);
        if (readback != control) $fatal(1, "CTRL reads 0x%08x after writing 0x%08x", readback, control);
        write_register(ADDRESS_CTRL, control | 32'h1);
        read_register(ADDRESS_CTRL, readback);
        if (readback != (control | 32'h1)) $fatal(1, "CTRL reads 0x%08x after enabling", readback);
        enabled_at = cycles;

        // bias and regulator waits, band search and acquisition, with STATUS polled
        while (!lock) begin
            if (cycles - enabled_at > LOCK_LIMIT)
                $fatal(1, "no lock %0d cycles after enable, state %0d", LOCK_LIMIT, state);
            read_register(ADDRESS_STATUS, readback);
            tick(POLL_CYCLES);
        end
        tick();
        if (!(visited[START] && visited[BAND] && visited[TRACK] && visited[FIX] && visited[LOCK]))
            $fatal(1, "states seen before lock 0b%05b, not START to LOCK", visited[4:0]);

        // the operating state, with the bus idle
        window_start    = cycles;
        window_start_ps = $realtime;
        worst_ps        = 0.0;
        repeat (LOCKED_CYCLES) begin
            tick();
            if (!lock || state != LOCK)
                $fatal(1, "lock lost at cycle %0d, state %0d", cycles, state);
            if (magnitude(error_ps) > worst_ps) worst_ps = magnitude(error_ps);
            if (worst_ps > LOCK_WINDOW_PS)
                $fatal(1, "phase error %.1f ps in lock at cycle %0d", error_ps, cycles);
        end

        $display("workload ratio: %0d", RATIO);
        $display("workload enable cycle: %0d", enabled_at);
        $display("workload band entry cycle: %0d", band_entry);
        $display("workload lock cycle: %0d", lock_rise);
        $display("workload lock cycles after band entry: %0d", lock_rise - band_entry);
        $display("workload locked window: %0d cycles from %.0f ps to %.0f ps", cycles - window_start,
                 window_start_ps, $realtime);
        $display("workload largest locked error: %.1f ps", worst_ps);
        $display("workload run: %0d cycles, %.0f ps", cycles, $realtime);
        complete = 1'b1;
        $finish;
    end

endmodule
