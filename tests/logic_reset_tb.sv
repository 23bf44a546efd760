// Reset test of chrono_logic: from the first assertion of PD on, SDO is never unknown.
`timescale 1ps/1ps
module logic_reset_tb;
    localparam int PERIOD = 2400;
    localparam int SCLK_HALF = 5000;

    // Every input starts unknown, as at power-up.
    logic       pd, en, clk0, clk4, stop, sclk, sload;
    logic [3:0] fine;
    logic       sdo;

    chrono_logic dut (.*);

    // SAMPLING
    // Stimulus moves on whole 100 ps steps and SDO is sampled 50 ps off them.
    bit armed = 1'b0;
    int samples = 0, unknowns = 0;

    initial begin
        #50;
        forever begin
            if (armed) begin
                samples++;
                if (sdo !== 1'b0 && sdo !== 1'b1) begin
                    unknowns++;
                    if (unknowns <= 10) $display("UNKNOWN sdo = %b at %0t", sdo, $time);
                end
            end
            #100;
        end
    end

    task automatic read_frame();
        sload = 1'b1;
        #SCLK_HALF sclk = 1'b1;
        #SCLK_HALF sclk = 1'b0;
        sload = 1'b0;
        repeat (17) begin
            #SCLK_HALF sclk = 1'b1;
            #SCLK_HALF sclk = 1'b0;
        end
    endtask

    task automatic ring(input int periods);
        repeat (periods) begin
            clk0 = 1'b1; clk4 = 1'b0;
            #(PERIOD / 2) clk0 = 1'b0; clk4 = 1'b1;
            #(PERIOD / 2);
        end
    endtask

    task automatic rest();
        en = 1'b0; clk0 = 1'b0; clk4 = 1'b1; stop = 1'b0;
        fine = 4'b1010; sclk = 1'b0; sload = 1'b0;
    endtask

    // PD pulse, then a gate whose ring runs for the given periods
    task automatic open_gate(input int periods);
        pd = 1'b1;
        #10_000 rest();
        pd = 1'b0;
        #300_000 en = 1'b1;
        #400 ring(periods);
    endtask

    initial begin
        // POWER-UP IN PD
        #1000 pd = 1'b1;
        #100 armed = 1'b1;
        #100_000;

        // UNKNOWN AND MOVING INPUTS UNDER PD
        repeat (20) begin
            clk0 = 1'b1; clk4 = 1'bx; en = 1'bx; sclk = 1'b1;
            #1200 clk0 = 1'bx; clk4 = 1'b1; sload = 1'bx; stop = 1'bx; sclk = 1'bx;
            #1300 clk0 = 1'b0; en = 1'b1; sload = 1'b1; stop = 1'b1; sclk = 1'b0;
            #2500;
        end
        rest();
        #10_000 read_frame();

        // FRAME AFTER RESET, NO RING CLOCK
        #10_000 pd = 1'b0;
        #20_000 read_frame();

        // ONE GATE WITH A PHOTON
        #300_000 en = 1'b1;
        #400 ring(40);
        stop = 1'b1;
        #100 fine = 4'b0011;
        ring(10);
        en = 1'b0;
        #20_000 read_frame();

        // ONE GATE WITHOUT A PHOTON, PAST THE WRAP
        open_gate(520);
        en = 1'b0;
        #20_000 read_frame();

        // PD INSIDE A RUNNING GATE, THEN A READ-OUT UNDER PD AND AFTER IT
        open_gate(20);
        pd = 1'b1;
        ring(20);
        en = 1'b0;
        #20_000 read_frame();
        pd = 1'b0;
        #20_000 read_frame();

        #10_000 $display("RESET samples %0d unknowns %0d", samples, unknowns);
        $finish;
    end
endmodule
