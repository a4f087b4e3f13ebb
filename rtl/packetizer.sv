// ----------------------------------------------------------------------------
// packetizer.sv   Event-driven OOK and FM0 packet serializer
// ----------------------------------------------------------------------------

module packetizer (
    input  logic       clk,
    input  logic       start,
    input  logic       tx_en,
    input  logic [2:0] addr,
    input  logic       frame,
    input  logic       rst_n,
    output logic       data,
    output logic       ring_en
);

    logic       request;
    logic       acknowledge;
    logic       busy;
    logic       line;
    logic [3:0] bits;
    logic       symbol;
    logic       fm0;
    logic       half;
    logic       load;
    logic       frame_end;

    // Toggle handshake between the event and ring clock domains.
    // Only one of the two flip-flops changes at a time, so the XOR
    // that enables the ring cannot glitch.
    assign busy    = request ^ acknowledge;
    assign ring_en = busy;

    // event domain
    // The request flip-flop is edge-triggered because start is high while
    // rst_n is low. Releasing rst_n under a high start must not begin a packet.
    always_ff @(posedge start or negedge rst_n) begin
        if (!rst_n)
            request <= 1'b0;
        else if (tx_en && !busy)
            request <= ~request;
    end

    // ring clock domain
    // data is the line flip-flop in both codes. The first edge loads the
    // header on the line and {A2, A1, A0, marker} into bits, and samples
    // frame with addr. In the specification frame bits shifts into the line
    // at every edge, the marker reaching bits[3] marks clk rise 5, and
    // symbol, fm0 and half stay low.
    //
    // In FM0 one edge is a half symbol. bits shifts into symbol at every
    // symbol boundary, so symbol holds the header, A2, A1, A0 and then the
    // marker, which is sent as the closing dummy 1. The line changes at
    // every boundary and in the middle of a 0, and clk rise 11 returns it
    // to idle.
    //
    // Only the load waits for busy. Every other state exists only while
    // busy is high, and the idle state holds itself, so a stray clk edge
    // from a stopping ring cannot load a new frame.
    assign data      = line;
    assign load      = busy && bits == 4'b0 && !fm0;
    assign frame_end = fm0 ? (bits == 4'b0 && !half) : (bits == 4'b1000);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            line        <= 1'b0;
            bits        <= 4'b0;
            symbol      <= 1'b0;
            fm0         <= 1'b0;
            half        <= 1'b0;
            acknowledge <= 1'b0;
        end else if (load) begin
            line   <= 1'b1;
            bits   <= {addr, 1'b1};
            symbol <= frame;
            fm0    <= frame;
            half   <= frame;
        end else if (frame_end) begin
            line        <= 1'b0;
            bits        <= 4'b0;
            symbol      <= 1'b0;
            fm0         <= 1'b0;
            half        <= 1'b0;
            acknowledge <= request;
        end else if (!fm0) begin
            line <= bits[3];
            bits <= {bits[2:0], 1'b0};
        end else if (half) begin
            line <= line ^ !symbol;
            half <= 1'b0;
        end else begin
            line   <= !line;
            symbol <= bits[3];
            bits   <= {bits[2:0], 1'b0};
            half   <= 1'b1;
        end
    end

endmodule
