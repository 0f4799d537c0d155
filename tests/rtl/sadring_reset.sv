// Reset test for Icarus: every output of the logic must be 0 or 1 after reset

`timescale 1ps / 1ps

module sadring_reset;

    logic        ckl;
    logic        fb;
    logic        rst_n;
    logic [55:0] q;
    logic        sgn;
    logic        up;
    logic        dn;
    logic        upd;
    logic        psel;
    logic        penable;
    logic        pwrite;
    logic [7:0]  paddr;
    logic [31:0] pwdata;

    // cold and LOCK presets
    logic [7:0]  d       [2];
    logic [7:0]  b       [2];
    logic [2:0]  p       [2];
    logic        sync    [2];
    logic        bias_en [2];
    logic        ldo_en  [2];
    logic        lock    [2];
    logic [2:0]  state   [2];
    logic [31:0] prdata  [2];
    logic        pready  [2];

    sadring_logic cold (
        .ckl(ckl), .rst_n(rst_n), .q(q), .sgn(sgn), .up(up), .dn(dn), .upd(upd), .fb(fb),
        .d(d[0]), .b(b[0]), .p(p[0]), .sync(sync[0]), .bias_en(bias_en[0]), .ldo_en(ldo_en[0]),
        .lock(lock[0]), .state(state[0]), .psel(psel), .penable(penable), .pwrite(pwrite),
        .paddr(paddr), .pwdata(pwdata), .prdata(prdata[0]), .pready(pready[0])
    );

    sadring_logic #(
        .PRESET_STATE (4),
        .PRESET_RATIO (8),
        .PRESET_BAND  (5),
        .PRESET_CODE  (152),
        .PRESET_ENABLE(1)
    ) warm (
        .ckl(ckl), .rst_n(rst_n), .q(q), .sgn(sgn), .up(up), .dn(dn), .upd(upd), .fb(fb),
        .d(d[1]), .b(b[1]), .p(p[1]), .sync(sync[1]), .bias_en(bias_en[1]), .ldo_en(ldo_en[1]),
        .lock(lock[1]), .state(state[1]), .psel(psel), .penable(penable), .pwrite(pwrite),
        .paddr(paddr), .pwdata(pwdata), .prdata(prdata[1]), .pready(pready[1])
    );

    int unknowns;
    int checks;

    // Each bit is copied and compared, because this Icarus release reports
    // $isunknown wrongly on a bit-select of an unpacked array element.
    function automatic int unknown_bits(input logic [31:0] value);
        logic bit_value;
        int   count;
        count = 0;
        for (int bit_index = 0; bit_index < 32; bit_index++) begin
            bit_value = value[bit_index];
            if (bit_value !== 1'b0 && bit_value !== 1'b1) count++;
        end
        return count;
    endfunction

    // every output, and every register through the read port: the read data is
    // registered in the port's setup phase, so each address gets a setup edge of
    // its own, a short CKL pulse, and is read in the access phase
    task automatic count_unknowns();
        for (int k = 0; k < 2; k++)
            unknowns += unknown_bits({d[k], b[k], p[k], sync[k], bias_en[k], ldo_en[k], lock[k], state[k], pready[k]});
        for (int address = 0; address < 32; address += 4) begin
            psel    = 1'b1;
            penable = 1'b0;
            paddr   = 8'(address);
            #1 ckl  = 1'b1;
            #1 ckl  = 1'b0;
            penable = 1'b1;
            #1;
            for (int k = 0; k < 2; k++) unknowns += unknown_bits(prdata[k]);
            psel    = 1'b0;
            penable = 1'b0;
        end
        checks++;
    endtask

    initial begin
        unknowns = 0;
        checks   = 0;
        ckl      = 1'b0;
        fb       = 1'b0;
        q        = '0;
        sgn      = 1'b0;
        up       = 1'b0;
        dn       = 1'b0;
        upd      = 1'b0;
        psel     = 1'b0;
        penable  = 1'b0;
        pwrite   = 1'b0;
        paddr    = 8'h00;
        pwdata   = '0;
        rst_n    = 1'b0;

        // reset alone, with no clock edge yet
        #500;
        count_unknowns();

        // then released and clocked, CKL at 500 MHz and FB beside it
        rst_n = 1'b1;
        repeat (40) begin
            #1000 ckl = 1'b1;
            fb = 1'b1;
            #1000 ckl = 1'b0;
            fb = 1'b0;
            count_unknowns();
        end

        if (checks == 0) $fatal(1, "no check ran");
        $display("reset_checks = %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
