* vctr_pump step per unit and droop

.param vdd=1.2 tring=266.667n

* VCTR at the start of the low and the high run
.param vctr_low=0.2 vctr_high=1.0 run_high=0
.param low_start={vctr_low}
.param high_start={vctr_high}
.options klu

* Supply
Vbat bat 0 {vdd}
Rbat bat vin 0.5

* Pulse pattern, one pulse a decision: up and down at code 0, then at code 5
Vup up_src 0 PWL(0 0 1u 0 1.01u {vdd} {1u+tring} {vdd} {1.01u+tring} 0
+ 5u 0 5.01u {vdd} {5u+tring} {vdd} {5.01u+tring} 0)
Vdown down_src 0 PWL(0 0 3u 0 3.01u {vdd} {3u+tring} {vdd} {3.01u+tring} 0
+ 7u 0 7.01u {vdd} {7u+tring} {vdd} {7.01u+tring} 0)
Vcode code_src 0 PWL(0 0 4u 0 4.01u {vdd})
Rup up_src up_in 2k
Rdown down_src down_in 2k
Rcode code_src code_in 2k
Rzero zero_src 0 2k
Vzero zero_src zero_in 0

* Kit buffers between the sources and the pump, as the logic drives it
Xb_up pull_up up_in vin 0 sg13g2_buf_1
Xb_down pull_down down_in vin 0 sg13g2_buf_1
Xb_s0 step0 code_in vin 0 sg13g2_buf_1
Xb_s1 step1 zero_in vin 0 sg13g2_buf_1
Xb_s2 step2 code_in vin 0 sg13g2_buf_1

Xpump pull_up pull_down step0 step1 step2 vctr vin 0 vctr_pump
.ic v(vctr)={run_high ? high_start : low_start}

.control
save vctr

* Keep the results in the constants plot, because every tran makes a new current plot
setplot const

* One run with VCTR low in its range and one with it high
let up0 = vector(2)*0
let down0 = vector(2)*0
let up5 = vector(2)*0
let down5 = vector(2)*0
let drift = vector(2)*0
let index = 0
while index < 2
  if index = 1
    alterparam run_high = 1
    reset
  end
  tran 1n 13u

  * Read VCTR between pulses
  meas tran v0 find v(vctr) at=0.9u
  echo pump: VCTR from $&v0 V
  meas tran v1 find v(vctr) at=2.5u
  meas tran v2 find v(vctr) at=4.5u
  meas tran v3 find v(vctr) at=6.5u
  meas tran v4 find v(vctr) at=8.5u
  meas tran v5 find v(vctr) at=12.5u

  let const.up0[index] = (v1 - v0) * 1e3
  let const.down0[index] = (v1 - v2) * 1e3
  let const.up5[index] = (v3 - v2) * 1e3 / 32
  let const.down5[index] = (v3 - v4) * 1e3 / 32
  let unit_mv = (v1 - v0 + v1 - v2) * 1e3 / 2
  let const.drift[index] = (v5 - v4) * 1e3 / unit_mv
  destroy all
  let index = index + 1
end

* Steps in mV and drift over 4 us in units, low and high run
let up0_low_mv = up0[0]
let down0_low_mv = down0[0]
let up5_low_mv = up5[0]
let down5_low_mv = down5[0]
let drift_low_units = drift[0]
let up0_high_mv = up0[1]
let down0_high_mv = down0[1]
let up5_high_mv = up5[1]
let down5_high_mv = down5[1]
let drift_high_units = drift[1]
print up0_low_mv down0_low_mv up5_low_mv down5_low_mv drift_low_units
print up0_high_mv down0_high_mv up5_high_mv down5_high_mv drift_high_units
.endc
.end
