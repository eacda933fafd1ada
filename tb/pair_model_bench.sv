`timescale 1ns / 1ps

// the pair model driven as the pair's transistor testbenches are, every bit's held samples printed
module pair_model_bench #(
    parameter real A = 0.998,
    parameter real G = 0.02,
    parameter real RESIDUAL = 0.0,
    parameter real SHARE = 1.0,
    parameter real HOLD = 0.9,
    parameter real OFFSET = 0.0,
    parameter real THETA = 0.0,
    parameter real AMPLITUDE = 0.025
);

    logic   clk = 1'b0;
    logic   pn;
    logic   dump;
    logic   chip;
    logic   dout_i;
    logic   dout_q;
    logic   rx_bit_i;
    logic   rx_bit_q;
    logic   bit_valid;
    logic   tx_bit;
    real    u = 0.0;
    real    vout_i;
    real    vout_q;
    real    vhold_i;
    real    vhold_q;
    integer bit_count = 0;
    integer edges = 0;
    integer chips = 0;
    integer read = 0;
    string  bits = "1";

    bench_driver_iq driver (
        .clk      (clk),
        .dout_i   (dout_i),
        .dout_q   (dout_q),
        .pn       (pn),
        .dump     (dump),
        .chip     (chip),
        .rx_bit_i (rx_bit_i),
        .rx_bit_q (rx_bit_q),
        .bit_valid(bit_valid),
        .tx_bit   (tx_bit)
    );

    despread_iq_model #(
        .A(A),
        .G(G),
        .RESIDUAL(RESIDUAL),
        .SHARE(SHARE),
        .HOLD(HOLD),
        .OFFSET(OFFSET),
        .THETA(THETA)
    ) dut (
        .clk    (clk),
        .pn     (pn),
        .dump   (dump),
        .u      (u),
        .dout_i (dout_i),
        .dout_q (dout_q),
        .vout_i (vout_i),
        .vout_q (vout_q),
        .vhold_i(vhold_i),
        .vhold_q(vhold_q)
    );

    // a run that stalls fails
    initial begin
        void'($value$plusargs("bits=%s", bits));
        bit_count = bits.len();
        #(1000.0 + 2000.0 * bit_count);
        $fatal(1, "pair_model_bench: %0d of %0d bits read", read, bit_count);
    end

    // the transistor testbenches' clock, first rise at 7.8125 ns
    initial begin
        #7.8125;
        forever begin
            clk = 1'b1;
            #7.8125;
            clk = 1'b0;
            #7.8125;
        end
    end

    always @(chip) u = chip ? AMPLITUDE : -AMPLITUDE;

    always @(posedge clk) begin
        edges <= edges + 1;
        chips <= chips + 1;
    end

    // bit k is read at the dump after edge 1 + 127 k, as VH over HOLD
    always @(negedge clk) begin
        if (dump) begin
            if (edges > 2) begin
                #1;
                read = read + 1;
                $display("chips%0d = %0d", read, chips);
                $display("v%0d_i = %.9e", read, vhold_i / HOLD);
                $display("v%0d_q = %.9e", read, vhold_q / HOLD);
                $display("dout%0d_i = %0d", read, dout_i);
                $display("dout%0d_q = %0d", read, dout_q);
                if (read == bit_count)
                    $finish;
            end
            chips <= 0;
        end
    end

endmodule
