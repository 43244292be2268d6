// The frame sequencer with the bench's 1 MHz clock, as ngspice's d_cosim runs it.

`timescale 1ns / 1ps
`default_nettype none

module sequencer_clocked (
    input  wire logic       rst_n,
    input  wire logic       start,
    input  wire logic       sleep,
    input  wire logic       read,
    input  wire logic [7:0] mem_count,
    input  wire logic [7:0] int_count,
    output logic            pd_n,       // PD, RST and SUB cross the bridge inverted
    output logic            ph_rst_n,
    output logic            ph_sub_n,
    output logic            ph_samp,
    output logic            ph_selj,
    output logic            ph_sel,
    output logic            ph_sh,
    output logic            beam,
    output logic            busy,
    output logic            valid,
    output logic            held
);

    // CLOCK
    // The clock stays on this side of d_cosim, so its edges never reach the analog solver.
    // It rises at 0.5 us and every microsecond after.
    logic clk = 1'b0;
    always #500 clk = ~clk;

    logic pd, ph_rst, ph_sub;

    sequencer core (.*);

    // d_cosim starts every output at 0 in the operating point. The outputs that are high in
    // the idle row are inverted here and inverted back by their bridge, so the operating point
    // is the powered-down idle row.
    assign pd_n = ~pd;
    assign ph_rst_n = ~ph_rst;
    assign ph_sub_n = ~ph_sub;

endmodule

`default_nettype wire
