ring bench: tuning curves of every band with the divider's input and the output buffer as load
* ------------------------------------------------------------------------
* ring.sp   band and control sweep of the ring oscillator
* ------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies and controls
* vctrl climbs the window in eight plateaus of one run, and full = 1 holds it at vdd instead.
.param hold=12n lead=3n ramp=0.1n full=0
.param bit3=0 bit2=0 bit1=0 bit0=0
.func plateau(k) {0.5 + 0.1*k + full*(vdd - 0.5 - 0.1*k)}

vdd    vdd    0  {vdd}
vvctrl vsweep 0  pwl(0 {plateau(0)}
+                    {lead + 1*hold} {plateau(0)} {lead + 1*hold + ramp} {plateau(1)}
+                    {lead + 2*hold} {plateau(1)} {lead + 2*hold + ramp} {plateau(2)}
+                    {lead + 3*hold} {plateau(2)} {lead + 3*hold + ramp} {plateau(3)}
+                    {lead + 4*hold} {plateau(3)} {lead + 4*hold + ramp} {plateau(4)}
+                    {lead + 5*hold} {plateau(4)} {lead + 5*hold + ramp} {plateau(5)}
+                    {lead + 6*hold} {plateau(5)} {lead + 6*hold + ramp} {plateau(6)}
+                    {lead + 7*hold} {plateau(6)} {lead + 7*hold + ramp} {plateau(7)})
rvctrl vsweep vctrl 1k
vband3 band3  0  {vdd*bit3}
vband2 band2  0  {vdd*bit2}
vband1 band1  0  {vdd*bit1}
vband0 band0  0  {vdd*bit0}
vpreset preset_l 0 0
xb_preset preset_l 0 0 vdd vdd preset_en sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- divider input
* ck drives only the divider's input clock buffer, so the bench loads ck with a copy
* of that buffer (div.spice, input clock buffer) and leaves out the counting cells,
* which took three quarters of the run time. tests/test_blockruns.py holds the copy
* to the divider's netlist.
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
cw_spine clk_out 0 50f

* bias outputs of the other blocks, each into a diode like its consumer
xlcp   ibn_cp  ibn_cp  0   0   sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xlwin  ibn_win ibn_win 0   0   sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xlamp  ibp_amp ibp_amp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* Start the ring from one node pulled low, so no run waits on noise to leave the
* metastable point, and hold ck and ckb at the rails for the operating point. With ck
* left at half rail the divider's TSPC cells left the operating point unsolved at ss_hot
* (source stepping failed and the transient op ran on for minutes). The counting cells
* are out of this deck, and the same start state keeps the points where they were.
.ic v(xring.a1)=0 v(ck)=0 v(ckb)=1.7

.control
set num_threads=1

* ---------------------------------------------------------------- sweep
* One run for each band. A plateau lasts the settling time plus nine periods of the
* band's slowest point, estimated from the band before, and the time step is held to a
* sixtieth of that period. A band is run once more with longer plateaus if a point
* shows fewer than eight periods.
let window = vector(8)*0.1 + 0.5
let freq   = vector(128)*0
let failed = 0
let lead   = 3n
let settle = 2.5n
let ramp   = 0.1n
let period = 1.3n
let tap_low = -1
let tap_high = -1

echo "band vctrl f_mhz" > ring_curve.txt

let band = 0
while band < 16
  let level3 = floor(band/8)
  let level2 = floor(band/4) - 2*floor(band/8)
  let level1 = floor(band/2) - 2*floor(band/4)
  let level0 = band - 2*floor(band/2)
  alterparam bit3 = $&level3
  alterparam bit2 = $&level2
  alterparam bit1 = $&level1
  alterparam bit0 = $&level0
  let attempt = 0
  let found = 0
  while attempt < 2
    let hold = settle + 9*period*(1 + 0.6*attempt)
    let stop = lead + 8*hold
    let step = period/60
    alterparam hold = $&hold
    reset
    tran $&step $&stop 0 $&step
    let half = v(vdd)[1]/2
    let periods_now = vector(8)*0 - 1
    let point = 0
    while point < 8
      let start = lead + point*hold + settle
      let t_first = -1
      let t_last = -1
      meas tran t_first when v(ck)=$&half rise=1 td=$&start > /dev/null
      * meas counts a rise that falls between the first two samples after td, but takes
      * its time from the next pair, which puts it before td; the band was then run
      * again for nothing. Such a rise is measured again from one step earlier.
      if t_first lt start
        let early = start - step
        meas tran t_first when v(ck)=$&half rise=1 td=$&early > /dev/null
      end
      meas tran t_last when v(ck)=$&half rise=9 td=$&start > /dev/null
      let finish = lead + (point + 1)*hold + ramp
      let valid_now = (t_first gt start) and (t_last gt t_first) and (t_last lt finish)
      if valid_now
        let periods_now[point] = (t_last - t_first)/8
      end
      let point = point + 1
    end
    let v_lo_now = -1
    let v_hi_now = -1
    meas tran v_lo_now avg v(v_lo) from=$&lead to=$&stop > /dev/null
    meas tran v_hi_now avg v(v_hi) from=$&lead to=$&stop > /dev/null
    set run_plot = $curplot
    setplot const
    let periods = {$run_plot}.periods_now
    let tap_low = {$run_plot}.v_lo_now
    let tap_high = {$run_plot}.v_hi_now
    destroy $run_plot
    if vecmin(periods) > 0
      let found = 1
      let attempt = 2
    else
      let attempt = attempt + 1
    end
  end
  let point = 0
  while point < 8
    let control = window[point]
    if periods[point] > 0
      let freq[band*8 + point] = 1e-6/periods[point]
    else
      let failed = failed + 1
      echo "error: no period in band $&band at vctrl $&control"
    end
    let f_now = freq[band*8 + point]
    echo "$&band $&control $&f_now" >> ring_curve.txt
    let point = point + 1
  end
  if found > 0
    let period = periods[0]*1.12
  end
  let band = band + 1
