* ring frequency of one doubler_half at full speed

.param vdd=1.2
.options klu

vbattery battery 0 {vdd}
rbattery battery vin 0.5
vcontrol control 0 0
rcontrol control vctr 10k

* the half, pumping into its own decap and a 40 uA load
xdut vin vout vctr 0 r0 l0 l1 l2 l3 l4 so0 so1 so2 so3 so4 doubler_half
rload vout 0 52.5k

* the other half's DC blocks on the latch nodes, two on each, its inverters held still
xnext0 l0 0 cap_cmim w=1.84e-6 l=1.84e-6 m=1
xthird0 l0 0 cap_cmim w=1.84e-6 l=1.84e-6 m=1
xnext1 l1 0 cap_cmim w=1.84e-6 l=1.84e-6 m=1
xthird1 l1 0 cap_cmim w=1.84e-6 l=1.84e-6 m=1
xnext2 l2 0 cap_cmim w=1.84e-6 l=1.84e-6 m=1
xthird2 l2 0 cap_cmim w=1.84e-6 l=1.84e-6 m=1
xnext3 l3 0 cap_cmim w=1.84e-6 l=1.84e-6 m=1
xthird3 l3 0 cap_cmim w=1.84e-6 l=1.84e-6 m=1
xnext4 l4 0 cap_cmim w=1.84e-6 l=1.84e-6 m=1
xthird4 l4 0 cap_cmim w=1.84e-6 l=1.84e-6 m=1
* the other half's sync_out wiring on each latch node, 9.1 fF extracted from the drawn half with its shield lane
cother0 l0 0 9.1f
cother1 l1 0 9.1f
cother2 l2 0 9.1f
cother3 l3 0 9.1f
cother4 l4 0 9.1f
rsync0 so0 0 1g
rsync1 so1 0 1g
rsync2 so2 0 1g
rsync3 so3 0 1g
rsync4 so4 0 1g

* start settled, ring state 0 1 0 1 1
.ic v(vout)={1.75*vdd} v(vin)={vdd}
.ic v(r0)=0 v(l0)=0 v(xdut.xlower0.latb)={vdd} v(xdut.bot0)={vdd} v(xdut.ndrv0)=0 v(xdut.pdrv0)=0
.ic v(xdut.top0)={1.75*vdd} v(xdut.xupper0.gn)={vdd} v(xdut.xupper0.gnb)={2*vdd} v(xdut.xupper0.gp)={0.75*vdd} v(xdut.xupper0.gpb)={1.75*vdd} v(xdut.xupper0.well)={1.75*vdd}
.ic v(xdut.ring1)={vdd} v(l1)={vdd} v(xdut.xlower1.latb)=0 v(xdut.bot1)=0 v(xdut.ndrv1)={vdd} v(xdut.pdrv1)={vdd}
.ic v(xdut.top1)={vdd} v(xdut.xupper1.gn)={2*vdd} v(xdut.xupper1.gnb)={vdd} v(xdut.xupper1.gp)={1.75*vdd} v(xdut.xupper1.gpb)={0.75*vdd} v(xdut.xupper1.well)={1.75*vdd}
.ic v(xdut.ring2)=0 v(l2)=0 v(xdut.xlower2.latb)={vdd} v(xdut.bot2)={vdd} v(xdut.ndrv2)=0 v(xdut.pdrv2)=0
.ic v(xdut.top2)={1.75*vdd} v(xdut.xupper2.gn)={vdd} v(xdut.xupper2.gnb)={2*vdd} v(xdut.xupper2.gp)={0.75*vdd} v(xdut.xupper2.gpb)={1.75*vdd} v(xdut.xupper2.well)={1.75*vdd}
.ic v(xdut.ring3)={vdd} v(l3)={vdd} v(xdut.xlower3.latb)=0 v(xdut.bot3)=0 v(xdut.ndrv3)={vdd} v(xdut.pdrv3)={vdd}
.ic v(xdut.top3)={vdd} v(xdut.xupper3.gn)={2*vdd} v(xdut.xupper3.gnb)={vdd} v(xdut.xupper3.gp)={1.75*vdd} v(xdut.xupper3.gpb)={0.75*vdd} v(xdut.xupper3.well)={1.75*vdd}
.ic v(xdut.ring4)={vdd} v(l4)={vdd} v(xdut.xlower4.latb)=0 v(xdut.bot4)=0 v(xdut.ndrv4)=0 v(xdut.pdrv4)={vdd}
.ic v(xdut.top4)={vdd} v(xdut.xupper4.gn)={vdd} v(xdut.xupper4.gnb)={vdd} v(xdut.xupper4.gp)={1.75*vdd} v(xdut.xupper4.gpb)={0.75*vdd} v(xdut.xupper4.well)={1.75*vdd}

.control
set num_threads=1
save v(r0)

* five periods after two to settle
tran 0.5n 1.2u 0 0.5n
meas tran t_first when v(r0)=0.5 rise=3
meas tran t_last when v(r0)=0.5 rise=8
let f_ring_mhz = 5/(t_last - t_first)*1e-6
echo "half_ring: $&f_ring_mhz MHz at vctr 0"
print f_ring_mhz
.endc
.end
