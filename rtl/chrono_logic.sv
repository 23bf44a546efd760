// Coarse counter, stop capture and serial read-out of one pixel channel.
module chrono_logic (
    input  logic       pd,
    input  logic       en,
    input  logic       clk0,
    input  logic       clk4,
    input  logic       stop,
    input  logic [3:0] fine,      // F[3:0], sampled N3..N0
    input  logic       sclk,
    input  logic       sload,
    output logic       sdo
);
    logic s0, s0d, s4, s4d;
    logic gated_clk0;
    logic [8:0] lfsr;
    logic overflow;
    logic parity_w;
    logic early;

    // GATE OPENING
    // A stop already high when EN rises fires the samplers with EN, so it must read as no hit.
    always_ff @(posedge en or posedge pd) begin
        if (pd) early <= 1'b0;
        else    early <= stop;
    end

    // CLK0 DOMAIN
    stop_sync sync0 (.clk(clk0), .reset(pd), .stop(stop), .captured(s0), .confirmed(s0d));
    clock_gate gate0 (.clk(clk0), .enable(~s0), .gated_clk(gated_clk0));
    lfsr9 counter (.clk(gated_clk0), .reset(pd), .state(lfsr), .overflow(overflow));

    // CLK4 DOMAIN
    stop_sync sync4 (.clk(clk4), .reset(pd), .stop(stop), .captured(s4), .confirmed(s4d));

    always_ff @(posedge clk4 or posedge pd) begin
        if (pd)       parity_w <= 1'b0;
        else if (!s4) parity_w <= ~parity_w;
    end

    // READ-OUT
    frame_shift readout (
        .sclk(sclk), .reset(pd), .sload(sload),
        .payload({1'b1, s0d & s4d & ~early, overflow, parity_w, lfsr, fine}),
        .sdo(sdo)
    );
endmodule
