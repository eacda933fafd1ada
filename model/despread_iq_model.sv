`timescale 1ns / 1ps

// the I/Q pair: two channel models on one clock, code and dump, the carrier at phase THETA
module despread_iq_model #(
    parameter real A = 0.99806,
    parameter real G = 0.0204,
    parameter real RESIDUAL = 0.0,
    parameter real SHARE = 1.0,
    parameter real HOLD = 0.909,
    parameter real OFFSET = 0.0,
    parameter real NOISE = 0.0,
    parameter integer SEED = 1,
    // carrier phase (rad)
    parameter real THETA = 0.0
) (
    input  logic clk,
    input  logic pn,
    input  logic dump,
    input  real  u,
    output logic dout_i,
    output logic dout_q,
    output real  vout_i,
    output real  vout_q,
    output real  vhold_i,
    output real  vhold_q
);

    // u is the chip A c[k] d of the baseband, u_i = A cos(theta) c[k] d, u_q = A sin(theta) c[k] d
    real u_i;
    real u_q;

    assign u_i = $cos(THETA) * u;
    assign u_q = $sin(THETA) * u;

    // the noise of the two channels is independent, so Q draws from its own seed
    despread_model #(
        .A(A), .G(G), .RESIDUAL(RESIDUAL), .SHARE(SHARE), .HOLD(HOLD), .OFFSET(OFFSET),
        .NOISE(NOISE), .SEED(SEED)
    ) channel_i (
        .clk  (clk),
        .pn   (pn),
        .dump (dump),
        .u    (u_i),
        .dout (dout_i),
        .vout (vout_i),
        .vhold(vhold_i)
    );

    despread_model #(
        .A(A), .G(G), .RESIDUAL(RESIDUAL), .SHARE(SHARE), .HOLD(HOLD), .OFFSET(OFFSET),
        .NOISE(NOISE), .SEED(SEED + 1)
    ) channel_q (
        .clk  (clk),
        .pn   (pn),
        .dump (dump),
        .u    (u_q),
        .dout (dout_q),
        .vout (vout_q),
        .vhold(vhold_q)
    );

endmodule
