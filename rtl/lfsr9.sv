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

    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            state    <= SEED;
            overflow <= 1'b0;
        end else begin
            state    <= {state[7:0], state[8] ^ state[4]};
            overflow <= overflow | (state == LAST);
        end
    end
endmodule