end

* ---------------------------------------------------------------- band 0 at full control
alterparam bit3 = 0
alterparam bit2 = 0
alterparam bit1 = 0
alterparam bit0 = 0
alterparam full = 1
alterparam hold = 12n
reset
tran 15p 15n 0 15p
let half = v(vdd)[1]/2
let t_first = -1
let t_last = -1
meas tran t_first when v(ck)=$&half rise=1 td=5n > /dev/null
meas tran t_last when v(ck)=$&half rise=9 td=5n > /dev/null
let valid_now = (t_first gt 5n) and (t_last gt t_first)
let span_now = t_last - t_first
set run_plot = $curplot
setplot const
let valid = {$run_plot}.valid_now
let span = {$run_plot}.span_now
destroy $run_plot
let f_band0_vdd_mhz = 0
if valid > 0
  let f_band0_vdd_mhz = 8e-6/span
else
  let failed = failed + 1
  echo "error: no period in band 0 at vctrl = vdd"
end

* ---------------------------------------------------------------- figures
* Overlap of adjacent bands is taken against the wider of the two spans.
let f_low_mhz = vecmin(freq)
let f_high_mhz = vecmax(freq)
let overlap_min_pct = 1e3
let band_step_max_pct = -1e3
let kvco_min_per_v = 1e3
let kvco_max_per_v = -1e3
let band = 0
while band < 16
  let base = band*8
  let point = 0
  while point < 7
    let f_a = freq[base + point]
    let f_b = freq[base + point + 1]
    let slope = (f_b - f_a)/0.1/((f_a + f_b)/2)
    if slope < kvco_min_per_v
      let kvco_min_per_v = slope
    end
    if slope > kvco_max_per_v
      let kvco_max_per_v = slope
    end
    let point = point + 1
  end
  if band < 15
    let point = 0
    while point < 8
      let step = 100*(freq[base + point]/freq[base + 8 + point] - 1)
      if step > band_step_max_pct
        let band_step_max_pct = step
      end
      let point = point + 1
    end
    let span_fast = freq[base + 7] - freq[base]
    let span_slow = freq[base + 15] - freq[base + 8]
    let span_wide = span_fast
    if span_slow > span_fast
      let span_wide = span_slow
    end
    let overlap = 100*(freq[base + 15] - freq[base])/span_wide
    if overlap < overlap_min_pct
      let overlap_min_pct = overlap
    end
  end
  let band = band + 1
end

* ---------------------------------------------------------------- ladder window
* Each band is read at the bias block's own V_lo and V_hi taps of the last run, by a
* quadratic through the three nearest points of the sweep.
if (tap_low lt 0.3) or (tap_high gt 1.4) or (tap_high lt tap_low + 0.3)
  let failed = failed + 1
  echo "error: ladder taps not measured ($&tap_low V, $&tap_high V)"
end
let at_low  = vector(16)*0
let at_high = vector(16)*0
let taps = vector(2)
let taps[0] = tap_low
let taps[1] = tap_high
let band = 0
while band < 16
  let which = 0
  while which < 2
    let first = floor((taps[which] - 0.5)/0.1)
    if first < 0
      let first = 0
    end
    if first > 5
      let first = 5
    end
    let base = band*8 + first
    let t = (taps[which] - 0.5)/0.1 - first
    let f_tap = freq[base]*(t - 1)*(t - 2)/2 - freq[base + 1]*t*(t - 2) + freq[base + 2]*t*(t - 1)/2
    if which eq 0
      let at_low[band] = f_tap
    else
      let at_high[band] = f_tap
    end
    let which = which + 1
  end
  let band = band + 1
end

let ladder_low_v = tap_low
let ladder_high_v = tap_high
let f_low_ladder_mhz = vecmin(at_low)
let f_high_ladder_mhz = vecmax(at_high)
let overlap_ladder_min_pct = 1e3
let band = 0
while band < 15
  let span_fast = at_high[band] - at_low[band]
  let span_slow = at_high[band + 1] - at_low[band + 1]
  let span_wide = span_fast
  if span_slow > span_fast
    let span_wide = span_slow
  end
  let overlap = 100*(at_high[band + 1] - at_low[band])/span_wide
  if overlap < overlap_ladder_min_pct
    let overlap_ladder_min_pct = overlap
  end
  let band = band + 1
end

if failed > 0
  echo "error: $&failed runs did not oscillate or lost a measurement, no figures printed"
  quit 1
end
print f_low_mhz
print f_high_mhz
print overlap_min_pct
print band_step_max_pct
print kvco_min_per_v
print kvco_max_per_v
print f_band0_vdd_mhz
print ladder_low_v
print ladder_high_v
print f_low_ladder_mhz
print f_high_ladder_mhz
print overlap_ladder_min_pct

* ---------------------------------------------------------------- CPU time
* This ngspice build times rusage by the wall clock, so the CPU time is read
* from /proc, in ticks of 1/100 s.
set cpu_ticks = ( `cut -d " " -f 14,15 /proc/$$/stat` )
let cpu_min = ($cpu_ticks[1] + $cpu_ticks[2]) / 6000
print cpu_min
.endc
.end
