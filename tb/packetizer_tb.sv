// ----------------------------------------------------------------------------
// packetizer_tb.sv   Self-checking packetizer testbench
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module packetizer_tb;

    localparam real HALF_PERIOD = 500.0;   // 1 MHz ring
    localparam real RING_DELAY  = 200.0;   // enable to first clk rise, less than half a period
    localparam real PULSE       = 1000.0;  // one-shot reset pulse
    localparam real SPACING     = 25000.0; // shortest conversion period

    logic       clk     = 1'b0;
    logic       start;
    logic       tx_en   = 1'b0;
    logic [2:0] addr    = 3'd0;
    logic       rst_n;
    logic       data;
    logic       ring_en;

    packetizer dut (
        .clk     (clk),
        .start   (start),
        .tx_en   (tx_en),
        .addr    (addr),
        .rst_n   (rst_n),
        .data    (data),
        .ring_en (ring_en)
    );

    int         failures        = 0;
    int         unknown_outputs = 0;
    bit         reset_seen      = 1'b0;
    int         rises           = 0;
    logic [4:0] bits;

    // gated ring model
    // A disabled ring idles with clk low. An enable that falls while clk is
    // high lets the half cycle finish, as the gated ring does.
    always begin
        wait (ring_en === 1'b1);
        #(RING_DELAY) clk = 1'b1;
        #(HALF_PERIOD) clk = 1'b0;
        while (ring_en === 1'b1) begin
            #(HALF_PERIOD) clk = 1'b1;
            #(HALF_PERIOD) clk = 1'b0;
        end
    end

    // bit capture, sampled mid-bit
    always @(posedge clk) begin
        rises = rises + 1;
        #(HALF_PERIOD / 2) bits = {bits[3:0], data};
    end

    // unknown outputs after reset
    always @(data or ring_en or posedge reset_seen) begin
        if (reset_seen && ($isunknown(data) || $isunknown(ring_en))) begin
            unknown_outputs = unknown_outputs + 1;
            $display("%t  unknown output: data=%b ring_en=%b", $realtime, data, ring_en);
        end
    end

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures = failures + 1;
            $display("%t  FAIL  %s", $realtime, message);
        end
    endtask

    task automatic pulse_start();
        start = 1'b1;
        #(PULSE) start = 1'b0;
    endtask

    // one event and the packet it must or must not send
    task automatic event_packet(input bit expect_packet, input logic [2:0] address,
                                input string name);
        addr  = address;
        rises = 0;
        bits  = 'x;
        fork
            pulse_start();
            begin
                #20;
                check(ring_en === expect_packet, {name, ": ring_en after start"});
            end
        join
        #(10 * HALF_PERIOD + 2000.0);
        if (expect_packet) begin
            check(rises == 5, $sformatf("%s: %0d clk rises, 5 expected", name, rises));
            check(bits === {1'b1, address, 1'b0},
                  $sformatf("%s: bits %b, %b expected", name, bits, {1'b1, address, 1'b0}));
        end else
            check(rises == 0, $sformatf("%s: %0d clk rises, none expected", name, rises));
        check(ring_en === 1'b0, {name, ": ring_en low after the packet"});
        check(data === 1'b0, {name, ": data low after the packet"});
        #(SPACING);
    endtask

    initial begin
        // power-on reset, start held high by the integrator reset
        // Both begin unknown, so that the flip-flops see real edges.
        rst_n = 1'b0;
        #1 start = 1'b1;
        #100;
        check(data === 1'b0 && ring_en === 1'b0, "outputs cleared by rst_n");
        reset_seen = 1'b1;
        tx_en = 1'b1;
        addr  = 3'd5;
        #1000;

        // rst_n released under a high start
        rises = 0;
        rst_n = 1'b1;
        #(20 * HALF_PERIOD);
        check(ring_en === 1'b0 && rises == 0, "release of rst_n with start high sent a packet");
        start = 1'b0;
        #(SPACING);

        // every address
        for (int address = 0; address < 8; address++)
            event_packet(1'b1, address[2:0], $sformatf("address %0d", address));

        // tx_en low at the event
        tx_en = 1'b0;
        #1000;
        event_packet(1'b0, 3'd5, "tx_en low");

        // tx_en rising while start is high must not count
        fork
            pulse_start();
            #(PULSE / 2) tx_en = 1'b1;
        join
        #(10 * HALF_PERIOD);
        check(ring_en === 1'b0, "tx_en rising during start sent a packet");
        #(SPACING);
        event_packet(1'b1, 3'd5, "tx_en back high");

        // tx_en falling mid-packet
        addr  = 3'd6;
        rises = 0;
        bits  = 'x;
        fork
            pulse_start();
            #(RING_DELAY + 3 * HALF_PERIOD) tx_en = 1'b0;
        join
        #(10 * HALF_PERIOD + 2000.0);
        check(rises == 5, "tx_en falling mid-packet: packet cut short");
        check(bits === 5'b11100, $sformatf("tx_en falling mid-packet: bits %b", bits));
        check(ring_en === 1'b0, "tx_en falling mid-packet: ring_en left high");
        tx_en = 1'b1;
        #(SPACING);

        // event while busy
        addr  = 3'd3;
        rises = 0;
        bits  = 'x;
        pulse_start();
        #(RING_DELAY + HALF_PERIOD);
        pulse_start();
        #(10 * HALF_PERIOD + 2000.0);
        check(rises == 5, $sformatf("event while busy: %0d clk rises", rises));
        check(bits === 5'b10110, $sformatf("event while busy: bits %b", bits));
        check(ring_en === 1'b0, "event while busy: ring_en left high");
        #(SPACING);
        event_packet(1'b1, 3'd3, "after the event while busy");

        // stray clk edges while idle, as a stopping ring may leave
        rises = 0;
        repeat (3) begin
            #(HALF_PERIOD) clk = 1'b1;
            #(HALF_PERIOD) clk = 1'b0;
        end
        check(data === 1'b0 && ring_en === 1'b0, "stray clk edges while idle moved the outputs");
        #(SPACING);
        event_packet(1'b1, 3'd1, "after stray clk edges");

        // rst_n low mid-packet
        addr  = 3'd7;
        fork
            pulse_start();
            #(RING_DELAY + 2 * HALF_PERIOD) rst_n = 1'b0;
        join
        #10;
        check(data === 1'b0 && ring_en === 1'b0, "rst_n low mid-packet: outputs not cleared");
        start = 1'b1;
        #1000;
        rises = 0;
        rst_n = 1'b1;
        #(20 * HALF_PERIOD);
        check(ring_en === 1'b0 && rises == 0, "second release of rst_n with start high");
        start = 1'b0;
        #(SPACING);
        event_packet(1'b1, 3'd2, "after reset mid-packet");

        check(unknown_outputs == 0, "unknown outputs after reset");
        // The counts are the bench's figures; a failed check is reported
        // by them, so the run itself still ends normally.
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
