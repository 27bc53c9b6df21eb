ctrl_cosim: doubler_ctrl in d_cosim between kit buffers

.param vin_nom=1.2 tring=266.667n
.options klu

* Logic with its bridges and kit buffers
.subckt ctrl_logic clk rst_n cmp_p cmp_n cmp_clk pull_up pull_down step0 step1 step2 vin vss
Xin0 clk_b clk vin vss sg13g2_buf_1
Xin1 rst_n_b rst_n vin vss sg13g2_buf_1
Xin2 cmp_p_b cmp_p vin vss sg13g2_buf_1
Xin3 cmp_n_b cmp_n vin vss sg13g2_buf_1
Ain [clk_b rst_n_b cmp_p_b cmp_n_b] [clk_d rst_n_d cmp_p_d cmp_n_d] ctrl_adc
Alogic [cmp_n_d cmp_p_d rst_n_d clk_d] [step2_d step1_d step0_d pull_down_d pull_up_d cmp_clk_d] ctrl_cosim
Aout [step2_d step1_d step0_d pull_down_d pull_up_d cmp_clk_d]
+ [step2_r step1_r step0_r pull_down_r pull_up_r cmp_clk_r] ctrl_dac
Xout0 step2 step2_r vin vss sg13g2_buf_1
Xout1 step1 step1_r vin vss sg13g2_buf_1
Xout2 step0 step0_r vin vss sg13g2_buf_1
Xout3 pull_down pull_down_r vin vss sg13g2_buf_1
Xout4 pull_up pull_up_r vin vss sg13g2_buf_1
Xout5 cmp_clk cmp_clk_r vin vss sg13g2_buf_1

* The bridges get explicit edges because XSPICE defaults to 1 ns.
.model ctrl_adc adc_bridge in_low={vin_nom/2} in_high={vin_nom/2} rise_delay=100p fall_delay=100p
.model ctrl_dac dac_bridge out_low=0 out_high={vin_nom} out_undef={vin_nom/2} t_rise=100p t_fall=100p
.model ctrl_cosim d_cosim simulation="$ROOT/build/cosim/doubler_ctrl_cosim.so"
.ends

* Supply
Vbat bat 0 PWL(0 0 1u {vin_nom})
Rbat bat vin 0.5

* Ring-like clock and reset, each behind 2 kohm
Vring ring_src 0 PULSE(0 {vin_nom} 100n 20n 20n {tring/2-20n} {tring})
Rring ring_src ring 2k
Vrst rst_src 0 PWL(0 0 2u 0 2.02u {vin_nom})
Rrst rst_src rst_n 2k

* Comparator stand-in
* The pattern changes halfway between cmp_clk windows. Per decision it reads
* D D D U U D U D X U D B, seventeen U and one D (D is cmp_n, U is cmp_p,
* X neither, B both).
Vpat_p pat_p_src 0 PWL(0 0 7.1788u 0 7.1888u {vin_nom} 9.8455u {vin_nom} 9.8555u 0
+ 11.1788u 0 11.1888u {vin_nom} 12.5122u {vin_nom} 12.5222u 0
+ 15.1788u 0 15.1888u {vin_nom} 16.5122u {vin_nom} 16.5222u 0
+ 17.8455u 0 17.8555u {vin_nom} 41.8455u {vin_nom} 41.8555u 0)
Vpat_n pat_n_src 0 PWL(0 0 3.1788u 0 3.1888u {vin_nom} 7.1788u {vin_nom} 7.1888u 0
+ 9.8455u 0 9.8555u {vin_nom} 11.1788u {vin_nom} 11.1888u 0
+ 12.5122u 0 12.5222u {vin_nom} 13.8455u {vin_nom} 13.8555u 0
+ 16.5122u 0 16.5222u {vin_nom} 19.1788u {vin_nom} 19.1888u 0
+ 41.8455u 0 41.8555u {vin_nom})
Rpat_p pat_p_src pat_p 2k
Rpat_n pat_n_src pat_n 2k
Xpat_p pat_p_b pat_p vin 0 sg13g2_buf_1
Xpat_n pat_n_b pat_n vin 0 sg13g2_buf_1
Xcmp_p cmp_p pat_p_b cmp_clk vin 0 sg13g2_and2_1
Xcmp_n cmp_n pat_n_b cmp_clk vin 0 sg13g2_and2_1

* Logic and its loads
Xctrl ring rst_n cmp_p cmp_n cmp_clk pull_up pull_down step0 step1 step2 vin 0 ctrl_logic
Cl0 pull_up 0 10f
Cl1 pull_down 0 10f
Cl2 step0 0 10f
Cl3 step1 0 10f
Cl4 step2 0 10f

.control
save vin cmp_clk pull_up pull_down step0 step1 step2
tran 1n 44u

* Find the first comparison
meas tran t_first when v(cmp_clk)=0.6 rise=1
meas tran t_second when v(cmp_clk)=0.6 rise=2
let period = (t_second - t_first) / 5
meas tran vin_level find v(vin) at=10u
echo cosim: first cmp_clk at $&t_first s, ring period $&period s

* Expected direction (2 up, 0 down, 1 none) and step code per decision
compose want_dir values 0 0 0 2 2 0 2 0 1 2 0 1 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 0
compose want_code values 5 5 5 4 4 3 2 1 1 0 0 0 0 0 0 0 1 1 1 1 2 2 2 2 3 3 3 3 4 3

* Sample each decision in the middle of its pulse slot
let k = 0
let ups = 0
let downs = 0
let errors = 0
while k < 30
  let t_slot = t_first + (5 * k + 2.5) * period
  meas tran up_v find v(pull_up) at=$&t_slot
  meas tran down_v find v(pull_down) at=$&t_slot
  meas tran s0_v find v(step0) at=$&t_slot
  meas tran s1_v find v(step1) at=$&t_slot
  meas tran s2_v find v(step2) at=$&t_slot
  let up_bit = up_v gt 0.6
  let down_bit = down_v gt 0.6
  let dir = 1 + up_bit - down_bit
  let code = (s0_v gt 0.6) + 2 * (s1_v gt 0.6) + 4 * (s2_v gt 0.6)
  let ups = ups + up_bit
  let downs = downs + down_bit
  let bad = (dir ne want_dir[k]) | ((dir ne 1) & (code ne want_code[k]))
  let errors = errors + bad
  let n = k + 1
  echo cosim: decision $&n pull_up $&up_bit pull_down $&down_bit step $&code
  let k = k + 1
end

* Count whole pulses, so a stray or doubled pulse also shows
meas tran up_area integ v(pull_up) from=0 to=44u
meas tran down_area integ v(pull_down) from=0 to=44u
let up_pulses = up_area / (period * vin_level)
let down_pulses = down_area / (period * vin_level)
echo cosim: pull_up pulses $&up_pulses (21 expected), pull_down pulses $&down_pulses (7 expected)
echo cosim: sampled pull_up $&ups, pull_down $&downs, mismatches $&errors
let decision_mismatches = errors
print decision_mismatches
if errors gt 0
  echo cosim: FAIL
else
  echo cosim: PASS
end
.endc
.end
