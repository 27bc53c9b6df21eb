* ring frequency against vctr

.param vdd=1.2
.options klu

vbattery battery 0 {vdd}
rbattery battery vin 0.5
vcontrol control 0 0
rcontrol control vctr 10k

* five stages, each with its flying capacitor and own sync inverter
x0 r4 vctr r0 l0 b0 n0 p0 vin 0 lower_stage
x1 r0 vctr r1 l1 b1 n1 p1 vin 0 lower_stage
x2 r1 vctr r2 l2 b2 n2 p2 vin 0 lower_stage
x3 r2 vctr r3 l3 b3 n3 p3 vin 0 lower_stage
x4 r3 vctr r4 l4 b4 n4 p4 vin 0 lower_stage
xfly0 vin b0 cap_cmim w=63.2e-6 l=63.2e-6 m=1
xfly1 vin b1 cap_cmim w=63.2e-6 l=63.2e-6 m=1
xfly2 vin b2 cap_cmim w=63.2e-6 l=63.2e-6 m=1
xfly3 vin b3 cap_cmim w=63.2e-6 l=63.2e-6 m=1
xfly4 vin b4 cap_cmim w=63.2e-6 l=63.2e-6 m=1
xsync0 r0 so0 vin 0 phase_inverter
xsync1 r1 so1 vin 0 phase_inverter
xsync2 r2 so2 vin 0 phase_inverter
xsync3 r3 so3 vin 0 phase_inverter
xsync4 r4 so4 vin 0 phase_inverter
rsync0 so0 0 1g
rsync1 so1 0 1g
rsync2 so2 0 1g
rsync3 so3 0 1g
rsync4 so4 0 1g

* the other half's sync inverters, held still, load the latch nodes
xother0 0 l0 vin 0 phase_inverter
xother1 0 l1 vin 0 phase_inverter
xother2 0 l2 vin 0 phase_inverter
xother3 0 l3 vin 0 phase_inverter
xother4 0 l4 vin 0 phase_inverter

.ic v(r0)=0 v(r1)={vdd} v(r2)=0 v(r3)={vdd} v(r4)={vdd} v(l0)=0 v(l1)={vdd} v(l2)=0 v(l3)={vdd} v(l4)={vdd}

.control
op

* keep the sweep's vectors in the constants plot, because every tran makes a new current plot
setplot const
let vdd = op1.v(battery)
save v(r0)
compose points values 0 0.2 0.3 0.4 0.5 0.55 0.6 0.65 0.7 0.8 1
let points[10] = vdd
let freqs = points*0
let n = length(points)
let i = 0
while i < n
  let v = points[i]
  alter vcontrol dc = $&v

  * keep at least 500 steps a period; the floor point runs slowest
  if v < 0.45
    tran 1n 1.5u 0 1n
  else
    if v < 0.85
      tran 1n 6u 0 2n
    else
      tran 1n 80u 0 20n
    end
  end
  meas tran t_first when v(r0)=0.5 rise=3
  meas tran t_last when v(r0)=0.5 rise=6
  let freqs[i] = 3/(t_last - t_first)
  let f_mhz = freqs[i]*1e-6
  echo "ring: $&f_mhz MHz at vctr $&v V"
  destroy all
  let i = i + 1
end

* steepest |d ln f / d vctr| between neighbours inside 2 to 8 MHz
let slope_max = 0
let i = 1
while i < n
  if freqs[i-1] < 8.5e6 and freqs[i] > 1.8e6
    let slope = abs(ln(freqs[i-1]/freqs[i]))/(points[i] - points[i-1])
    if slope > slope_max
      let slope_max = slope
    end
  end
  let i = i + 1
end
let f_full_mhz = freqs[0]*1e-6
let f_floor_khz = freqs[n-1]*1e-3
let dlnf_dv_max = slope_max
print f_full_mhz f_floor_khz dlnf_dv_max
.endc
.end
