// ----------------------------------------------------------------------------
// chivra_duty_reset_tb.sv : unknown outputs during and after reset
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module chivra_duty_reset_tb;

    localparam int     CLK_PERIOD_PS = 20_000;   // 50 MHz
    localparam real    HALF_PERIOD = CLK_PERIOD_PS / 2000.0;
    localparam integer CYCLE_LIMIT = 100_000;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        run = 1'b1;
    logic [15:0] period = 16'd40;
    logic [15:0] window = 16'd10;
    logic [7:0]  lead = 8'd12;
    wire         lna_en;
    wire         rx_valid;

    bit          sampling = 1'b0;
    bit          clock_on = 1'b0;
    integer      cycles = 0;
    integer      unknown = 0;
    integer      samples = 0;
    integer      bursts = 0;

    chivra_duty #(.CLK_PERIOD_PS(CLK_PERIOD_PS)) dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .run      (run),
        .period   (period),
        .window   (window),
        .lead     (lead),
        .lna_en   (lna_en),
        .rx_valid (rx_valid)
    );

    always #(HALF_PERIOD) if (clock_on) clk = !clk;

    always @(posedge clk) begin
        cycles = cycles + 1;
        if (cycles > CYCLE_LIMIT) begin
            $display("TIMEOUT after %0d cycles", cycles);
            $finish;
        end
    end

    // ------------------------------------------------------------------------
    // sampling every nanosecond
    // ------------------------------------------------------------------------
    // Every value other than 0 or 1 counts, so X and Z are both caught.
    always #1 if (sampling) begin
        samples = samples + 2;
        if (lna_en !== 1'b0 && lna_en !== 1'b1)
            unknown = unknown + 1;
        if (rx_valid !== 1'b0 && rx_valid !== 1'b1)
            unknown = unknown + 1;
    end

    always @(posedge rx_valid) bursts = bursts + 1;

    // ------------------------------------------------------------------------
    // reset sequence
    // ------------------------------------------------------------------------
    // The outputs are only sampled once rst_n has fallen, because the state
    // before the first reset is unknown by design. The clock stays still
    // until then, so the first sample shows the asynchronous clear alone.
    initial begin
        #5 rst_n = 1'b0;
        #0.5 sampling = 1'b1;
        #20 clock_on = 1'b1;

        repeat (10) @(negedge clk);
        rst_n = 1'b1;
        repeat (2000) @(negedge clk);

        // reset again in the middle of a burst
        @(posedge rx_valid);
        #(HALF_PERIOD / 3) rst_n = 1'b0;
        repeat (5) @(negedge clk);
        rst_n = 1'b1;
        repeat (2000) @(negedge clk);

        // release on the clock edge with run held low
        run = 1'b0;
        @(negedge clk) rst_n = 1'b0;
        @(posedge clk) rst_n = 1'b1;
        repeat (20) @(negedge clk);
        run = 1'b1;
        repeat (2000) @(negedge clk);

        sampling = 1'b0;
        if (bursts == 0)
            $display("no burst after reset");
        else
            $display("SUMMARY unknown_outputs=%0d samples=%0d", unknown, samples);
        $finish;
    end

endmodule
