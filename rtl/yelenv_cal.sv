// Start-up offset calibration for the yelenv comparator.
// After enable it waits SETTLE_CYCLES clocks for the bias loop, then, with cal high to
// bypass the hysteresis and short the comparator input, searches the 5-bit
// offset-binary trim code from the MSB down, clearing a trial bit when comp answers 1
// (a larger code pushes comp towards 1).
// It keeps the found code (mid-scale with cal_en low) but shows 31 on trim for one
// clock with cal high and one more after cal falls, so the comparator enters
// reception deciding 1, as it must under the reader's steady carrier.
// trim then shows the kept code, ready rises one clock later, and both hold until en falls.

module yelenv_cal #(
    parameter int SETTLE_CYCLES = 24
) (
    input  logic       clk,
    input  logic       en,
    input  logic       cal_en,
    input  logic       comp,
    output logic [4:0] trim,
    output logic       cal,
    output logic       ready
);

    localparam int COUNT_WIDTH = (SETTLE_CYCLES > 1) ? $clog2(SETTLE_CYCLES) : 1;
    localparam logic [COUNT_WIDTH-1:0] SETTLE_LAST = COUNT_WIDTH'(SETTLE_CYCLES - 1);
    localparam logic [4:0] MID_SCALE = 5'b10000;
    localparam logic [4:0] FULL_SCALE = 5'b11111;

    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        SEARCH,
        FORCE_CAL,
        FORCE_RX,
        SHOW,
        DONE
    } state_t;

    // Reset synchroniser
    // en clears both flops at once and its release reaches the rest of the
    // logic two clock edges later, so no flop sees an asynchronous release.
    logic [1:0] enable_sync;
    logic       rst_n;

    always_ff @(posedge clk or negedge en) begin
        if (!en) enable_sync <= 2'b00;
        else     enable_sync <= {enable_sync[0], 1'b1};
    end

    assign rst_n = enable_sync[1];

    // Comparator synchroniser
    logic [1:0] comp_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) comp_sync <= 2'b00;
        else        comp_sync <= {comp_sync[0], comp};
    end

    // Sequencer
    // A trial holds its code for three clocks. The code changes at the first
    // edge, comp is sampled one clock later, and the decision at the third
    // edge reads that sample from the second synchroniser flop.
    // code is the search's register and trim a flop copy of it that drives the
    // DAC, so the forced full scale of the hand-over comes straight from flops:
    // FORCE_CAL holds trim at 31 with cal high, FORCE_RX with cal low, SHOW
    // gives trim the kept code, and DONE raises ready a clock later.
    state_t                 state;
    logic                   search_enabled;
    logic [COUNT_WIDTH-1:0] settle_count;
    logic [2:0]             bit_index;
    logic [1:0]             phase;
    logic [4:0]             code;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= IDLE;
            search_enabled <= 1'b0;
            settle_count   <= '0;
            bit_index      <= 3'd4;
            phase          <= 2'd0;
            code           <= MID_SCALE;
            trim           <= MID_SCALE;
            cal            <= 1'b0;
            ready          <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    state          <= SETTLE;
                    search_enabled <= cal_en;
                    settle_count   <= '0;
                    cal            <= 1'b1;
                end

                SETTLE: begin
                    if (settle_count == SETTLE_LAST) begin
                        if (search_enabled) begin
                            state     <= SEARCH;
                            code      <= MID_SCALE;
                            trim      <= MID_SCALE;
                            bit_index <= 3'd4;
                            phase     <= 2'd0;
                        end else begin
                            state <= FORCE_CAL;
                            trim  <= FULL_SCALE;
                        end
                    end else begin
                        settle_count <= settle_count + 1'b1;
                    end
                end

                SEARCH: begin
                    if (phase != 2'd2) begin
                        phase <= phase + 1'b1;
                    end else begin
                        phase <= 2'd0;
                        if (comp_sync[1]) begin
                            code[bit_index] <= 1'b0;
                            trim[bit_index] <= 1'b0;
                        end
                        if (bit_index == 3'd0) begin
                            // code keeps the last decision; this assignment to
                            // trim comes after the one above and wins.
                            state <= FORCE_CAL;
                            trim  <= FULL_SCALE;
                        end else begin
                            bit_index              <= bit_index - 3'd1;
                            code[bit_index - 3'd1] <= 1'b1;
                            trim[bit_index - 3'd1] <= 1'b1;
                        end
                    end
                end

                // With cal still high the full-scale code drives comp firmly to 1.
                FORCE_CAL: begin
                    state <= FORCE_RX;
                    cal   <= 1'b0;
                end

                // cal has fallen with trim still at 31, so the comparator's
                // hysteresis takes over its decision of 1.
                FORCE_RX: begin
                    state <= SHOW;
                    trim  <= code;
                end

                SHOW: begin
                    state <= DONE;
                    ready <= 1'b1;
                end

                // Held every clock, so a part that powers up in DONE with en already high
                // (its flops never cleared) still releases cal and raises ready.
                DONE: begin
                    cal   <= 1'b0;
                    ready <= 1'b1;
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
