// Baolift control logic

module baolift_ctrl (
    input  logic clk,
    input  logic en,
    input  logic up,
    output logic run,
    output logic ready
);

    logic       en_meta;
    logic       down_rise;
    logic       down_fall;

    // Synchronise en, cleared at once by en low
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            en_meta <= 1'b0;
            run     <= 1'b0;
        end else begin
            en_meta <= 1'b1;
            run     <= en_meta;
        end
    end

    // Hold the first down decision after run, at either clock edge
    // The comparator decides at both edges and its latch keeps the decision only until
    // the next edge, so each edge's decision is read at the edge after it.
    always_ff @(posedge clk or negedge en) begin
        if (!en)
            down_rise <= 1'b0;
        else if (run && !up)
            down_rise <= 1'b1;
    end

    always_ff @(negedge clk or negedge en) begin
        if (!en)
            down_fall <= 1'b0;
        else if (run && !up)
            down_fall <= 1'b1;
    end

    assign ready = down_rise | down_fall;

endmodule
