// Self-checking testbench of yelenv_cal around a behavioural comparator

`timescale 1ns / 1ps

module yelenv_cal_tb #(
    parameter int SETTLE_CYCLES = 24,
    parameter int SEED = 1
);

    localparam int CLOCK_PERIOD = 1000;
    localparam int SYNC_EDGES = 3;
    localparam int TRIALS = 5;
    localparam int TRIAL_CLOCKS = 3;
    localparam int SEARCH_END = SYNC_EDGES + SETTLE_CYCLES + TRIALS * TRIAL_CLOCKS;
    localparam int SETTLE_END = SYNC_EDGES + SETTLE_CYCLES;
    // Hand-over after the last decision (or the settle wait with cal_en low), in
    // edges after it: trim forced to 31 with cal high for one clock, then with cal
    // low for one, then the final code with ready low for one, then ready.
    localparam int CAL_FALL_EDGE = 1;
    localparam int RELEASE_EDGE = 2;
    localparam int HANDOVER_CLOCKS = 3;
    localparam int READY_END = SEARCH_END + HANDOVER_CLOCKS;
    localparam int MID_SCALE = 16;
    localparam int FULL_SCALE = 31;
    localparam int MAX_REPORTS = 20;
    localparam int COMP_DELAYS[3] = '{1, 400, 900};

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

    int failures = 0;
    int checks = 0;
    bit finished = 1'b0;

    initial begin
        clk = 1'b0;
        forever #(CLOCK_PERIOD / 2) clk = ~clk;
    end

    // Random numbers
    // A local xorshift keeps the sequence the same in every simulator.
    int unsigned random_state = 32'h2545f491 ^ SEED;

    function automatic int unsigned next_random();
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return random_state;
    endfunction

    function automatic int random_range(int low, int high);
        return low + int'(next_random() % (high - low + 1));
    endfunction

    // Behavioural comparator
    // comp answers 1 when the code exceeds threshold. It keeps its old answer,
    // or chatters, for comp_delay after every code change. The update runs
    // 3 ns off the 10 ns grid so that it never meets a clock edge.
    int  threshold = 0;
    int  comp_delay = 1;
    bit  chatter = 1'b0;
    time code_changed;

    always @(trim) code_changed = $time;

    initial begin
        comp = 1'b0;
        code_changed = 0;
        #3;
        forever begin
            #10;
            if ($time - code_changed >= time'(comp_delay)) comp = int'(trim) > threshold;
            else if (chatter) comp = next_random() % 2 == 1;
        end
    end

    // Reference model
    int       edges;
    bit       search_expected;
    int       final_expected = MID_SCALE;
    int       trials_expected [TRIALS];
    bit [4:0] trim_expected;
    bit       cal_expected;
    bit       ready_expected;
    int       handover_step;
    // Checks made at each step of the hand-over (the last counts every clock with
    // ready high), without and with the search, so that the bench fails if its
    // runs stop reaching them
    int       handover_checks [2][HANDOVER_CLOCKS + 1];

    always @(posedge clk or negedge en) begin
        if (!en) begin
            edges <= 0;
        end else begin
            edges <= edges + 1;
            if (edges + 1 == SYNC_EDGES) search_expected <= cal_en;
        end
    end

    function automatic void plan_search(int level);
        int code = 0;
        for (int bit_index = TRIALS - 1; bit_index >= 0; bit_index--) begin
            int trial = code | (1 << bit_index);
            trials_expected[TRIALS - 1 - bit_index] = trial;
            if (!(trial > level)) code = trial;
        end
        final_expected = code;
    endfunction

    // Outputs after the edge that ends the search (or the settle wait), with after
    // edges since: 0 trim forced to 31 with cal high, 1 forced with cal low, 2 the
    // final code with ready low, 3 and on the final code with ready high.
    function automatic void predict_handover(int after, int final_code);
        handover_step  = after < HANDOVER_CLOCKS ? after : HANDOVER_CLOCKS;
        trim_expected  = 5'(after < RELEASE_EDGE ? FULL_SCALE : final_code);
        cal_expected   = after < CAL_FALL_EDGE;
        ready_expected = after >= HANDOVER_CLOCKS;
    endfunction

    function automatic void predict();
        trim_expected  = 5'(MID_SCALE);
        cal_expected   = 1'b0;
        ready_expected = 1'b0;
        handover_step  = -1;
        if (!en || edges < SYNC_EDGES) return;
        if (!search_expected) begin
            if (edges < SETTLE_END) cal_expected = 1'b1;
            else                    predict_handover(edges - SETTLE_END, MID_SCALE);
        end else if (edges < SETTLE_END) begin
            cal_expected = 1'b1;
        end else if (edges < SEARCH_END) begin
            trim_expected = 5'(trials_expected[(edges - SETTLE_END) / TRIAL_CLOCKS]);
            cal_expected  = 1'b1;
        end else begin
            predict_handover(edges - SEARCH_END, final_expected);
        end
    endfunction

    task automatic check(string where);
        predict();
        checks++;
        if (handover_step >= 0) handover_checks[search_expected][handover_step]++;
        if (trim !== trim_expected || cal !== cal_expected || ready !== ready_expected) begin
            failures++;
            if (failures <= MAX_REPORTS)
                $display("FAIL %s at %0t ns: edge %0d, threshold %0d, trim %0d cal %b ready %b, expected %0d %b %b",
                         where, $time, edges, threshold, trim, cal, ready,
                         trim_expected, cal_expected, ready_expected);
        end
    endtask

    // Mid-cycle checks
    always @(negedge clk) if (!finished) check("cycle");

    // Stimulus
    task automatic wait_edges(int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic enable_at_random_phase();
        @(posedge clk);
        repeat (random_range(5, 45)) #10;
        en = 1'b1;
    endtask

    task automatic disable_at_random_phase();
        repeat (random_range(5, 45)) #10;
        en = 1'b0;
        #1;
        check("reset");
    endtask

    task automatic run_search(int level, bit enable_search, int delay, bit noisy, int hold_edges);
        threshold  = level;
        comp_delay = delay;
        chatter    = noisy;
        cal_en     = enable_search;
        plan_search(level);
        wait_edges(random_range(1, 3));
        enable_at_random_phase();
        wait_edges(READY_END + hold_edges);
        disable_at_random_phase();
    endtask

    initial begin
        int level;

        en = 1'b0;
        cal_en = 1'b0;

        // Threshold sweep through every code step and beyond both ends
        for (int step = -2; step <= 32; step++)
            foreach (COMP_DELAYS[index])
                run_search(step, 1'b1, COMP_DELAYS[index], index > 0, 4);

        // Mid-scale with the search disabled
        foreach (COMP_DELAYS[index]) begin
            run_search(-1, 1'b0, COMP_DELAYS[index], 1'b1, 4);
            run_search(31, 1'b0, COMP_DELAYS[index], 1'b1, 4);
        end

        // cal_en is read once, at the release
        plan_search(9);
        threshold = 9;
        cal_en = 1'b1;
        enable_at_random_phase();
        wait_edges(SYNC_EDGES + 1);
        cal_en = 1'b0;
        wait_edges(READY_END + 4);
        disable_at_random_phase();

        plan_search(22);
        threshold = 22;
        cal_en = 1'b0;
        enable_at_random_phase();
        wait_edges(SYNC_EDGES + 1);
        cal_en = 1'b1;
        wait_edges(READY_END + 4);
        disable_at_random_phase();

        // Final code holds while comp swings, from the hand-over on
        plan_search(12);
        threshold = 12;
        cal_en = 1'b1;
        enable_at_random_phase();
        wait_edges(SEARCH_END + 1);
        for (int step = 0; step < 8; step++) begin
            threshold = (step % 2 == 1) ? 12 : -1;
            wait_edges(3);
            threshold = 31;
            wait_edges(2);
        end
        disable_at_random_phase();

        // Enable dropped at random points, every other time for less than a clock
        for (int abort = 0; abort < 40; abort++) begin
            level = random_range(-1, 31);
            plan_search(level);
            threshold  = level;
            comp_delay = random_range(1, 900);
            chatter    = 1'b1;
            cal_en     = random_range(0, 3) != 0;
            if (abort % 2 == 0) begin
                enable_at_random_phase();
            end else begin
                repeat (random_range(2, 30)) #10;
                en = 1'b1;
            end
            wait_edges(random_range(0, READY_END + 2));
            disable_at_random_phase();
        end
        wait_edges(2);

        // A full search after the aborts
        run_search(17, 1'b1, 600, 1'b1, 4);

        if (checks == 0) failures++;
        for (int search = 0; search < 2; search++)
            for (int step = 0; step <= HANDOVER_CLOCKS; step++)
                if (handover_checks[search][step] == 0) begin
                    failures++;
                    $display("FAIL coverage: no check at hand-over step %0d with cal_en %0d",
                             step, search);
                end
        finished = 1'b1;
    end

endmodule
