// ----------------------------------------------------------------------------
// converter.sv   Real-number model of the current-to-frequency converter
// ----------------------------------------------------------------------------

`timescale 1s / 1fs

module converter #(
    parameter real CAPACITANCE   = 229e-15,
    parameter real TRIM_STEP     = 6.15e-15,
    parameter real START_LEVEL   = -4.4e-3,
    parameter real TRIP_LEVEL    = 0.5975,
    parameter real HYSTERESIS    = 12.2e-3,
    parameter real SLOPE_SLOW    = 4.36e3,
    parameter real SLOPE_FAST    = 2.18e4,
    parameter real DELAY_SLOW    = 1.23e-6,
    parameter real DELAY_FAST    = 0.80e-6,
    parameter real FALL_DELAY    = 135e-9,
    parameter real ONESHOT_DELAY = 0.5e-9,
    parameter real EXTENSION     = 386e-9,
    parameter real LEAKAGE       = 0.63e-12
) (
    input  real        current,
    input  logic [3:0] trim,
    input  logic       rst_n,
    output logic       rst
);

    // The step only refreshes vint for probing and finds the crossing, whose
    // instant is interpolated. It must stay below the shortest comparator
    // delay, because the rise is scheduled from that instant.
    localparam real STEP = 20e-9;

    // comparator delay, A + B / slope through the two measured points
    localparam real DELAY_B = (DELAY_SLOW - DELAY_FAST) / (1.0 / SLOPE_SLOW - 1.0 / SLOPE_FAST);
    localparam real DELAY_A = DELAY_FAST - DELAY_B / SLOPE_FAST;

    // trim code at which CAPACITANCE is measured
    localparam int RESET_CODE = 8;

    real  vint    = START_LEVEL;
    real  slope   = 0.0;
    real  updated = 0.0;
    logic held    = 1'b1;
    logic compare = 1'b0;
    real  rise_delay;
    event trip;

    function automatic real delay(input real ramp);
        return DELAY_A + DELAY_B / ramp;
    endfunction

    function automatic real capacitance(input logic [3:0] code);
        return CAPACITANCE + (real'(code) - RESET_CODE) * TRIM_STEP;
    endfunction

    // ------------------------------------------------------------------------
    // Integrator
    // ------------------------------------------------------------------------

    // capacitance(trim) dvint/dt = current - LEAKAGE, or vint = START_LEVEL
    // while rst is high. slope and held stand for the interval since updated,
    // and every change of current, trim or rst ends an interval, which keeps
    // the ramp exact between steps.
    task automatic advance();
        real now      = $realtime;
        real previous = vint;
        real crossing;

        if (!held)
            vint = vint + slope * (now - updated);

        // crossing instant, back from this update along the ramp
        if (!held && previous < TRIP_LEVEL && vint >= TRIP_LEVEL) begin
            crossing   = now - (vint - TRIP_LEVEL) / slope;
            rise_delay = crossing + delay(slope) - now;
            // Clamp at zero, as a fitted A below zero gives negative delays on steep ramps.
            if (rise_delay < 0.0)
                rise_delay = 0.0;
            -> trip;
        end

        held = (rst !== 1'b0);
        if (held)
            vint = START_LEVEL;
        slope   = (current - LEAKAGE) / capacitance(trim);
        updated = now;
    endtask

    always #(STEP) advance();

    always @(rst or current or trim) advance();

    // ------------------------------------------------------------------------
    // Comparator
    // ------------------------------------------------------------------------

    always @(trip) begin
        #(rise_delay) compare = 1'b1;
        wait (vint < TRIP_LEVEL - HYSTERESIS);
        #(FALL_DELAY) compare = 1'b0;
    end

    // ------------------------------------------------------------------------
    // One-shot
    // ------------------------------------------------------------------------

    // rst_n low restarts the one-shot in its power-on hold, which ends one
    // extension after rst_n rises.
    always begin : one_shot
        rst = 1'b1;
        wait (rst_n === 1'b1);
        #(EXTENSION) rst = 1'b0;
        forever begin
            @(posedge compare) #(ONESHOT_DELAY) rst = 1'b1;
            @(negedge compare) #(EXTENSION) rst = 1'b0;
        end
    end

    always @(negedge rst_n) disable one_shot;

endmodule
