loop filter resistance, capacitance, preset and leakage
* ------------------------------------------------------------------------
* lf.sp   filter R, C1, C2, preset error and leakage
* ------------------------------------------------------------------------

* ---------------------------------------------------------------- supply and bias
vdd   vdd 0 {vdd}
xbias icp iring iwin iamp v_lo v_mid v_hi vdd 0 bias
xlr   iring iring 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlw   iwin  iwin  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- pump, idle
* The pump stays idle at code 4 and is disabled while the preset runs.
vup   up  0 0
vupb  upb 0 {vdd}
vdn   dn  0 0
vdnb  dnb 0 {vdd}
vc2   code2 0 {vdd}
vc1   code1 0 0
vc0   code0 0 0
ven   enable 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
xcp   up upb dn dnb code2 code1 code0 narrow enable icp iamp vctrl vdd 0 cp

* the ring's load on vctrl, V-to-I gate and feedforward capacitor
cring vctrl 0 1.04p

* ---------------------------------------------------------------- filter
vnarrow narrow 0 0
vpen  preset_en 0 pwl(0 0 0.1u 0 0.1001u {vdd})
vp1   preset1   0 pwl(0 0 4.1u 0 4.1001u {vdd} 6.1u {vdd} 6.1001u {vdd})
vp0   preset0   0 pwl(0 0 2.1u 0 2.1001u {vdd} 4.1u {vdd} 4.1001u 0 6.1u 0 6.1001u {vdd})
vmlf  vctrl lf_in 0
xlf   lf_in narrow preset1 preset0 preset_en v_lo v_mid v_hi vdd 0 lf

* The holding source reaches vctrl through rhold, which is opened for the preset run.
vhold hold 0 dc 0.85 ac 1
rhold hold vctrl 1m

.control
set num_threads=1
op
let supply = v(vdd)
set vs = "$&supply"

* ---------------------------------------------------------------- R and C from the admittance
* At 10 kHz the admittance is C1 + C2, and at 100 MHz its imaginary part is C2. R is the
* real part of the branch impedance at 1 MHz, where the resistor's own capacitance is
* still small. Results cross analyses as control variables.
ac dec 1 10k 100meg
let y = -i(vhold)
let w = 2*pi*frequency
let n = length(frequency) - 1
let c_low = imag(y[0])/w[0]
let c_high = imag(y[n])/w[n]
let m = n - 2
let y_re = real(y[m])
let y_im = imag(y[m]) - w[m]*c_high
let r_k = 1e-3*y_re/(y_re*y_re + y_im*y_im)
set r_wide = "$&r_k"
set c_low_f = "$&c_low"
set c_high_f = "$&c_high"

alter vnarrow dc=$vs
ac dec 1 10k 100meg
let y = -i(vhold)
let w = 2*pi*frequency
let m = length(frequency) - 3
let c_high = $c_high_f
let y_re = real(y[m])
let y_im = imag(y[m]) - w[m]*c_high
let r_k = 1e-3*y_re/(y_re*y_re + y_im*y_im)
set r_narrow = "$&r_k"

* ---------------------------------------------------------------- leakage, every switch off
set leak = 0
foreach level 0.5 0.85 1.2
  alter vhold dc=$level
  op
  let i_lf = abs(i(vmlf))
  let leak_old = $leak
  if i_lf > leak_old
    set leak = "$&i_lf"
  end
end
alter vnarrow dc=0
alter vhold dc=0.85

* ---------------------------------------------------------------- preset, 2 us each
* Presets 0, 1, 2 and 3 follow one another from vctrl at 0 V with the pump disabled.
alter rhold 1e12
tran 1n 8.2u 0 2n uic
let e_lo = 1
let e_mid = 1
let e_hi = 1
let e_mid3 = 1
let d_lo  = v(vctrl) - v(v_lo)
let d_mid = v(vctrl) - v(v_mid)
let d_hi  = v(vctrl) - v(v_hi)
meas tran e_lo   find d_lo  at=2.09u
meas tran e_mid  find d_mid at=4.09u
meas tran e_hi   find d_hi  at=6.09u
meas tran e_mid3 find d_mid at=8.09u
let e_worst = abs(e_lo)
if abs(e_mid) > e_worst
  let e_worst = abs(e_mid)
end
if abs(e_hi) > e_worst
  let e_worst = abs(e_hi)
end
if abs(e_mid3) > e_worst
  let e_worst = abs(e_mid3)
end
if e_worst > 0.1
  echo "error: a preset missed its ladder voltage or a preset measure failed"
  quit 1
end

* ---------------------------------------------------------------- figures
let r_wide_kohm   = $r_wide
let r_narrow_kohm = $r_narrow
let c2_pf = 1e12*$c_high_f
let c1_pf = 1e12*($c_low_f - $c_high_f)
let preset_error_mv = 1e3*e_worst
let leak_na = 1e9*$leak
if r_wide_kohm < 1 or r_narrow_kohm < 1 or c1_pf < 1 or c2_pf < 0.1
  echo "error: an admittance measure failed"
  quit 1
end
print r_wide_kohm r_narrow_kohm c1_pf c2_pf preset_error_mv leak_na

* ---------------------------------------------------------------- CPU time
* This ngspice build times rusage by the wall clock, so the CPU time is read
* from /proc, in ticks of 1/100 s.
set cpu_ticks = ( `cut -d " " -f 14,15 /proc/$$/stat` )
let cpu_min = ($cpu_ticks[1] + $cpu_ticks[2]) / 6000
print cpu_min
.endc
.end
