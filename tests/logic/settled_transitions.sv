//-----------------------------------------------------------------------
// settled_transitions.sv
// Counts the changes of a signal that last
//-----------------------------------------------------------------------

`timescale 1ns / 1ps

// A change is counted once the signal has held its new value for 1 ps, so
// zero-width steps between two inputs that change in the same time step
// are not counted.
module settled_transitions (
    input logic signal
);

    int   count = 0;
    logic last  = 1'bx;

    always @(signal) begin
        #0.001;
        if (signal !== last) begin
            count++;
            last = signal;
        end
    end

    task automatic clear();
        count = 0;
    endtask

endmodule
