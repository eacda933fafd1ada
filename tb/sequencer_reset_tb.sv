`timescale 1ns / 1ps

module sequencer_reset_tb #(
    parameter integer CHANNELS = 1
);

    localparam real PERIOD = 15.625;
    localparam integer OUTPUTS = CHANNELS + 3;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       load = 1'bx;
    logic [6:0] phase = 7'bx;
    logic       pn;
    logic       dump;
    logic       bit_valid;
    logic [CHANNELS-1:0] dout = 'x;
    logic [CHANNELS-1:0] rx_bit;

    sequencer #(.CHANNELS(CHANNELS)) dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .load     (load),
        .phase    (phase),
        .dout     (dout),
        .pn       (pn),
        .dump     (dump),
        .rx_bit   (rx_bit),
        .bit_valid(bit_valid)
    );

    // every output bit that is ever X or Z once reset has been applied,
    // bit_valid first and rx_bit[0] next
    logic [OUTPUTS-1:0] unknown = '0;
    integer     samples = 0;

    function automatic string output_name(input integer index);
        if (index == 0)
            return "bit_valid";
        if (index == OUTPUTS - 1)
            return "pn";
        if (index == OUTPUTS - 2)
            return "dump";
        return $sformatf("rx_bit[%0d]", index - 1);
    endfunction

    task automatic sample();
        logic [OUTPUTS-1:0] outputs;
        outputs = {pn, dump, rx_bit, bit_valid};
        samples++;
        for (int i = 0; i < OUTPUTS; i++)
            if ($isunknown(outputs[i]) && !unknown[i]) begin
                unknown[i] = 1'b1;
                $display("%s unknown at %0t ps", output_name(i), $time);
            end
    endtask

    integer seed = 3;
    logic   running = 1'b0;

    always #(PERIOD / 2.0) if (running) clk = ~clk;
    always @(clk) if (running) #1 sample();

    initial begin
        // reset with no clock and every other input unknown, so reset alone must set the outputs
        #5;
        rst_n = 1'b0;
        #1;
        sample();

        // clock in reset, inputs still unknown
        running = 1'b1;
        repeat (4) @(negedge clk);

        // release with known inputs, then loads, words and decisions at random
        load = 1'b0;
        phase = 7'd0;
        dout = '0;
        @(negedge clk);
        rst_n = 1'b1;
        repeat (600) begin
            @(negedge clk);
            load = ($random(seed) % 50 == 0);
            phase = $random(seed);
            dout = $random(seed);
        end

        running = 1'b0;
        $display("samples %0d", samples);
        if (samples < 1000)
            unknown = '1;
        $display("logic.unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
