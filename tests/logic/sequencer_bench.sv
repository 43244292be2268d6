// Self-checking testbench of the frame sequencer against its reference model.

`timescale 1ns / 1ps
`default_nettype none

module sequencer_bench;

    localparam realtime PERIOD = 1000.0;          // 1 MHz
    localparam int SEED = 1789;
    localparam int RANDOM_FRAMES = 16;
    localparam int REPORTED = 40;                 // mismatches printed in full
    localparam int WATCHDOG_CYCLES = 100000;

    localparam int PD = 9, RST = 8, SUB = 7, SAMP = 6, SELJ = 5, SEL = 4, SH = 3, BEAM = 2,
                   BUSY = 1, VALID = 0;
    localparam logic [9:0] IDLE_ROW = 10'b1110000000;
    localparam int FIXED_CYCLES = 6 + 2 + 1 + 1 + 3 + 8;   // every phase but memorize and integrate
    localparam int READ_CYCLES = 8;

    // DESIGN UNDER TEST AND MODEL
    logic clk = 1'b0;
    logic rst_n;
    logic start = 1'b0;
    logic [7:0] mem_count = '0;
    logic [7:0] int_count = '0;
    wire logic pd, ph_rst, ph_sub, ph_samp, ph_selj, ph_sel, ph_sh, beam, busy, valid;
    wire logic [9:0] outputs = {pd, ph_rst, ph_sub, ph_samp, ph_selj, ph_sel, ph_sh, beam, busy, valid};

    wire logic [9:0] expected;
    wire logic first_row, last_row;
    int mem_cycles, int_cycles;
    logic [7:0] taken_mem, taken_int;             // inputs at the latest rising edge

    sequencer dut (
        .clk(clk), .rst_n(rst_n), .start(start), .mem_count(mem_count), .int_count(int_count),
        .pd(pd), .ph_rst(ph_rst), .ph_sub(ph_sub), .ph_samp(ph_samp), .ph_selj(ph_selj),
        .ph_sel(ph_sel), .ph_sh(ph_sh), .beam(beam), .busy(busy), .valid(valid)
    );

    sequencer_model model (
        .clk(clk), .rst_n(rst_n), .start(start), .mem_count(mem_count), .int_count(int_count),
        .row(expected), .first_row(first_row), .last_row(last_row),
        .mem_cycles(mem_cycles), .int_cycles(int_cycles)
    );

    always #(PERIOD / 2) clk = ~clk;

    // RST_N is low from time zero. The nonblocking assignment lands after every process
    // waits on its edge, so the fall from X is seen as a falling edge.
    initial rst_n <= 1'b0;

    // COUNTERS
    int mismatches = 0;
    int unknown_outputs = 0;
    int frames_checked = 0;
    int cycle = 0;                                // rising edges since time zero
    realtime last_edge = -1.0, last_fall = -1.0;

    // present frame, as the model sees it
    bit frame_open = 1'b0;
    int frame_index = 0;
    int frame_cycle = 0;                          // row of the frame under comparison
    int frame_mem, frame_int;                     // counts as driven at the accepting edge
    int frame_length, read_start;
    int frame_mismatches_before;
    int busy_cycles, valid_cycles, first_valid;

    function automatic string output_name(int index);
        case (index)
            PD:      return "pd";
            RST:     return "ph_rst";
            SUB:     return "ph_sub";
            SAMP:    return "ph_samp";
            SELJ:    return "ph_selj";
            SEL:     return "ph_sel";
            SH:      return "ph_sh";
            BEAM:    return "beam";
            BUSY:    return "busy";
            default: return "valid";
        endcase
    endfunction

    function automatic string place(string when);
        string at = $sformatf("cycle %0d %s", cycle, when);
        if (frame_open)
            return $sformatf("%s (frame %0d, counts %0d %0d, frame cycle %0d)", at, frame_index, frame_mem,
                             frame_int, frame_cycle);
        return {at, " (idle)"};
    endfunction

    task automatic fail(string when, string what);
        mismatches++;
        if (mismatches <= REPORTED) $display("MISMATCH at %s: %s", place(when), what);
    endtask

    // ROW CHECK
    task automatic compare(string when);
        for (int index = PD; index >= VALID; index--) begin
            if ($isunknown(outputs[index])) unknown_outputs++;
            if (outputs[index] !== expected[index]) begin
                mismatches++;
                if (mismatches <= REPORTED)
                    $display("MISMATCH at %s: %s expected %b, got %b", place(when), output_name(index),
                             expected[index], outputs[index]);
            end
        end
        if (valid === 1'b1 && (ph_sh !== 1'b0 || ph_sel !== 1'b0))
            fail(when, $sformatf("valid with ph_sh %b and ph_sel %b", ph_sh, ph_sel));
    endtask

    // READ WINDOW AND BUSY
    // Checked on the outputs alone, apart from the row comparison, at the end of every frame.
    task automatic close_frame();
        if (busy_cycles != frame_length)
            fail("at the end of read",
                 $sformatf("busy high for %0d of the frame's %0d cycles", busy_cycles, frame_length));
        if (valid_cycles != READ_CYCLES || first_valid != read_start)
            fail("at the end of read",
                 $sformatf("valid high for %0d cycles from frame cycle %0d, expected %0d from %0d",
                           valid_cycles, first_valid, READ_CYCLES, read_start));
        frames_checked++;
        $display("frame %0d: counts %0d %0d, %0d cycles, %0d mismatches", frame_index, frame_mem,
                 frame_int, frame_length, mismatches - frame_mismatches_before);
        frame_open = 1'b0;
    endtask

    always @(posedge clk) begin
        cycle++;
        last_edge = $realtime;
        taken_mem = mem_count;
        taken_int = int_count;
        #1;
        if (first_row) begin
            frame_open = 1'b1;
            frame_index++;
            frame_cycle = 0;
            frame_mem = taken_mem;
            frame_int = taken_int;
            frame_length = FIXED_CYCLES + mem_cycles + int_cycles;
            read_start = frame_length - READ_CYCLES;
            frame_mismatches_before = mismatches;
            busy_cycles = 0;
            valid_cycles = 0;
            first_valid = -1;
        end
        compare("after the rising edge");
        if (frame_open) begin
            if (busy === 1'b1) busy_cycles++;
            if (valid === 1'b1) begin
                if (first_valid < 0) first_valid = frame_cycle;
                valid_cycles++;
            end
            if (last_row) close_frame();
            else frame_cycle++;
        end
    end

    always @(negedge rst_n) begin
        last_fall = $realtime;
        #1;
        if (frame_open) begin
            $display("frame %0d: counts %0d %0d, cut by RST_N at frame cycle %0d", frame_index,
                     frame_mem, frame_int, frame_cycle);
            frame_open = 1'b0;
        end
        compare("at the fall of RST_N");
    end

    // OUTPUTS MOVE ONLY AT A RISING EDGE OR AT RST_N's FALL
    always @(outputs)
        if ($realtime != last_edge && $realtime != last_fall)
            fail("between edges", $sformatf("outputs changed to %b at %0.1f ns", outputs, $realtime));

    // STIMULUS
    // Inputs change on the falling edge, so each is sampled by the rising edge after it.
    int seed = SEED;

    function automatic int draw(int span);
        return $unsigned($random(seed)) % span;
    endfunction

    function automatic logic [7:0] random_count();
        int pick = draw(20);
        if (pick < 3) return 8'd0;
        if (pick < 6) return 8'd255;
        if (pick < 8) return 8'd1;
        return 8'(draw(256));
    endfunction

    task automatic cycles(int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic pulse_start(int mem, int integrate);
        @(negedge clk);
        mem_count = 8'(mem);
        int_count = 8'(integrate);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
    endtask

    // until the model's row has one output high and, if given, another low
    task automatic until_row(int high, int low = -1);
        while (expected[high] !== 1'b1 || (low >= 0 && expected[low] !== 1'b0)) @(negedge clk);
    endtask

    task automatic until_idle();
        while (expected[BUSY] !== 1'b0) @(negedge clk);
    endtask

    // a START on one edge while BUSY
    task automatic busy_start(int later, int high, int low = -1);
        until_row(high, low);
        cycles(later);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
    endtask

    initial begin
        // RESET FROM TIME ZERO
        cycles(4);
        #200 rst_n = 1'b1;

        // a START on the second edge after release is ignored
        cycles(1);
        start = 1'b1;
        cycles(1);
        start = 1'b0;
        cycles(4);

        // START HELD HIGH ACROSS FRAMES
        // From a release between edges, the frame starts on the third edge. Counts changed in
        // a frame belong to the next one.
        #300 rst_n = 1'b0;
        cycles(1);
        #200 rst_n = 1'b1;
        mem_count = 8'd0;
        int_count = 8'd0;
        start = 1'b1;
        until_row(BUSY);
        mem_count = 8'd255;
        int_count = 8'd255;
        until_idle();
        until_row(BUSY);
        mem_count = 8'd1;
        int_count = 8'd255;
        until_idle();
        until_row(BUSY);
        mem_count = 8'd17;
        int_count = 8'd99;
        cycles(3);
        start = 1'b0;
        until_idle();
        cycles(2);

        // START WHILE BUSY
        pulse_start(60, 40);
        busy_start(2, BUSY);                      // in wake
        busy_start(30, SAMP, SUB);                // in memorize
        busy_start(20, BEAM);                     // in integrate
        busy_start(0, SEL, SH);                   // in hold, SH low
        busy_start(3, VALID);                     // in read
        while (last_row !== 1'b1) @(negedge clk);
        start = 1'b1;                             // on the edge that ends read
        @(negedge clk);
        start = 1'b0;
        cycles(3);

        // a START between two rising edges is never sampled
        @(posedge clk);
        #100 start = 1'b1;
        #300 start = 1'b0;
        cycles(3);

        pulse_start(3, 1);
        until_idle();
        pulse_start(255, 0);
        until_idle();
        pulse_start(1, 1);
        until_idle();
        cycles(1);

        // RST_N IN MEMORIZE
        pulse_start(200, 10);
        until_row(SAMP, SUB);
        cycles(50);
        @(posedge clk);
        #300 rst_n = 1'b0;
        cycles(2);
        #200 rst_n = 1'b1;
        mem_count = 8'd5;
        int_count = 8'd7;
        start = 1'b1;
        until_row(BUSY);
        start = 1'b0;
        until_idle();

        // RST_N IN READ
        // The pulse holds no rising edge, so only the asynchronous clear can show it.
        pulse_start(2, 2);
        until_row(VALID);
        cycles(3);
        @(posedge clk);
        #200 rst_n = 1'b0;
        #400 rst_n = 1'b1;
        mem_count = 8'd0;
        int_count = 8'd255;
        cycles(2);
        start = 1'b1;
        cycles(1);
        start = 1'b0;
        until_idle();
        cycles(2);

        // RANDOM FRAMES
        // START and the counts are redrawn on every cycle while BUSY, and the gap is 0 to 2
        // idle cycles, 0 holding START high into the next frame.
        repeat (RANDOM_FRAMES) begin
            mem_count = random_count();
            int_count = random_count();
            start = 1'b1;
            @(negedge clk);
            while (expected[BUSY] === 1'b1) begin
                start = draw(6) == 0;
                mem_count = 8'(draw(256));
                int_count = 8'(draw(256));
                @(negedge clk);
            end
            start = 1'b0;
            cycles(draw(3));
        end

        cycles(3);
        $display("sequencer bench finished at cycle %0d", cycle);
        $display("mismatches = %0d", mismatches);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("frames_checked = %0d", frames_checked);
        $finish;
    end

    initial begin
        #(WATCHDOG_CYCLES * PERIOD);
        $fatal(1, "sequencer bench stopped by its watchdog at cycle %0d", cycle);
    end

endmodule

`default_nettype wire
