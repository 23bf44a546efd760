// Integrated clock gate that passes whole high phases of the ring clock.
module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);
`ifdef SYNTHESIS
    // The kit's cell keeps the latch and the AND together, so its gating check is met inside it
    sky130_fd_sc_hd__dlclkp_1 icg (.CLK(clk), .GATE(enable), .GCLK(gated_clk));
`else
    logic enable_latched;

    always_latch begin
        if (!clk) enable_latched = enable;
    end

    assign gated_clk = clk & enable_latched;
`endif
endmodule
