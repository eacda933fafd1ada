`timescale 1ns / 1ps

// errors and statistics of a record of decided bits, each output signed by the bit sent
module bit_record;

    integer errors = 0;
    real    sum_v = 0.0;
    real    sum_v2 = 0.0;

    task automatic add(input logic expected, input logic decided, input real v);
        real signed_v;
        if (decided !== expected)
            errors = errors + 1;
        signed_v = expected ? v : -v;
        sum_v += signed_v;
        sum_v2 += signed_v * signed_v;
    endtask

    task automatic report(input integer bits);
        real mean;
        real variance;
        mean = sum_v / bits;
        variance = sum_v2 / bits - mean * mean;
        $display("bits = %0d", bits);
        $display("errors = %0d", errors);
        $display("ber = %g", 1.0 * errors / bits);
        $display("mean_mv = %.4f", 1e3 * mean);
        $display("sigma_mv = %.4f", 1e3 * $sqrt((variance > 0.0) ? variance : 0.0));
    endtask

endmodule
