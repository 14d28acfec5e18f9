window detector threshold, update timing and flags
* ------------------------------------------------------------------------
* window.sp   window threshold, update timing and result flags
* ------------------------------------------------------------------------

* ---------------------------------------------------------------- supply and bias
vdd   vdd 0 {vdd}
xbias ibn_cp ibn_ring ibn_win ibp_amp v_lo v_mid v_hi vdd 0 bias
xlcp  ibn_cp   ibn_cp   0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlr   ibn_ring ibn_ring 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xla   ibp_amp  ibp_amp  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---------------------------------------------------------------- reference and feedback
* The reference comes from the pin through 50 ohm with 0.5 ns edges, rising
* crossings at 20.25 ns plus multiples of 20 ns. Each fb edge is placed at
* its reference edge minus the offset listed in the control section.
vref  ref_src 0 pulse(0 {vdd} 20n 0.5n 0.5n 9.5n 20n)
rref  ref_src ref_in 50
vfb   fb_src 0 pwl(
+ 0 0 20.200n 0 20.300n {vdd} 25.200n {vdd} 25.300n 0
+ 40.700n 0 40.800n {vdd} 45.700n {vdd} 45.800n 0 59.700n 0 59.800n {vdd} 64.700n {vdd} 64.800n 0
+ 81.200n 0 81.300n {vdd} 86.200n {vdd} 86.300n 0 99.200n 0 99.300n {vdd} 104.200n {vdd} 104.300n 0
+ 121.700n 0 121.800n {vdd} 126.700n {vdd} 126.800n 0 138.700n 0 138.800n {vdd} 143.700n {vdd} 143.800n 0
+ 162.200n 0 162.300n {vdd} 167.200n {vdd} 167.300n 0 178.200n 0 178.300n {vdd} 183.200n {vdd} 183.300n 0
+ 202.300n 0 202.400n {vdd} 207.300n {vdd} 207.400n 0 218.100n 0 218.200n {vdd} 223.100n {vdd} 223.200n 0
+ 242.400n 0 242.500n {vdd} 247.400n {vdd} 247.500n 0 258.000n 0 258.100n {vdd} 263.000n {vdd} 263.100n 0
+ 282.500n 0 282.600n {vdd} 287.500n {vdd} 287.600n 0 297.900n 0 298.000n {vdd} 302.900n {vdd} 303.000n 0
+ 322.600n 0 322.700n {vdd} 327.600n {vdd} 327.700n 0 337.800n 0 337.900n {vdd} 342.800n {vdd} 342.900n 0
+ 362.700n 0 362.800n {vdd} 367.700n {vdd} 367.800n 0 377.700n 0 377.800n {vdd} 382.700n {vdd} 382.800n 0
+ 402.800n 0 402.900n {vdd} 407.800n {vdd} 407.900n 0 417.600n 0 417.700n {vdd} 422.600n {vdd} 422.700n 0
+ 442.900n 0 443.000n {vdd} 447.900n {vdd} 448.000n 0 457.500n 0 457.600n {vdd} 462.500n {vdd} 462.600n 0
+ 483.000n 0 483.100n {vdd} 488.000n {vdd} 488.100n 0 497.400n 0 497.500n {vdd} 502.400n {vdd} 502.500n 0
+ 523.100n 0 523.200n {vdd} 528.100n {vdd} 528.200n 0 537.300n 0 537.400n {vdd} 542.300n {vdd} 542.400n 0
+ 563.200n 0 563.300n {vdd} 568.200n {vdd} 568.300n 0 577.200n 0 577.300n {vdd} 582.200n {vdd} 582.300n 0
+ 603.300n 0 603.400n {vdd} 608.300n {vdd} 608.400n 0 617.100n 0 617.200n {vdd} 622.100n {vdd} 622.200n 0
+ 643.400n 0 643.500n {vdd} 648.400n {vdd} 648.500n 0 657.000n 0 657.100n {vdd} 662.000n {vdd} 662.100n 0
+ 683.700n 0 683.800n {vdd} 688.700n {vdd} 688.800n 0 696.700n 0 696.800n {vdd} 701.700n {vdd} 701.800n 0
+ 724.200n 0 724.300n {vdd} 729.200n {vdd} 729.300n 0 736.200n 0 736.300n {vdd} 741.200n {vdd} 741.300n 0
+ 760.200n 0 760.300n {vdd} 765.200n {vdd} 765.300n 0 771.200n 0 771.300n {vdd} 776.200n {vdd} 776.300n 0
+ 779.200n 0 779.300n {vdd} 784.200n {vdd} 784.300n 0 792.200n 0 792.300n {vdd} 797.200n {vdd} 797.300n 0
+ 798.200n 0 798.300n {vdd} 803.200n {vdd} 803.300n 0 810.700n 0 810.800n {vdd} 815.700n {vdd} 815.800n 0
+ 819.700n 0 819.800n {vdd} 824.700n {vdd} 824.800n 0 830.200n 0 830.300n {vdd} 835.200n {vdd} 835.300n 0
+ 841.700n 0 841.800n {vdd} 846.700n {vdd} 846.800n 0
+ )
rfb   fb_src fb 100

