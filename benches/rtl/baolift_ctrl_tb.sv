// Baolift control logic testbench

`timescale 1ns / 1ps

module baolift_ctrl_tb;

    localparam real HALF_PERIOD = 10.0;
    localparam real TARGET_V = 5.0;
    localparam real START_V = 1.8;
    localparam real PACKET_V = 0.1;
    localparam real DROOP_V = 0.005;
    localparam real SAMPLE_DELAY = 0.2;

    logic clk = 1'b0;
    logic en;
    logic up = 1'b0;
    logic run;
    logic ready;

    baolift_ctrl dut (
        .clk  (clk),
        .en   (en),
        .up   (up),
        .run  (run),
        .ready(ready)
    );

    always #(HALF_PERIOD) clk = ~clk;

    // Loop model and expected outputs
    real  vout = START_V;
    int   delay_index = 0;
    int   rising_edges = 0;
    logic run_expected = 1'b0;
    logic ready_expected = 1'b0;
    logic down_pending = 1'b0;
    real  down_time = 0.0;
    real  last_rising_time = 0.0;

    int   failures = 0;
    int   checks = 0;
    int   run_rises = 0;
    int   ready_at_rising = 0;
    int   ready_at_falling = 0;
    logic armed = 1'b0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0.2f ns: %s", $realtime, message);
    endtask

    // Comparator delay, clk edge to up, cycling through 0.4 to 1.5 ns
    function automatic real up_delay(input int index);
        case (index % 5)
            0: return 1.0;
            1: return 0.4;
            2: return 1.5;
            3: return 0.7;
            default: return 1.2;
        endcase
    endfunction

    task automatic resolve(input logic decision, input real delay);
        #(delay);
        up = decision;
        if (decision && run === 1'b1)
            vout = vout + PACKET_V;
    endtask

    always @(clk) begin : loop_edge
        logic decision;
        real  delay;

        // Mark the previous down decision as read at this edge
        if (en === 1'b1 && down_pending)
            ready_expected = 1'b1;
        down_pending = 1'b0;

        // Count rising edges since en rose
        if (clk === 1'b1) begin
            last_rising_time = $realtime;
            if (en === 1'b1 && rising_edges < 2)
                rising_edges++;
        end
        run_expected = en === 1'b1 && rising_edges == 2;

        // Decide, droop, and pump once the decision settles
        decision = vout < TARGET_V;
        if (run_expected && !decision && !ready_expected) begin
            down_pending = 1'b1;
            down_time = $realtime;
        end
        vout = vout > DROOP_V ? vout - DROOP_V : 0.0;
        delay = up_delay(delay_index);
        delay_index++;
        fork
            resolve(decision, delay);
        join_none
    end

    // Clear the expected outputs with en
    always @(negedge en) begin
        rising_edges = 0;
        run_expected = 1'b0;
        ready_expected = 1'b0;
        down_pending = 1'b0;
        #0.01;
        checks++;
        if (run !== 1'b0 || ready !== 1'b0)
            fail($sformatf("en fell, run %b ready %b", run, ready));
        armed = 1'b1;
    end

    // Compare outputs shortly after each edge, before up moves
    always @(clk) begin
        #(SAMPLE_DELAY);
        if (armed) begin
            checks++;
            if (run !== run_expected)
                fail($sformatf("run %b, expected %b", run, run_expected));
            if (ready !== ready_expected)
                fail($sformatf("ready %b, expected %b", ready, ready_expected));
        end
    end

    // Watch the outputs' own edges
    always @(posedge run) begin
        run_rises++;
        if (clk !== 1'b1 || $realtime != last_rising_time)
            fail("run rose away from a rising clk edge");
    end

    always @(posedge ready) begin
        if (run !== 1'b1)
            fail("ready rose before run");
        if ($realtime <= down_time || $realtime > down_time + HALF_PERIOD + 0.001)
            fail($sformatf("ready rose %0.2f ns after the down decision", $realtime - down_time));
        if (clk === 1'b1)
            ready_at_rising++;
        else
            ready_at_falling++;
    end

    // No unknown output after the first en low
    // Each output is tested alone, because Icarus 13 reports a known concatenation as unknown.
    always @(run or ready or clk) begin
        if (armed && ($isunknown(run) || $isunknown(ready)))
            fail($sformatf("unknown output, run %b ready %b", run, ready));
    end

    // Stimulus: rising clk edges at 10 ns plus multiples of 20 ns
    initial begin
        #1   en = 1'b0;
        $display("start from the supply with en mid-cycle");
        #32  en = 1'b1;
        #971 en = 1'b0;
        $display("en low for less than one cycle");
        #4   en = 1'b1;
        #301.5 en = 1'b0;
        $display("en falling 0.5 ns before a rising edge, restart with the output high");
        #10.5 vout = 5.3;
        #100.5 en = 1'b1;
        #284.5 en = 1'b0;
        $display("en pulse too short for run");
        #40  en = 1'b1;
        #20  en = 1'b0;
        $display("restart just below the target");
        #15  vout = 4.96;
        #9.5 en = 1'b1;
        #223.5 en = 1'b0;
        #87  $display("checks run %0d, run rose %0d times, ready at rising edges %0d, at falling edges %0d",
                      checks, run_rises, ready_at_rising, ready_at_falling);

        // A bench that missed a case must not pass
        if (run_rises != 4)
            fail($sformatf("run rose %0d times, expected 4", run_rises));
        if (ready_at_rising == 0 || ready_at_falling == 0)
            fail("ready was not seen rising at both clk edges");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
