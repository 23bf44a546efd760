// Nine-bit maximal-length LFSR (x^9 + x^5 + 1) with a registered wrap flag.
module lfsr9 #(
    parameter logic [8:0] SEED = 9'h001
) (
    input  logic       clk,
    input  logic       reset,
    output logic [8:0] state,
    output logic       overflow
);
    localparam logic [8:0] LAST = {SEED[0] ^ SEED[5], SEED[8:1]};         // one advance before SEED
    localparam logic [8:0] BEFORE_LAST = {LAST[0] ^ LAST[5], LAST[8:1]};

    logic at_last;    // state is LAST

    // The compare is decoded one advance early and registered, so the OVF flop
    // sees one OR behind a flop rather than the compare behind the slow seed flop.
    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            state    <= SEED;
            at_last  <= 1'b0;
            overflow <= 1'b0;
        end else begin
            state    <= {state[7:0], state[8] ^ state[4]};
            at_last  <= state == BEFORE_LAST;
            overflow <= overflow | at_last;
        end
    end
endmodule
