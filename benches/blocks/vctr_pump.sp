vctr_pump: step per unit and droop

* Run from the repository root after make build/netlists/vctr_pump.spice.
* For fast_hot, swap the four .lib sections for mos_ff, cap_bcs and res_bcs
* and set vin_nom=1.32 and temp=70.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt vctr_pump pull_up pull_down step0 step1 step2 vctr vin vss
.include build/netlists/vctr_pump.spice
.ends

.param vin_nom=1.2 temp=27 vctr_start=0.2 tring=266.667n
.temp {temp}
.options method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5 trtol=100

* Supply
Vbat bat 0 {vin_nom}
Rbat bat vin 0.5

* Pulse pattern, one pulse a decision: up and down at code 0, then at code 5
Vup up_src 0 PWL(0 0 1u 0 1.01u {vin_nom} {1u+tring} {vin_nom} {1.01u+tring} 0
+ 5u 0 5.01u {vin_nom} {5u+tring} {vin_nom} {5.01u+tring} 0)
Vdown down_src 0 PWL(0 0 3u 0 3.01u {vin_nom} {3u+tring} {vin_nom} {3.01u+tring} 0
+ 7u 0 7.01u {vin_nom} {7u+tring} {vin_nom} {7.01u+tring} 0)
Vcode code_src 0 PWL(0 0 4u 0 4.01u {vin_nom})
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
.ic v(vctr)={vctr_start}

.control
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1
save vctr

foreach start 0.2 1.0
  alterparam vctr_start=$start
  reset
  tran 1n 13u
  echo pump: VCTR from $start V

  * Read VCTR between pulses
  meas tran v0 find v(vctr) at=0.9u
  meas tran v1 find v(vctr) at=2.5u
  meas tran v2 find v(vctr) at=4.5u
  meas tran v3 find v(vctr) at=6.5u
  meas tran v4 find v(vctr) at=8.5u
  meas tran v5 find v(vctr) at=12.5u

  let up0_mv = (v1 - v0) * 1e3
  let down0_mv = (v1 - v2) * 1e3
  let up5_mv = (v3 - v2) * 1e3 / 32
  let down5_mv = (v3 - v4) * 1e3 / 32
  let unit_mv = (up0_mv + down0_mv) / 2
  let droop_units = (v5 - v4) * 1e3 / unit_mv
  echo pump: code 0 up $&up0_mv mV, down $&down0_mv mV
  echo pump: code 5 per unit up $&up5_mv mV, down $&down5_mv mV
  echo pump: drift over 4 us at code 5 $&droop_units units
end
.endc
.end
