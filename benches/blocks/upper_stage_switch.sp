* upper stage reverse charge and switch resistance

.param vdd=1.08 period=133n
.options klu

vbattery battery 0 {vdd}
rbattery battery vin 0.5
voutput output 0 {1.75*vdd}
routput output vout 1
vcontrol control 0 0.2
rcontrol control vctr 10k

* previous ring node, real edges behind a gate-like impedance
vring source 0 pulse(0 {vdd} 20n 1n 1n {period/2-1n} {period})
rring source in 2k
cring in 0 5f

* stage under test, ammeters on both switch rails
xlower in vctr out lat bot ndrv pdrv vin 0 lower_stage
xupper top ndrv bot pdrv bot vin_switch vout_switch 0 upper_stage
vsense_in vin vin_switch 0
vsense_out vout vout_switch 0
xfly top bot cap_cmim w=63.2e-6 l=63.2e-6 m=1
xfly_bottom bot 0 cparasitic C=40f

* start with in low, so bot is low and the NMOS switch is on
.ic v(lat)={vdd} v(bot)=0 v(top)={vdd} v(xupper.gn)={2*vdd} v(xupper.gnb)={vdd} v(xupper.gp)={1.75*vdd} v(xupper.gpb)={0.75*vdd}

.control
save v(in) v(bot) v(top) v(vin) v(vout) v(ndrv) v(pdrv) i(vsense_in) i(vsense_out)
tran 0.5n 800n 0 0.5n

* charge split by direction, two events of each kind
let i_out_reverse = i(vsense_out)*(i(vsense_out) gt 0)
let i_out_forward = -i(vsense_out)*(i(vsense_out) lt 0)
let i_in_reverse = -i(vsense_in)*(i(vsense_in) lt 0)
let i_in_forward = i(vsense_in)*(i(vsense_in) gt 0)
meas tran t_start when v(in)=0.5 rise=3
meas tran t_stop when v(in)=0.5 rise=5
meas tran q_out_reverse integ i_out_reverse from=t_start to=t_stop
meas tran q_out_forward integ i_out_forward from=t_start to=t_stop
meas tran q_in_reverse integ i_in_reverse from=t_start to=t_stop
meas tran q_in_forward integ i_in_forward from=t_start to=t_stop

* on-resistance in place, 6 ns after each switch is driven on
meas tran t_n_on when v(ndrv)=0.5 rise=3
meas tran t_p_on when v(pdrv)=0.5 fall=3
let t_n = t_n_on + 6n
let t_p = t_p_on + 6n
meas tran v_top_n find v(top) at=t_n
meas tran v_in_n find v(vin) at=t_n
meas tran i_n find i(vsense_in) at=t_n
meas tran v_top_p find v(top) at=t_p
meas tran v_out_p find v(vout) at=t_p
meas tran i_p find i(vsense_out) at=t_p

let q_reverse_out_fc = 1e15*q_out_reverse/2
let q_forward_out_pc = 1e12*q_out_forward/2
let q_reverse_in_fc = 1e15*q_in_reverse/2
let q_forward_in_pc = 1e12*q_in_forward/2
let reverse_pct = 100*q_out_reverse/q_out_forward
let r_on_n_ohm = (v_in_n - v_top_n)/i_n
let r_on_p_ohm = (v_top_p - v_out_p)/(-i_p)
print q_reverse_out_fc q_forward_out_pc q_reverse_in_fc q_forward_in_pc reverse_pct r_on_n_ohm r_on_p_ohm
.endc
.end
