* ostinato-doubler no-load input current

.include ../spice/doubler.spice
.include ctrl_settled.spice

.param vdd=1.2

* Settled no-load VCTR, below VIN by the drop that the ring needs to carry the ladder and the detector
.param vctr_drop=0.27

* Two rising edges of ring node 0, one whole period after the first, at the no-load frequency
* (44.7 kHz on the extracted half at typical, so 40 kHz leaves room)
.param f_noload=40k
.param tstop={1.3/f_noload}

vsupply supply 0 {vdd}
rsource supply vin_meter 0.5
vmeter_in vin_meter vin 0

* Reset released from the start, because the logic starts settled
vreset reset_src 0 {vdd}
rreset reset_src rst_n 1k

xdut vin vout 0 rst_n doubler
.include skew.inc

* No load but the 100 pF of cap_cmim
xcload vout 0 cap_cmim w=258e-6 l=258e-6

* Settled no-load state with VOUT on target and the halves in antiphase
.include ../build/states/antiphase.inc
.ic v(xdut.vctr)={vdd-vctr_drop}

* The step stays at 0.5 ns because longer steps stop with 'timestep too small' at a latch flip
.options klu
.tran 0.5n {tstop}

.control
set wr_singlescale
set wr_vecnames
save v(vin) i(vmeter_in) v(vout) v(xdut.clk_a) v(xdut.vctr)

* Run in one piece, because a run resumed after a stop has failed at the resumed point with
* 'timestep too small'
run

* VOUT and VCTR at the start and the end show that the state does not move
let last = length(time) - 1
let vout_start = v(vout)[0]
let vout_end = v(vout)[last]
let vctr_start = v(xdut.vctr)[0]
let vctr_end = v(xdut.vctr)[last]
let time_points = length(time)
let simulated_us = time[last] * 1e6
print vout_start vout_end vctr_start vctr_end time_points simulated_us

let qin = integ(i(vmeter_in))
let vin = v(vin)
let vout = v(vout)
let clk_a = v(xdut.clk_a)
wrdata idle.dat vin qin vout clk_a
rusage time
.endc

.end
