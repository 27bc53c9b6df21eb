* Half B slowed by a fixed 3 fF on each latch node
* This is about three sigma of ring mismatch between the halves. A simulator keeps two identical halves that
* start from identical states exactly symmetric, even in phase, so every deck that runs both halves needs it.
xskew0 xdut.latch_b0 0 cparasitic C=3f
xskew1 xdut.latch_b1 0 cparasitic C=3f
xskew2 xdut.latch_b2 0 cparasitic C=3f
xskew3 xdut.latch_b3 0 cparasitic C=3f
xskew4 xdut.latch_b4 0 cparasitic C=3f
