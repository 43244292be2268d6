// Frame sequencer of the CHORAL column slice, on the 1 MHz clock.

`timescale 1ns / 1ps
`default_nettype none

module sequencer #(
    // VRST takes 5.9 to 6.6 us to come up with the full column's idle rows on it, and
    // precharge needs it up, so wake is 6 cycles rather than the plan's 2.
    parameter int WAKE_CYCLES = 6,
    parameter int PRECHARGE_CYCLES = 2,
    parameter int SAMPLE_CYCLES = 1,
    parameter int CONNECT_CYCLES = 1,
    parameter int HOLD_CYCLES = 3,
    parameter int HOLD_SH_CYCLES = 1,
    parameter int READ_CYCLES = 8,
    parameter int READ_WAKE_CYCLES = 2     // OUT settles on the held sample in at most 2 us
) (
    input  wire logic       clk,
    input  wire logic       rst_n,
    input  wire logic       start,
    input  wire logic       sleep,
    input  wire logic       read,
    input  wire logic [7:0] mem_count,
    input  wire logic [7:0] int_count,
    output logic            pd,
    output logic            ph_rst,
    output logic            ph_sub,
    output logic            ph_samp,
    output logic            ph_selj,
    output logic            ph_sel,
    output logic            ph_sh,
    output logic            beam,
    output logic            busy,
    output logic            valid,
    output logic            held
);

    typedef enum logic [3:0] {
        IDLE, WAKE, PRECHARGE, MEMORIZE, SAMPLE, CONNECT, INTEGRATE, HOLD, READ, ASLEEP, READ_WAKE
    } phase_t;

    // outputs of one row of the frame table, in port order
    localparam int PD = 10, RST = 9, SUB = 8, SAMP = 7, SELJ = 6, SEL = 5, SH = 4, BEAM = 3,
                   BUSY = 2, VALID = 1, HELD = 0;
    localparam logic [10:0] IDLE_ROW = (11'd1 << PD) | (11'd1 << RST) | (11'd1 << SUB);

    // RESET RELEASE
    // RST_N clears every register at once, so the outputs take the idle row without a clock.
    // Its release is synchronised by two flops, so the first START that can be accepted is the
    // one sampled on the third rising edge after RST_N rises.
    logic [1:0] release_q;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) release_q <= '0;
        else        release_q <= {release_q[0], 1'b1};
    wire logic running = release_q[1];

    phase_t      phase_q, phase_d;
    logic [7:0]  left_q, left_d;      // cycles left in the phase after the present one
    logic [7:0]  mem_q, int_q;        // counts latched at the accepted START, each at least 1
    logic        sleep_q;             // SLEEP latched at the accepted START
    logic [10:0] row_q, row_d;

    // START is taken only in idle or held, so a START while BUSY is ignored and at least one
    // powered-down cycle separates two frames. READ is taken only in held, which it leaves, so
    // a READ held high is taken once. A START and a READ on the same edge in held start a new
    // frame.
    wire logic resting = phase_q == IDLE || phase_q == ASLEEP;
    wire logic accept = running && start && resting;
    wire logic accept_read = read && phase_q == ASLEEP && !accept;

    function automatic logic [7:0] at_least_one(input logic [7:0] count);
        return count == 8'd0 ? 8'd1 : count;
    endfunction

    // NEXT PHASE
    always_comb begin
        phase_d = phase_q;
        left_d = left_q - 8'd1;
        if (accept) begin
            phase_d = WAKE;
            left_d = 8'(WAKE_CYCLES - 1);
        end else if (accept_read) begin
            phase_d = READ_WAKE;
            left_d = 8'(READ_WAKE_CYCLES - 1);
        end else if (resting) begin
            left_d = '0;
        end else if (left_q == 8'd0) begin
            case (phase_q)
                WAKE:      begin phase_d = PRECHARGE; left_d = 8'(PRECHARGE_CYCLES - 1); end
                PRECHARGE: begin phase_d = MEMORIZE;  left_d = mem_q - 8'd1;              end
                MEMORIZE:  begin phase_d = SAMPLE;    left_d = 8'(SAMPLE_CYCLES - 1);    end
                SAMPLE:    begin phase_d = CONNECT;   left_d = 8'(CONNECT_CYCLES - 1);   end
                CONNECT:   begin phase_d = INTEGRATE; left_d = int_q - 8'd1;              end
                INTEGRATE: begin phase_d = HOLD;      left_d = 8'(HOLD_CYCLES - 1);      end
                HOLD:      if (sleep_q) begin phase_d = ASLEEP; left_d = '0;                 end
                           else         begin phase_d = READ;   left_d = 8'(READ_CYCLES - 1); end
                READ_WAKE: begin phase_d = READ;      left_d = 8'(READ_CYCLES - 1);      end
                default:   begin phase_d = IDLE;      left_d = '0;                       end
            endcase
        end
    end

    // FRAME TABLE ROW OF THE NEXT PHASE
    // Every output is a register, so the phase driver sees one clean edge a change. DUMF and
    // DUM[k] are made in the phase driver from SELJ, SAMP and TRIM.
    always_comb begin
        row_d = '0;
        case (phase_d)
            WAKE:      begin row_d[RST] = 1; row_d[SUB] = 1; end
            PRECHARGE: begin row_d[RST] = 1; row_d[SUB] = 1; row_d[SAMP] = 1; row_d[SELJ] = 1; end
            MEMORIZE:  begin row_d[RST] = 1; row_d[SAMP] = 1; row_d[SELJ] = 1; end
            SAMPLE:    begin row_d[RST] = 1; row_d[SELJ] = 1; end
            CONNECT:   begin row_d[RST] = 1; row_d[SUB] = 1; row_d[SELJ] = 1; end
            INTEGRATE: begin
                row_d[SUB] = 1; row_d[SELJ] = 1; row_d[SEL] = 1; row_d[SH] = 1; row_d[BEAM] = 1;
            end
            HOLD:      begin
                row_d[SELJ] = 1; row_d[SEL] = 1;
                row_d[SH] = left_d >= 8'(HOLD_CYCLES - HOLD_SH_CYCLES);
            end
            READ:      begin row_d[RST] = 1; row_d[SUB] = 1; row_d[VALID] = 1; end
            READ_WAKE: begin row_d[RST] = 1; row_d[SUB] = 1; end
            ASLEEP:    begin row_d = IDLE_ROW; row_d[HELD] = 1; end
            default:   row_d = IDLE_ROW;
        endcase
        if (phase_d != IDLE && phase_d != ASLEEP) row_d[BUSY] = 1;
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase_q <= IDLE;
            left_q <= '0;
            mem_q <= 8'd1;
            int_q <= 8'd1;
            sleep_q <= 1'b0;
            row_q <= IDLE_ROW;
        end else begin
            phase_q <= phase_d;
            left_q <= left_d;
            row_q <= row_d;
            if (accept) begin
                mem_q <= at_least_one(mem_count);
                int_q <= at_least_one(int_count);
                sleep_q <= sleep;
            end
        end

    assign {pd, ph_rst, ph_sub, ph_samp, ph_selj, ph_sel, ph_sh, beam, busy, valid, held} = row_q;

endmodule

`default_nettype wire
