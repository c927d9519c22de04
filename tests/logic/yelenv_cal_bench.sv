// Logic bench top: the testbench at the design's settling time and at one clock

`timescale 1ns / 1ps

module yelenv_cal_bench #(
    parameter int SETTLE_CYCLES = 24
);

    yelenv_cal_tb #(.SETTLE_CYCLES(SETTLE_CYCLES), .SEED(1)) nominal ();
    yelenv_cal_tb #(.SETTLE_CYCLES(1), .SEED(2)) shortest ();

    initial begin
        wait (nominal.finished && shortest.finished);
        $display("checks = %0d", nominal.checks + shortest.checks);
        $display("failures = %0d", nominal.failures + shortest.failures);
        $finish;
    end

endmodule
