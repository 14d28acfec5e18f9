ramp bench: ring start-up and floor settling from a supply ramp
* ------------------------------------------------------------------------
* ramp.sp   ring start-up and floor settling after power-up
* ------------------------------------------------------------------------

* ---------------------------------------------------------------- supply and controls
* The sequencer raises preset_en after reset, which the datasheet holds for the bias's
* 1 us start-up budget, and starts its first band count 2 us later. preset_en falls just
* after that count starts, so the switch's charge is seen on the settled floor.
.param rise=100n preset=1.1u settle=2u
.param release={preset + settle + 5n}

vsupply vsupply 0  dc {vdd} pwl(0 0 {rise} {vdd})
rsupply vsupply vdd 1
vpreset preset_l 0 dc 0 pwl(0 0 {preset} 0 {preset + 0.2n} {vdd} {release} {vdd} {release + 0.2n} 0)
xb_preset preset_l 0 0 vdd vdd preset_en sky130_fd_sc_hd__buf_2

* band 8, the search's first band, as the logic's buffers drive it
xb_band3 vdd 0 0 vdd vdd band3 sky130_fd_sc_hd__buf_2
xb_band2 0   0 0 vdd vdd band2 sky130_fd_sc_hd__buf_2
xb_band1 0   0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2
xb_band0 0   0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2

* vctrl at V_mid through about the filter's preset switch
xrpreset v_mid vctrl 0 sky130_fd_pr__res_high_po w=0.69 l=2

* ---------------------------------------------------------------- divider input
* ck drives only the divider's input clock buffer, as in the ring bench.
* tests/test_blockruns.py holds the copy to the divider's netlist.
.subckt div_input ck vdd vss
xbuf1p       ck_b        ck         vdd         vdd  sky130_fd_pr__pfet_01v8          w=0.84  l=0.15 as=0.244  ad=0.244  ps=2.26  pd=2.26
xbuf1n       ck_b        ck         vss         vss  sky130_fd_pr__nfet_01v8          w=0.42  l=0.15 as=0.122  ad=0.122  ps=1.42  pd=1.42
xbuf2p       clk         ck_b       vdd         vdd  sky130_fd_pr__pfet_01v8          w=3     l=0.15 as=0.87   ad=0.87   ps=6.58  pd=6.58
xbuf2n       clk         ck_b       vss         vss  sky130_fd_pr__nfet_01v8          w=1.5   l=0.15 as=0.435  ad=0.435  ps=3.58  pd=3.58
.ends div_input

* ---------------------------------------------------------------- blocks
xbias  ibn_cp ibn_ring ibn_win ibp_amp v_lo v_mid v_hi vdd 0 bias
xring  vctrl band3 band2 band1 band0 ibn_ring preset_en ck ckb vdd 0 ring
xdivin ck vdd 0 div_input
xobuf  ck ckb clk_out vdd 0 obuf
xspine clk_out 0 0 vdd vdd spine sky130_fd_sc_hd__clkbuf_16
cw_spine  clk_out 0 50f
cw_vctrl  vctrl   0 5f
cw_preset preset_en 0 4f

* bias outputs of the other blocks, each into a diode like its consumer
xlcp   ibn_cp  ibn_cp  0   0   sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xlwin  ibn_win ibn_win 0   0   sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xlamp  ibp_amp ibp_amp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

.control
set num_threads=1
let failed = 0

* ---------------------------------------------------------------- final floor
* The floor's gate line carries no current once settled, so its final value is the
* operating point's, with every source at its last value.
op
let floor_final = v(xring.floor_gate)
let floor_ibn = v(ibn_ring)
set op_plot = $curplot
setplot const
let floor_final = {$op_plot}.floor_final
let floor_ibn = {$op_plot}.floor_ibn
destroy $op_plot
if (floor_final lt 0.2) or (floor_final gt 1.2) or (abs(floor_final - floor_ibn) gt 1m)
  let failed = failed + 1
  echo "error: no settled floor in the operating point ($&floor_final V, ibn_ring $&floor_ibn V)"
end

* ---------------------------------------------------------------- ramp
* No node of the ring is pulled and no .ic is set, so only the start-up kick can
* break a balanced state. The print step of 100 ps is also the largest time step, and
* the ring's edges set the rest.
tran 100p 3.15u uic
let t_count = 3.1u
* preset + settle and release of the parameters above
let release = 3.105u
let window = 30n
let from = t_count - window
let half = v(vdd)[length(v(vdd)) - 1]/2

* floor at the first band count
let floor_at_count = -1
meas tran floor_at_count find v(xring.floor_gate) at=$&t_count > /dev/null
let floor_error_pct = 100*abs(floor_at_count - floor_final)/floor_final

* switch charge at the fall of preset_en
let before = release - 1n
let after = release + 40n
let floor_before = -1
let floor_after = -1
meas tran floor_before find v(xring.floor_gate) at=$&before > /dev/null
meas tran floor_after find v(xring.floor_gate) at=$&after > /dev/null
let floor_step_uv = 1e6*(floor_after - floor_before)
let floor_step_pct = 100*abs(floor_after - floor_before)/floor_final

