//-----------------------------------------------------------------------
// pump_ctrl_reset_tb.sv
// Unknown outputs of pump_ctrl after reset
//-----------------------------------------------------------------------

`timescale 1ns / 1ps

module pump_ctrl_reset_tb;

    localparam int CASES = 3;

    // ------------------------------------------------------------ stimulus
    // Each case leaves reset its own way: en rising, dis falling, and en
    // rising while dis is still high.
    logic             clk, want;
    logic [CASES-1:0] en, dis;

    // Every input is driven at time 0, by nonblocking assignments so that
    // run falls after the flop processes of the RTL wait on it. With
    // declaration initializers run is low before any process starts, and
    // the RTL's edge-triggered reset never fires (design note 3.10).
    initial begin
        clk  <= 1'b0;
        want <= 1'b0;
        en   <= 3'b010;
        dis  <= 3'b110;
    end

    supply1 vdd;
    supply0 vss;

    wire [CASES-1:0] pclk, park, run, ready;

    for (genvar index = 0; index < CASES; index++) begin : cases
        pump_ctrl dut (
            .clk   (clk),
            .en    (en[index]),
            .dis   (dis[index]),
            .want  (want),
            .pclk  (pclk[index]),
            .park  (park[index]),
            .run   (run[index]),
            .ready (ready[index]),
            .vdd   (vdd),
            .vss   (vss)
        );
    end

    always #25 clk = !clk;

    initial begin
        #300 en[2]  = 1'b1;
        #200 en[0]  = 1'b1;
             dis[1] = 1'b0;
             dis[2] = 1'b0;
    end

    // want stays low while parked, as the comparator holds it, then runs
    // bursts and skips of unequal lengths.
    initial begin
        #612.3;
        repeat (12) begin
            want = 1'b1;
            #137.1;
            want = 1'b0;
            #88.4;
        end
    end

    // ------------------------------------------------------------ sampling
    int unknown_outputs = 0;
    int samples         = 0;

    task automatic sample();
        logic [4*CASES-1:0] outputs;
        outputs = {pclk, park, run, ready};
        for (int bit_index = 0; bit_index < 4 * CASES; bit_index++) begin
            samples++;
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                unknown_outputs++;
                $display("note: output bit %0d of {pclk, park, run, ready} is %b at %0.1f ns",
                         bit_index, outputs[bit_index], $realtime);
            end
        end
    endtask

    realtime moments [10] = '{2.0, 10.0, 60.0, 290.0, 310.0, 499.0, 502.0, 520.0, 600.0, 610.0};

    initial begin
        foreach (moments[i]) begin
            #(moments[i] - $realtime);
            sample();
        end
        repeat (60) begin
            #43.7;
            sample();
        end
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
