`timescale 1ns / 1ps

// the correlator model in a chip-synchronous DS-CDMA link: user 0 is received at code phase 0
// (or +offset chips away), the other users at their own code phases, all at the same chip
// amplitude, with random data
module link_tb #(
    parameter real A = 0.99806,
    parameter real G = 0.0204,
    parameter real RESIDUAL = 0.0,
    parameter real SHARE = 1.0,
    parameter real HOLD = 0.909,
    parameter real OFFSET = 0.0,
    parameter real NOISE = 0.0,
    parameter integer SEED = 1
);

    localparam logic [6:0] START = 7'h7f;
    localparam integer MAX_USERS = 16;

    real    amplitude = 0.025;
    integer users = 1;
    integer bits = 1000;
    integer data_seed = 11;
    integer phase_seed = 23;
    integer offset = 0;
    integer data = -1;

    logic   clk = 1'b0;
    logic   rst_n = 1'b0;
    logic   pn;
    logic   dump;
    logic   dout;
    logic   rx_bit;
    logic   bit_valid;
    real    u = 0.0;
    real    vout;
    real    vhold;

    always #7.8125 clk = ~clk;

    sequencer #(.START(START)) receiver (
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

    despread_model #(
        .A(A), .G(G), .RESIDUAL(RESIDUAL), .SHARE(SHARE), .HOLD(HOLD), .OFFSET(OFFSET), .NOISE(NOISE), .SEED(SEED)
    ) correlator (
        .clk  (clk),
        .pn   (pn),
        .dump (dump),
        .u    (u),
        .dout (dout),
        .vout (vout),
        .vhold(vhold)
    );

    function automatic logic [6:0] step(input logic [6:0] state);
        return {state[5:0], state[6] ^ state[5]};
    endfunction

    // transmitters
    logic [6:0] tx_state [MAX_USERS];
    logic       tx_bit [MAX_USERS];
    integer     edge_count = 0;

    // sent bits of user 0, in order
    logic       sent [$];

    initial begin
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("users=%d", users));
        void'($value$plusargs("bits=%d", bits));
        void'($value$plusargs("data_seed=%d", data_seed));
        void'($value$plusargs("phase_seed=%d", phase_seed));
        void'($value$plusargs("offset=%d", offset));
        void'($value$plusargs("data=%d", data));
        if (users < 1 || users > MAX_USERS)
            $fatal(1, "link_tb: +users=%0d", users);
        if (bits < 1)
            $fatal(1, "link_tb: +bits=%0d", bits);
        if (offset < 0 || offset > 126 || (offset != 0 && users != 1))
            $fatal(1, "link_tb: +offset=%0d with %0d users", offset, users);
        if (data < -1 || data > 1)
            $fatal(1, "link_tb: +data=%0d", data);

        // user 0 on the receiver's phase, the others 1 to 126 chips away, each phase once
        for (int user = 0; user < MAX_USERS; user++) begin
            tx_state[user] = START;
            tx_bit[user] = 1'b0;
        end
        for (int user = 1; user < users; user++) begin
            integer offset;
            logic   taken;
            do begin
                offset = 1 + {$random(phase_seed)} % 126;
                taken = 1'b0;
                for (int other = 1; other < user; other++)
                    if (tx_state[other] == phase_state(offset))
                        taken = 1'b1;
            end while (taken);
            tx_state[user] = phase_state(offset);
            tx_bit[user] = next_data();
        end
        tx_state[0] = phase_state(offset);
        tx_bit[0] = next_data();
        sent.push_back(tx_bit[0]);
    end

    // +data=0 or 1 sends that bit throughout, otherwise the data are random
    function automatic logic next_data();
        return (data >= 0) ? data[0] : $random(data_seed);
    endfunction

    function automatic logic [6:0] phase_state(input integer chips);
        logic [6:0] state = START;
        for (int k = 0; k < chips; k++)
            state = step(state);
        return state;
    endfunction

    // the receiver leaves START at edge 2, as in the transistor testbenches
    always @(posedge clk) begin
        edge_count <= edge_count + 1;
        if (edge_count == 1)
            rst_n <= 1'b1;
        if (edge_count >= 2) begin
            for (int user = 0; user < users; user++) begin
                tx_state[user] <= step(tx_state[user]);
                if (step(tx_state[user]) == START) begin
                    logic next_bit;
                    next_bit = next_data();
                    tx_bit[user] <= next_bit;
                    if (user == 0)
                        sent.push_back(next_bit);
                end
            end
        end
    end

    // the chips follow the transmitters' states. the model samples u at the rising edge,
    // before the nonblocking updates there, so the chip changes after the edge as on the bench
    always @* begin
        real sum;
        sum = 0.0;
        for (int user = 0; user < users; user++)
            sum += (tx_state[user][6] ~^ tx_bit[user]) ? amplitude : -amplitude;
        u = sum;
    end

    // decisions: the first dump reads the empty period from reset
    integer decisions = 0;
    real    v_dump;

    bit_record record ();

    always @(posedge clk) begin
        if (bit_valid) begin
            if (decisions > 0) begin
                v_dump = vhold / HOLD;
                record.add(sent.pop_front(), rx_bit, v_dump);
            end
            decisions = decisions + 1;
            if (decisions > bits) begin
                record.report(bits);
                $finish;
            end
        end
    end

endmodule
