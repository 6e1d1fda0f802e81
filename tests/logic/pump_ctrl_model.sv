//-----------------------------------------------------------------------
// pump_ctrl_model.sv
// Edge-level reference model of pump_ctrl
//-----------------------------------------------------------------------

`timescale 1ns / 1ps

module pump_ctrl_model #(
    parameter realtime WINDOW = 1.0
) (
    input  logic clk,
    input  logic en,
    input  logic dis,
    input  logic want,
    output logic park,
    output logic run,
    output logic pclk,
    output logic ready,
    output logic either,
    output logic pclk_other
);

    logic    clk_last    = 1'b0;
    logic    want_last   = 1'b0;
    logic    held        = 1'b0;
    logic    edge_level  = 1'b0;
    logic    edge_taken  = 1'b0;
    realtime edge_time   = -1.0e9;
    realtime want_time   = -1.0e9;
    int      excused     = 0;

    initial begin
        pclk       = 1'b0;
        ready      = 1'b0;
        either     = 1'b0;
        pclk_other = 1'b0;
    end

    // ------------------------------------------------------------ park
    assign park = !en || dis;
    assign run  = !park;

    // ------------------------------------------------------------ skip gate and ready
    // pclk takes the level of clk at each clk edge that finds want high, and
    // keeps its level at every other edge. A want edge closer than WINDOW to
    // a clk edge lets that edge go either way, and the testbench resolves it
    // with adopt() from the output it sees after the edge.
    // The block reads en and dis itself, because run may not have followed
    // them yet in this time step.
    always @(clk or en or dis or want) begin
        if (!en || dis) begin
            pclk       = 1'b0;
            ready      = 1'b0;
            either     = 1'b0;
            edge_taken = 1'b0;
        end else begin
            if (want !== want_last) begin
                if (want_last === 1'b1 && want === 1'b0)
                    ready = 1'b1;
                if (edge_taken && $realtime - edge_time < WINDOW)
                    allow_both();
                want_time = $realtime;
            end
            if (clk !== clk_last) begin
                held       = pclk;
                edge_level = clk;
                edge_time  = $realtime;
                edge_taken = 1'b1;
                if (want)
                    pclk = clk;
                if ($realtime - want_time < WINDOW)
                    allow_both();
            end
        end
        clk_last  = clk;
        want_last = want;
    end

    task automatic allow_both();
        if (held !== edge_level && !either) begin
            either     = 1'b1;
            pclk_other = (pclk === held) ? edge_level : held;
            excused++;
        end
    endtask

    // Take the outcome of an edge that could go either way.
    task automatic adopt(input logic value);
        pclk   = value;
        either = 1'b0;
    endtask

endmodule
