* ostinato-doubler top level

.include doubler_half.spice

.subckt doubler vin vout vss rst_n

* Power train, two halves in antiphase
xa vin vout vctr vss clk_a latch_a0 latch_a1 latch_a2 latch_a3 latch_a4
+ latch_b0 latch_b1 latch_b2 latch_b3 latch_b4 doubler_half
xb vin vout vctr vss clk_b latch_b0 latch_b1 latch_b2 latch_b3 latch_b4
+ latch_a0 latch_a1 latch_a2 latch_a3 latch_a4 doubler_half

* Sensing
xladder vout vdiv vss ladder
xup cmp_clk vout_clk vin vout vss level_up
xcmp vout_clk vdiv vin cmp_p_hv cmp_n_hv vout vss comparator
xdown cmp_p_hv cmp_n_hv cmp_p cmp_n vin vss level_down

* Logic inputs through kit buffers
* The logic is held in reset while the collapse detector fires, so that it restarts at 32 units
* once VOUT is back and does not climb back from full speed at single units.
xbuf_clk clk_buf clk_a vin vss sg13g2_buf_1
xhold rst_held fire rst_n vin vss sg13g2_nor2b_1
xbuf_rst rst_buf rst_held vin vss sg13g2_buf_1
xbuf_p cmp_p_buf cmp_p vin vss sg13g2_buf_1
xbuf_n cmp_n_buf cmp_n vin vss sg13g2_buf_1

* Logic, cosimulated with Verilator
* The bench includes the model ctrl_cosim: spice/ctrl_cosim.spice starts the logic from reset,
* benches/ctrl_settled.spice starts it at the lock point.
* Every bridge edge is set to 100 ps because XSPICE defaults to 1 ns.
abridge_in [clk_buf rst_buf cmp_p_buf cmp_n_buf] [clk_d rst_n_d cmp_p_d cmp_n_d] ctrl_adc
alogic [cmp_n_d cmp_p_d rst_n_d clk_d] [step2_d step1_d step0_d pull_down_d pull_up_d cmp_clk_d] ctrl_cosim
abridge_out [step2_d step1_d step0_d pull_down_d pull_up_d cmp_clk_d]
+ [step2_dig step1_dig step0_dig pull_down_dig pull_up_dig cmp_clk_dig] ctrl_dac
.model ctrl_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model ctrl_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* Logic outputs through kit buffers
xbuf_cc cmp_clk cmp_clk_dig vin vss sg13g2_buf_1
xbuf_up pull_up pull_up_dig vin vss sg13g2_buf_1
xbuf_dn pull_down pull_down_dig vin vss sg13g2_buf_1
xbuf_s0 step0 step0_dig vin vss sg13g2_buf_1
xbuf_s1 step1 step1_dig vin vss sg13g2_buf_1
xbuf_s2 step2 step2_dig vin vss sg13g2_buf_1

* Control voltage
xpump pull_up pull_down step0 step1 step2 vctr vin vss vctr_pump

* Clears VCTR while VOUT is too low for the comparator
xcollapse vout vctr vin vss fire collapse_detector

.ends doubler
