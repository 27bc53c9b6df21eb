* phase inverter thresholds against the sense inverter

.param vdd=1.2

vsupply vin 0 {vdd}
vdrive lat 0 0

* sense inverter of lower_stage
xsense_p sense lat vin vin sg13_lv_pmos w=0.5u l=0.3u ng=1 m=1
xsense_n sense lat 0 0 sg13_lv_nmos w=0.3u l=0.3u ng=1 m=1

* inverter of phase_inverter
xphase_p phase lat vin vin sg13_lv_pmos w=1u l=0.3u ng=1 m=1
xphase_n phase lat 0 0 sg13_lv_nmos w=0.6u l=0.3u ng=1 m=1

* low-threshold inverter for a kick driven from lat: strong NMOS, weak long PMOS
xlow_p low lat vin vin sg13_lv_pmos w=0.15u l=2u ng=1 m=1
xlow_n low lat 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1

.control
dc vdrive 0 1.32 1m
let half = v(vin)/2
meas dc v_sense when v(sense)=half
meas dc v_phase when v(phase)=half
meas dc v_low when v(low)=half
let phase_share = v_phase/v_sense
let low_share = v_low/v_sense
print phase_share low_share
.endc
.end
