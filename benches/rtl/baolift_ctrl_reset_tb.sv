// Baolift control logic reset test

`timescale 1ns / 1ps

module baolift_ctrl_reset_tb;

    logic clk;
    logic en;
    logic up;
    logic run;
    logic ready;

    int unknown_outputs = 0;
    int samples = 0;

    baolift_ctrl dut (
        .clk  (clk),
        .en   (en),
        .up   (up),
        .run  (run),
        .ready(ready)
    );

    task automatic sample(input string when);
        samples++;
        if ($isunknown(run)) begin
            unknown_outputs++;
            $display("run is %b %s", run, when);
        end
        if ($isunknown(ready)) begin
            unknown_outputs++;
            $display("ready is %b %s", ready, when);
        end
    endtask

    initial begin
        // Every input and register starts unknown
        #5 en = 1'b0;
        #1 sample("after en fell with clk and up unknown");

        // Clock with en low, up still unknown
        clk = 1'b0;
        #1 sample("after clk left the unknown state");
        repeat (4) begin
            #9 clk = ~clk;
            #1 sample($sformatf("after a clk edge to %b with up unknown", clk));
        end

        // Clock with en low and up driven both ways
        up = 1'b0;
        repeat (4) begin
            #9 clk = ~clk;
            up = ~up;
            #1 sample($sformatf("after a clk edge to %b with up driven", clk));
        end

        $display("samples taken %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
