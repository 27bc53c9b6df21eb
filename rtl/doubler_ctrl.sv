// Doubler loop control

module doubler_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp_p,
    input  logic       cmp_n,
    output logic       cmp_clk,
    output logic       pull_up,
    output logic       pull_down,
    output logic [2:0] step
);

    // Step rule
    // A run of RUN_FIRST one-way decisions at code 0, or RUN_NEXT at codes 1 to 4, raises the code.
    localparam int RUN_FIRST = 5;
    localparam int RUN_NEXT  = 4;

    // The run register never holds RUN_LONGEST itself, because it clears when it gets there.
    localparam logic [2:0] CODE_MAX    = 3'd5;
    localparam int         RUN_LONGEST = (RUN_FIRST > RUN_NEXT) ? RUN_FIRST : RUN_NEXT;
    localparam int         RUN_BITS    = $clog2(RUN_LONGEST);

    if (RUN_FIRST < 2 || RUN_NEXT < 1) begin : g_run_check
        $error("RUN_FIRST must be at least 2 and RUN_NEXT at least 1");
    end

    // Ring period codes
    // phase[2] is cmp_clk. The three unused codes also have phase[2] high and go to
    // PHASE_SETTLE at the next edge, so the comparison that they clock is still taken.
    localparam logic [2:0] PHASE_SAMPLE = 3'b100;
    localparam logic [2:0] PHASE_SETTLE = 3'b000;
    localparam logic [2:0] PHASE_PULSE  = 3'b001;
    localparam logic [2:0] PHASE_IDLE   = 3'b011;
    localparam logic [2:0] PHASE_ARM    = 3'b010;

    // Clock the decision registers once a decision
    // The gate also runs while the core is in reset, so that the synchronizer on the same
    // gated clock can release it.
    logic [1:0] reset_sync;
    logic       core_rst_n;
    logic       decision_clk;
    logic [2:0] phase;

    assign core_rst_n = reset_sync[1];

    sg13g2_lgcp_1 decision_gate (
        .CLK (clk),
        .GATE(phase[2] || !core_rst_n),
        .GCLK(decision_clk)
    );

    // Release reset on the ring clock
    always_ff @(posedge decision_clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    // Count ring periods modulo five
    logic [2:0] phase_next;

    always_comb begin
        case (phase)
            PHASE_SAMPLE: phase_next = PHASE_SETTLE;
            PHASE_SETTLE: phase_next = PHASE_PULSE;
            PHASE_PULSE:  phase_next = PHASE_IDLE;
            PHASE_IDLE:   phase_next = PHASE_ARM;
            PHASE_ARM:    phase_next = PHASE_SAMPLE;
            default:      phase_next = PHASE_SETTLE;
        endcase
    end

    always_ff @(posedge clk or negedge core_rst_n) begin
        if (!core_rst_n) phase <= PHASE_SETTLE;
        else             phase <= phase_next;
    end

    assign cmp_clk = phase[2];

    // Apply the step rule
    logic                resolved;
    logic                reversal;
    logic                have_direction;
    logic                last_up;
    logic                pending;
    logic [RUN_BITS-1:0] run;
    logic [RUN_BITS:0]   run_longer;
    logic [RUN_BITS-1:0] run_kept;
    logic [RUN_BITS:0]   run_limit;
    logic [2:0]          code_next;
    logic [RUN_BITS-1:0] run_next;

    assign resolved   = cmp_p ^ cmp_n;
    assign reversal   = have_direction && (cmp_p != last_up);
    assign run_longer = {1'b0, run} + 1'b1;
    assign run_kept   = run_longer[RUN_BITS-1:0];
    assign run_limit  = (step == 3'd0) ? (RUN_BITS + 1)'(RUN_FIRST) : (RUN_BITS + 1)'(RUN_NEXT);

    always_comb begin
        if (!have_direction) begin
            code_next = CODE_MAX;
            run_next  = RUN_BITS'(1);
        end else if (reversal) begin
            code_next = (step == 3'd0) ? 3'd0 : step - 3'd1;
            run_next  = RUN_BITS'(1);
        end else if (run_longer >= run_limit) begin
            code_next = (step >= CODE_MAX) ? CODE_MAX : step + 3'd1;
            run_next  = '0;
        end else begin
            code_next = step;
            run_next  = run_kept;
        end
    end

    // Update the step at the edge that ends cmp_clk
    always_ff @(posedge decision_clk or negedge core_rst_n) begin
        if (!core_rst_n) begin
            step           <= 3'd0;
            run            <= '0;
            have_direction <= 1'b0;
            last_up        <= 1'b0;
            pending        <= 1'b0;
        end else begin
            pending <= resolved;
            if (resolved) begin
                step           <= code_next;
                run            <= run_next;
                have_direction <= 1'b1;
                last_up        <= cmp_p;
            end
        end
    end

    // Drive the pulse one period after the step changes
    // The pump therefore never sees a step code that switches during its pulse. The pulse flops
    // are clocked only at the two edges that start and end it.
    logic pulse_clk;

    sg13g2_lgcp_1 pulse_gate (
        .CLK (clk),
        .GATE(phase == PHASE_SETTLE || phase == PHASE_PULSE),
        .GCLK(pulse_clk)
    );

    always_ff @(posedge pulse_clk or negedge core_rst_n) begin
        if (!core_rst_n) begin
            pull_up   <= 1'b0;
            pull_down <= 1'b0;
        end else begin
            pull_up   <= (phase == PHASE_SETTLE) && pending && last_up;
            pull_down <= (phase == PHASE_SETTLE) && pending && !last_up;
        end
    end

endmodule

`ifndef SYNTHESIS

// Clock gate model for simulation
// Synthesis defines SYNTHESIS and takes sg13g2_lgcp_1 from the Liberty as a black box.
/* verilator lint_off DECLFILENAME */
module sg13g2_lgcp_1 (
    output logic GCLK,
    input  logic CLK,
    input  logic GATE
);

    logic enable;

    always_latch begin
        if (!CLK) enable = GATE;
    end

    assign GCLK = CLK && enable;

endmodule
/* verilator lint_on DECLFILENAME */

`endif
