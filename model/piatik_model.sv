// ----------------------------------------------------------------------------
// piatik_model.sv   Real-number model of the whole uplink macro
// ----------------------------------------------------------------------------

`timescale 1s / 1fs

module piatik_model #(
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
    parameter real LEAKAGE       = 0.63e-12,
    parameter real PERIOD        = 1.05e-6,
    parameter real FIRST_EDGE    = 0.47e-6
) (
    input  real        current,
    input  logic [3:0] trim,
    input  logic       tx_en,
    input  logic [2:0] addr,
    input  logic       frame,
    input  logic       rst_n,
    output logic       rst,
    output logic       event_out,
    output logic       data,
    output logic       ring_en,
    output logic       clk
);

    localparam real GATE_DELAY = 100e-12;

    logic armed;

    converter #(
        .CAPACITANCE   (CAPACITANCE),
        .TRIM_STEP     (TRIM_STEP),
        .START_LEVEL   (START_LEVEL),
        .TRIP_LEVEL    (TRIP_LEVEL),
        .HYSTERESIS    (HYSTERESIS),
        .SLOPE_SLOW    (SLOPE_SLOW),
        .SLOPE_FAST    (SLOPE_FAST),
        .DELAY_SLOW    (DELAY_SLOW),
        .DELAY_FAST    (DELAY_FAST),
        .FALL_DELAY    (FALL_DELAY),
        .ONESHOT_DELAY (ONESHOT_DELAY),
        .EXTENSION     (EXTENSION),
        .LEAKAGE       (LEAKAGE)
    ) converter (
        .current (current),
        .trim    (trim),
        .rst_n   (rst_n),
        .rst     (rst)
    );

    // event qualifier
    // The AND gate's own delay is kept. It is inertial, so it also swallows
    // the zero-time overlap of rst rising and armed clearing when rst_n falls.
    always_ff @(negedge rst or negedge rst_n)
        if (!rst_n)
            armed <= 1'b0;
        else
            armed <= 1'b1;

    assign #(GATE_DELAY) event_out = rst & armed;

    packetizer packetizer (
        .clk     (clk),
        .start   (rst),
        .tx_en   (tx_en),
        .addr    (addr),
        .frame   (frame),
        .rst_n   (rst_n),
        .data    (data),
        .ring_en (ring_en)
    );

    ring #(
        .PERIOD     (PERIOD),
        .FIRST_EDGE (FIRST_EDGE)
    ) ring (
        .en  (ring_en),
        .clk (clk)
    );

endmodule
