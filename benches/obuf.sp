obuf bench: output buffer duty cycle and power, driven by the ring near 600 and 900 MHz
* ------------------------------------------------------------------------
* obuf.sp   output buffer duty cycle and power on the real ring
* ------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies and controls
* The ring and the output buffer have supplies of their own for the power figures.
vdd    vdd      0  {vdd}
vring  vdd_ring 0  {vdd}
vobuf  vdd_obuf 0  {vdd}
vvctrl vsweep   0  0.85
rvctrl vsweep   vctrl 1k
vband3 band3    0  0
vband2 band2    0  0
vband1 band1    0  0
vband0 band0    0  0
vpreset preset_l 0  0
xb_preset preset_l 0 0 vdd vdd preset_en sky130_fd_sc_hd__buf_2

* ratio 17
vp4    p4       0  {vdd}
vp3    p3       0  0
vp2    p2       0  0
vp1    p1       0  0
vp0    p0       0  {vdd}

* ---------------------------------------------------------------- blocks
xbias  ibn_cp ibn_ring ibn_win ibp_amp v_lo v_mid v_hi vdd 0 bias
xring  vctrl band3 band2 band1 band0 ibn_ring preset_en ck ckb vdd_ring 0 ring
xdiv   ck p4 p3 p2 p1 p0 fb vdd 0 div
xobuf  ck ckb clk_out vdd_obuf 0 obuf
xspine clk_out 0 0 vdd vdd spine sky130_fd_sc_hd__clkbuf_16
cw_spine clk_out 0 50f

xlcp   ibn_cp  ibn_cp  0   0   sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xlwin  ibn_win ibn_win 0   0   sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xlamp  ibp_amp ibp_amp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* ck and ckb at the rails let the divider's operating point converge at ss_hot
.ic v(xring.a1)=0 v(ck)=0 v(ckb)=1.7

.control
set num_threads=1

* A short transient rather than op, so that the .ic above holds the start: a plain op
* does not see it and fails to converge at ss_hot.
tran 1p 2p
let supply_now = v(vdd)[0]
set run_plot = $curplot
setplot const
let supply = {$run_plot}.supply_now
destroy $run_plot

let half = supply/2
let failed = 0
let targets = vector(2)
let targets[0] = 600
let targets[1] = 900
let duty = vector(2)*0
let freq_at = vector(2)*0
let obuf_at = vector(2)*0
let ring_at = vector(2)*0

* ---------------------------------------------------------------- band search
* Band 0 and band 15 at mid-window give the band step, and from it the band nearest
* each target. One correction of vctrl with K_vco/f = 0.3 per volt follows.
let band = 0
let control = 0.85
let probe = 0
let f_probe = vector(2)*0
while probe < 2
  let band = 15*probe
  let level = supply*probe
  alter vband3 dc = $&level
  alter vband2 dc = $&level
  alter vband1 dc = $&level
  alter vband0 dc = $&level
  alter vvctrl dc = 0.85
  tran 10p 60n 0 10p
  let t_first = -1
  let t_last = -1
  meas tran t_first when v(clk_out)=half rise=1 td=8n > /dev/null
  meas tran t_last when v(clk_out)=half rise=9 td=8n > /dev/null
  let f_now = 8e-6/(t_last - t_first)
  let valid_now = (t_first gt 0) * (t_last gt t_first)
  set run_plot = $curplot
  setplot const
  let valid = {$run_plot}.valid_now
  if valid > 0
    let f_probe[probe] = {$run_plot}.f_now
  else
    let failed = failed + 1
    echo "error: no clock at band $&band"
  end
  destroy $run_plot
  let probe = probe + 1
end
let f_fast = f_probe[0]
let f_slow = f_probe[1]
let step = (f_fast/f_slow - 1)/15

* ---------------------------------------------------------------- duty and power
let index = 0
while index < 2
  let target = targets[index]
  let band = floor((f_fast/target - 1)/step + 0.5)
  if band < 0
    let band = 0
  end
  if band > 15
    let band = 15
  end
  let control = 0.85
  let pass = 0
  while pass < 2
    let level3 = supply*floor(band/8)
    let level2 = supply*(floor(band/4) - 2*floor(band/8))
    let level1 = supply*(floor(band/2) - 2*floor(band/4))
    let level0 = supply*(band - 2*floor(band/2))
    alter vband3 dc = $&level3
    alter vband2 dc = $&level2
    alter vband1 dc = $&level1
    alter vband0 dc = $&level0
    alter vvctrl dc = $&control
    tran 10p 30n 0 10p
    let t_first = -1
    let t_last = -1
    let t_rise = -1
    let t_fall = -1
    meas tran t_first when v(clk_out)=half rise=1 td=8n > /dev/null
    meas tran t_last when v(clk_out)=half rise=9 td=8n > /dev/null
    meas tran t_rise when v(clk_out)=half rise=8 td=8n > /dev/null
    meas tran t_fall when v(clk_out)=half fall=1 td=$&t_rise > /dev/null
    let period_now = (t_last - t_first)/8
    let duty_now = 100*(t_fall - t_rise)/period_now
    let valid_now = (t_first gt 0) * (t_last gt t_first) * (t_rise gt 0) * (t_fall gt t_rise)
    let i_obuf = 0
    let i_ring = 0
    meas tran i_obuf avg i(vobuf) from=$&t_first to=$&t_last > /dev/null
    meas tran i_ring avg i(vring) from=$&t_first to=$&t_last > /dev/null
    let obuf_now = -1e3*i_obuf*supply
    let ring_now = -1e3*i_ring*supply
    set run_plot = $curplot
    setplot const
    let valid = {$run_plot}.valid_now
    if valid > 0
      let f_now = 1e-6/{$run_plot}.period_now
      let duty[index] = {$run_plot}.duty_now
      let freq_at[index] = f_now
      let obuf_at[index] = {$run_plot}.obuf_now
      let ring_at[index] = {$run_plot}.ring_now
      if pass < 0.5
        let control = control + ln(target/f_now)/0.3
        if control < 0.5
          let control = 0.5
        end
        if control > 1.2
          let control = 1.2
        end
      end
    else
      let failed = failed + 1
      echo "error: no clock at band $&band, vctrl $&control"
    end
    destroy $run_plot
    let pass = pass + 1
  end
  echo "point $&index: band $&band, vctrl $&control, f $&f_now MHz"
  let index = index + 1
end

* ---------------------------------------------------------------- figures
if failed > 0
  echo "error: $&failed runs gave no clock, no figures printed"
  quit 1
end
let duty_min_pct = vecmin(duty)
let duty_max_pct = vecmax(duty)
let obuf_mw = obuf_at[1]
let ring_mw = ring_at[1]
print duty_min_pct
print duty_max_pct
print obuf_mw
print ring_mw

* ---------------------------------------------------------------- CPU time
* This ngspice build times rusage by the wall clock, so the CPU time is read
* from /proc, in ticks of 1/100 s.
set cpu_ticks = ( `cut -d " " -f 14,15 /proc/$$/stat` )
let cpu_min = ($cpu_ticks[1] + $cpu_ticks[2]) / 6000
print cpu_min
.endc
.end
