// ----------------------------------------------------------------------------
// chivra_duty_burst.sv : controller settings for the burst testbenches
// ----------------------------------------------------------------------------
`timescale 1ns/1ps
`default_nettype none

// d_cosim maps ports bit by bit, so the settings are tied here and only
// single-bit ports cross into ngspice. The defaults are the 32 MHz burst
// (benches/burst.sp), whose least lead is 13 cycles; the Makefile builds the
// 50 MHz burst (benches/burst_50m.sp) with CLK_PERIOD_PS 20000, PERIOD 60 and
// WINDOW 25, whose least lead is 20 cycles and whose window lasts 500 ns as at
// 32 MHz. Either way the lead of 12 is raised to the least lead.
module chivra_duty_burst #(
    parameter int CLK_PERIOD_PS = 31_250,
    parameter int PERIOD        = 40,
    parameter int WINDOW        = 16
) (
    input  wire  clk,
    input  wire  rst_n,
    input  wire  run,
    output logic lna_en,
    output logic rx_valid
);

    chivra_duty #(.CLK_PERIOD_PS(CLK_PERIOD_PS)) duty (
        .clk      (clk),
        .rst_n    (rst_n),
        .run      (run),
        .period   (16'(PERIOD)),
        .window   (16'(WINDOW)),
        .lead     (8'd12),
        .lna_en   (lna_en),
        .rx_valid (rx_valid)
    );

endmodule

`default_nettype wire
