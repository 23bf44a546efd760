// Eighteen-bit read-out register, loaded on SLOAD and shifted out MSB first.
module frame_shift (
    input  logic        sclk,
    input  logic        reset,
    input  logic        sload,
    input  logic [16:0] payload,  // bits 17:1 of the frame
    output logic        sdo
);
    logic [17:0] shift;

    always_ff @(posedge sclk or posedge reset) begin
        if (reset)      shift <= '0;
        else if (sload) shift <= {payload, ~^payload};
        else            shift <= {shift[16:0], 1'b0};
    end

    assign sdo = shift[17];
endmodule
