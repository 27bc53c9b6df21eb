sensing_decisions: ladder, comparator and level shifters over six decisions

.param vdd=1.2
.param period=1.25u width=250n start=2u
.options klu

* Tie every node to ground through 1e12 ohm. Without it, at -20 C, KLU finds the matrix
* singular at the inner nodes of the rhigh resistors and the operating point diverges.
.options rshunt=1e12

* supplies behind their source impedance
vbattery battery 0 {vdd}
rbattery battery vin 0.5
vout_source source 0 ac 1 pwl(0 {1.75*(vdd+1m)}
+ {start+0.4u} {1.75*(vdd+1m)} {start+0.42u} {1.75*(vdd-1m)}
+ {start+1*period+0.4u} {1.75*(vdd-1m)} {start+1*period+0.42u} {1.75*(vdd+1m)}
+ {start+2*period+0.4u} {1.75*(vdd+1m)} {start+2*period+0.42u} {1.75*(vdd-1m)}
+ {start+3*period+0.4u} {1.75*(vdd-1m)} {start+3*period+0.42u} {1.75*(vdd+20m)}
+ {start+4*period+0.4u} {1.75*(vdd+20m)} {start+4*period+0.42u} {1.75*(vdd-20m)})
rout_source source vout 1
xload vout 0 cap_cmim w=258e-6 l=258e-6

* VIN-domain clock through a kit buffer
vclock clock_ideal 0 pulse(0 {vdd} {start} 1n 1n {width} {period})
xclock_buffer clock clock_ideal vin 0 sg13g2_buf_1

* device under test, supply currents through ammeters
vmeter_cmp vout vout_cmp 0
vmeter_ladder vout vout_ladder 0
vmeter_up vout vout_up 0
vmeter_down vin vin_down 0
xladder vout_ladder vdiv 0 ladder
xup clock clock_hv vin vout_up 0 level_up
xcmp clock_hv vdiv vin cmp_p cmp_n vout_cmp 0 comparator
xdown cmp_p cmp_n dec_p dec_n vin_down 0 level_down

* next stage loads
xload_p load_p dec_p vin 0 sg13g2_buf_1
xload_n load_n dec_n vin 0 sg13g2_buf_1

.control
save v(vin) v(vout) v(vdiv) v(xcmp.gn) v(xcmp.outa) v(xcmp.outb) v(clock) v(cmp_p) v(cmp_n) v(dec_p) v(dec_n)
+ i(vmeter_cmp) i(vmeter_up) i(vmeter_down) i(vmeter_ladder)

* Hold the step to 0.1 ns, because a 0.5 ns step misses the peak of the differential kick by up to 0.8 mV
tran 0.1n 9.6u 0 0.1n
let vdd = v(vin)[0]
let half = vdd/2
let decided = v(dec_p) + v(dec_n)
let kick_diff = v(vdiv) - v(xcmp.gn)
let split = abs(v(xcmp.outa) - v(xcmp.outb))
let p_cmp = i(vmeter_cmp)*v(vout)
let p_up = i(vmeter_up)*v(vout)
let p_down = i(vmeter_down)*v(vin)

* ladder current and ratio
meas tran ladder_current find i(vmeter_ladder) at=1.9u
let ladder_ua = 1e6*ladder_current
print ladder_ua
meas tran vdiv_settled find v(vdiv) at=1.9u
meas tran vout_settled find v(vout) at=1.9u
let ratio_error_pct = 100*(vdiv_settled/vout_settled - 4/7)/(4/7)
print ratio_error_pct

* VDIV filter time constant, small signal with the comparator in reset
ac dec 20 100k 1g
let gain = abs(v(vdiv))/abs(v(vdiv)[0])
meas ac f_corner when gain=0.7071 fall=1
let filter_tau_ns = 1e9/(2*pi*f_corner)
print filter_tau_ns
setplot tran1

* one decision a clock period, overdrive +1, -1, +1, -1, +20, -20 mV at VDIV
let expected = 0*vector(6)
let expected[0] = 1
let expected[2] = 1
let expected[4] = 1
let wrong_decisions = 0
let res_ns_max = 0
let e_cmp_pj_max = 0
let e_up_pj_max = 0
let kick_diff_mv_max = 0
let kick_peak_mv_max = 0
let residual_mv_max = 0
let k = 0
while k < 6
  let t_edge = 2u + k*1.25u
  let t_sample = t_edge + 240n
  let t_before = t_edge - 5n
  let t_end = t_edge + 1.245u
  meas tran res_time trig v(clock) val=$&half rise=1 td=$&t_before targ decided val=$&half rise=1 td=$&t_before
  meas tran out_p find v(dec_p) at=$&t_sample
  meas tran out_n find v(dec_n) at=$&t_sample
  meas tran vdiv_before find v(vdiv) at=$&t_before
  meas tran vdiv_min min v(vdiv) from=$&t_edge to=$&t_sample
  meas tran diff_before find kick_diff at=$&t_before
  meas tran t_split when split=0.05 rise=1 td=$&t_edge
  let t_decided = t_split
  meas tran diff_max max kick_diff from=$&t_edge to=$&t_decided
  meas tran diff_min min kick_diff from=$&t_edge to=$&t_decided
  meas tran residual find v(vdiv) at=$&t_end
  meas tran e_cmp integ p_cmp from=$&t_before to=$&t_end
  meas tran e_up integ p_up from=$&t_before to=$&t_end
  meas tran e_down integ p_down from=$&t_before to=$&t_end
  let kick_peak_mv = 1000*(vdiv_before - vdiv_min)
  let kick_diff_mv = 1000*max(abs(diff_max - diff_before), abs(diff_min - diff_before))
  meas tran vout_end find v(vout) at=$&t_end
  let residual_mv = 1000*(residual - 4/7*vout_end)
  let res_ns = 1e9*res_time
  let e_cmp_pj = 1e12*e_cmp
  let e_up_pj = 1e12*e_up
  let e_down_pj = 1e12*e_down
  echo decision $&k: outp $&out_p outn $&out_n, $&res_ns ns, kick $&kick_peak_mv mV common, $&kick_diff_mv mV differential
  echo decision $&k: comparator $&e_cmp_pj pJ, level_up $&e_up_pj pJ, level_down $&e_down_pj pJ, residual $&residual_mv mV

  * tally against the expected signs
  let sign_p = out_p gt half
  let sign_n = out_n gt half
  if sign_p eq sign_n
    let wrong_decisions = wrong_decisions + 1
  end
  if sign_p ne expected[k]
    let wrong_decisions = wrong_decisions + 1
  end
  let res_ns_max = max(res_ns_max, res_ns)
  let e_cmp_pj_max = max(e_cmp_pj_max, e_cmp_pj)
  let e_up_pj_max = max(e_up_pj_max, e_up_pj)
  let kick_peak_mv_max = max(kick_peak_mv_max, kick_peak_mv)
  let residual_mv_max = max(residual_mv_max, abs(residual_mv))
  if k < 4
    let kick_diff_mv_max = max(kick_diff_mv_max, kick_diff_mv)
  end
  let k = k + 1
end

* worst case over the run
print wrong_decisions res_ns_max e_cmp_pj_max e_up_pj_max kick_diff_mv_max kick_peak_mv_max residual_mv_max
.endc
.end
