// Flat-vector wrapper of yelenv_cal for d_cosim

module yelenv_cal_cosim (
    input  logic [3:0] in,
    output logic [6:0] out
);

    yelenv_cal #(
        .SETTLE_CYCLES(24)
    ) cal_logic (
        .clk   (in[0]),
        .comp  (in[1]),
        .cal_en(in[2]),
        .en    (in[3]),
        .trim  (out[4:0]),
        .cal   (out[5]),
        .ready (out[6])
    );

endmodule
