// ----------------------------------------------------------------------------
// gain_tb.sv   Conversion period and gain of the model
// ----------------------------------------------------------------------------

`timescale 1s / 1fs

module gain_tb;

`include "model_parameters.svh"

    localparam int  PERIODS    = 2;
    localparam real HOLD       = 1e-6;
    localparam real TIMEOUT    = 20e-3;
    localparam int  RESET_CODE = 8;

    real        current = 0.0;
    int         points  = 0;
    int         code    = RESET_CODE;
    logic [3:0] trim;
    logic       rst_n;
    logic       rst;
    logic       event_out;
    logic       data;
    logic       ring_en;
    logic       clk;

    piatik_model #(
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
        .LEAKAGE       (LEAKAGE),
        .PERIOD        (PERIOD),
        .FIRST_EDGE    (FIRST_EDGE)
    ) dut (
        .current   (current),
        .trim      (trim),
        .tx_en     (1'b1),
        .addr      (3'd5),
        .frame     (1'b0),
        .rst_n     (rst_n),
        .rst       (rst),
        .event_out (event_out),
        .data      (data),
        .ring_en   (ring_en),
        .clk       (clk)
    );

    // The caller must see a run without events as failed, so this bench ends
    // with a non-zero exit through $fatal.
    task automatic await_event(input real amps);
        bit seen = 1'b0;
        fork
            begin
                @(posedge event_out);
                seen = 1'b1;
            end
            #(TIMEOUT);
        join_any
        disable fork;
        if (!seen)
            $fatal(1, "no conversion event within %0g s at current_na=%.3f", TIMEOUT, amps * 1e9);
    endtask

    // whole periods after the first event from a power-on hold
    task automatic measure(input real amps);
        real first;
        real period;

        rst_n   = 1'b0;
        current = amps;
        #(HOLD) rst_n = 1'b1;

        await_event(amps);
        first = $realtime;
        repeat (PERIODS)
            await_event(amps);
        period = ($realtime - first) / PERIODS;

        $display("point current_na=%.3f period_us=%.6f gain_khz_per_na=%.6f code=%0d",
                 amps * 1e9, period * 1e6, 1e-3 / period / (amps * 1e9), trim);
    endtask

    initial begin
        string listing;
        int    file;
        real   amps;

        void'($value$plusargs("code=%d", code));
        if (code < 0 || code > 15)
            $fatal(1, "trim code %0d outside 0 to 15", code);
        trim = code[3:0];

        if ($value$plusargs("currents=%s", listing)) begin
            file = $fopen(listing, "r");
            if (file == 0)
                $fatal(1, "cannot read the current list %s", listing);
            while ($fscanf(file, "%g", amps) == 1) begin
                measure(amps);
                points++;
            end
            $fclose(file);
        end else if ($value$plusargs("current=%g", amps)) begin
            measure(amps);
            points++;
        end

        if (points == 0)
            $fatal(1, "no currents given: +currents=<file> or +current=<amperes>");
        $finish;
    end

endmodule
