* Loop window case for the measurement tests
.param settle_decisions=2 window_decisions=7
