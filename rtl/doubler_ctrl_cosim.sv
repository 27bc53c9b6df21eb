// Cosimulation wrapper for doubler_ctrl

// vlnggen maps vector bits to d_cosim pins MSB first, so the instance lists
// din as [cmp_n cmp_p rst_n clk] and dout as [step2 step1 step0 pull_down pull_up cmp_clk].
module doubler_ctrl_cosim (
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

endmodule
