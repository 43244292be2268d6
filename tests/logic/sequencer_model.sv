// Reference model of the frame sequencer, written from the frame table.

`timescale 1ns / 1ps
`default_nettype none

module sequencer_model (
    input  wire logic       clk,
    input  wire logic       rst_n,
    input  wire logic       start,
    input  wire logic [7:0] mem_count,
    input  wire logic [7:0] int_count,
    output logic [9:0]      row,          // expected outputs, PD first and VALID last
    output logic            first_row,    // row is the first wake cycle of a frame
    output logic            last_row,     // row is the last read cycle of a frame
    output int              mem_cycles,   // counts of the present frame, as taken
    output int              int_cycles
);

    localparam int VALID = 0;
    localparam int RELEASE_EDGES = 3;     // START is first taken on this edge after RST_N rises

    // FRAME TABLE
    // Hold is split in two rows because SH is 1 in its first cycle only.
    typedef enum int {
        WAKE, PRECHARGE, MEMORIZE, SAMPLE, CONNECT, INTEGRATE, HOLD_FIRST, HOLD_REST, READ, PHASES
    } phase_t;

    localparam logic [9:0] IDLE_ROW = 10'b1_1_1_0_0_0_0_0_0_0;

    function automatic logic [9:0] table_row(int phase);
        case (phase)
            //                     PD RST SUB SAMP SELJ SEL SH BEAM BUSY VALID
            WAKE:       return 10'b0__1___1___0____0____0___0__0____1____0;
            PRECHARGE:  return 10'b0__1___1___1____1____0___0__0____1____0;
            MEMORIZE:   return 10'b0__1___0___1____1____0___0__0____1____0;
            SAMPLE:     return 10'b0__1___0___0____1____0___0__0____1____0;
            CONNECT:    return 10'b0__1___1___0____1____0___0__0____1____0;
            INTEGRATE:  return 10'b0__0___1___0____1____1___1__1____1____0;
            HOLD_FIRST: return 10'b0__0___0___0____1____1___1__0____1____0;
            HOLD_REST:  return 10'b0__0___0___0____1____1___0__0____1____0;
            READ:       return 10'b0__1___1___0____0____0___0__0____1____1;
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
            default:    return 0;
        endcase
    endfunction

    // FRAME EXPANSION
    logic [9:0] pending[$];               // rows of the edges to come
    int edges_since_release;

    task automatic expand(int mem, int integrate);
        for (int phase = WAKE; phase < PHASES; phase++)
            repeat (table_cycles(phase, mem, integrate)) pending.push_back(table_row(phase));
    endtask

    // NEXT ROW
    // START is taken only while the idle row shows, so the edge that ends read never takes it.
    always @(posedge clk or negedge rst_n) begin
        logic [9:0] next;
        if (!rst_n) begin
            pending.delete();
            edges_since_release = 0;
            row <= IDLE_ROW;
            first_row <= 1'b0;
            last_row <= 1'b0;
        end else begin
            if (edges_since_release < RELEASE_EDGES) edges_since_release++;
            first_row <= 1'b0;
            if (pending.size() != 0) begin
                next = pending.pop_front();
            end else if (row == IDLE_ROW && start && edges_since_release == RELEASE_EDGES) begin
                mem_cycles <= mem_count == 0 ? 1 : mem_count;
                int_cycles <= int_count == 0 ? 1 : int_count;
                expand(mem_count == 0 ? 1 : mem_count, int_count == 0 ? 1 : int_count);
                next = pending.pop_front();
                first_row <= 1'b1;
            end else begin
                next = IDLE_ROW;
            end
            row <= next;
            last_row <= next[VALID] && pending.size() == 0;
        end
    end

endmodule

`default_nettype wire
