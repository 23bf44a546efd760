// Self-checking testbench that plays the reference model's gates into chrono_logic and checks every frame.
`timescale 1ps/1ps
module logic_tb;
    localparam int SCLK_HALF = 5000;

    logic       pd = 1'b0, en = 1'b0, clk0 = 1'b0, clk4 = 1'b1, stop = 1'b0;
    logic [3:0] fine = 4'b1010;
    logic       sclk = 1'b0, sload = 1'b0;
    logic       sdo;

    chrono_logic dut (.*);

    // READ-OUT
    // SDO changes after the rising SCLK edge, so it is sampled on the falling one.
    task automatic read_frame(output logic [17:0] bits);
        sload = 1'b1;
        #SCLK_HALF sclk = 1'b1;
        for (int index = 17; index >= 0; index--) begin
            #SCLK_HALF sclk = 1'b0;
            sload = 1'b0;
            bits[index] = sdo;
            if (index > 0) #SCLK_HALF sclk = 1'b1;
        end
    endtask

    // VECTORS
    int          vectors, status;
    longint      at;
    logic [8*8-1:0]  signal;
    logic [8*48-1:0] label;
    logic [17:0] expected, frame;
    logic [3:0]  value;
    int          frames = 0, failures = 0;
    string       path;

    task automatic refuse(input string reason);
        $display("VECTOR ERROR %0s", reason);
        $fatal(1);
    endtask

    initial begin
        if (!$value$plusargs("vectors=%s", path)) refuse("no +vectors=FILE");
        vectors = $fopen(path, "r");
        if (vectors == 0) refuse({"cannot open ", path});

        forever begin
            status = $fscanf(vectors, " %d %s", at, signal);
            if (status != 2 && $feof(vectors)) break;
            if (status != 2) refuse($sformatf("unreadable line after %0t", $time));
            if (at < $time) refuse($sformatf("event at %0d ps comes before %0t", at, $time));
            #(at - $time);

            if (signal == "frame") begin
                if ($fscanf(vectors, " %b %s", expected, label) != 2) refuse($sformatf("unreadable frame at %0d ps", at));
                read_frame(frame);
                frames++;
                if (frame !== expected) begin
                    failures++;
                    $display("MISMATCH %0s expected %b got %b", label, expected, frame);
                end
            end else begin
                if ($fscanf(vectors, " %h", value) != 1) refuse($sformatf("unreadable value at %0d ps", at));
                case (signal)
                    "pd":   pd = value[0];
                    "en":   en = value[0];
                    "stop": stop = value[0];
                    "fine": fine = value;
                    "clk":  begin clk0 = value[0]; clk4 = ~value[0]; end
                    default: refuse($sformatf("unknown signal at %0d ps", at));
                endcase
            end
        end

        $display("SUMMARY frames %0d failures %0d", frames, failures);
        $finish;
    end
endmodule
