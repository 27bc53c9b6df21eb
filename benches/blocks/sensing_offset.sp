sensing_offset: sensing chain trip point under mismatch

.param vdd=1.2
.param period=0.6u width=130n start=1u decisions=49
.param span=24m
.options klu

* VIN through its source impedance, VOUT ramped so VDIV - VIN rises span/decisions a decision
vbattery battery 0 {vdd}
rbattery battery vin 0.5
vout_source source 0 pwl(0 {1.75*(vdd-span/2)} {start} {1.75*(vdd-span/2)}
+ {start+decisions*period} {1.75*(vdd+span/2)})
rout_source source vout 1
xload vout 0 cap_cmim w=258e-6 l=258e-6

* VIN-domain clock through a kit buffer
vclock clock_ideal 0 pulse(0 {vdd} {start+period/2} 1n 1n {width} {period})
xclock_buffer clock clock_ideal vin 0 sg13g2_buf_1

* sensing chain
xladder vout vdiv 0 ladder
xup clock clock_hv vin vout 0 level_up
xcmp clock_hv vdiv vin cmp_p cmp_n vout 0 comparator
xdown cmp_p cmp_n dec_p dec_n vin 0 level_down
xload_p load_p dec_p vin 0 sg13g2_buf_1
xload_n load_n dec_n vin 0 sg13g2_buf_1

.control
save v(vin) v(vdiv) v(vout) v(dec_p) v(dec_n)
tran 1n 31u
let input = v(vdiv) - v(vin)

* walk the decisions and find where outp first goes high
let k = 0
let last_low = -1
let first_high = 1
let found = 0
while k < 49
  let t_edge = 1u + 0.3u + k*0.6u
  let t_before = t_edge - 5n
  let t_sample = t_edge + 120n
  meas tran held find input at=$&t_before
  meas tran high find v(dec_p) at=$&t_sample
  meas tran low find v(dec_n) at=$&t_sample
  if high > 0.6 & found = 0
    let first_high = held
    let found = 1
  end
  if high < 0.6 & low > 0.6 & found = 0
    let last_low = held
  end
  let k = k + 1
end
let offset_mv = 1000*(last_low + first_high)/2
echo offset_mv = $&offset_mv found = $&found
.endc
.end
