PFD reset delay, pulse widths and both-edge mode changes
* ------------------------------------------------------------------------
* pfd.sp   PFD pulse widths, reset delay and mode changes
* ------------------------------------------------------------------------

* ---------------------------------------------------------------- supply and bias
vdd   vdd 0 {vdd}
xbias ibn_cp ibn_ring ibn_win ibp_amp v_lo v_mid v_hi vdd 0 bias
xlr   ibn_ring ibn_ring 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------- reference and feedback
* Reference from the pin through 50 ohm with 0.5 ns edges, rising crossings at
* 20.25 ns plus multiples of 20 ns. The fb edges give, in order: reference leading
* by 1 ns, fb leading by 1 ns, zero phase error, both-edge mode at 100 MHz, and
* the mode changes, where fb follows every reference edge that must be counted.
vref  ref_src 0 pulse(0 {vdd} 20n 0.5n 0.5n 9.5n 20n)
rref  ref_src ref_in 50
vfb   fb_src 0 pwl(
+ 0 0 21.20n 0 21.30n {vdd} 25.20n {vdd} 25.30n 0
+ 41.20n 0 41.30n {vdd} 45.20n {vdd} 45.30n 0 61.20n 0 61.30n {vdd} 65.20n {vdd} 65.30n 0
+ 79.20n 0 79.30n {vdd} 83.20n {vdd} 83.30n 0 99.20n 0 99.30n {vdd} 103.20n {vdd} 103.30n 0
+ 119.20n 0 119.30n {vdd} 123.20n {vdd} 123.30n 0 140.20n 0 140.30n {vdd} 144.20n {vdd} 144.30n 0
+ 160.20n 0 160.30n {vdd} 164.20n {vdd} 164.30n 0 180.20n 0 180.30n {vdd} 184.20n {vdd} 184.30n 0
+ 191.20n 0 191.30n {vdd} 195.20n {vdd} 195.30n 0 201.20n 0 201.30n {vdd} 205.20n {vdd} 205.30n 0
+ 211.20n 0 211.30n {vdd} 215.20n {vdd} 215.30n 0 221.20n 0 221.30n {vdd} 225.20n {vdd} 225.30n 0
+ 231.20n 0 231.30n {vdd} 235.20n {vdd} 235.30n 0 241.20n 0 241.30n {vdd} 245.20n {vdd} 245.30n 0
+ 261.20n 0 261.30n {vdd} 265.20n {vdd} 265.30n 0 271.20n 0 271.30n {vdd} 275.20n {vdd} 275.30n 0
+ 281.20n 0 281.30n {vdd} 285.20n {vdd} 285.30n 0 301.20n 0 301.30n {vdd} 305.20n {vdd} 305.30n 0
+ 311.20n 0 311.30n {vdd} 315.20n {vdd} 315.30n 0 321.20n 0 321.30n {vdd} 325.20n {vdd} 325.30n 0
+ 341.20n 0 341.30n {vdd} 345.20n {vdd} 345.30n 0 351.20n 0 351.30n {vdd} 355.20n {vdd} 355.30n 0
+ 361.20n 0 361.30n {vdd} 365.20n {vdd} 365.30n 0 381.20n 0 381.30n {vdd} 385.20n {vdd} 385.30n 0
+ )
rfb   fb_src fb 100
vboth both_edges 0 pwl(
+ 0 0 185.20n 0 185.30n {vdd} 233.20n {vdd} 233.30n 0
+ 252.20n 0 252.30n {vdd} 256.20n {vdd} 256.30n 0 260.70n 0 260.80n {vdd}
+ 283.20n {vdd} 283.30n 0 309.20n 0 309.30n {vdd} 319.20n {vdd} 319.30n 0
+ 345.20n 0 345.30n {vdd} 369.20n {vdd} 369.30n 0
+ )

* ---------------------------------------------------------------- detector and its loads
xpfd  ref_in fb both_edges up upb dn dnb vdd 0 pfd
xwin  up dn ref_in fb ibn_win win rise seq vdd 0 window
xcp   up upb dn dnb vdd 0 0 0 vdd ibn_cp ibp_amp vctrl vdd 0 cp
vhold vctrl 0 0.85
xbw   win  0 0 vdd vdd win_l  sky130_fd_sc_hd__buf_2
xbr   rise 0 0 vdd vdd rise_l sky130_fd_sc_hd__buf_2
xbs   seq  0 0 vdd vdd seq_l  sky130_fd_sc_hd__buf_2
xbf   fb   0 0 vdd vdd fb_l   sky130_fd_sc_hd__buf_2

.control
set num_threads=1
tran 10p 388n 0 20p
let half = v(vdd)[0] / 2
let failed = 0

