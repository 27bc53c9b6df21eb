// Lock activity of the routed logic

`timescale 1ns / 1ps

module lock_activity_tb;

    // 3.75 MHz ring clock, the typical lock point at 50 uA
    localparam real HALF_PERIOD_NS = 133.333;
    localparam int RESET_PERIODS = 4;
    localparam int SETTLE_DECISIONS = 24;
    localparam int WINDOW_DECISIONS = 32;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic cmp_p = 1'b0;
    logic cmp_n = 1'b0;

    logic       reference_cmp_clk, reference_pull_up, reference_pull_down;
    logic [2:0] reference_step;
    logic       routed_cmp_clk, routed_pull_up, routed_pull_down;
    logic [2:0] routed_step;

    doubler_ctrl reference (
        .clk(clk), .rst_n(rst_n), .cmp_p(cmp_p), .cmp_n(cmp_n),
        .cmp_clk(reference_cmp_clk), .pull_up(reference_pull_up),
        .pull_down(reference_pull_down), .step(reference_step)
    );

    doubler_ctrl_routed routed (
        .clk(clk), .rst_n(rst_n), .cmp_p(cmp_p), .cmp_n(cmp_n),
        .cmp_clk(routed_cmp_clk), .pull_up(routed_pull_up),
        .pull_down(routed_pull_down), .step(routed_step)
    );

    always #(HALF_PERIOD_NS) clk = ~clk;

    // Comparator pattern
    // Alternate from reset, so that every decision is a reversal and the code falls to 0, then
    // repeat the single-unit limit cycle of a loop with one decision of delay (two up, two down).
    localparam int ACQUIRE_DECISIONS = 8;
    localparam logic [3:0] CYCLE_UP = 4'b0011;

    int decisions = 0;
    int window_pulses = 0;
    int window_reversals = 0;
    int window_coarse = 0;
    int window_units = 0;
    int mismatches = 0;
    int unknown = 0;
    logic last_pull_up = 1'b0;
    logic have_pull = 1'b0;

    function automatic logic decision_up(int index);
        if (index < ACQUIRE_DECISIONS) return index % 2 == 0;
        return CYCLE_UP[(index - ACQUIRE_DECISIONS) % 4];
    endfunction

    // Resolve the comparator while cmp_clk is high, and reset it after
    always @(posedge routed_cmp_clk) begin
        #30;
        if (decision_up(decisions)) cmp_p = 1'b1;
        else                        cmp_n = 1'b1;
    end

    always @(negedge routed_cmp_clk) begin
        #10;
        cmp_p = 1'b0;
        cmp_n = 1'b0;
        decisions = decisions + 1;
    end

    // Count the pulses of the window
    always @(posedge routed_pull_up or posedge routed_pull_down) begin
        if (decisions > SETTLE_DECISIONS) begin
            window_pulses = window_pulses + 1;
            if (have_pull && routed_pull_up != last_pull_up) window_reversals = window_reversals + 1;
            if (routed_step != 3'd0) window_coarse = window_coarse + 1;
            window_units = window_units + (routed_pull_up ? -1 : 1) * (1 << routed_step);
        end
        have_pull = 1'b1;
        last_pull_up = routed_pull_up;
    end

    // Compare the routed netlist with the RTL between edges
    always @(negedge clk) begin
        if (rst_n) begin
            if ((^{routed_cmp_clk, routed_pull_up, routed_pull_down, routed_step}) === 1'bx)
                unknown = unknown + 1;
            if ({routed_cmp_clk, routed_pull_up, routed_pull_down, routed_step}
                !== {reference_cmp_clk, reference_pull_up, reference_pull_down, reference_step})
                mismatches = mismatches + 1;
        end
    end

    // Stop a run whose decisions never come
    localparam int LIMIT_PERIODS = RESET_PERIODS + 5 * (SETTLE_DECISIONS + WINDOW_DECISIONS + 4);

    initial begin
        repeat (LIMIT_PERIODS) @(posedge clk);
        $display("lock_activity: %0d decisions in %0d ring periods", decisions, LIMIT_PERIODS);
        $display("lock_activity: FAIL");
        $finish;
    end

    initial begin
        string vcd;
        if (!$value$plusargs("vcd=%s", vcd)) vcd = "lock_activity.vcd";

        // Release reset
        repeat (RESET_PERIODS) @(posedge clk);
        #20 rst_n = 1'b1;

        // Acquire from reset
        wait (decisions == SETTLE_DECISIONS);
        $display("lock_activity: %0d decisions from reset, step code %0d", decisions, routed_step);

        // Record the locked window
        @(posedge clk);
        $dumpfile(vcd);
        $dumpvars(0, routed);
        wait (decisions == SETTLE_DECISIONS + WINDOW_DECISIONS);
        @(posedge clk);
        $dumpflush;
        $dumpoff;

        $display("lock_activity: window of %0d decisions, %0d pulses, %0d reversals, %0d at a coarse step, net %0d units",
                 WINDOW_DECISIONS, window_pulses, window_reversals, window_coarse, window_units);
        $display("lock_activity: %0d mismatches against the RTL, %0d unknown outputs", mismatches, unknown);
        $display("lock_activity_window_ns = %.3f", 2.0 * HALF_PERIOD_NS * 5 * WINDOW_DECISIONS);
        if (mismatches != 0 || unknown != 0 || window_pulses < WINDOW_DECISIONS - 1 || window_coarse != 0
            || window_reversals < WINDOW_DECISIONS / 2 - 1)
            $display("lock_activity: FAIL");
        else
            $display("lock_activity: PASS");
        $finish;
    end

endmodule
