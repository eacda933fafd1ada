`timescale 1ns / 1ps

module bench_driver #(
    parameter logic [6:0] START = 7'h7f,
    parameter integer CHANNELS = 1
) (
    input  logic                clk,
    input  logic [CHANNELS-1:0] dout,
    output logic                pn,
    output logic                dump,
    output logic                chip,
    output logic [CHANNELS-1:0] rx_bit,
    output logic                bit_valid,
    output logic                tx_bit
);

    logic       rst_n = 1'b0;
    logic       load = 1'b0;
    logic [6:0] phase = 7'd0;
    logic       seq_pn;
    logic       seq_dump;

    string      bits = "1";
    logic [63:0] data = 64'd0;
    integer     bit_count = 1;
    integer     shift = 0;
    integer     slip = 0;
    integer     delay_ps = 0;
    integer     load_edge = 0;
    integer     edge_count = 0;

    sequencer #(.START(START), .CHANNELS(CHANNELS)) dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .load     (load),
        .phase    (phase),
        .dout     (dout),
        .pn       (seq_pn),
        .dump     (seq_dump),
        .rx_bit   (rx_bit),
        .bit_valid(bit_valid)
    );

    // +bits holds the data bits in order, and the first fills the period after
    // reset. from bit +slip on, the transmitter leads by +shift chips. +delay
    // adds ps to pn and dump. +load and +phase give a code-phase load.
    initial begin
        void'($value$plusargs("bits=%s", bits));
        void'($value$plusargs("shift=%d", shift));
        void'($value$plusargs("slip=%d", slip));
        void'($value$plusargs("delay=%d", delay_ps));
        void'($value$plusargs("load=%d", load_edge));
        void'($value$plusargs("phase=%h", phase));
        if (bits.len() == 0)
            $fatal(1, "bench_driver: empty +bits");
        if (bits.len() > 64)
            $fatal(1, "bench_driver: more than 64 bits");
        bit_count = bits.len();
        for (int i = 0; i < bits.len(); i++) begin
            if (bits[i] != "0" && bits[i] != "1")
                $fatal(1, "bench_driver: +bits holds %s", bits);
            data[i] = (bits[i] == "1");
        end
        if (slip != 0 && shift != -1 && shift != 1)
            $fatal(1, "bench_driver: +shift=%0d with a slip", shift);
    end

    // reset for two edges, so that the first periods dump every chip
    always @(posedge clk) begin
        edge_count <= edge_count + 1;
        if (edge_count == 1)
            rst_n <= 1'b1;
        load <= (load_edge != 0) && (edge_count + 1 == load_edge);
    end

    always @(seq_pn) pn <= #(delay_ps * 1ps) seq_pn;
    always @(seq_dump) dump <= #(delay_ps * 1ps) seq_dump;

    // transmitter with the same code, bits from START, chips 3 ns after clk
    logic [6:0] tx_state = START;
    integer     bit_index = 0;
    logic       tx_chip;

    // the receiver leaves START at edge 2 and returns at edge 1 + 127 k for bit k.
    // a slip there moves the transmitter by shift chips from bit k on
    function automatic logic [6:0] step(input logic [6:0] state);
        return {state[5:0], state[6] ^ state[5]};
    endfunction

    always @(posedge clk) begin
        if (edge_count >= 2) begin
            if (slip > 0 && edge_count == 1 + 127 * slip && shift == -1) begin
                tx_state <= tx_state;
            end else if (slip > 0 && edge_count == 1 + 127 * slip && shift == 1) begin
                tx_state <= step(step(tx_state));
                if (bit_index < bit_count - 1)
                    bit_index <= bit_index + 1;
            end else begin
                tx_state <= step(tx_state);
                if (step(tx_state) == START && bit_index < bit_count - 1)
                    bit_index <= bit_index + 1;
            end
        end
    end

    assign tx_bit = data[bit_index];
    assign tx_chip = tx_state[6] ~^ tx_bit;
    always @(tx_chip) chip <= #3ns tx_chip;

endmodule
