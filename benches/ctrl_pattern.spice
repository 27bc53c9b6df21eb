* doubler_ctrl cosimulation model, settled at the lock point, answering a fixed comparator pattern
* The registers start as in ctrl_settled.spice; benches/cosim/doubler_ctrl_pattern_cosim.sv holds the pattern.
.model ctrl_cosim d_cosim simulation="$ROOT/build/cosim/doubler_ctrl_pattern_cosim.so"
