// ----------------------------------------------------------------------------
// chivra_duty_tb.sv : duty-cycle controller against a reference model
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

// The runner builds it once for each specified clock: CLK_PERIOD_PS is the
// clock period and LEAD_CYCLES the least lead in cycles that the datasheet
// gives at that clock (13 at 32 MHz, 20 at 50 MHz).
module chivra_duty_tb #(
    parameter int CLK_PERIOD_PS = 20_000,
    parameter int LEAD_CYCLES   = 20
);

    // worst extracted wake-up, 348.5 ns at ss_hot, with 10% to spare
    localparam int     LEAD_MIN_PS  = 383_350;
    localparam real    HALF_PERIOD  = CLK_PERIOD_PS / 2000.0;
    localparam longint CYCLE_LIMIT  = 5_000_000;
    localparam int     PRINT_LIMIT  = 20;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        run = 1'b0;
    logic [15:0] period = 16'd40;
    logic [15:0] window = 16'd10;
    logic [7:0]  lead = 8'd16;
    wire         lna_en;
    wire         rx_valid;

    integer      seed = 20261;
    longint      cycle = 0;
    integer      failures = 0;
    integer      checks = 0;

    // The least lead is left at the controller's default time, so that the
    // bench checks the time that the RTL holds.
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

    always #(HALF_PERIOD) clk = !clk;

    // ------------------------------------------------------------------------
    // reference model
    // ------------------------------------------------------------------------
    // The model keeps the absolute cycle numbers of the burst edges, taken
    // from the settings at the start of each period.
    bit     scheduled = 1'b0;
    longint burst_on;
    longint listen_on;
    longint burst_off;
    longint next_start;
    longint lead_taken;
    bit     expect_enable = 1'b0;
    bit     expect_valid = 1'b0;

    // least lead of the model: the fewest whole cycles that last the time
    function automatic int least_lead();
        int cycles = 0;
        while (longint'(cycles) * CLK_PERIOD_PS < LEAD_MIN_PS)
            cycles = cycles + 1;
        return cycles;
    endfunction

    localparam int LEAD_MIN = least_lead();

    function automatic longint raised_lead(input logic [7:0] value);
        return (value < LEAD_MIN) ? LEAD_MIN : value;
    endfunction

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            scheduled     = 1'b0;
            expect_enable = 1'b0;
            expect_valid  = 1'b0;
        end else begin
            cycle = cycle + 1;
            if (!run) begin
                scheduled = 1'b0;
            end else if (!scheduled || cycle == next_start) begin
                scheduled  = 1'b1;
                lead_taken = raised_lead(lead);
                burst_on   = cycle;
                listen_on  = cycle + lead_taken;
                burst_off  = (window == 0) ? cycle : listen_on + window;
                next_start = cycle + lead_taken + window + 1;
                if (period > next_start - cycle)
                    next_start = cycle + period;
            end
            expect_enable = scheduled && cycle >= burst_on && cycle < burst_off;
            expect_valid  = scheduled && cycle >= listen_on && cycle < burst_off;
        end
    end

    // ------------------------------------------------------------------------
    // comparison at mid-cycle
    // ------------------------------------------------------------------------
    task automatic fail(input string what);
        failures = failures + 1;
        if (failures <= PRINT_LIMIT)
            $display("MISMATCH cycle %0d: %s", cycle, what);
    endtask

    always @(negedge clk) begin
        checks = checks + 2;
        if (lna_en !== expect_enable)
            fail($sformatf("lna_en %b, model %b", lna_en, expect_enable));
        if (rx_valid !== expect_valid)
            fail($sformatf("rx_valid %b, model %b", rx_valid, expect_valid));
    end

    // ------------------------------------------------------------------------
    // lead check on the observed outputs, in cycles and in time
    // ------------------------------------------------------------------------
    logic   enable_before = 1'b0;
    logic   valid_before = 1'b0;
    longint enable_rise = -1;
    realtime enable_rise_time;
    longint lead_at_rise;
    integer rises = 0;
    integer clamped_rises = 0;

    always @(negedge clk) begin
        if (lna_en === 1'b1 && enable_before !== 1'b1) begin
            enable_rise      = cycle;
            enable_rise_time = $realtime;
            lead_at_rise     = lead_taken;
        end
        if (lna_en !== 1'b1)
            enable_rise = -1;
        if (rx_valid === 1'b1 && valid_before !== 1'b1) begin
            checks = checks + 2;
            rises  = rises + 1;
            if (lead_at_rise == LEAD_MIN)
                clamped_rises = clamped_rises + 1;
            if (enable_rise < 0) begin
                fail("rx_valid rose with lna_en low");
            end else begin
                if (cycle - enable_rise != lead_at_rise)
                    fail($sformatf("rx_valid rose %0d cycles after lna_en, lead is %0d",
                                   cycle - enable_rise, lead_at_rise));
                // the least lead as a time: the LNA has woken before rx_valid
                if (($realtime - enable_rise_time) * 1000.0 < LEAD_MIN_PS)
                    fail($sformatf("rx_valid rose %0.3f ns after lna_en, less than %0.3f ns",
                                   $realtime - enable_rise_time, LEAD_MIN_PS / 1000.0));
            end
        end
        if (rx_valid === 1'b1) begin
            checks = checks + 1;
            if (lna_en !== 1'b1)
                fail("rx_valid high with lna_en low");
        end
        enable_before = lna_en;
        valid_before  = rx_valid;
    end

    // ------------------------------------------------------------------------
    // cycle limit
    // ------------------------------------------------------------------------
    always @(negedge clk) begin
        if (cycle > CYCLE_LIMIT) begin
            $display("TIMEOUT after %0d cycles", cycle);
            $finish;
        end
    end

    // ------------------------------------------------------------------------
    // stimulus helpers
    // ------------------------------------------------------------------------
    function automatic integer below(input integer limit);
        return $unsigned($random(seed)) % limit;
    endfunction

    task automatic wait_cycles(input integer count);
        repeat (count) @(negedge clk);
    endtask

    task automatic set(input integer new_period, input integer new_window, input integer new_lead);
        period = new_period[15:0];
        window = new_window[15:0];
        lead   = new_lead[7:0];
    endtask

    task automatic randomise;
        case (below(32))
            0:             set(below(65536), below(65536), below(256));
            1, 2, 3, 4:    set(below(20), below(4), below(20));
            5, 6, 7:       set(below(400), 0, below(64));
            default:       set(below(300), 1 + below(60), below(40));
        endcase
    endtask

    task automatic wait_for_lead;
        integer guard = 0;
        do begin
            @(negedge clk);
            guard = guard + 1;
        end while (!(expect_enable && !expect_valid) && guard < 140_000);
    endtask

    task automatic wait_for_window;
        integer guard = 0;
        do begin
            @(negedge clk);
            guard = guard + 1;
        end while (!expect_valid && guard < 140_000);
    endtask

    task automatic wait_for_rest;
        integer guard = 0;
        do begin
            @(negedge clk);
            guard = guard + 1;
        end while (!(scheduled && !expect_enable) && guard < 140_000);
    endtask

    task automatic wait_periods(input integer count);
        repeat (count) begin
            wait_for_rest;
            wait_for_lead;
        end
    endtask

    // ------------------------------------------------------------------------
    // scenarios
    // ------------------------------------------------------------------------
    initial begin
        $display("clock %0.3f ns: least lead %0d cycles (%0.3f ns) for %0.3f ns",
                 CLK_PERIOD_PS / 1000.0, LEAD_MIN, LEAD_MIN * CLK_PERIOD_PS / 1000.0,
                 LEAD_MIN_PS / 1000.0);
        checks = checks + 1;
        if (LEAD_MIN != LEAD_CYCLES)
            fail($sformatf("least lead of the model is %0d cycles, the datasheet gives %0d",
                           LEAD_MIN, LEAD_CYCLES));

        wait_cycles(2);
        rst_n = 1'b0;
        wait_cycles(3);
        rst_n = 1'b1;
        wait_cycles(3);

        // steady bursts
        set(40, 10, 16);
        run = 1'b1;
        wait_periods(4);

        // lead below its minimum
        for (int value = 0; value <= LEAD_MIN + 1; value++) begin
            set(60, 5, value);
            wait_periods(2);
        end

        // period below lead + window + 1
        set(0, 10, 20);
        wait_periods(2);
        set(1, 3, 0);
        wait_periods(2);
        set(30, 10, 20);
        wait_periods(2);
        set(31, 10, 20);
        wait_periods(2);
        set(32, 10, 20);
        wait_periods(2);

        // window of zero
        set(50, 0, 20);
        wait_cycles(300);
        set(0, 0, 0);
        wait_cycles(100);
        set(50, 8, 20);
        wait_periods(2);

        // shortest and longest periods
        set(0, 1, 0);
        wait_periods(10);
        set(65535, 3, 255);
        wait_periods(1);
        set(0, 65535, 255);
        wait_periods(1);
        set(100, 20, 20);
        wait_periods(2);

        // settings written inside the lead and inside the window
        repeat (200) begin
            if (window == 0)
                window = 16'(1 + below(40));
            wait_for_lead;
            wait_cycles(below(8));
            randomise;
            wait_for_window;
            wait_cycles(below(4));
            randomise;
            if (below(2) == 0) begin
                wait_for_rest;
                set(below(200), 1 + below(40), below(40));
            end
        end

        // run dropped inside the lead and inside the window
        set(80, 20, 24);
        repeat (100) begin
            wait_for_lead;
            wait_cycles(below(10));
            run = 1'b0;
            wait_cycles(1 + below(3));
            run = 1'b1;
            wait_for_window;
            wait_cycles(below(15));
            run = 1'b0;
            wait_cycles(1 + below(3));
            set(50 + below(100), 1 + below(30), below(40));
            run = 1'b1;
        end

        // run dropped on the first and last cycle of each phase
        set(60, 10, 20);
        wait_periods(1);
        run = 1'b0;
        wait_cycles(1);
        run = 1'b1;
        wait_cycles(19);
        run = 1'b0;
        wait_cycles(1);
        run = 1'b1;
        wait_cycles(20);
        run = 1'b0;
        wait_cycles(1);
        run = 1'b1;
        wait_cycles(29);
        run = 1'b0;
        wait_cycles(2);
        run = 1'b1;
        wait_periods(2);

        // random settings and run at random times
        repeat (3000) begin
            case (below(6))
                0:       run = !run;
                1:       randomise;
                2:       set(below(120), below(30), below(30));
                default: ;
            endcase
            wait_cycles(1 + below(60));
        end

        // reset in the middle of a burst
        run = 1'b1;
        set(70, 15, 20);
        wait_for_window;
        #(HALF_PERIOD / 2) rst_n = 1'b0;
        wait_cycles(2);
        rst_n = 1'b1;
        wait_periods(3);

        run = 1'b0;
        wait_cycles(5);
        $display("rx_valid rises seen: %0d, %0d of them at the least lead", rises, clamped_rises);
        $display("SUMMARY failures=%0d checks=%0d", failures, checks);
        $finish;
    end

endmodule
