`timescale 1ns / 1ps

module sequencer_tb #(
    // 2 runs the pair, channel 0 (I) on cos(THETA) of each chip and channel 1 (Q) on sin(THETA)
    parameter integer CHANNELS = 1
);

    localparam logic [6:0] START = 7'h7f;
    localparam real PERIOD = 15.625;
    localparam real CHIP = 0.025;
    localparam integer CHIPS = 127;

    // a matched bit reaches about 57 mV with the model's defaults at 25 mV chips
    localparam real MATCHED = 0.040;

    // 120 degrees turns I against the sent bit and leaves Q with it, so swapped channels fail
    localparam real THETA = 2.0 * 3.14159265358979 / 3.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       load = 1'b0;
    logic [6:0] phase = 7'd0;
    logic       pn;
    logic       dump;
    logic       bit_valid;
    logic [CHANNELS-1:0] dout;
    logic [CHANNELS-1:0] rx_bit;
    real        chip_level = 0.0;

    sequencer #(.START(START), .CHANNELS(CHANNELS)) dut (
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

    function automatic real weight(input integer channel);
        if (CHANNELS == 1)
            return 1.0;
        return (channel == 0) ? $cos(THETA) : $sin(THETA);
    endfunction

    function automatic logic inverted(input integer channel);
        return weight(channel) < 0.0;
    endfunction

    // the model's output after the last chip of a period
    real settled [CHANNELS];

    for (genvar c = 0; c < CHANNELS; c++) begin : channel
        real u = 0.0;
        real vout;
        real vhold;

        despread_model #(.OFFSET(2.0e-3), .NOISE(5.0e-3), .SEED(11 + c)) model (
            .clk  (clk),
            .pn   (pn),
            .dump (dump),
            .u    (u),
            .dout (dout[c]),
            .vout (vout),
            .vhold(vhold)
        );

        always @(chip_level) u = weight(c) * chip_level;

        initial settled[c] = 0.0;
        always @(posedge clk)
            #1 settled[c] = vout;
    end

    always #(PERIOD / 2.0) clk = ~clk;

    integer failures = 0;
    integer edge_count = 0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL edge %0d: %s", edge_count, message);
    endtask

    // reference code from the recurrence of x^7 + x^6 + 1 on the chip sequence,
    // c[n] = c[n-6] ^ c[n-7], started from the seven chips of START
    logic code [0:CHIPS-1];

    function automatic logic [6:0] state_at(input integer index);
        logic [6:0] state;
        for (int j = 0; j < 7; j++)
            state[6 - j] = code[(index + j) % CHIPS];
        return state;
    endfunction

    function automatic integer index_of(input logic [6:0] state);
        for (int k = 0; k < CHIPS; k++)
            if (state_at(k) == state)
                return k;
        return -1;
    endfunction

    initial begin
        integer ones;
        for (int n = 0; n < 7; n++)
            code[n] = START[6 - n];
        for (int n = 7; n < CHIPS; n++)
            code[n] = code[n - 6] ^ code[n - 7];

        // an m-sequence has 64 ones and every nonzero state exactly once
        ones = 0;
        for (int n = 0; n < CHIPS; n++)
            ones += code[n];
        if (ones != 64)
            fail($sformatf("reference code has %0d ones", ones));
        if (code[0] != (code[(CHIPS - 6) % CHIPS] ^ code[CHIPS - 7]) || index_of(START) != 0)
            fail("reference code does not close on itself");
        for (int s = 1; s < 128; s++)
            if (index_of(s[6:0]) < 0)
                fail($sformatf("state %02h missing from the reference code", s));
    end

    // receiver reference and transmitter, both as an index into the code.
    // the transmitter runs on its own and the testbench moves only the reference
    integer expected_index = 0;
    integer sent_index = 0;
    logic   sent_bit = 1'b0;
    logic   forced_bit = 1'b0;
    logic   bit_forced = 1'b0;
    integer bit_seed = 5;

    // bits whose 127 chips all fell between two dumps of the receiver, in order
    logic   pending [$];
    integer aligned_chips = 0;
    logic   aligned_bit = 1'b0;
    logic   aligned_clean = 1'b0;

    integer decisions = 0;
    integer checked_decisions = 0;
    integer code_checks = 0;
    integer dumps = 0;
    integer last_dump = -1;
    integer intervals = 0;
    logic   interval_void = 1'b1;

    always @(posedge clk) begin
        edge_count <= edge_count + 1;

        if (rst_n) begin
            if (load)
                expected_index = (phase == 7'd0) ? 0 : index_of(phase);
            else
                expected_index = (expected_index + 1) % CHIPS;

            sent_index = (sent_index + 1) % CHIPS;
            if (sent_index == 0)
                sent_bit = bit_forced ? forced_bit : $random(bit_seed) & 1;
        end

        // chips change 3 ns after the rise, as in the whole-circuit testbenches. the chip is
        // set here, after the index, because a block of its own could read either index
        chip_level <= #3ns ((code[sent_index] ~^ sent_bit) ? CHIP : -CHIP);
    end

    // whole-bit outputs signed by the bit that each channel should read
    real matched;
    real smallest [CHANNELS];
    real largest [CHANNELS];

    initial
        for (int c = 0; c < CHANNELS; c++) begin
            smallest[c] = 1.0;
            largest[c] = 0.0;
        end

    // the model takes pn and dump at the falling edge, so they are checked there
    always @(negedge clk) begin
        if (!rst_n) begin
            // the model dumps every chip in reset, but no decision is taken there
            pending.delete();
        end else begin
            code_checks++;
            if (pn !== code[expected_index])
                fail($sformatf("pn %b, expected %b at chip %0d", pn, code[expected_index], expected_index));
            if (dump !== (expected_index == 0))
                fail($sformatf("dump %b at chip %0d", dump, expected_index));
            if (dump === 1'b1 && dut.state !== START)
                fail($sformatf("dump at state %02h", dut.state));

            if (dump === 1'b1) begin
                if (!interval_void) begin
                    intervals++;
                    if (edge_count - last_dump != CHIPS)
                        fail($sformatf("dump %0d chips after the last", edge_count - last_dump));
                end
                last_dump = edge_count;
                interval_void = 1'b0;
                dumps++;

                // the period now read held one whole bit only if it started on a bit boundary
                if (aligned_clean && aligned_chips == CHIPS) begin
                    pending.push_back(aligned_bit);
                    for (int c = 0; c < CHANNELS; c++) begin
                        matched = (aligned_bit ^ inverted(c)) ? settled[c] : -settled[c];
                        smallest[c] = (matched < smallest[c]) ? matched : smallest[c];
                        largest[c] = (matched > largest[c]) ? matched : largest[c];
                        if (matched < MATCHED * $abs(weight(c)))
                            fail($sformatf("whole bit integrated to %.1f mV on channel %0d",
                                1000.0 * matched, c));
                    end
                end else
                    pending.push_back(1'bx);
                aligned_chips = 0;
                aligned_clean = (expected_index == sent_index);
                aligned_bit = sent_bit;
            end

            // chips of this period integrate against the receiver's own code
            aligned_chips++;
            if (expected_index != sent_index || sent_bit != aligned_bit)
                aligned_clean = 1'b0;
        end
    end

    // decisions, one a dump, of the period read at that dump
    always @(posedge clk) begin
        if (rst_n && bit_valid === 1'b1) begin
            logic expected;
            decisions++;
            if (pending.size() == 0) begin
                fail("decision with no dump behind it");
            end else begin
                expected = pending.pop_front();
                if (expected !== 1'bx) begin
                    checked_decisions++;
                    for (int c = 0; c < CHANNELS; c++)
                        if (rx_bit[c] !== (expected ^ inverted(c)))
                            fail($sformatf("rx_bit[%0d] %b, sent %b", c, rx_bit[c], expected));
                end else begin
                    $display("edge %0d: rx_bit %b of a period that held no whole bit, not judged",
                        edge_count, rx_bit);
                end
            end
        end
    end

    task automatic edges(input integer count);
        repeat (count) @(posedge clk);
        #1;
    endtask

    // a load sampled at the next rise, with the word of the chip received after it
    task automatic load_word(input logic [6:0] word, input logic moves_phase);
        phase <= word;
        load <= 1'b1;
        @(posedge clk);
        #1;
        load <= 1'b0;
        phase <= 7'd0;
        if (moves_phase)
            interval_void = 1'b1;
        if (expected_index != sent_index)
            fail($sformatf("load of %02h leaves the code %0d chips off", word,
                (expected_index - sent_index + CHIPS) % CHIPS));
    endtask

    function automatic logic [6:0] next_sent_state();
        return state_at((sent_index + 1) % CHIPS);
    endfunction

    // deposit a state in the high half, so the next fall reads the upset code
    task automatic upset(input integer shift);
        logic [6:0] word;
        word = state_at((expected_index + shift) % CHIPS);
        dut.state = word;
        expected_index = index_of(word);
        interval_void = 1'b1;
        $display("edge %0d: state upset to %02h", edge_count, word);
    endtask

    integer loads = 0;
    integer upsets = 0;
    integer judged_before = 0;

    initial begin
        // reset, then the transmitter starts its first bit with the receiver
        edges(3);
        if ({pn, dump, bit_valid} !== 3'b110 || rx_bit !== '0 || dut.state !== START)
            fail("outputs or state wrong in reset");
        rst_n <= 1'b1;

        // aligned bits from reset
        edges(6 * CHIPS);
        if (checked_decisions < 4)
            fail($sformatf("only %0d decisions judged after reset", checked_decisions));

        // a load that agrees with the running code, in the middle of a bit
        edges(50);
        judged_before = checked_decisions;
        load_word(next_sent_state(), 1'b0);
        loads++;
        edges(3 * CHIPS);
        if (checked_decisions - judged_before < 2)
            fail("decisions not judged after the load that agrees");

        // an upset, recovered by a zero word loaded as the transmitter starts a bit
        upset(40);
        upsets++;
        edges(2 * CHIPS);
        while ((sent_index + 1) % CHIPS != 0)
            edges(1);
        judged_before = checked_decisions;
        load_word(7'd0, 1'b1);
        loads++;
        edges(4 * CHIPS);
        if (checked_decisions - judged_before < 2)
            fail("decisions not judged after the zero word");

        // an upset, recovered by a load in the middle of a bit, then bits of opposite sign
        edges(30);
        upset(90);
        upsets++;
        edges(CHIPS + 60);
        judged_before = checked_decisions;
        bit_forced = 1'b1;
        forced_bit = sent_bit;
        load_word(next_sent_state(), 1'b1);
        loads++;
        for (int b = 0; b < 6; b++) begin
            while (sent_index != CHIPS - 1)
                edges(1);
            forced_bit = ~forced_bit;
            edges(1);
        end
        bit_forced = 1'b0;
        edges(2 * CHIPS);
        if (checked_decisions - judged_before < 4)
            fail("decisions not judged after the load in the middle of a bit");

        // every part must have run
        if (intervals < 10)
            fail($sformatf("only %0d full dump intervals", intervals));
        if (code_checks < 20 * CHIPS)
            fail($sformatf("only %0d code checks", code_checks));

        if (pending.size() > 1)
            fail($sformatf("%0d dumps without a decision", pending.size() - 1));

        $display("code checks %0d, dumps %0d, dump intervals %0d, decisions %0d, judged %0d, loads %0d, upsets %0d",
            code_checks, dumps, intervals, decisions, checked_decisions, loads, upsets);
        for (int c = 0; c < CHANNELS; c++)
            $display("channel %0d: whole bits integrated to %.1f mV to %.1f mV, signed by the bit it should read",
                c, 1000.0 * smallest[c], 1000.0 * largest[c]);
        $display("logic.failures = %0d", failures);
        $finish;
    end

    // a run that stalls counts as failed
    initial begin
        repeat (60 * CHIPS) @(posedge clk);
        failures++;
        $display("FAIL: the run did not finish");
        $display("logic.failures = %0d", failures);
        $finish;
    end

endmodule