* ---------------------------------------------------------------- single pulses
* Each pulse is found from its rising crossing after a start time, and each
* measure starts at -1 so that a failed one is seen.
let t_a = 6.025e-08 - 1e-9
let t_b = 1.2025e-07 - 2.5e-9
let t_c = 1.8025e-07 - 1e-9
let t_d = 2.3025e-07 - 0.5e-9
let t_e = 2.2025e-07 - 0.5e-9
let widths = vector(12)
let k = 0
foreach start $&t_a $&t_b $&t_c $&t_d $&t_e
  let up_r = -1
  let up_f = -1
  let dn_r = -1
  let dn_f = -1
  meas tran up_r when v(up)=$&half rise=1 td=$start
  meas tran up_f when v(up)=$&half fall=1 td=$start
  meas tran dn_r when v(dn)=$&half rise=1 td=$start
  meas tran dn_f when v(dn)=$&half fall=1 td=$start
  if up_r lt 0 or up_f lt up_r or dn_r lt 0 or dn_f lt dn_r
    echo "ERROR: no complete UP and DN pulse after $start s"
    let failed = 1
  end
  let widths[2 * k] = (up_f - up_r) * 1e12
  let widths[2 * k + 1] = (dn_f - dn_r) * 1e12
  if k eq 2
    let overlap = (min(up_f, dn_f) - max(up_r, dn_r)) * 1e12
  end
  let k = k + 1
end

* ---------------------------------------------------------------- mode changes
* A counted edge must give one UP pulse of about 1 ns plus the reset delay and a
* short DN pulse; an edge that is not counted must leave UP low.
compose t_check values 2.4025e-07 2.5025e-07 2.6025e-07 2.7025e-07 2.8025e-07 2.9025e-07 3.0025e-07 3.1025e-07 3.2025e-07 3.3025e-07 3.4025e-07 3.5025e-07 3.6025e-07 3.7025e-07 3.8025e-07
compose counted values 1 0 1 1 1 0 1 1 1 0 1 1 1 0 1
let mode_errors = 0
let k = 0
while k lt length(t_check)
  let t0 = t_check[k] - 0.2e-9
  let t1 = t_check[k] + 5e-9
  if counted[k] eq 1
    let up_r = -1
    let up_f = -1
    let dn_r = -1
    let dn_f = -1
    meas tran up_r when v(up)=$&half rise=1 td=$&t0
    meas tran up_f when v(up)=$&half fall=1 td=$&t0
    meas tran dn_r when v(dn)=$&half rise=1 td=$&t0
    meas tran dn_f when v(dn)=$&half fall=1 td=$&t0
    let up_w = up_f - up_r
    let dn_w = dn_f - dn_r
    if up_r lt 0 or up_r gt t1 or up_w lt 0.9e-9 or up_w gt 1.7e-9 or dn_r lt 0 or dn_w lt 0 or dn_w gt 0.6e-9
      let mode_errors = mode_errors + 1
      let t_edge = t_check[k] * 1e9
      echo "reference edge at $&t_edge ns: expected one comparison"
    end
  else
    let up_max = 2 * half
    meas tran up_max max v(up) from=$&t0 to=$&t1
    if up_max gt half
      let mode_errors = mode_errors + 1
      let t_edge = t_check[k] * 1e9
      echo "reference edge at $&t_edge ns: comparison made while disabled"
    end
  end
  let k = k + 1
end

* ---------------------------------------------------------------- figures
if failed eq 0
  let reset_delay_ps = overlap
  let up_width_lead_ps = widths[0]
  let dn_width_lead_ps = widths[1]
  let up_width_lag_ps = widths[2]
  let dn_width_lag_ps = widths[3]
  let skew_ps = widths[4] - widths[5]
  let up_width_fall_ps = widths[6]
  let up_width_rise_ps = widths[8]
  echo "reset_delay_ps = $&reset_delay_ps"
  echo "up_width_lead_ps = $&up_width_lead_ps"
  echo "dn_width_lead_ps = $&dn_width_lead_ps"
  echo "up_width_lag_ps = $&up_width_lag_ps"
  echo "dn_width_lag_ps = $&dn_width_lag_ps"
  echo "skew_ps = $&skew_ps"
  echo "up_width_fall_ps = $&up_width_fall_ps"
  echo "up_width_rise_ps = $&up_width_rise_ps"
end
echo "mode_errors = $&mode_errors"
if failed ne 0
  quit 1
end

* ---------------------------------------------------------------- CPU time
* This ngspice build times rusage by the wall clock, so the CPU time is read
* from /proc, in ticks of 1/100 s.
set cpu_ticks = ( `cut -d " " -f 14,15 /proc/$$/stat` )
let cpu_min = ($cpu_ticks[1] + $cpu_ticks[2]) / 6000
print cpu_min
.endc

.end
