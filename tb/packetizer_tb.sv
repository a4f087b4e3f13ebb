// ----------------------------------------------------------------------------
// packetizer_tb.sv   Self-checking packetizer testbench around the model
// ----------------------------------------------------------------------------

`timescale 1s / 1fs

module packetizer_case #(
    parameter real PERIOD  = 1.05e-6,
    parameter real CURRENT = 3e-9
);

    // converter, typical
    localparam real CAPACITANCE   = 229e-15;
    localparam real START_LEVEL   = -4.4e-3;
    localparam real TRIP_LEVEL    = 0.5975;
    localparam real HYSTERESIS    = 12.2e-3;
    localparam real SLOPE_SLOW    = 4.36e3;
    localparam real SLOPE_FAST    = 2.18e4;
    localparam real DELAY_SLOW    = 1.23e-6;
    localparam real DELAY_FAST    = 0.80e-6;
    localparam real FALL_DELAY    = 135e-9;
    localparam real ONESHOT_DELAY = 0.5e-9;
    localparam real EXTENSION     = 386e-9;
    localparam real LEAKAGE       = 0.63e-12;
    localparam real FIRST_EDGE    = 0.45 * PERIOD;

    // bench timing
    localparam real RAMP       = CAPACITANCE * (TRIP_LEVEL - START_LEVEL) / (CURRENT - LEAKAGE);
    localparam real TIMEOUT    = 2.0 * RAMP + 10e-6;
    localparam real PACKET     = FIRST_EDGE + 11.0 * PERIOD + 1e-6;
    localparam real MID_PACKET = FIRST_EDGE + 1.5 * PERIOD;

    // A current burst of 100 nA trips the converter again about 2 us after
    // an event, well inside the packet at either ring period.
    localparam real BURST = 100e-9;

    real        current = CURRENT;
    logic       tx_en   = 1'b1;
    logic [2:0] addr    = 3'd5;
    logic       frame   = 1'b0;
    logic       rst_n;
    logic       rst;
    logic       event_out;
    logic       data;
    logic       ring_en;
    logic       clk;

    piatik_model #(
        .CAPACITANCE   (CAPACITANCE),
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
        .trim      (4'd8),
        .tx_en     (tx_en),
        .addr      (addr),
        .frame     (frame),
        .rst_n     (rst_n),
        .rst       (rst),
        .event_out (event_out),
        .data      (data),
        .ring_en   (ring_en),
        .clk       (clk)
    );

    int         failures        = 0;
    int         unknown_outputs = 0;
    bit         done            = 1'b0;
    bit         reset_seen      = 1'b0;
    bit         stray           = 1'b0;

    bit         sending         = 1'b0;
    bit         decoding        = 1'b0;
    logic [10:0] expected;
    logic [10:0] received;
    int          length;
    int          rises           = 0;

    int         events          = 0;
    int         trips           = 0;
    int         accepted        = 0;
    int         enables         = 0;
    int         packets         = 0;
    int         silences        = 0;
    int         busy_events     = 0;
    int         aborted         = 0;

    // data after clk rises 1 to 11 of an FM0 packet: the header, A2, A1, A0
    // and the dummy 1 as half symbols, the level changing at every symbol
    // boundary and in the middle of a 0, then idle
    function automatic logic [10:0] fm0_levels(input logic [2:0] address);
        logic [4:0] symbols = {1'b1, address, 1'b1};
        logic       level   = 1'b0;
        logic [10:0] levels = '0;
        for (int index = 4; index >= 0; index--) begin
            level  = !level;
            levels = {levels[9:0], level};
            if (!symbols[index])
                level = !level;
            levels = {levels[9:0], level};
        end
        return {levels[9:0], 1'b0};
    endfunction

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("%12.3f us  %m  FAIL  %s", $realtime * 1e6, message);
        end
    endtask

    // ------------------------------------------------------------------------
    // Scoreboard
    // ------------------------------------------------------------------------

    // expected traffic
    // An event sends a packet when tx_en is high and no packet is under way,
    // and nothing otherwise. addr and frame are steady from the event to the
    // first clk rise, where the packetizer samples them.
    always @(posedge event_out) begin
        events++;
        if (sending)
            busy_events++;
        else if (tx_en === 1'b1) begin
            sending  = 1'b1;
            decoding = 1'b1;
            length   = frame ? 11 : 5;
            expected = frame ? fm0_levels(addr) : {6'b0, 1'b1, addr, 1'b0};
            received = '0;
            rises    = 0;
            accepted++;
        end else
            silences++;
    end

    // packet decoding
    // The busy period ends at clk rise 5, or 11 in FM0, and data is sampled
    // at every clk fall, half a clock period after it changed.
    always @(posedge clk)
        if (!stray) begin
            check(sending, "clk rise with no packet due");
            rises++;
            if (rises == length)
                sending = 1'b0;
        end

    always @(negedge clk)
        if (!stray && decoding) begin
            received = {received[9:0], data};
            if (rises == length) begin
                check(received === expected, $sformatf("%s packet: data %b, %b expected",
                                                       length == 11 ? "FM0" : "specification",
                                                       received, expected));
                check(ring_en === 1'b0, $sformatf("ring_en still high after clk rise %0d", length));
                packets++;
                decoding = 1'b0;
            end
        end

    always @(negedge rst_n)
        if (decoding) begin
            aborted++;
            sending  = 1'b0;
            decoding = 1'b0;
        end

    always @(posedge data)
        if (reset_seen && !decoding)
            check(1'b0, "data rose with no packet due");

    always @(posedge ring_en)
        if (reset_seen)
            enables++;

    always @(posedge dut.converter.compare)
        if (rst_n === 1'b1)
            trips++;

    // unknown outputs after reset
    always @(data or ring_en or posedge reset_seen)
        if (reset_seen && ($isunknown(data) || $isunknown(ring_en))) begin
            unknown_outputs++;
            $display("%12.3f us  %m  unknown output: data=%b ring_en=%b", $realtime * 1e6, data, ring_en);
        end

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    task automatic await_event(input string name);
        bit seen = 1'b0;
        fork
            begin
                @(posedge event_out);
                seen = 1'b1;
            end
            #(TIMEOUT);
        join_any
        disable fork;
        check(seen, {name, ": no conversion event"});
    endtask

    task automatic settled(input string name);
        check(!decoding, $sformatf("%s: packet unfinished after %0d clk rises", name, rises));
        check(data === 1'b0 && ring_en === 1'b0, {name, ": outputs not idle after the packet"});
        sending  = 1'b0;
        decoding = 1'b0;
    endtask

    // one event, and the packet or silence it must give
    task automatic conversion(input logic enable, input logic [2:0] address, input string name,
                              input logic code = 1'b0);
        int sent  = packets;
        int quiet = silences;
        tx_en = enable;
        addr  = address;
        frame = code;
        await_event(name);
        #(PACKET);
        settled(name);
        if (enable)
            check(packets == sent + 1, {name, ": no packet"});
        else
            check(silences == quiet + 1, {name, ": event not silent"});
    endtask

    // a release of rst_n, which must send nothing
    task automatic release_reset(input string name);
        int earlier = events;
        rst_n = 1'b1;
        #(EXTENSION + PACKET);
        check(events == earlier && enables == accepted && ring_en === 1'b0, {name, " sent a packet"});
    endtask

    initial begin
        int address;

        // power-on hold
        // rst_n starts unknown, so that the flip-flops see a real edge.
        #(1e-9) rst_n = 1'b0;
        #(100e-9);
        check(data === 1'b0 && ring_en === 1'b0 && event_out === 1'b0, "outputs cleared by rst_n");
        reset_seen = 1'b1;
        #(1e-6);
        release_reset("release of rst_n under a high rst");

        // every address in both codes
        for (address = 0; address < 8; address++)
            conversion(1'b1, address[2:0], $sformatf("address %0d", address));
        for (address = 0; address < 8; address++)
            conversion(1'b1, address[2:0], $sformatf("FM0 address %0d", address), 1'b1);

        // frame changed mid-packet, which takes effect at the next packet
        frame = 1'b0;
        addr  = 3'd2;
        await_event("frame rising mid-packet");
        #(MID_PACKET) frame = 1'b1;
        #(PACKET);
        settled("frame rising mid-packet");
        conversion(1'b1, 3'd2, "FM0 after frame rose", 1'b1);
        await_event("frame falling mid-packet");
        #(MID_PACKET) frame = 1'b0;
        #(PACKET);
        settled("frame falling mid-packet");
        conversion(1'b1, 3'd2, "specification frame after frame fell");

        // tx_en low at the event
        conversion(1'b0, 3'd5, "tx_en low");

        // tx_en rising while rst is high must not count
        await_event("tx_en rising during rst");
        #(EXTENSION / 2.0) tx_en = 1'b1;
        check(rst === 1'b1, "tx_en rising during rst: rst already low");
        #(PACKET);
        settled("tx_en rising during rst");
        conversion(1'b1, 3'd5, "tx_en back high");

        // tx_en falling mid-packet, then low at the next event
        addr = 3'd6;
        await_event("tx_en falling mid-packet");
        #(MID_PACKET) tx_en = 1'b0;
        #(PACKET);
        settled("tx_en falling mid-packet");
        conversion(1'b0, 3'd6, "tx_en low after the packet");

        // event while busy
        tx_en = 1'b1;
        addr  = 3'd3;
        await_event("current burst");
        current = BURST;
        await_event("event while busy");
        current = CURRENT;
        check(busy_events == 1, "event while busy: it came after the packet");
        #(PACKET);
        settled("event while busy");
        conversion(1'b1, 3'd3, "after the event while busy");

        // stray clk edges while idle, as a stopping ring may leave
        stray = 1'b1;
        repeat (3) begin
            force dut.clk = 1'b1;
            #(PERIOD / 2.0) force dut.clk = 1'b0;
            #(PERIOD / 2.0);
        end
        release dut.clk;
        stray = 1'b0;
        check(data === 1'b0 && ring_en === 1'b0 && enables == accepted,
              "stray clk edges while idle moved the outputs");
        conversion(1'b1, 3'd1, "after stray clk edges");

        // rst_n low mid-packet, in FM0
        addr  = 3'd7;
        frame = 1'b1;
        await_event("rst_n low mid-packet");
        #(MID_PACKET) rst_n = 1'b0;
        #(10e-9);
        check(data === 1'b0 && ring_en === 1'b0, "rst_n low mid-packet: outputs not cleared");
        check(rst === 1'b1, "rst_n low mid-packet: rst not held");
        #(2e-6);
        release_reset("release of rst_n after a packet was cut");
        conversion(1'b1, 3'd2, "after reset mid-packet");
        conversion(1'b1, 3'd6, "FM0 after reset mid-packet", 1'b1);

        // rst_n low before clk rise 1, while rst is still high
        addr = 3'd4;
        await_event("rst_n low before the first bit");
        #(FIRST_EDGE / 2.0) rst_n = 1'b0;
        #(10e-9);
        check(data === 1'b0 && ring_en === 1'b0, "rst_n low before the first bit: outputs not cleared");
        #(2e-6);
        release_reset("release of rst_n before the first bit");
        conversion(1'b1, 3'd4, "after reset before the first bit");

        // rst_n low during a ramp
        rst_n = 1'b0;
        #(2e-6);
        release_reset("release of rst_n during a ramp");
        conversion(1'b1, 3'd0, "after reset during a ramp");

        // tallies
        check(aborted == 2, $sformatf("%0d packets cut by rst_n, 2 expected", aborted));
        check(events == trips, $sformatf("%0d events for %0d comparator trips", events, trips));
        check(enables == accepted, $sformatf("ring enabled %0d times for %0d packets", enables, accepted));
        done = 1'b1;
    end

endmodule

module packetizer_tb;

    localparam real WATCHDOG = 20e-3;

    packetizer_case #(.PERIOD(0.75e-6), .CURRENT(1e-9)) fast_ring_low_current  ();
    packetizer_case #(.PERIOD(0.75e-6), .CURRENT(5e-9)) fast_ring_high_current ();
    packetizer_case #(.PERIOD(1.35e-6), .CURRENT(1e-9)) slow_ring_low_current  ();
    packetizer_case #(.PERIOD(1.35e-6), .CURRENT(5e-9)) slow_ring_high_current ();

    string netlist = "rtl";
    int    failures;
    int    unknown_outputs;
    bit    finished;

    // The run reports its counts under its own label, and the Makefile adds
    // those of the RTL and mapped runs into the bench's figures.
    initial begin
        void'($value$plusargs("netlist=%s", netlist));
        fork
            wait (fast_ring_low_current.done && fast_ring_high_current.done &&
                  slow_ring_low_current.done && slow_ring_high_current.done);
            #(WATCHDOG);
        join_any
        disable fork;

        finished = fast_ring_low_current.done && fast_ring_high_current.done &&
                   slow_ring_low_current.done && slow_ring_high_current.done;
        failures = fast_ring_low_current.failures + fast_ring_high_current.failures +
                   slow_ring_low_current.failures + slow_ring_high_current.failures;
        unknown_outputs = fast_ring_low_current.unknown_outputs + fast_ring_high_current.unknown_outputs +
                          slow_ring_low_current.unknown_outputs + slow_ring_high_current.unknown_outputs;
        if (!finished) begin
            failures++;
            $display("%12.3f us  FAIL  cases unfinished at the watchdog", $realtime * 1e6);
        end

        $display("%s run: %0d failed checks, %0d unknown outputs", netlist, failures, unknown_outputs);
        $finish;
    end

endmodule
