// Reference model of the frame sequencer, written from the frame table.

`timescale 1ns / 1ps
`default_nettype none

module sequencer_model (
    input  wire logic       clk,
    input  wire logic       rst_n,
    input  wire logic       start,
    input  wire logic       sleep,
    input  wire logic       read,
    input  wire logic [7:0] mem_count,
    input  wire logic [7:0] int_count,
    output logic [10:0]     row,          // expected outputs, PD first and HELD last
    output logic            first_row,    // row is the first wake cycle of a frame
    output logic            read_row,     // row is the first read wake cycle after READ
    output logic            last_row,     // row is the last read cycle of a frame or of a READ
    output int              mem_cycles,   // counts of the present frame, as taken
    output int              int_cycles
);

    localparam int VALID = 1;
    localparam int RELEASE_EDGES = 3;     // START is first taken on this edge after RST_N rises

    // FRAME TABLE
    // Hold is split in two rows because SH is 1 in its first cycle only.
    typedef enum int {
        WAKE, PRECHARGE, MEMORIZE, SAMPLE, CONNECT, INTEGRATE, HOLD_FIRST, HOLD_REST, READ,
        READ_WAKE, PHASES
    } phase_t;

    localparam logic [10:0] IDLE_ROW = 11'b1_1_1_0_0_0_0_0_0_0_0;
    localparam logic [10:0] HELD_ROW = 11'b1_1_1_0_0_0_0_0_0_0_1;

    function automatic logic [10:0] table_row(int phase);
        case (phase)
            //                     PD RST SUB SAMP SELJ SEL SH BEAM BUSY VALID HELD
            WAKE:       return 11'b0__1___1___0____0____0___0__0____1____0_____0;
            PRECHARGE:  return 11'b0__1___1___1____1____0___0__0____1____0_____0;
            MEMORIZE:   return 11'b0__1___0___1____1____0___0__0____1____0_____0;
            SAMPLE:     return 11'b0__1___0___0____1____0___0__0____1____0_____0;
            CONNECT:    return 11'b0__1___1___0____1____0___0__0____1____0_____0;
            INTEGRATE:  return 11'b0__0___1___0____1____1___1__1____1____0_____0;
            HOLD_FIRST: return 11'b0__0___0___0____1____1___1__0____1____0_____0;
            HOLD_REST:  return 11'b0__0___0___0____1____1___0__0____1____0_____0;
            READ:       return 11'b0__1___1___0____0____0___0__0____1____1_____0;
            READ_WAKE:  return 11'b0__1___1___0____0____0___0__0____1____0_____0;
            default:    return IDLE_ROW;
        endcase
    endfunction

    function automatic int table_cycles(int phase, int mem, int integrate);
        case (phase)
            WAKE:       return 6;
            PRECHARGE:  return 2;
            MEMORIZE:   return mem;
            SAMPLE:     return 1;
            CONNECT:    return 1;
            INTEGRATE:  return integrate;
            HOLD_FIRST: return 1;
            HOLD_REST:  return 2;
            READ:       return 8;
            READ_WAKE:  return 2;
            default:    return 0;
        endcase
    endfunction

    // FRAME EXPANSION
    logic [10:0] pending[$];              // rows of the edges to come
    logic [10:0] resting;                 // row shown once they are spent
    int edges_since_release;

    task automatic expand(int phase, int mem = 0, int integrate = 0);
        repeat (table_cycles(phase, mem, integrate)) pending.push_back(table_row(phase));
    endtask

    // NEXT ROW
    // START is taken only while the idle or the held row shows, so the edge that ends read or
    // hold never takes it. READ is taken only while the held row shows, and START wins over it.
    always @(posedge clk or negedge rst_n) begin
        logic [10:0] next;
        int mem, integrate;
        if (!rst_n) begin
            pending.delete();
            resting = IDLE_ROW;
            edges_since_release = 0;
            row <= IDLE_ROW;
            first_row <= 1'b0;
            read_row <= 1'b0;
            last_row <= 1'b0;
        end else begin
            if (edges_since_release < RELEASE_EDGES) edges_since_release++;
            first_row <= 1'b0;
            read_row <= 1'b0;
            if (pending.size() != 0) begin
                next = pending.pop_front();
            end else if ((row == IDLE_ROW || row == HELD_ROW) && start
                         && edges_since_release == RELEASE_EDGES) begin
                mem = mem_count == 0 ? 1 : mem_count;
                integrate = int_count == 0 ? 1 : int_count;
                mem_cycles <= mem;
                int_cycles <= integrate;
                for (int phase = WAKE; phase <= (sleep ? HOLD_REST : READ); phase++)
                    expand(phase, mem, integrate);
                resting = sleep ? HELD_ROW : IDLE_ROW;
                next = pending.pop_front();
                first_row <= 1'b1;
            end else if (row == HELD_ROW && read) begin
                expand(READ_WAKE);
                expand(READ);
                resting = IDLE_ROW;
                next = pending.pop_front();
                read_row <= 1'b1;
            end else begin
                next = resting;
            end
            row <= next;
            last_row <= next[VALID] && pending.size() == 0;
        end
    end

endmodule

`default_nettype wire
