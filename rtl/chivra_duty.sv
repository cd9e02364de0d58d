// ----------------------------------------------------------------------------
// chivra_duty.sv : duty-cycle controller of the listen bursts
// ----------------------------------------------------------------------------
`timescale 1ns/1ps
`default_nettype none

module chivra_duty #(
    // Least lead as a time: the worst extracted wake-up, 348.5 ns at ss_hot,
    // with 10% to spare (383.35 ns).
    parameter int LEAD_MIN_PS   = 383_350,
    // Clock period. The default is the fastest specified clock, 50 MHz, so
    // that an instance which does not set it still gets a lead long enough.
    parameter int CLK_PERIOD_PS = 20_000
) (
    input  wire        clk,
    input  wire        rst_n,
    input  wire        run,
    input  wire [15:0] period,
    input  wire [15:0] window,
    input  wire [7:0]  lead,
    output logic       lna_en,
    output logic       rx_valid
);

    // ------------------------------------------------------------------------
    // least lead in cycles, rounded up: 13 at 32 MHz, 20 at 50 MHz
    // ------------------------------------------------------------------------
    localparam int LEAD_MIN = (LEAD_MIN_PS + CLK_PERIOD_PS - 1) / CLK_PERIOD_PS;

    // lead is 8 bits wide, so a least lead of more than 255 cycles could
    // never be set and would wrap in the comparison below
    if (CLK_PERIOD_PS <= 0 || LEAD_MIN_PS <= 0 || LEAD_MIN > 255) begin : g_bad_lead
        $error("chivra_duty: the least lead is out of range (no clock period, or over 255 cycles)");
    end

    // ------------------------------------------------------------------------
    // settings raised to their minimum
    // ------------------------------------------------------------------------
    logic [16:0] lead_raised;
    logic [16:0] period_least;
    logic [16:0] period_raised;

    always_comb begin
        lead_raised   = (lead < 8'(LEAD_MIN)) ? 17'(LEAD_MIN) : {9'd0, lead};
        period_least  = lead_raised + {1'b0, window} + 17'd1;
        period_raised = ({1'b0, period} < period_least) ? period_least : {1'b0, period};
    end

    // ------------------------------------------------------------------------
    // period counter and held settings
    // ------------------------------------------------------------------------
    logic        active;
    logic [16:0] position;
    logic [16:0] position_next;
    logic [16:0] lead_held;
    logic [16:0] burst_end;
    logic [16:0] period_last;
    logic        period_start;

    assign position_next = position + 17'd1;
    assign period_start  = !active || position == period_last;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            active      <= 1'b0;
            position    <= '0;
            lead_held   <= '0;
            burst_end   <= '0;
            period_last <= '0;
            lna_en      <= 1'b0;
            rx_valid    <= 1'b0;
        end else if (!run) begin
            active   <= 1'b0;
            position <= '0;
            lna_en   <= 1'b0;
            rx_valid <= 1'b0;
        end else if (period_start) begin
            // A window of 0 sets burst_end to 0, so the whole period stays off.
            active      <= 1'b1;
            position    <= '0;
            lead_held   <= lead_raised;
            burst_end   <= (window == 16'd0) ? 17'd0 : period_least - 17'd1;
            period_last <= period_raised - 17'd1;
            lna_en      <= window != 16'd0;
            rx_valid    <= 1'b0;
        end else begin
            position <= position_next;
            lna_en   <= position_next < burst_end;
            rx_valid <= position_next >= lead_held && position_next < burst_end;
        end
    end

endmodule

`default_nettype wire
