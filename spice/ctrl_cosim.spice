* doubler_ctrl cosimulation model
.model ctrl_cosim d_cosim simulation="$ROOT/build/cosim/doubler_ctrl_cosim.so"
