* ostinato-doubler start-up from zero

.include ../spice/doubler.spice

.param vdd=1.2 iload=50u

* Supply ramps from 0 in 1 us behind the cell's 0.5 ohm
vsupply supply 0 pwl(0 0 1u {vdd})
rsource supply vin 0.5

* Reset follows the supply, as a power-on reset would, and releases at 2 us
vreset reset_src 0 pwl(0 0 2u 0 2.001u {vdd})
rreset reset_src rst_n 1k

xdut vin vout 0 rst_n doubler

* Load: 100 pF of cap_cmim and a transistor sink mirrored from {iload}
xcload vout 0 cap_cmim w=258e-6 l=258e-6
vbench bench 0 3.3
iref bench nref {iload}
xmref nref nref 0 0 sg13_hv_nmos w=10u l=2u ng=2
xmsink vout nref 0 0 sg13_hv_nmos w=10u l=2u ng=2

* Nothing is set but the rings' latch nodes, so that the op does not leave them metastable
.ic v(xdut.latch_a0)=0 v(xdut.latch_a1)=0 v(xdut.latch_a2)=0 v(xdut.latch_a3)=0 v(xdut.latch_a4)=0
.ic v(xdut.latch_b0)=0 v(xdut.latch_b1)=0 v(xdut.latch_b2)=0 v(xdut.latch_b3)=0 v(xdut.latch_b4)=0

.tran 1n 21u

.meas tran t90 when v(vout)={0.9*1.75*vdd} rise=1
.meas tran t90_us param='t90*1e6'

.end
