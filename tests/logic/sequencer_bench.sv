// Self-checking testbench of the frame sequencer against its reference model.

`timescale 1ns / 1ps
`default_nettype none

module sequencer_bench;

    localparam realtime PERIOD = 1000.0;          // 1 MHz
    localparam int SEED = 1789;
    localparam int RANDOM_FRAMES = 32;
    localparam int REPORTED = 40;                 // mismatches printed in full
    localparam int WATCHDOG_CYCLES = 100000;
    localparam int LONG_SLEEP = 2000;             // held cycles, past any 8-bit count

    localparam int PD = 10, RST = 9, SUB = 8, SAMP = 7, SELJ = 6, SEL = 5, SH = 4, BEAM = 3,
                   BUSY = 2, VALID = 1, HELD = 0;
    localparam int FIXED_CYCLES = 6 + 2 + 1 + 1 + 3 + 8;   // every phase but memorize and integrate
    localparam int READ_CYCLES = 8;
    localparam int READ_WAKE_CYCLES = 2;

    // DESIGN UNDER TEST AND MODEL
    logic clk = 1'b0;
    logic rst_n;
    logic start = 1'b0;
    logic sleep = 1'b0;
    logic read = 1'b0;
    logic [7:0] mem_count = '0;
    logic [7:0] int_count = '0;
    wire logic pd, ph_rst, ph_sub, ph_samp, ph_selj, ph_sel, ph_sh, beam, busy, valid, held;
    wire logic [10:0] outputs = {pd, ph_rst, ph_sub, ph_samp, ph_selj, ph_sel, ph_sh, beam, busy, valid,
                                 held};

    wire logic [10:0] expected;
    wire logic first_row, read_row, last_row;
    int mem_cycles, int_cycles;
    logic [7:0] taken_mem, taken_int;             // inputs at the latest rising edge
    logic taken_sleep;

    sequencer dut (
        .clk(clk), .rst_n(rst_n), .start(start), .sleep(sleep), .read(read), .mem_count(mem_count),
        .int_count(int_count), .pd(pd), .ph_rst(ph_rst), .ph_sub(ph_sub), .ph_samp(ph_samp),
        .ph_selj(ph_selj), .ph_sel(ph_sel), .ph_sh(ph_sh), .beam(beam), .busy(busy), .valid(valid),
        .held(held)
    );

    sequencer_model model (
        .clk(clk), .rst_n(rst_n), .start(start), .sleep(sleep), .read(read), .mem_count(mem_count),
        .int_count(int_count), .row(expected), .first_row(first_row), .read_row(read_row),
        .last_row(last_row), .mem_cycles(mem_cycles), .int_cycles(int_cycles)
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
    typedef enum {CLOSED, ACTIVE, ASLEEP, READING} stage_t;
    stage_t stage = CLOSED;
    int frame_index = 0;
    int frame_cycle = 0;                          // row under comparison, from START or from READ
    int frame_mem, frame_int;                     // counts as driven at the accepting edge
    bit frame_sleep;
    int frame_length, read_start;                 // of the part from START, or from READ
    int frame_mismatches_before;
    int busy_cycles, valid_cycles, first_valid;
    int held_cycles;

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
            VALID:   return "valid";
            default: return "held";
        endcase
    endfunction

    function automatic string stage_name();
        case (stage)
            ACTIVE:  return $sformatf("frame cycle %0d", frame_cycle);
            ASLEEP:  return $sformatf("held cycle %0d", held_cycles);
            default: return $sformatf("read cycle %0d", frame_cycle);
        endcase
    endfunction

    function automatic string place(string when);
        string at = $sformatf("cycle %0d %s", cycle, when);
        if (stage != CLOSED)
            return $sformatf("%s (frame %0d, counts %0d %0d%s, %s)", at, frame_index, frame_mem, frame_int,
                             frame_sleep ? ", sleep" : "", stage_name());
        return {at, " (idle)"};
    endfunction

    task automatic fail(string when, string what);
        mismatches++;
        if (mismatches <= REPORTED) $display("MISMATCH at %s: %s", place(when), what);
    endtask

    // ROW CHECK
    task automatic compare(string when);
        for (int index = PD; index >= HELD; index--) begin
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
        if (held === 1'b1 && (busy !== 1'b0 || pd !== 1'b1))
            fail(when, $sformatf("held with busy %b and pd %b", busy, pd));
    endtask

    // READ WINDOW AND BUSY
    // Checked on the outputs alone, apart from the row comparison: BUSY over the whole part from
    // START (to the end of hold in a SLEEP frame) and from READ, VALID over the read window.
    task automatic check_part(string part);
        int window = read_start < 0 ? 0 : READ_CYCLES;
        if (busy_cycles != frame_length)
            fail(part, $sformatf("busy high for %0d of the %0d cycles", busy_cycles, frame_length));
        if (valid_cycles != window || first_valid != read_start)
            fail(part, $sformatf("valid high for %0d cycles from cycle %0d, expected %0d from %0d",
                                 valid_cycles, first_valid, window, read_start));
    endtask

    task automatic open_part(int length, int window);
        frame_cycle = 0;
        frame_length = length;
        read_start = window;
        busy_cycles = 0;
        valid_cycles = 0;
        first_valid = -1;
    endtask

    task automatic close_frame();
        check_part("at the end of read");
        frames_checked++;
        if (frame_sleep)
            $display("frame %0d: counts %0d %0d, held %0d cycles, %0d mismatches", frame_index,
                     frame_mem, frame_int, held_cycles, mismatches - frame_mismatches_before);
        else
            $display("frame %0d: counts %0d %0d, %0d cycles, %0d mismatches", frame_index, frame_mem,
                     frame_int, frame_length, mismatches - frame_mismatches_before);
        stage = CLOSED;
    endtask

    always @(posedge clk) begin
        cycle++;
        last_edge = $realtime;
        taken_mem = mem_count;
        taken_int = int_count;
        taken_sleep = sleep;
        #1;

        // frame boundaries
        if (first_row) begin
            if (stage == ASLEEP)
                $display("frame %0d: counts %0d %0d, sample dropped by START after %0d cycles held",
                         frame_index, frame_mem, frame_int, held_cycles);
            stage = ACTIVE;
            frame_index++;
            frame_mem = taken_mem;
            frame_int = taken_int;
            frame_sleep = taken_sleep;
            frame_mismatches_before = mismatches;
            if (frame_sleep) open_part(FIXED_CYCLES - READ_CYCLES + mem_cycles + int_cycles, -1);
            else open_part(FIXED_CYCLES + mem_cycles + int_cycles,
                           FIXED_CYCLES - READ_CYCLES + mem_cycles + int_cycles);
        end
        if (read_row) begin
            stage = READING;
            open_part(READ_WAKE_CYCLES + READ_CYCLES, READ_WAKE_CYCLES);
        end
        if (stage == ACTIVE && frame_sleep && expected[HELD] === 1'b1) begin
            check_part("at the end of hold");
            stage = ASLEEP;
            held_cycles = 0;
        end

        compare("after the rising edge");

        // busy and valid on the outputs
        if (stage == ASLEEP) begin
            held_cycles++;
        end else if (stage != CLOSED) begin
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
        if (stage != CLOSED) begin
            $display("frame %0d: counts %0d %0d, cut by RST_N at %s", frame_index, frame_mem,
                     frame_int, stage_name());
            stage = CLOSED;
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

    // SLEEP is turned over after the pulse, so a sequencer that samples it later goes wrong
    task automatic pulse_start(int mem, int integrate, bit sleeping = 1'b0);
        @(negedge clk);
        mem_count = 8'(mem);
        int_count = 8'(integrate);
        sleep = sleeping;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        sleep = !sleeping;
    endtask

    task automatic pulse_read();
        @(negedge clk);
        read = 1'b1;
        @(negedge clk);
        read = 1'b0;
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
        sleep = !sleep;
        @(negedge clk);
        start = 1'b0;
    endtask

    // a READ on one edge while not held
    task automatic busy_read(int later, int high, int low = -1);
        until_row(high, low);
        cycles(later);
        read = 1'b1;
        @(negedge clk);
        read = 1'b0;
    endtask

    // a SLEEP frame read after a given number of held cycles
    task automatic sleep_read(int mem, int integrate, int held_for);
        pulse_start(mem, integrate, 1'b1);
        until_row(HELD);
        cycles(held_for - 1);
        read = 1'b1;
        @(negedge clk);
        read = 1'b0;
        until_idle();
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
        sleep = 1'b0;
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
        sleep = 1'b0;
        cycles(2);
        start = 1'b1;
        cycles(1);
        start = 1'b0;
        until_idle();
        cycles(2);

        // SLEEP FRAMES
        sleep_read(0, 0, 4);
        sleep_read(255, 255, 2);
        sleep_read(0, 255, 1);
        sleep_read(255, 0, 7);
        sleep_read(30, 20, 100);
        sleep_read(12, 40, LONG_SLEEP);
        cycles(1);

        // READ HIGH BEFORE HELD RISES
        // READ rises in integrate and stays high over hold, the read after sleep and a few idle
        // cycles, so it is taken once, on the first edge that sees HELD.
        pulse_start(9, 13, 1'b1);
        until_row(BEAM);
        read = 1'b1;
        until_row(HELD);
        until_row(VALID);
        until_idle();
        cycles(5);
        read = 1'b0;

        // READ HELD HIGH FROM HELD
        pulse_start(4, 4, 1'b1);
        until_row(HELD);
        cycles(5);
        read = 1'b1;
        cycles(14);
        read = 1'b0;
        until_idle();

        // READ WHILE NOT HELD
        // In idle, all through a plain frame and a SLEEP frame, on the edge that ends hold, and
        // again inside the read after sleep.
        cycles(2);
        pulse_read();
        cycles(2);
        pulse_start(25, 25);
        busy_read(1, BUSY);                       // in wake
        busy_read(10, SAMP, SUB);                 // in memorize
        busy_read(10, BEAM);                      // in integrate
        busy_read(0, SEL, SH);                    // in hold, SH low
        busy_read(2, VALID);                      // in read
        until_idle();
        pulse_read();
        cycles(1);
        pulse_start(25, 25, 1'b1);
        busy_read(3, BUSY);
        busy_read(5, BEAM);
        busy_read(1, SEL, SH);                    // on the edge that ends hold
        cycles(3);
        pulse_read();
        busy_read(0, BUSY, VALID);                // in the read wake
        busy_read(4, VALID);                      // in the read
        until_idle();
        pulse_read();
        cycles(2);

        // START IN HELD
        // A SLEEP frame and then a plain one start from held and drop its sample. A START and a
        // READ on the same edge in held start the frame.
        pulse_start(20, 30, 1'b1);
        until_row(HELD);
        cycles(6);
        pulse_start(7, 8, 1'b1);
        until_row(HELD);
        cycles(2);
        pulse_start(6, 5);
        until_idle();
        pulse_start(10, 10, 1'b1);
        until_row(HELD);
        mem_count = 8'd3;
        int_count = 8'd4;
        sleep = 1'b1;
        start = 1'b1;
        read = 1'b1;
        @(negedge clk);
        start = 1'b0;
        read = 1'b0;
        sleep = 1'b0;
        until_row(HELD);
        cycles(1);
        pulse_read();
        until_idle();
        cycles(2);

        // START IN THE READ AFTER SLEEP
        pulse_start(11, 12, 1'b1);
        until_row(HELD);
        cycles(3);
        pulse_read();
        busy_start(0, BUSY, VALID);               // in the read wake
        busy_start(0, BUSY, VALID);               // in its second cycle
        busy_start(1, VALID);                     // in the read
        while (last_row !== 1'b1) @(negedge clk);
        start = 1'b1;                             // on the edge that ends it
        @(negedge clk);
        start = 1'b0;
        cycles(2);

        // RST_N IN HELD
        // The sample is dropped, and a READ after the release finds the sequencer idle.
        pulse_start(5, 6, 1'b1);
        until_row(HELD);
        cycles(4);
        @(posedge clk);
        #300 rst_n = 1'b0;
        cycles(1);
        #200 rst_n = 1'b1;
        cycles(3);
        pulse_read();
        cycles(2);

        // RST_N IN THE READ WAKE
        pulse_start(5, 6, 1'b1);
        until_row(HELD);
        cycles(2);
        pulse_read();
        @(posedge clk);
        #300 rst_n = 1'b0;
        cycles(2);
        #200 rst_n = 1'b1;
        cycles(3);
        pulse_read();
        sleep_read(8, 9, 3);

        // RST_N IN THE READ AFTER SLEEP
        // As in read, the pulse holds no rising edge.
        pulse_start(5, 6, 1'b1);
        until_row(HELD);
        cycles(2);
        pulse_read();
        until_row(VALID);
        cycles(4);
        @(posedge clk);
        #200 rst_n = 1'b0;
        #400 rst_n = 1'b1;
        cycles(3);
        pulse_read();
        sleep_read(5, 6, 2);
        cycles(2);

        // RANDOM FRAMES
        // START, SLEEP, READ and the counts are redrawn on every cycle while BUSY or HELD. In
        // held, READ comes about every 8th cycle and START about every 40th. The gap is 0 to 2
        // idle cycles with READ drawn in each, 0 holding START high into the next frame.
        repeat (RANDOM_FRAMES) begin
            mem_count = random_count();
            int_count = random_count();
            sleep = draw(2);
            start = 1'b1;
            @(negedge clk);
            while (expected[BUSY] === 1'b1 || expected[HELD] === 1'b1) begin
                start = draw(expected[HELD] === 1'b1 ? 40 : 6) == 0;
                read = draw(expected[HELD] === 1'b1 ? 8 : 3) == 0;
                sleep = draw(2);
                mem_count = 8'(draw(256));
                int_count = 8'(draw(256));
                @(negedge clk);
            end
            start = 1'b0;
            repeat (draw(3)) begin
                read = draw(2);
                @(negedge clk);
            end
            read = 1'b0;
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
