`timescale 1ns / 1ps

// the pair model in a link at carrier phase THETA with random data: each bit is decided on the
// held samples combined coherently, VH_I cos(THETA) + VH_Q sin(THETA)
module link_iq_tb #(
    parameter real A = 0.99806,
    parameter real G = 0.0204,
    parameter real RESIDUAL = 0.0,
    parameter real SHARE = 1.0,
    parameter real HOLD = 0.909,
    parameter real OFFSET = 0.0,
    parameter real NOISE = 0.0,
    parameter integer SEED = 1,
    parameter real THETA = 0.0
);

    localparam logic [6:0] START = 7'h7f;

    real    amplitude = 0.025;
    integer bits = 1000;
    integer data_seed = 11;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       pn;
    logic       dump;
    logic       bit_valid;
    logic [1:0] dout;
    logic [1:0] rx_bit;
    real        u = 0.0;
    real        vout_i;
    real        vout_q;
    real        vhold_i;
    real        vhold_q;

    always #7.8125 clk = ~clk;

    sequencer #(.START(START), .CHANNELS(2)) receiver (
        .clk      (clk),
        .rst_n    (rst_n),
        .load     (1'b0),
        .phase    (7'd0),
        .dout     (dout),
        .pn       (pn),
        .dump     (dump),
        .rx_bit   (rx_bit),
        .bit_valid(bit_valid)
    );

    despread_iq_model #(
        .A(A), .G(G), .RESIDUAL(RESIDUAL), .SHARE(SHARE), .HOLD(HOLD), .OFFSET(OFFSET),
        .NOISE(NOISE), .SEED(SEED), .THETA(THETA)
    ) correlator (
        .clk    (clk),
        .pn     (pn),
        .dump   (dump),
        .u      (u),
        .dout_i (dout[0]),
        .dout_q (dout[1]),
        .vout_i (vout_i),
        .vout_q (vout_q),
        .vhold_i(vhold_i),
        .vhold_q(vhold_q)
    );

    function automatic logic [6:0] step(input logic [6:0] state);
        return {state[5:0], state[6] ^ state[5]};
    endfunction

    // transmitter on the receiver's code phase, the sent bits in order
    logic [6:0] tx_state = START;
    logic       tx_bit = 1'b0;
    integer     edge_count = 0;
    logic       sent [$];

    initial begin
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("bits=%d", bits));
        void'($value$plusargs("data_seed=%d", data_seed));
        if (bits < 1)
            $fatal(1, "link_iq_tb: +bits=%0d", bits);
        tx_bit = $random(data_seed);
        sent.push_back(tx_bit);
    end

    // the receiver leaves START at edge 2, as in the transistor testbenches
    always @(posedge clk) begin
        edge_count <= edge_count + 1;
        if (edge_count == 1)
            rst_n <= 1'b1;
        if (edge_count >= 2) begin
            tx_state <= step(tx_state);
            if (step(tx_state) == START) begin
                logic next_bit;
                next_bit = $random(data_seed);
                tx_bit <= next_bit;
                sent.push_back(next_bit);
            end
        end
    end

    // the model samples u at the rising edge, before the updates there
    always @* u = (tx_state[6] ~^ tx_bit) ? amplitude : -amplitude;

    // decisions: the first dump reads the empty period from reset
    integer decisions = 0;

    bit_record record ();

    always @(posedge clk) begin
        if (bit_valid) begin
            if (decisions > 0) begin
                real combined;
                combined = (vhold_i * $cos(THETA) + vhold_q * $sin(THETA)) / HOLD;
                record.add(sent.pop_front(), combined > 0.0, combined);
            end
            decisions = decisions + 1;
            if (decisions > bits) begin
                record.report(bits);
                $finish;
            end
        end
    end

endmodule
