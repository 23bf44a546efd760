// STOP synchroniser at a clock root, with a copy one edge later.
module stop_sync (
    input  logic clk,
    input  logic reset,
    input  logic stop,
    output logic captured,        // S0 or S4
    output logic confirmed        // S0D or S4D
);
    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            captured  <= 1'b0;
            confirmed <= 1'b0;
        end else begin
            captured  <= stop;
            confirmed <= captured;
        end
    end
endmodule
