// ----------------------------------------------------------------------------
// chivra_duty_burst.sv : controller settings for the burst testbench
// ----------------------------------------------------------------------------
`timescale 1ns/1ps
`default_nettype none

// d_cosim maps ports bit by bit, so the settings are tied here and only
// single-bit ports cross into ngspice
module chivra_duty_burst (
    input  wire  clk,
    input  wire  rst_n,
    input  wire  run,
    output logic lna_en,
    output logic rx_valid
);

    chivra_duty duty (
        .clk      (clk),
        .rst_n    (rst_n),
        .run      (run),
        .period   (16'd40),
        .window   (16'd16),
        .lead     (8'd12),
        .lna_en   (lna_en),
        .rx_valid (rx_valid)
    );

endmodule

`default_nettype wire
