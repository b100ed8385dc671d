// ============================================================================
// sequencer.sv : offset calibration sequencer of the driver channel
// ============================================================================

`timescale 1ns / 1ps

module sequencer (
    input  logic       clk,
    input  logic       en,
    input  logic       cmp,
    output logic       ena,
    output logic       drive,
    output logic       mute,
    output logic [5:0] code,
    output logic       cmp_clk,
    output logic       ready
);

    localparam int WAIT_CYCLES = 96;
    localparam int BIT_CYCLES  = 8;
    localparam int DRIVE_CYCLE = 72;

    localparam logic [6:0] WAIT_LAST   = 7'(WAIT_CYCLES - 1);
    localparam logic [6:0] BIT_LAST    = 7'(BIT_CYCLES - 1);
    localparam logic [6:0] PULSE_CYCLE = 7'(BIT_CYCLES - 2);
    localparam logic [6:0] DRIVE_LAST  = 7'(DRIVE_CYCLE - 1);

    typedef enum logic [1:0] {
        START  = 2'd0,
        WAIT   = 2'd1,
        SEARCH = 2'd2,
        DONE   = 2'd3
    } state_t;

    // ------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------
    // EN clears both stages at once. Its release reaches the state machine
    // two clock edges later, which keeps a release inside the recovery window
    // from starting it in a wrong state.
    logic [1:0] sync;
    logic       rst_n;

    always_ff @(posedge clk or negedge en) begin
        if (!en) sync <= 2'b00;
        else     sync <= {sync[0], 1'b1};
    end

    assign rst_n = sync[1];

    // ------------------------------------------------------------------------
    // Settling wait and successive approximation
    // ------------------------------------------------------------------------
    state_t     state;
    logic [6:0] count;
    logic [2:0] position;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state    <= START;
            count    <= '0;
            position <= 3'd5;
            ena      <= 1'b0;
            drive    <= 1'b0;
            mute     <= 1'b1;
            code     <= 6'd32;
            cmp_clk  <= 1'b0;
            ready    <= 1'b0;
        end else begin
            case (state)
                START: begin
                    ena   <= 1'b1;
                    count <= '0;
                    state <= WAIT;
                end

                // The output stage is released 24 cycles before the first
                // trial, once the bias and stage 1 have settled.
                WAIT: begin
                    if (count == DRIVE_LAST) drive <= 1'b1;
                    if (count == WAIT_LAST) begin
                        count    <= '0;
                        position <= 3'd5;
                        code[5]  <= 1'b1;
                        state    <= SEARCH;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                // The trial bit is set at count 0 and the comparator is
                // clocked in the last cycle of the bit. Its decision is taken
                // at the edge that sets the next trial bit.
                SEARCH: begin
                    if (count == PULSE_CYCLE) begin
                        cmp_clk <= 1'b1;
                        count   <= count + 1'b1;
                    end else if (count == BIT_LAST) begin
                        cmp_clk <= 1'b0;
                        count   <= '0;
                        if (cmp) code[position] <= 1'b0;
                        if (position == 3'd0) begin
                            mute  <= 1'b0;
                            ready <= 1'b1;
                            state <= DONE;
                        end else begin
                            position              <= position - 1'b1;
                            code[position - 1'b1] <= 1'b1;
                        end
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                DONE: ;
            endcase
        end
    end

endmodule
