`timescale 1ns / 1ps

// real-number model of the correlator, one update a chip
module despread_model #(
    parameter real A = 0.99806,
    parameter real G = 0.0204,
    parameter real RESIDUAL = 0.0,
    parameter real SHARE = 1.0,
    parameter real HOLD = 0.909,
    parameter real OFFSET = 0.0,
    parameter real NOISE = 0.0,
    parameter integer SEED = 1
) (
    input  logic clk,
    input  logic pn,
    input  logic dump,
    input  real  u,
    output logic dout,
    output real  vout,
    output real  vhold
);

    // A chip retention a, G chip transfer g, RESIDUAL the offset each chip adds to v,
    // SHARE what is left of v when the hold capacitors join in the dump chip,
    // HOLD the held sample over v at the dump, OFFSET the slicer's input offset,
    // NOISE the rms of the sampled input each chip (V, differential)
    real    v = 0.0;
    logic   pn_held = 1'b1;
    logic   dump_held = 1'b0;
    integer seed = SEED;

    initial begin
        dout = 1'b0;
        vhold = 0.0;
    end

    // pn and dump are held for the low half, where the chip is sampled
    // and, on a dump, the output is read, held and reset
    always @(negedge clk) begin
        pn_held <= pn;
        dump_held <= dump;
        if (dump) begin
            v = SHARE * v;
            dout <= (v + OFFSET > 0.0);
            vhold <= HOLD * v;
            v = 0.0;
        end
    end

    // the chip sampled in the low half is integrated in the high half
    always @(posedge clk) begin
        real s;
        real sample;
        s = pn_held ? 1.0 : -1.0;
        sample = u;
        if (NOISE > 0.0)
            sample = sample + NOISE * $dist_normal(seed, 0, 1000000) / 1.0e6;
        v = A * v + G * s * sample + RESIDUAL;
    end

    assign vout = v;

endmodule
