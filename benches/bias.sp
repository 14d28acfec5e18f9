bias start-up and output levels
* ------------------------------------------------------------------------
* bias.sp   bias start-up, currents, ladder and power
* ------------------------------------------------------------------------

* ---------------------------------------------------------------- supply
* The DC value serves the operating point, which finds any second state of the bandgap.
vdd   vdd  0 dc {vdd} pwl(0 0 100n {vdd})
vload load 0 dc {vdd} pwl(0 0 100n {vdd})

xbias icp iring iwin iamp v_lo v_mid v_hi vdd 0 bias

* ---------------------------------------------------------------- consumer loads
vmcp  icp   icp_d  0
xlcp  icp_d  icp_d  0    0    sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmr   iring iring_d 0
xlr   iring_d iring_d 0  0    sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmw   iwin  iwin_d 0
xlw   iwin_d iwin_d 0    0    sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vma   iamp_d iamp  0
xla   iamp_d iamp_d load load sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* The filter's 10 kohm resistor at this corner, for the I_cp times R figure
vrf   rf 0 1
xrf   rf 0 0 sky130_fd_pr__res_high_po w=1.41 l=42.2

.control
set num_threads=1
op
set icp_op = $&i(vmcp)
tran 1n 5u 0 2n

* ---------------------------------------------------------------- settled values
meas tran icp_a   avg i(vmcp) from=4u to=5u
meas tran iring_a avg i(vmr)  from=4u to=5u
meas tran iwin_a  avg i(vmw)  from=4u to=5u
meas tran iamp_a  avg i(vma)  from=4u to=5u
meas tran vlo_a   avg v(v_lo)  from=4u to=5u
meas tran vmid_a  avg v(v_mid) from=4u to=5u
meas tran vhi_a   avg v(v_hi)  from=4u to=5u
meas tran ivdd_a  avg i(vdd)  from=4u to=5u
meas tran irf_a   avg i(vrf)  from=4u to=5u
meas tran vdd_a   avg v(vdd)  from=4u to=5u

* ---------------------------------------------------------------- start-up
* Settling is judged on node voltages, because trap rings on the capacitive part of a
* source's current. Each node counts as settled once it stays within 2 mV of its final value.
let startup = 0
let failed = 0
foreach node icp_d iring_d iwin_d iamp_d v_hi
  meas tran final avg v($node) from=4u to=5u
  let t_below = -1
  let t_above = -1
  let level = final - 2m
  meas tran t_below when v($node)=$&level cross=last
  let level = final + 2m
  meas tran peak max v($node) from=0 to=5u
  if peak > level
    meas tran t_above when v($node)=$&level cross=last
  end
  if t_below < 0
    let failed = 1
  end
  if t_below > startup
    let startup = t_below
  end
  if t_above > startup
    let startup = t_above
  end
end

if failed > 0 or icp_a < 1e-6 or iring_a < 1e-6 or iwin_a < 1e-6 or iamp_a < 1e-6
  echo "error: the bias did not start or a start-up measure failed"
  quit 1
end
let startup_us = 1e6*startup

* ---------------------------------------------------------------- figures
let ibn_cp_ua   = 1e6*icp_a
let ibn_ring_ua = 1e6*iring_a
let ibn_win_ua  = 1e6*iwin_a
let ibp_amp_ua  = 1e6*iamp_a
let v_lo_v      = vlo_a
let v_mid_v     = vmid_a
let v_hi_v      = vhi_a
let icp_r_v     = icp_a/abs(irf_a)
let bias_mw     = 1e3*abs(ivdd_a)*vdd_a
let icp_r_per_vdd = icp_r_v/vdd_a
let icp_op_ratio = $icp_op/icp_a
print startup_us ibn_cp_ua ibn_ring_ua ibn_win_ua ibp_amp_ua icp_op_ratio
print v_lo_v v_mid_v v_hi_v icp_r_v icp_r_per_vdd bias_mw

* ---------------------------------------------------------------- CPU time
* This ngspice build times rusage by the wall clock, so the CPU time is read
* from /proc, in ticks of 1/100 s.
set cpu_ticks = ( `cut -d " " -f 14,15 /proc/$$/stat` )
let cpu_min = ($cpu_ticks[1] + $cpu_ticks[2]) / 6000
print cpu_min
.endc
.end
