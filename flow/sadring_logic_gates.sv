// Stand-in for sadring_logic in the closed loop: the routed netlist, a Verilator model of
// its own, is evaluated through DPI whenever one of the logic's inputs changes

module sadring_logic #(
    parameter int PRESET_STATE,
    parameter int PRESET_RATIO,
    parameter int PRESET_BAND,
    parameter int PRESET_CODE,
    parameter int PRESET_FRACTION,
    parameter int PRESET_INTEGRAL,
    parameter int PRESET_PERIOD_STEPS,
    parameter int PRESET_DCO_GAIN,
    parameter int PRESET_ZERO_WEIGHT,
    parameter int PRESET_GEAR,
    parameter int PRESET_KP,
    parameter int PRESET_KI,
    parameter int PRESET_KQ0,
    parameter int PRESET_ENABLE,
    parameter int PRESET_BIAS_WAIT,
    parameter int PRESET_LDO_WAIT
) (
    input  logic        ckl,
    input  logic        rst_n,
    input  logic [55:0] q,
    input  logic        sgn,
    input  logic        up,
    input  logic        dn,
    input  logic        upd,
    input  logic        fb,
    output logic [7:0]  d,
    output logic [7:0]  b,
    output logic [2:0]  p,
    output logic        sync,
    output logic        bias_en,
    output logic        ldo_en,
    output logic        lock,
    output logic [2:0]  state,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready
);

    // Synthesis built the netlist at the RTL's default presets, so a loop that asks
    // for others would silently run a different design.
    initial begin
        if (PRESET_STATE != 0 || PRESET_RATIO != 8 || PRESET_BAND != 0 || PRESET_CODE != 128
            || PRESET_FRACTION != 0 || PRESET_INTEGRAL != 0 || PRESET_PERIOD_STEPS != 0
            || PRESET_DCO_GAIN != 266 || PRESET_ZERO_WEIGHT != 128 || PRESET_GEAR != 0
            || PRESET_KP != 42 || PRESET_KI != 32 || PRESET_KQ0 != 21 || PRESET_ENABLE != 0
            || PRESET_BIAS_WAIT != 100 || PRESET_LDO_WAIT != 8)
            $fatal(1, "the routed netlist holds the default presets only");
    end

    import "DPI-C" function void sadring_routed_eval(
        input  bit     ckl,
        input  bit     rst_n,
        input  longint q,
        input  bit     sgn,
        input  bit     up,
        input  bit     dn,
        input  bit     upd,
        input  bit     fb,
        input  bit     psel,
        input  bit     penable,
        input  bit     pwrite,
        input  int     paddr,
        input  int     pwdata,
        output int     code,
        output int     band,
        output int     divider,
        output bit     sync,
        output bit     bias_en,
        output bit     ldo_en,
        output bit     lock,
        output int     state,
        output int     prdata,
        output bit     pready
    );

    int code_word;
    int band_word;
    int divider_word;
    int state_word;
    int read_word;
    bit sync_bit;
    bit bias_bit;
    bit ldo_bit;
    bit lock_bit;
    bit ready_bit;

    // The outputs change in the NBA region, as the RTL's flops do, so that a model
    // process at the same time step as a CKL edge reads them as it would the RTL's.
    task automatic evaluate();
        sadring_routed_eval(ckl, rst_n, longint'(q), sgn, up, dn, upd, fb, psel, penable, pwrite,
                            int'(paddr), int'(pwdata), code_word, band_word, divider_word, sync_bit,
                            bias_bit, ldo_bit, lock_bit, state_word, read_word, ready_bit);
        d       <= 8'(code_word);
        b       <= 8'(band_word);
        p       <= 3'(divider_word);
        sync    <= sync_bit;
        bias_en <= bias_bit;
        ldo_en  <= ldo_bit;
        lock    <= lock_bit;
        state   <= 3'(state_word);
        prdata  <= 32'(read_word);
        pready  <= ready_bit;
    endtask

    // The inputs are listed, because an always_comb block around the DPI call would
    // evaluate the netlist at every analog step of the model.
    always @(ckl or rst_n or q or sgn or up or dn or upd or fb or psel or penable or pwrite or paddr or pwdata)
        evaluate();

endmodule
