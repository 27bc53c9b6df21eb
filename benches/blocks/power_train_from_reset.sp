* power train open loop from power-up, two halves

.include ../../spice/doubler_half.spice

.param vdd=1.2 vc=0 iload=50u ramp=1u
.options klu

* battery ramped from 0 behind its source impedance
vbattery battery 0 pwl(0 0 {ramp} {vdd})
rbattery battery vin 0.5

* control voltage behind the pump's hold impedance
vcontrol control 0 {vc}
rcontrol control vctr 10k

* two halves, each latch node pulled by the other half, half B slowed as in the loop bench
xa vin vout vctr 0 clka sa0 sa1 sa2 sa3 sa4 sb0 sb1 sb2 sb3 sb4 doubler_half
xb vin vout vctr 0 clkb sb0 sb1 sb2 sb3 sb4 sa0 sa1 sa2 sa3 sa4 doubler_half
cskew0 sb0 0 3f
cskew1 sb1 0 3f
cskew2 sb2 0 3f
cskew3 sb3 0 3f
cskew4 sb4 0 3f

* load: 100 pF and a transistor sink, its reference kept off vin
xcload vout 0 cap_cmim w=258e-6 l=258e-6 m=1
vreference reference 0 {vdd}
ireference reference mirror {iload}
xmreference mirror mirror 0 0 sg13_hv_nmos w=10u l=2u ng=1 m=1
vsense vout sink 0
xmsink sink mirror 0 0 sg13_hv_nmos w=10u l=2u ng=1 m=1

.control
save v(clka) v(clkb) v(vout) v(vin) i(vbattery) i(vsense)
tran 1n 7u 0 1n

* VOUT over the run, and the ring and phase over its last microseconds
meas tran vout_2us avg v(vout) from=1.5u to=2.5u
meas tran vout_4us avg v(vout) from=3.5u to=4.5u
meas tran vout_6us avg v(vout) from=5.5u to=6.5u
meas tran vout_max max v(vout) from=5.5u to=6.5u
meas tran vout_min min v(vout) from=5.5u to=6.5u
meas tran ta when v(clka)=0.6 rise=1 from=5.5u
meas tran tb when v(clkb)=0.6 rise=1 from=$&ta
meas tran ta2 when v(clka)=0.6 rise=2 from=5.5u
let f_ring_mhz = 1e-6/(ta2 - ta)
let phase = 360*(tb - ta)/(ta2 - ta)
let phase_deg = phase - 360*floor(phase/360)
let ripple_mv = 1000*(vout_max - vout_min)
print vout_2us vout_4us vout_6us ripple_mv f_ring_mhz phase_deg
rusage time
.endc
.end
