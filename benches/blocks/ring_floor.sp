* ring frequency at its floor, vctr at vin

.param vdd=1.2

* VCTR below VIN by vctr_drop, 0 for the floor itself
.param vctr_drop=0
.options klu

vbattery battery 0 {vdd}
rbattery battery vin 0.5
vcontrol control vin {-vctr_drop}
rcontrol control vctr 10k

* five stages with their flying capacitors and sync inverters, as in ring_frequency.sp
x0 r4 vctr r0 l0 b0 n0 p0 vin 0 lower_stage
x1 r0 vctr r1 l1 b1 n1 p1 vin 0 lower_stage
x2 r1 vctr r2 l2 b2 n2 p2 vin 0 lower_stage
x3 r2 vctr r3 l3 b3 n3 p3 vin 0 lower_stage
x4 r3 vctr r4 l4 b4 n4 p4 vin 0 lower_stage
xfly0 vin b0 cap_cmim w=63.2e-6 l=63.2e-6 m=1
xfly1 vin b1 cap_cmim w=63.2e-6 l=63.2e-6 m=1
xfly2 vin b2 cap_cmim w=63.2e-6 l=63.2e-6 m=1
xfly3 vin b3 cap_cmim w=63.2e-6 l=63.2e-6 m=1
xfly4 vin b4 cap_cmim w=63.2e-6 l=63.2e-6 m=1
xsync0 r4 vctr so1 so3 vin 0 phase_inverter
xsync1 r0 vctr so2 so4 vin 0 phase_inverter
xsync2 r1 vctr so3 so0 vin 0 phase_inverter
xsync3 r2 vctr so4 so1 vin 0 phase_inverter
xsync4 r3 vctr so0 so2 vin 0 phase_inverter

* the other half's latch nodes, which the kicks land on
xtarget0 so0 0 cparasitic C=100f
xtarget1 so1 0 cparasitic C=100f
xtarget2 so2 0 cparasitic C=100f
xtarget3 so3 0 cparasitic C=100f
xtarget4 so4 0 cparasitic C=100f
rtarget0 so0 0 1g
rtarget1 so1 0 1g
rtarget2 so2 0 1g
rtarget3 so3 0 1g
rtarget4 so4 0 1g

* the other half's phase inverters, held still, load the latch nodes through their DC blocks
xother0 vin vctr l1 l3 vin 0 phase_inverter
xother1 vin vctr l2 l4 vin 0 phase_inverter
xother2 vin vctr l3 l0 vin 0 phase_inverter
xother3 vin vctr l4 l1 vin 0 phase_inverter
xother4 vin vctr l0 l2 vin 0 phase_inverter

.ic v(vctr)={vdd-vctr_drop} v(r0)=0 v(r1)={vdd} v(r2)=0 v(r3)={vdd} v(r4)={vdd} v(l0)=0 v(l1)={vdd} v(l2)=0 v(l3)={vdd} v(l4)={vdd}

* The 0.5 ns step is the one the whole doubler needs at a latch flip; longer steps stop there
.tran 0.5n 2m 0 0.5n

.control
save v(r0) v(vin)

* Run in chunks of 15 us until ring node 0 has risen four times, one period to settle and two to measure
stop when time > 15u
run
let t_next = 15u
let chunk = 0
while chunk < 60
  let chunk = chunk + 1
  let half = v(vin)[0] / 2
  let t_last = 0
  meas tran t_last when v(r0)=$&half rise=4
  if t_last > 0
    break
  end
  let t_next = t_next + 15u
  delete all
  stop when time > $&t_next
  resume
end
meas tran t_first when v(r0)=$&half rise=2
let f_floor_khz = 2e-3/(t_last - t_first)
echo ring_floor: $&f_floor_khz kHz after $&chunk chunks
print f_floor_khz
rusage time
.endc
.end
