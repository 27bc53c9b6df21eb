* doubler_ctrl cosimulation model, settled at the lock point
* The registers start at single-unit steps with reset released, so rst_n must be high from the start.
.model ctrl_cosim d_cosim simulation="$ROOT/build/cosim/doubler_ctrl_settled_cosim.so"
