* synchronizer pull-in from a wrong start

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../../build/work/power_speed/cells/lower_stage.spice
.include ../../build/work/power_speed/cells/upper_stage.spice
.include ../../build/work/power_speed/cells/phase_inverter.spice
.include ../../spice/doubler_half.spice

* start=0 puts half B in the same ring state as half A, start=1 puts it three ring steps short of antiphase
.param vdd=1.2 vc=0.59 iload=50u start=1 cskew=3f
.temp 27
.options method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5 trtol=40

* battery behind its source impedance
vbattery battery 0 {vdd}
rbattery battery vin 0.5

* control voltage behind the pump's hold impedance
vcontrol control 0 {vc}
rcontrol control vctr 10k

* two halves, each latch node pulled by the other half
xa vin vout vctr 0 clka sa0 sa1 sa2 sa3 sa4 sb0 sb1 sb2 sb3 sb4 doubler_half
xb vin vout vctr 0 clkb sb0 sb1 sb2 sb3 sb4 sa0 sa1 sa2 sa3 sa4 doubler_half

* slow half B on its latch nodes
xskew0 sb0 0 cparasitic C={cskew}
xskew1 sb1 0 cparasitic C={cskew}
xskew2 sb2 0 cparasitic C={cskew}
xskew3 sb3 0 cparasitic C={cskew}
xskew4 sb4 0 cparasitic C={cskew}

* load: 100 pF and a transistor sink, its reference kept off vin
xcload vout 0 cap_cmim w=258e-6 l=258e-6 m=1
vreference reference 0 {vdd}
ireference reference mirror {iload}
xmreference mirror mirror 0 0 sg13_hv_nmos w=10u l=2u ng=1 m=1
vsense vout sink 0
xmsink sink mirror 0 0 sg13_hv_nmos w=10u l=2u ng=1 m=1

* ring states, one bit a ring node
.param a0=0 a1=1 a2=0 a3=1 a4=1
.param b0={start} b1=1 b2=0 b3=1 b4={1-start}

