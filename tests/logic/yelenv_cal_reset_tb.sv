// Reset test of yelenv_cal: no output may be unknown once en has been low, and a
// part that wakes with en high must not stay in calibration

`timescale 1ns / 1ps

module yelenv_cal_reset_tb;

    localparam int CLOCK_PERIOD = 1000;
    localparam int SETTLE_CYCLES = 24;
    localparam int RUN_EDGES = SETTLE_CYCLES + 30;

    logic       clk;
    logic       en;
    logic       cal_en;
    logic       comp;
    logic [4:0] trim;
    logic       cal;
    logic       ready;

    yelenv_cal #(
        .SETTLE_CYCLES(SETTLE_CYCLES)
    ) dut (
        .clk   (clk),
        .en    (en),
        .cal_en(cal_en),
        .comp  (comp),
        .trim  (trim),
        .cal   (cal),
        .ready (ready)
    );

    int reset_unknowns = 0;
    int reset_checks = 0;
    bit comp_model = 1'b0;

    initial begin
        clk = 1'b0;
        forever #(CLOCK_PERIOD / 2) clk = ~clk;
    end

    // Behavioural comparator once comp_model is set
    always @(trim or comp_model) if (comp_model) comp = trim > 5'd9;

    // Icarus 13 gives $isunknown of a concatenation as 1 even when every bit is
    // known, so the test reduces the outputs with XOR instead.
    task automatic check(string where);
        reset_checks++;
        if ((^{trim, cal, ready}) === 1'bx) begin
            reset_unknowns++;
            $display("FAIL %s at %0t: trim %b cal %b ready %b", where, $time, trim, cal, ready);
        end
    endtask

    task automatic check_edges(string where, int count);
        repeat (count) begin
            @(negedge clk);
            check(where);
        end
    endtask

    // Supply up with en already high: the flops never clear, and silicon can wake in
    // any state. The worst one is DONE with cal high and ready low, which must not hold.
    int powerup_stuck = 0;

    task automatic wake_in_done();
        force dut.enable_sync = 2'b11;
        force dut.state = dut.DONE;
        force dut.cal = 1'b1;
        force dut.ready = 1'b0;
        force dut.trim = 5'b00000;
        #1;
        release dut.enable_sync;
        release dut.state;
        release dut.cal;
        release dut.ready;
        release dut.trim;
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);

        en = 1'b1;
        cal_en = 1'b1;
        comp = 1'b0;
        wake_in_done();
        repeat (2) @(negedge clk);
        if (cal !== 1'b0 || ready !== 1'b1) begin
            powerup_stuck++;
            $display("FAIL woke in DONE with en high: cal %b ready %b", cal, ready);
        end

        // Every input unknown, one clock edge before en is driven
        en = 1'bx;
        cal_en = 1'bx;
        comp = 1'bx;
        #700;

        // Reset without a clock edge, then with clocks
        en = 1'b0;
        #1;
        check("en low, before a clock");
        check_edges("en low", 3);

        // Search after the reset
        cal_en = 1'b1;
        comp_model = 1'b1;
        #200;
        en = 1'b1;
        check_edges("search", RUN_EDGES);

        // Second reset with cal_en and comp unknown, then mid-scale only
        comp_model = 1'b0;
        comp = 1'bx;
        cal_en = 1'bx;
        #200;
        en = 1'b0;
        #1;
        check("second reset, before a clock");
        check_edges("second reset", 2);
        cal_en = 1'b0;
        #200;
        en = 1'b1;
        check_edges("mid-scale with comp unknown", RUN_EDGES);

        if (reset_checks == 0) reset_unknowns++;
        $display("powerup_stuck = %0d", powerup_stuck);
        $display("reset_checks = %0d", reset_checks);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