* antiphase of the rings and of the outputs before the count
let ab = v(xring.a1)*v(xring.b1)
let aa = v(xring.a1)*v(xring.a1)
let bb = v(xring.b1)*v(xring.b1)
let cc = v(ck)*v(ckb)
let c1 = v(ck)*v(ck)
let c2 = v(ckb)*v(ckb)
let mean_a = -1e3
let mean_b = -1e3
let mean_ab = -1e3
let mean_aa = -1e3
let mean_bb = -1e3
let mean_ck = -1e3
let mean_ckb = -1e3
let mean_cc = -1e3
let mean_c1 = -1e3
let mean_c2 = -1e3
let ck_max = -1e3
let ck_min = -1e3
meas tran mean_a avg v(xring.a1) from=$&from to=$&t_count > /dev/null
meas tran mean_b avg v(xring.b1) from=$&from to=$&t_count > /dev/null
meas tran mean_ab avg ab from=$&from to=$&t_count > /dev/null
meas tran mean_aa avg aa from=$&from to=$&t_count > /dev/null
meas tran mean_bb avg bb from=$&from to=$&t_count > /dev/null
meas tran mean_ck avg v(ck) from=$&from to=$&t_count > /dev/null
meas tran mean_ckb avg v(ckb) from=$&from to=$&t_count > /dev/null
meas tran mean_cc avg cc from=$&from to=$&t_count > /dev/null
meas tran mean_c1 avg c1 from=$&from to=$&t_count > /dev/null
meas tran mean_c2 avg c2 from=$&from to=$&t_count > /dev/null
meas tran ck_max max v(ck) from=$&from to=$&t_count > /dev/null
meas tran ck_min min v(ck) from=$&from to=$&t_count > /dev/null
let t_first = -1
let t_last = -1
meas tran t_first when v(ck)=$&half rise=1 td=$&from > /dev/null
meas tran t_last when v(ck)=$&half rise=9 td=$&from > /dev/null

let window_measured = (mean_a gt -1e3) and (mean_b gt -1e3) and (mean_ab gt -1e3) and (mean_aa gt -1e3)
let window_measured = window_measured and (mean_bb gt -1e3) and (mean_ck gt -1e3) and (mean_ckb gt -1e3)
let window_measured = window_measured and (mean_cc gt -1e3) and (mean_c1 gt -1e3) and (mean_c2 gt -1e3)
let window_measured = window_measured and (ck_max gt -1e3) and (ck_min gt -1e3)

* A balanced ring has no variance, so each variance is floored at 1 uV^2 and its
* correlation then reads near zero instead of dividing by nothing.
let var_a = max(mean_aa - mean_a*mean_a, 1e-12)
let var_b = max(mean_bb - mean_b*mean_b, 1e-12)
let var_ck = max(mean_c1 - mean_ck*mean_ck, 1e-12)
let var_ckb = max(mean_c2 - mean_ckb*mean_ckb, 1e-12)
let ab_correlation = (mean_ab - mean_a*mean_b)/sqrt(var_a*var_b)
let ck_correlation = (mean_cc - mean_ck*mean_ckb)/sqrt(var_ck*var_ckb)
let ck_swing_pct = 100*(ck_max - ck_min)/(2*half)
let f_count_mhz = 0
if (t_first gt from) and (t_last gt t_first) and (t_last lt t_count)
  let f_count_mhz = 8e-6/(t_last - t_first)
end

set run_plot = $curplot
setplot const
let floor_at_count = {$run_plot}.floor_at_count
let floor_error_pct = {$run_plot}.floor_error_pct
let floor_step_uv = {$run_plot}.floor_step_uv
let floor_step_pct = {$run_plot}.floor_step_pct
let floor_before = {$run_plot}.floor_before
let floor_after = {$run_plot}.floor_after
let ab_correlation = {$run_plot}.ab_correlation
let ck_correlation = {$run_plot}.ck_correlation
let ck_swing_pct = {$run_plot}.ck_swing_pct
let f_count_mhz = {$run_plot}.f_count_mhz
let window_measured = {$run_plot}.window_measured
destroy $run_plot
if (floor_at_count lt 0) or (floor_before lt 0) or (floor_after lt 0)
  let failed = failed + 1
  echo "error: floor not measured"
end
if window_measured eq 0
  let failed = failed + 1
  echo "error: ring nodes or outputs not measured over the window"
end

* ---------------------------------------------------------------- figures
if failed > 0
  echo "error: $&failed measurements failed, no figures printed"
  quit 1
end
print floor_final
print floor_error_pct
print floor_step_uv
print floor_step_pct
print ab_correlation
print ck_correlation
print ck_swing_pct
print f_count_mhz

* ---------------------------------------------------------------- CPU time
* This ngspice build times rusage by the wall clock, so the CPU time is read
* from /proc, in ticks of 1/100 s.
set cpu_ticks = ( `cut -d " " -f 14,15 /proc/$$/stat` )
let cpu_min = ($cpu_ticks[1] + $cpu_ticks[2]) / 6000
print cpu_min
.endc
.end
