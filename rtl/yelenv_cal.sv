// Start-up offset calibration for the yelenv comparator.
// After enable we wait SETTLE_CYCLES clocks for the bias loop, then run a
// successive-approximation search of the 5-bit offset-binary trim code from
// the MSB down while cal bypasses the hysteresis and shorts the comparator
// input. A larger code pushes comp towards 1, so a trial bit is cleared when
// comp answers 1. The final code is held with ready high until en falls.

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

    typedef enum logic [1:0] {
        IDLE,
        SETTLE,
        SEARCH,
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
    state_t                 state;
    logic                   search_enabled;
    logic [COUNT_WIDTH-1:0] settle_count;
    logic [2:0]             bit_index;
    logic [1:0]             phase;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= IDLE;
            search_enabled <= 1'b0;
            settle_count   <= '0;
            bit_index      <= 3'd4;
            phase          <= 2'd0;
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
                            trim      <= MID_SCALE;
                            bit_index <= 3'd4;
                            phase     <= 2'd0;
                        end else begin
                            state <= DONE;
                            cal   <= 1'b0;
                            ready <= 1'b1;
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
                        if (comp_sync[1]) trim[bit_index] <= 1'b0;
                        if (bit_index == 3'd0) begin
                            state <= DONE;
                            cal   <= 1'b0;
                            ready <= 1'b1;
                        end else begin
                            bit_index              <= bit_index - 3'd1;
                            trim[bit_index - 3'd1] <= 1'b1;
                        end
                    end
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
