// DFFASRHQNx1_ASAP7_75t_R with a nonblocking update, for the zero-delay run of the routed netlist

// The kit's model is a UDP whose output changes at once. Verilator then lets the
// second flop of a synchronizer take the first one's new value at the same edge, so
// this model stands in for it, with the kit's function. The flow ties SETN or RESETN
// high on every flop it places, so releasing both at once is not modeled.
module DFFASRHQNx1_ASAP7_75t_R (QN, D, RESETN, SETN, CLK);
    output reg QN;
    input D, RESETN, SETN, CLK;

    always @(posedge CLK or negedge RESETN or negedge SETN) begin
        if (!SETN) QN <= 1'b0;
        else if (!RESETN) QN <= 1'b1;
        else QN <= !D;
    end
endmodule
