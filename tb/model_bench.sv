`timescale 1ns / 1ps

module model_bench #(
    parameter real A = 0.998,
    parameter real G = 0.02,
    parameter real RESIDUAL = 0.0,
    parameter real SHARE = 1.0,
    parameter real HOLD = 0.9,
    parameter real OFFSET = 0.0,
    parameter real AMPLITUDE = 0.05,
    parameter integer READ_EDGE = 128
);

    logic   clk = 1'b0;
    logic   pn;
    logic   dump;
    logic   chip;
    logic   dout;
    logic   rx_bit;
    logic   bit_valid;
    logic   tx_bit;
    real    u = 0.0;
    real    vout;
    real    vhold;
    integer edges = 0;
    integer chips = 0;

    bench_driver driver (
        .clk      (clk),
        .dout     (dout),
        .pn       (pn),
        .dump     (dump),
        .chip     (chip),
        .rx_bit   (rx_bit),
        .bit_valid(bit_valid),
        .tx_bit   (tx_bit)
    );

    despread_model #(
        .A(A),
        .G(G),
        .RESIDUAL(RESIDUAL),
        .SHARE(SHARE),
        .HOLD(HOLD),
        .OFFSET(OFFSET)
    ) dut (
        .clk  (clk),
        .pn   (pn),
        .dump (dump),
        .u    (u),
        .dout (dout),
        .vout (vout),
        .vhold(vhold)
    );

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

    // the held sample is HOLD times the output that the slicer reads
    always @(negedge clk) begin
        if (dump) begin
            if (edges == READ_EDGE + 1) begin
                #1;
                $display("model_chips = %0d", chips);
                $display("model_out = %.9e", vhold / HOLD);
                $display("model_dout = %0d", dout);
                $finish;
            end
            chips <= 0;
        end
    end

    initial begin
        #5000;
        $fatal(1, "model_bench: no dump after edge %0d", READ_EDGE);
    end

endmodule
