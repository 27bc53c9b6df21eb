* ostinato-doubler closed loop from a settled operating point

.include ../spice/doubler.spice

.param vdd=1.2 iload=50u
* Start VCTR near its lock point, and run about 200 ring periods at the slowest expected ring
.param vctr_start={0.53-0.2*ln(iload/50u)}
.param f_low={iload/(0.9*60p*0.25*vdd)}
.param tstop={200/f_low}

* Supply behind the cell's 0.5 ohm, already settled
vsupply supply 0 {vdd}
rsource supply vin_meter 0.5
vmeter_in vin_meter vin 0

* Reset released at once, with a real edge
vreset reset_src 0 pwl(0 0 20n 0 21n {vdd})
rreset reset_src rst_n 1k

xdut vin vout 0 rst_n doubler

* Load: 100 pF of cap_cmim and a transistor sink mirrored from {iload}
vmeter_out vout vload 0
xcload vload 0 cap_cmim w=258e-6 l=258e-6
vbench bench 0 3.3
iref bench nref {iload}
xmref nref nref 0 0 sg13_hv_nmos w=10u l=2u ng=2
xmsink vload nref 0 0 sg13_hv_nmos w=10u l=2u ng=2

* Half B is slowed by a fixed 3 fF on each latch node, about three sigma of ring mismatch between halves
xskew0 xdut.latch_b0 0 cparasitic C=3f
xskew1 xdut.latch_b1 0 cparasitic C=3f
xskew2 xdut.latch_b2 0 cparasitic C=3f
xskew3 xdut.latch_b3 0 cparasitic C=3f
xskew4 xdut.latch_b4 0 cparasitic C=3f

* Settled state with VOUT on target and half B 108 degrees from antiphase, so the synchronizer must pull it in
.include ../build/states/offset.inc
.ic v(vload)={1.75*vdd} v(xdut.vctr)={vctr_start}

.tran 0.5n {tstop}

.control
set wr_singlescale
set wr_vecnames
save v(vin) i(vmeter_in) v(vout) i(vmeter_out) v(xdut.clk_a) v(xdut.clk_b) v(xdut.pull_up) v(xdut.pull_down)
+ v(xdut.step0) v(xdut.step1) v(xdut.step2) v(xdut.vctr)
run
let ein = integ(v(vin) * i(vmeter_in))
let eout = integ(v(vout) * i(vmeter_out))
let vin = v(vin)
let vout = v(vout)
let clk_a = v(xdut.clk_a)
let clk_b = v(xdut.clk_b)
let pull_up = v(xdut.pull_up)
let pull_down = v(xdut.pull_down)
let step0 = v(xdut.step0)
let step1 = v(xdut.step1)
let step2 = v(xdut.step2)
let vctr = v(xdut.vctr)
linearize vin ein vout eout clk_a clk_b pull_up pull_down step0 step1 step2 vctr
wrdata loop.dat vin ein vout eout clk_a clk_b pull_up pull_down step0 step1 step2 vctr
.endc

.end
