* VCTR's lock point at 50 uA for the corner and VIN, from the generated table (vctr_at_vin)
* The deck's control section sets corner_index from the temperature (0 slow_cold, 1 typical, 2 fast_hot).
.include lock_points.inc
.param corner_index=1
.param lock_vin_low={corner_index==0 ? lock0_vin_low : corner_index==1 ? lock1_vin_low : lock2_vin_low}
.param lock_vin_mid={corner_index==0 ? lock0_vin_mid : corner_index==1 ? lock1_vin_mid : lock2_vin_mid}
.param lock_vin_high={corner_index==0 ? lock0_vin_high : corner_index==1 ? lock1_vin_high : lock2_vin_high}
.param lock_load_low={corner_index==0 ? lock0_load_low : corner_index==1 ? lock1_load_low : lock2_load_low}
.param lock_load_high={corner_index==0 ? lock0_load_high : corner_index==1 ? lock1_load_high : lock2_load_high}
.param vctr_at_vin={vdd < 1.2 ? lock_vin_low + (lock_vin_mid - lock_vin_low) * (vdd - 1.08) / 0.12
+ : lock_vin_mid + (lock_vin_high - lock_vin_mid) * (vdd - 1.2) / 0.12}