* Both-edge mode is switched on while the reference is high, before the last part.
vboth both_edges 0 pwl(0 0 765.250n 0 765.350n {vdd})

* ---------------------------------------------------------------- detector and window
xpfd  ref_in fb both_edges up upb dn dnb vdd 0 pfd
xwin  up dn ref_in fb ibn_win win rise seq vdd 0 window

* ---------------------------------------------------------------- loads
* The pump's switch gates are 20 fF on each PFD output; the pfd bench carries the real pump.
cup   up  0 20f
cupb  upb 0 20f
cdn   dn  0 20f
cdnb  dnb 0 20f
xbw   win  0 0 vdd vdd win_l  sky130_fd_sc_hd__buf_2
xbr   rise 0 0 vdd vdd rise_l sky130_fd_sc_hd__buf_2
xbs   seq  0 0 vdd vdd seq_l  sky130_fd_sc_hd__buf_2
xbf   fb   0 0 vdd vdd fb_l   sky130_fd_sc_hd__buf_2

.control
set num_threads=1
tran 10p 853.8n 0 20p

* ---------------------------------------------------------------- comparisons
* Offsets are in ns plus 10, positive when the reference leads, because compose
* reads a minus sign between two values as a subtraction. Kind 1 marks a rising
* reference edge.
compose fb_times values 2.025e-08 4.075e-08 5.975e-08 8.125e-08 9.925e-08 1.2175e-07 1.3875e-07 1.6225e-07 1.7825e-07 2.0235e-07 2.1815e-07 2.4245e-07 2.5805e-07 2.8255e-07 2.9795e-07 3.2265e-07 3.3785e-07 3.6275e-07 3.7775e-07 4.0285e-07 4.1765e-07 4.4295e-07 4.5755e-07 4.8305e-07 4.9745e-07 5.2315e-07 5.3735e-07 5.6325e-07 5.7725e-07 6.0335e-07 6.1715e-07 6.4345e-07 6.5705e-07 6.8375e-07 6.9675e-07 7.2425e-07 7.3625e-07 7.6025e-07 7.7125e-07 7.7925e-07 7.9225e-07 7.9825e-07 8.1075e-07 8.1975e-07 8.3025e-07 8.4175e-07
compose offsets values 10 10.5 9.5 11 9 11.5 8.5 12 8 12.1 7.9 12.2 7.8 12.3 7.7 12.4 7.6 12.5 7.5 12.6 7.4 12.7 7.3 12.8 7.2 12.9 7.1 13 7 13.1 6.9 13.2 6.8 13.5 6.5 14 6 10 11 9 12 8 10.5 9.5 10 11.5
compose kinds values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 1 0 1 0 1 0 1
let count = length(fb_times)
let sweep_count = 38
let half = v(vdd)[0] / 2

let flag_errors = 0
let timing_errors = 0
let delay_max = 0
let delay_min = 99
let lead_in = 0
let lead_out = 0
let lag_in = 0
let lag_out = 0

