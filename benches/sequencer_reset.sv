// ============================================================================
// sequencer_reset.sv : unknown sequencer outputs after EN reset
// ============================================================================

`timescale 1ns / 1ps

module sequencer_reset;

    localparam realtime PERIOD    = 1000.0;
    localparam int      MAX_WAIT  = 200;
    localparam int      MAX_SHOWN = 20;

    logic       clk = 1'b0;
    logic       en  = 1'bx;
    logic       cmp = 1'bx;
    logic       ena, drive, mute, cmp_clk, ready;
    logic [5:0] code;

    sequencer dut (
        .clk     (clk),
        .en      (en),
        .cmp     (cmp),
        .ena     (ena),
        .drive   (drive),
        .mute    (mute),
        .code    (code),
        .cmp_clk (cmp_clk),
        .ready   (ready)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Unknown output count
    // ------------------------------------------------------------------------
    localparam int OUTPUTS = 11;

    wire [OUTPUTS-1:0] watched = {ena, drive, mute, code, cmp_clk, ready};

    function automatic string bit_name(int index);
        case (index)
            10:      return "ena";
            9:       return "drive";
            8:       return "mute";
            1:       return "cmp_clk";
            0:       return "ready";
            default: return $sformatf("code[%0d]", index - 2);
        endcase
    endfunction

    bit watching = 1'b0;
    int samples  = 0;
    int unknown  = 0;

    task automatic sample();
        samples++;
        for (int index = 0; index < OUTPUTS; index++) begin
            if (watched[index] !== 1'b0 && watched[index] !== 1'b1) begin
                unknown++;
                if (unknown <= MAX_SHOWN)
                    $display("unknown %s (%b) at %0t", bit_name(index),
                             watched[index], $realtime);
            end
        end
    endtask

    // Samples are taken 1 ns after each clock edge and each EN change, once
    // the outputs have settled from that event.
    always @(posedge clk or negedge clk) if (watching) #1 sample();
    always @(en) if (watching) #1 sample();

    // ------------------------------------------------------------------------
    // Comparator answers
    // ------------------------------------------------------------------------
    // CMP follows the latched answer for the current trial bit 50 ns after
    // each cmp_clk rise, as the comparator and lsdown would.
    logic [5:0] answers;
    int         trial;

    always @(posedge cmp_clk) begin
        if (trial >= 0) cmp <= #50 answers[trial];
        trial--;
    end

    // ------------------------------------------------------------------------
    // EN sequences
    // ------------------------------------------------------------------------
    int calibrations = 0;
    int expected     = 0;

    task automatic cycles(int count);
        repeat (count) @(posedge clk);
    endtask

    // EN rises at a given delay after a rising CLK edge (0 is the same time
    // step as the edge, inside any recovery window).
    task automatic release_en(realtime phase, logic [5:0] pattern);
        @(posedge clk);
        #(phase);
        answers = pattern;
        trial   = 5;
        en      = 1'b1;
    endtask

    task automatic drop_en(realtime phase);
        @(posedge clk);
        #(phase);
        en = 1'b0;
    endtask

    task automatic calibrate(realtime phase, logic [5:0] pattern);
        int waited = 0;
        expected++;
        release_en(phase, pattern);
        while (ready !== 1'b1 && waited < MAX_WAIT) begin
            @(posedge clk);
            waited++;
        end
        if (ready === 1'b1) calibrations++;
        else $display("no ready within %0d cycles of EN at %0t", MAX_WAIT, $realtime);
        cycles(3);
        drop_en(phase);
        cycles(3);
    endtask

    task automatic abort(int count, realtime phase);
        release_en(250.0, 6'b010101);
        cycles(count);
        drop_en(phase);
        cycles(2);
    endtask

    initial begin
        $timeformat(-9, 3, " ns", 0);

        // unknown EN while CLK runs
        #(5.3 * PERIOD);
        en       = 1'b0;
        cmp      = 1'b0;
        watching = 1'b1;
        cycles(3);

        // whole calibrations, released at several phases of CLK
        calibrate(300.0,   6'b101101);
        calibrate(0.0,     6'b010010);
        calibrate(0.001,   6'b000000);
        calibrate(1.0,     6'b111111);
        calibrate(500.0,   6'b100001);
        calibrate(999.999, 6'b011110);

        // EN falling in each state: synchroniser, start, wait, around the
        // drive release, around a cmp_clk pulse, in a later trial and done
        abort(0,   100.0);
        abort(1,   0.0);
        abort(1,   500.0);
        abort(2,   0.001);
        abort(3,   700.0);
        abort(50,  250.0);
        abort(74,  250.0);
        abort(75,  999.999);
        abort(100, 250.0);
        abort(105, 250.0);
        abort(106, 0.0);
        abort(107, 250.0);
        abort(130, 500.0);
        abort(147, 250.0);

        // a last calibration after the aborted ones
        calibrate(250.0, 6'b110011);

        $display("summary samples=%0d unknown=%0d calibrations=%0d expected=%0d",
                 samples, unknown, calibrations, expected);
        $finish;
    end

endmodule