* start with VOUT settled and both rings in the states above
.ic v(vout)={1.75*vdd} v(vin)={vdd}
.ic v(clka)={vdd*a0} v(sa0)={vdd*a0} v(xa.xlower0.latb)={vdd*(1-a0)} v(xa.bot0)={vdd*(1-a0)} v(xa.ndrv0)={vdd*(1-a4)*a0} v(xa.pdrv0)={vdd*(1-a4*(1-a0))}
.ic v(xa.top0)={vdd*(1.75-0.75*a0)} v(xa.xupper0.gn)={vdd*(1+(1-a4)*a0)} v(xa.xupper0.gnb)={vdd*(2-a0)} v(xa.xupper0.gp)={vdd*(0.75+(1-a4*(1-a0)))} v(xa.xupper0.gpb)={vdd*(1.75-(1-a4*(1-a0))*a0)} v(xa.xupper0.well)={1.75*vdd}
.ic v(xa.ring1)={vdd*a1} v(sa1)={vdd*a1} v(xa.xlower1.latb)={vdd*(1-a1)} v(xa.bot1)={vdd*(1-a1)} v(xa.ndrv1)={vdd*(1-a0)*a1} v(xa.pdrv1)={vdd*(1-a0*(1-a1))}
.ic v(xa.top1)={vdd*(1.75-0.75*a1)} v(xa.xupper1.gn)={vdd*(1+(1-a0)*a1)} v(xa.xupper1.gnb)={vdd*(2-a1)} v(xa.xupper1.gp)={vdd*(0.75+(1-a0*(1-a1)))} v(xa.xupper1.gpb)={vdd*(1.75-(1-a0*(1-a1))*a1)} v(xa.xupper1.well)={1.75*vdd}
.ic v(xa.ring2)={vdd*a2} v(sa2)={vdd*a2} v(xa.xlower2.latb)={vdd*(1-a2)} v(xa.bot2)={vdd*(1-a2)} v(xa.ndrv2)={vdd*(1-a1)*a2} v(xa.pdrv2)={vdd*(1-a1*(1-a2))}
.ic v(xa.top2)={vdd*(1.75-0.75*a2)} v(xa.xupper2.gn)={vdd*(1+(1-a1)*a2)} v(xa.xupper2.gnb)={vdd*(2-a2)} v(xa.xupper2.gp)={vdd*(0.75+(1-a1*(1-a2)))} v(xa.xupper2.gpb)={vdd*(1.75-(1-a1*(1-a2))*a2)} v(xa.xupper2.well)={1.75*vdd}
.ic v(xa.ring3)={vdd*a3} v(sa3)={vdd*a3} v(xa.xlower3.latb)={vdd*(1-a3)} v(xa.bot3)={vdd*(1-a3)} v(xa.ndrv3)={vdd*(1-a2)*a3} v(xa.pdrv3)={vdd*(1-a2*(1-a3))}
.ic v(xa.top3)={vdd*(1.75-0.75*a3)} v(xa.xupper3.gn)={vdd*(1+(1-a2)*a3)} v(xa.xupper3.gnb)={vdd*(2-a3)} v(xa.xupper3.gp)={vdd*(0.75+(1-a2*(1-a3)))} v(xa.xupper3.gpb)={vdd*(1.75-(1-a2*(1-a3))*a3)} v(xa.xupper3.well)={1.75*vdd}
.ic v(xa.ring4)={vdd*a4} v(sa4)={vdd*a4} v(xa.xlower4.latb)={vdd*(1-a4)} v(xa.bot4)={vdd*(1-a4)} v(xa.ndrv4)={vdd*(1-a3)*a4} v(xa.pdrv4)={vdd*(1-a3*(1-a4))}
.ic v(xa.top4)={vdd*(1.75-0.75*a4)} v(xa.xupper4.gn)={vdd*(1+(1-a3)*a4)} v(xa.xupper4.gnb)={vdd*(2-a4)} v(xa.xupper4.gp)={vdd*(0.75+(1-a3*(1-a4)))} v(xa.xupper4.gpb)={vdd*(1.75-(1-a3*(1-a4))*a4)} v(xa.xupper4.well)={1.75*vdd}
.ic v(clkb)={vdd*b0} v(sb0)={vdd*b0} v(xb.xlower0.latb)={vdd*(1-b0)} v(xb.bot0)={vdd*(1-b0)} v(xb.ndrv0)={vdd*(1-b4)*b0} v(xb.pdrv0)={vdd*(1-b4*(1-b0))}
.ic v(xb.top0)={vdd*(1.75-0.75*b0)} v(xb.xupper0.gn)={vdd*(1+(1-b4)*b0)} v(xb.xupper0.gnb)={vdd*(2-b0)} v(xb.xupper0.gp)={vdd*(0.75+(1-b4*(1-b0)))} v(xb.xupper0.gpb)={vdd*(1.75-(1-b4*(1-b0))*b0)} v(xb.xupper0.well)={1.75*vdd}
.ic v(xb.ring1)={vdd*b1} v(sb1)={vdd*b1} v(xb.xlower1.latb)={vdd*(1-b1)} v(xb.bot1)={vdd*(1-b1)} v(xb.ndrv1)={vdd*(1-b0)*b1} v(xb.pdrv1)={vdd*(1-b0*(1-b1))}
.ic v(xb.top1)={vdd*(1.75-0.75*b1)} v(xb.xupper1.gn)={vdd*(1+(1-b0)*b1)} v(xb.xupper1.gnb)={vdd*(2-b1)} v(xb.xupper1.gp)={vdd*(0.75+(1-b0*(1-b1)))} v(xb.xupper1.gpb)={vdd*(1.75-(1-b0*(1-b1))*b1)} v(xb.xupper1.well)={1.75*vdd}
.ic v(xb.ring2)={vdd*b2} v(sb2)={vdd*b2} v(xb.xlower2.latb)={vdd*(1-b2)} v(xb.bot2)={vdd*(1-b2)} v(xb.ndrv2)={vdd*(1-b1)*b2} v(xb.pdrv2)={vdd*(1-b1*(1-b2))}
.ic v(xb.top2)={vdd*(1.75-0.75*b2)} v(xb.xupper2.gn)={vdd*(1+(1-b1)*b2)} v(xb.xupper2.gnb)={vdd*(2-b2)} v(xb.xupper2.gp)={vdd*(0.75+(1-b1*(1-b2)))} v(xb.xupper2.gpb)={vdd*(1.75-(1-b1*(1-b2))*b2)} v(xb.xupper2.well)={1.75*vdd}
.ic v(xb.ring3)={vdd*b3} v(sb3)={vdd*b3} v(xb.xlower3.latb)={vdd*(1-b3)} v(xb.bot3)={vdd*(1-b3)} v(xb.ndrv3)={vdd*(1-b2)*b3} v(xb.pdrv3)={vdd*(1-b2*(1-b3))}
.ic v(xb.top3)={vdd*(1.75-0.75*b3)} v(xb.xupper3.gn)={vdd*(1+(1-b2)*b3)} v(xb.xupper3.gnb)={vdd*(2-b3)} v(xb.xupper3.gp)={vdd*(0.75+(1-b2*(1-b3)))} v(xb.xupper3.gpb)={vdd*(1.75-(1-b2*(1-b3))*b3)} v(xb.xupper3.well)={1.75*vdd}
.ic v(xb.ring4)={vdd*b4} v(sb4)={vdd*b4} v(xb.xlower4.latb)={vdd*(1-b4)} v(xb.bot4)={vdd*(1-b4)} v(xb.ndrv4)={vdd*(1-b3)*b4} v(xb.pdrv4)={vdd*(1-b3*(1-b4))}
.ic v(xb.top4)={vdd*(1.75-0.75*b4)} v(xb.xupper4.gn)={vdd*(1+(1-b3)*b4)} v(xb.xupper4.gnb)={vdd*(2-b4)} v(xb.xupper4.gp)={vdd*(0.75+(1-b3*(1-b4)))} v(xb.xupper4.gpb)={vdd*(1.75-(1-b3*(1-b4))*b4)} v(xb.xupper4.well)={1.75*vdd}

.control
set num_threads=1
save v(clka) v(clkb) v(vout)

* run a little past 60 ring periods of half A at about 3.2 MHz
let periods = 60
tran 1n 19.5u 0 1n

* phase of half B's ring node 0 in every period of half A
let last_bad = 0
let k = 1
while k <= periods
  let next = k + 1
  meas tran ta when v(clka)=0.6 rise=$&k
  meas tran ta_next when v(clka)=0.6 rise=$&next
  if ta_next <= ta
    break
  end
  meas tran tb when v(clkb)=0.6 rise=1 td=$&ta
  let phase = 360*(tb - ta)/(ta_next - ta)
  let phase = phase - 360*floor(phase/360)
  if abs(phase - 180) > 18
    let last_bad = k
  end
  echo "period $&k phase_deg $&phase"
  let k = k + 1
end

* periods until the phase stays within 18 degrees of 180
let periods_run = k - 1
let settle_periods = last_bad
meas tran vout_end avg v(vout) from=$&ta to=$&ta_next
print periods_run settle_periods vout_end
rusage time
.endc
.end
