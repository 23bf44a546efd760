// One-vector wrapper of chrono_logic for ngspice d_cosim.
module chrono_cosim (
    input  [10:0] in,   // pd en clk0 clk4 stop f3 f2 f1 f0 sclk sload
    output [0:0]  out   // sdo
);
    chrono_logic logic_core (
        .pd(in[10]), .en(in[9]), .clk0(in[8]), .clk4(in[7]), .stop(in[6]),
        .fine(in[5:2]), .sclk(in[1]), .sload(in[0]),
        .sdo(out[0])
    );
endmodule
