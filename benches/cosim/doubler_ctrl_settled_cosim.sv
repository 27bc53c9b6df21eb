// Settled-loop cosimulation wrapper for doubler_ctrl

// Loop benches start at the lock point, so the logic starts there too: reset
// released, single-unit steps, nothing pending, and the counter one period
// before cmp_clk rises. The first decision therefore samples a comparison
// that was clocked for a whole period. The ports match doubler_ctrl_cosim.
module doubler_ctrl_settled_cosim (
    input  logic [3:0] din,
    output logic [5:0] dout
);

    doubler_ctrl control (
        .clk      (din[0]),
        .rst_n    (din[1]),
        .cmp_p    (din[2]),
        .cmp_n    (din[3]),
        .cmp_clk  (dout[0]),
        .pull_up  (dout[1]),
        .pull_down(dout[2]),
        .step     (dout[5:3])
    );

    // Preset the registers at the lock point
    /* verilator lint_off MULTIDRIVEN */
    initial begin
        control.reset_sync     = 2'b11;
        control.phase          = 3'd4;
        control.step           = 3'd0;
        control.run            = 4'd0;
        control.have_direction = 1'b1;
        control.last_up        = 1'b0;
        control.pending        = 1'b0;
    end
    /* verilator lint_on MULTIDRIVEN */

endmodule
