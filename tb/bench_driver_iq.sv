`timescale 1ns / 1ps

// the pair's sequencer and transmitter under d_cosim, one port a node
module bench_driver_iq #(
    parameter logic [6:0] START = 7'h7f
) (
    input  logic clk,
    input  logic dout_i,
    input  logic dout_q,
    output logic pn,
    output logic dump,
    output logic chip,
    output logic rx_bit_i,
    output logic rx_bit_q,
    output logic bit_valid,
    output logic tx_bit
);

    bench_driver #(.START(START), .CHANNELS(2)) driver (
        .clk      (clk),
        .dout     ({dout_q, dout_i}),
        .pn       (pn),
        .dump     (dump),
        .chip     (chip),
        .rx_bit   ({rx_bit_q, rx_bit_i}),
        .bit_valid(bit_valid),
        .tx_bit   (tx_bit)
    );

endmodule
