`timescale 1ns / 1ps

module sequencer #(
    parameter logic [6:0] START = 7'h7f,
    // one correlator, or the I and Q channels of the pair on dout[0] and dout[1]
    parameter integer CHANNELS = 1
) (
    input  logic                clk,
    input  logic                rst_n,
    input  logic                load,
    input  logic [6:0]          phase,
    input  logic [CHANNELS-1:0] dout,
    output logic                pn,
    output logic                dump,
    // named bit in the block table, renamed since bit is a keyword
    output logic [CHANNELS-1:0] rx_bit,
    output logic                bit_valid
);

    // every data bit starts at START. a load sets the state of the chip now
    // received, so dump stays tied to START wherever in a bit the load falls
    logic [6:0] state;
    logic [6:0] stepped;
    logic [6:0] next_state;

    assign stepped = {state[5:0], state[6] ^ state[5]};

    // a zero word would lock the register, so it loads the start state
    always_comb begin
        if (load)
            next_state = (phase == 7'd0) ? START : phase;
        else if (state == 7'd0)
            next_state = START;
        else
            next_state = stepped;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            state <= START;
        else
            state <= next_state;
    end

    assign pn = state[6];

    // register dump from next_state so that it equals (state == START) with no
    // decoder glitch, because the clock generator starts hr from the raw DUMP
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            dump <= 1'b1;
        else
            dump <= (next_state == START);
    end

    // dout settles in the low half after the dump and is taken at the next edge,
    // every channel at the same edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rx_bit <= '0;
            bit_valid <= 1'b0;
        end else begin
            bit_valid <= dump;
            if (dump)
                rx_bit <= dout;
        end
    end

endmodule
