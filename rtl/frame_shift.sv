// Eighteen-bit read-out frame, loaded on SLOAD and shifted out MSB first.
module frame_shift (
    input  logic        sclk,
    input  logic        reset,
    input  logic        sload,
    input  logic [16:0] payload,  // bits 17:1 of the frame
    output logic        sdo
);
    logic [17:1] shift;
    logic        first;           // the shift after a load

    // The parity bit is formed from the loaded register on the first shift and
    // enters at bit 1, so it still leaves last. Its XOR tree then sees only the
    // register, which holds still during a gate, rather than the running LFSR.
    always_ff @(posedge sclk or posedge reset) begin
        if (reset) begin
            shift <= '0;
            first <= 1'b0;
        end else if (sload) begin
            shift <= payload;
            first <= 1'b1;
        end else begin
            shift <= {shift[16:1], first & ~^shift};
            first <= 1'b0;
        end
    end

    assign sdo = shift[17];
endmodule
