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

    localparam logic [2:0] CODE_MAX = 3'd5;

    // run holds the count of same-direction pulses at code 0, less one
    localparam logic [3:0] RUN_LAST = 4'd15;

    // Release reset on the ring clock
    logic [1:0] reset_sync;
    logic       core_rst_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign core_rst_n = reset_sync[1];

    // Count ring periods modulo five
    // Codes 5 to 7 fall back to 0, so the counter recovers from any state.
    logic [2:0] phase;
    logic [2:0] phase_next;

    assign phase_next = (phase >= 3'd4) ? 3'd0 : phase + 3'd1;

    always_ff @(posedge clk or negedge core_rst_n) begin
        if (!core_rst_n) phase <= 3'd0;
        else             phase <= phase_next;
    end

    // Decide from the comparator
    logic resolved;
    logic direction_up;
    logic reversal;
    logic have_direction;
    logic last_up;
    logic [3:0] run;
    logic [2:0] code_next;
    logic [3:0] run_next;

    assign resolved     = cmp_p ^ cmp_n;
    assign direction_up = cmp_p;
    assign reversal     = have_direction && (direction_up != last_up);

    always_comb begin
        if (!have_direction)
            code_next = CODE_MAX;
        else if (reversal)
            code_next = (step == 3'd0) ? 3'd0 : step - 3'd1;
        else if (step == 3'd0 && run == RUN_LAST)
            code_next = CODE_MAX;
        else
            code_next = step;

        if (code_next != 3'd0 || reversal)
            run_next = 4'd0;
        else
            run_next = run + 4'd1;
    end

    // Update the step and queue the pulse at the edge that ends cmp_clk
    logic pending;

    always_ff @(posedge clk or negedge core_rst_n) begin
        if (!core_rst_n) begin
            step           <= 3'd0;
            run            <= 4'd0;
            have_direction <= 1'b0;
            last_up        <= 1'b0;
            pending        <= 1'b0;
        end else if (phase == 3'd0) begin
            pending <= resolved;
            if (resolved) begin
                step           <= code_next;
                run            <= run_next;
                have_direction <= 1'b1;
                last_up        <= direction_up;
            end
        end
    end

    // Drive the outputs from flops
    // The pulse waits one period after the step changes, so the pump never
    // sees a step code that switches during its pulse.
    always_ff @(posedge clk or negedge core_rst_n) begin
        if (!core_rst_n) begin
            cmp_clk   <= 1'b0;
            pull_up   <= 1'b0;
            pull_down <= 1'b0;
        end else begin
            cmp_clk   <= (phase_next == 3'd0);
            pull_up   <= (phase == 3'd1) && pending && last_up;
            pull_down <= (phase == 3'd1) && pending && !last_up;
        end
    end

endmodule
