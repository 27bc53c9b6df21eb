* ostinato-doubler no-load input current

.include ../spice/doubler.spice
.include ../spice/ctrl_cosim.spice

.param vdd=1.2
* VCTR starts at the top of its range, where the loop leaves it with no load
.param vctr_start={vdd*0.95}

vsupply supply 0 {vdd}
rsource supply vin_meter 0.5
vmeter_in vin_meter vin 0

vreset reset_src 0 pwl(0 0 20n 0 21n {vdd})
rreset reset_src rst_n 1k

xdut vin vout 0 rst_n doubler

* No load but the 100 pF of cap_cmim
xcload vout 0 cap_cmim w=258e-6 l=258e-6

.include ../build/states/antiphase.inc
.ic v(xdut.vctr)={vctr_start}

* At most 8 periods of the slowest floor frequency, 50 kHz; the step stays at 0.5 ns because
* longer steps stop with 'timestep too small' at vin
.tran 0.5n 160u

.control
set wr_singlescale
set wr_vecnames
save v(vin) i(vmeter_in) v(vout) v(xdut.clk_a)

* Run in chunks of 5 us until ring node 0 has risen 5 times, one period to settle and three to measure
let t_next = 5u
stop when time > 5u
run
let chunk = 0
while chunk < 40
  let chunk = chunk + 1
  let half = v(vin)[0] / 2
  let t_fifth = 0
  meas tran t_fifth when v(xdut.clk_a)=$&half rise=5
  if t_fifth > 0
    break
  end
  let t_next = t_next + 5u
  delete all
  stop when time > $&t_next
  resume
end

let qin = integ(i(vmeter_in))
let vin = v(vin)
let vout = v(vout)
let clk_a = v(xdut.clk_a)
wrdata idle.dat vin qin vout clk_a
rusage time
.endc

.end
