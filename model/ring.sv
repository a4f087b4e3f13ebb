// ----------------------------------------------------------------------------
// ring.sv   Model of the gated current-starved ring oscillator
// ----------------------------------------------------------------------------

`timescale 1s / 1fs

module ring #(
    parameter real PERIOD     = 1.05e-6,
    parameter real FIRST_EDGE = 0.47e-6
) (
    input  logic en,
    output logic clk
);

    real interval;

    initial clk = 1'b0;

    // The stages run while en or clk is high. An en that falls while clk is
    // low stops the ring at once, and one that falls while clk is high lets
    // the pulse finish, so the last pulse is never cut short.
    always begin : oscillation
        wait (en === 1'b1);
        interval = FIRST_EDGE;
        while (en === 1'b1) begin
            fork
                #(interval);
                @(negedge en);
            join_any
            disable fork;

            if (en === 1'b1) begin
                clk = 1'b1;
                #(PERIOD / 2.0) clk = 1'b0;
                interval = PERIOD / 2.0;
            end
        end
    end

endmodule
