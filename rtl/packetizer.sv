// ----------------------------------------------------------------------------
// packetizer.sv   Event-driven OOK packet serializer
// ----------------------------------------------------------------------------

module packetizer (
    input  logic       clk,
    input  logic       start,
    input  logic       tx_en,
    input  logic [2:0] addr,
    input  logic       rst_n,
    output logic       data,
    output logic       ring_en
);

    logic       request;
    logic       acknowledge;
    logic       busy;
    logic [4:0] frame;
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
    // frame[4] drives data. A stop marker loaded into frame[0] reaches
    // frame[3] after the last address bit, which marks clk rise 5.
    // Nothing moves while busy is low, so that a stray clk edge from a
    // stopping ring cannot load a new frame.
    assign frame_end = (frame[3:0] == 4'b1000);
    assign data      = frame[4];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            frame       <= 5'b0;
            acknowledge <= 1'b0;
        end else if (busy) begin
            if (frame == 5'b0)
                frame <= {1'b1, addr, 1'b1};
            else if (frame_end) begin
                frame       <= 5'b0;
                acknowledge <= request;
            end else
                frame <= {frame[3:0], 1'b0};
        end
    end

endmodule
