//-----------------------------------------------------------------------
// pump_ctrl.sv
// Park, skip gate and ready flag of the pump
//-----------------------------------------------------------------------

module pump_ctrl (
    input  logic clk,
    input  logic en,
    input  logic dis,
    input  logic want,
    output logic pclk,
    output logic park,
    output logic run,
    output logic ready,
    inout  wire  vdd,
    inout  wire  vss
);

    logic gated_clk;
    logic rise_phase;
    logic fall_phase;

    // ------------------------------------------------------------ park
    assign park = !en || dis;
    assign run  = !park;

    // The clock stops at this gate while parked, so no flop toggles in shutdown.
    assign gated_clk = clk && run;

    // ------------------------------------------------------------ skip gate
    // want goes straight to the flops with no synchroniser. It comes from a
    // continuous-time comparator, and a synchroniser would add half a clock
    // period to the regulation loop delay. A late resolve only delays a pclk
    // edge, because pclk is the XOR of two flops that each change at their own edge.
    always_ff @(posedge gated_clk or negedge run) begin
        if (!run)
            rise_phase <= 1'b0;
        else if (want)
            rise_phase <= !fall_phase;
    end

    always_ff @(negedge gated_clk or negedge run) begin
        if (!run)
            fall_phase <= 1'b0;
        else if (want)
            fall_phase <= rise_phase;
    end

    assign pclk = rise_phase ^ fall_phase;

    // ------------------------------------------------------------ ready flag
    // The comparator holds want low while stopped and raises it as soon as it
    // runs, so the first falling edge of want after run rises is the first
    // time VHV reaches the upper threshold.
    always_ff @(negedge want or negedge run) begin
        if (!run)
            ready <= 1'b0;
        else
            ready <= 1'b1;
    end

endmodule