* The first comparison only clears the state the detector powered up in.
let k = 1
while k lt count
  let t_fb = fb_times[k]
  let offset = offsets[k] - 10
  let size = abs(offset)
  let t_next = t_fb + 10e-9
  if k lt count - 1
    let t_next = fb_times[k + 1]
  end

* update instant from the seq toggle
  let t_seq = -1
  meas tran t_seq when v(seq)=$&half cross=1 td=$&t_fb
  let delay = (t_seq - t_fb) * 1e9
  if t_seq lt 0
    let flag_errors = flag_errors + 1
    echo "comparison $&k: no update"
  else
    let delay_max = max(delay_max, delay)
    let delay_min = min(delay_min, delay)
    let gap = (t_next - t_seq) * 1e9
    if delay lt 3.0 or delay gt 4.0 or gap lt 1.0
      let timing_errors = timing_errors + 1
      echo "comparison $&k: update $&delay ns after fb, $&gap ns before the next"
    end
  end

* seq must then hold until the next fb edge
  if t_seq gt 0
    let t_from = t_seq + 0.3e-9
    let seq_low = -1
    let seq_high = -1
    meas tran seq_low min v(seq) from=$&t_from to=$&t_next
    meas tran seq_high max v(seq) from=$&t_from to=$&t_next
    if seq_low lt -0.5 or seq_high - seq_low gt half
      let flag_errors = flag_errors + 1
      echo "comparison $&k: seq toggled more than once"
    end
  end

* results, sampled 5 ns after the fb edge
  let t_sample = t_fb + 5e-9
  let win_level = -1
  let rise_level = -1
  meas tran win_level find v(win) at=$&t_sample
  meas tran rise_level find v(rise) at=$&t_sample
  if win_level lt -0.5 or rise_level lt -0.5
    let flag_errors = flag_errors + 1
    echo "comparison $&k: no result"
  end
  let inside = win_level gt half
  if size le 2.0 and inside eq 0
    let flag_errors = flag_errors + 1
    echo "comparison $&k at $&offset ns: reported out of window"
  end
  if size ge 3.0 and inside eq 1
    let flag_errors = flag_errors + 1
    echo "comparison $&k at $&offset ns: reported in window"
  end

* thresholds, from offsets that grow on each side
  if k lt sweep_count and offset gt 0
    if inside eq 1
      if lead_out gt 0
        let flag_errors = flag_errors + 1
        echo "comparison $&k at $&offset ns: in window after an out-of-window one"
      else
        let lead_in = size
      end
    else
      if lead_out eq 0
        let lead_out = size
      end
    end
  end
  if k lt sweep_count and offset lt 0
    if inside eq 1
      if lag_out gt 0
        let flag_errors = flag_errors + 1
        echo "comparison $&k at $&offset ns: in window after an out-of-window one"
      else
        let lag_in = size
      end
    else
      if lag_out eq 0
        let lag_out = size
      end
    end
  end

* edge kind, skipped where a late reference edge meets the update itself
  let unclear = 0
  if offset lt 0 and size gt delay - 0.4 and size lt delay + 0.4
    let unclear = 1
  end
  let rise_high = rise_level gt half
  if unclear eq 0 and rise_high ne kinds[k]
    let flag_errors = flag_errors + 1
    echo "comparison $&k at $&offset ns: wrong reference edge"
  end

  let k = k + 1
end

* ---------------------------------------------------------------- figures
let failed = 0
if lead_out gt 0
  let window_lead_ns = (lead_in + lead_out) / 2
  echo "window_lead_ns = $&window_lead_ns"
else
  echo "ERROR: no out-of-window result with the reference leading"
  let failed = 1
end
if lag_out gt 0
  let window_lag_ns = (lag_in + lag_out) / 2
  echo "window_lag_ns = $&window_lag_ns"
else
  echo "ERROR: no out-of-window result with fb leading"
  let failed = 1
end
if delay_max gt 0
  echo "update_delay_ns = $&delay_max"
  echo "update_delay_min_ns = $&delay_min"
else
  echo "ERROR: no update seen"
  let failed = 1
end
echo "timing_errors = $&timing_errors"
echo "flag_errors = $&flag_errors"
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
