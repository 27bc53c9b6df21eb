* Half B slowed by fixed loads on its latch nodes
* skew_each goes on every latch node of half B and skew_first on latch node 0 alone. Every deck takes the
* default, 3 fF on each (about 2.8% of ring frequency), except the row antiphase_from_power_up and make
* inphase-record, which take 1 fF on latch node 0 alone (about 0.2%). Two identical halves that start from
* identical states stay exactly symmetric in the simulator, so every deck that runs both halves needs some skew.
.param skew_each=3f skew_first=0
xskew0 xdut.latch_b0 0 cparasitic C={skew_each+skew_first+1e-21}
xskew1 xdut.latch_b1 0 cparasitic C={skew_each+1e-21}
xskew2 xdut.latch_b2 0 cparasitic C={skew_each+1e-21}
xskew3 xdut.latch_b3 0 cparasitic C={skew_each+1e-21}
xskew4 xdut.latch_b4 0 cparasitic C={skew_each+1e-21}
