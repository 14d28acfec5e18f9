div bench: ratio sequence at 1.6 GHz, power at 900 MHz
* ------------------------------------------------------------------------
* div.sp   feedback divider bench
* ------------------------------------------------------------------------

* ---------------------------------------------------------------- settings
* t0 is the fb rising edge that starts the ratio sequence, found by the
* first run and set before the second, so each p change lands a fixed time
* after the fb edge that opens its interval.
.param per   = 0.625n
.param t0    = 1
.param tr    = 50p
.param early = 0.5n
.param late  = 1.0n

* ---------------------------------------------------------------- supplies
vdd   vdd  0 {vdd}
vdiv  vdiv 0 {vdd}
vhalf half 0 {vdd/2}

* ---------------------------------------------------------------- input clock
* 100 ohm source into a kit-size inverter pair
vck    cks  0    pulse(0 {vdd} 0.1n {tr} {tr} {per/2-tr} {per})
rck    cks  ckg  100
xdrv1p ckm  ckg  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdrv1n ckm  ckg  0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdrv2p ckd  ckm  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xdrv2n ckd  ckm  0   0   sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
cw_ckm ckm  0    1f
cw_ckd ckd  0    5f
vckin  ckd  ck   0

* ---------------------------------------------------------------- ratio bits
* Each interval k of the sequence (seq_k periods) begins at fb edge k, and
* p changes to seq_k at that edge plus early (0.5 ns) or late (1.0 ns).
vp4 p4 0 pwl(0 {vdd} {t0+0*per+early} {vdd} {t0+0*per+early+tr} 0 {t0+228*per+early} 0 {t0+228*per+early+tr}
+ {vdd} {t0+980*per+early} {vdd} {t0+980*per+early+tr} 0 {t0+1048*per+early} 0 {t0+1048*per+early+tr} {vdd}
+ {t0+1083*per+late} {vdd} {t0+1083*per+late+tr} 0 {t0+1151*per+late} 0 {t0+1151*per+late+tr} {vdd}
+ {t0+1186*per+early} {vdd} {t0+1186*per+early+tr} 0 {t0+1190*per+early} 0 {t0+1190*per+early+tr} {vdd}
+ {t0+1221*per+early} {vdd} {t0+1221*per+early+tr} 0 {t0+1225*per+early} 0 {t0+1225*per+early+tr} {vdd}
+ {t0+1241*per+early} {vdd} {t0+1241*per+early+tr} 0 {t0+1248*per+early} 0 {t0+1248*per+early+tr} {vdd})
vp3 p3 0 pwl(0 0 {t0+44*per+early} 0 {t0+44*per+early+tr} {vdd} {t0+228*per+early} {vdd} {t0+228*per+early+tr}
+ 0 {t0+540*per+early} 0 {t0+540*per+early+tr} {vdd} {t0+1032*per+early} {vdd} {t0+1032*per+early+tr} 0
+ {t0+1039*per+early} 0 {t0+1039*per+early+tr} {vdd} {t0+1048*per+early} {vdd} {t0+1048*per+early+tr} 0
+ {t0+1083*per+late} 0 {t0+1083*per+late+tr} {vdd} {t0+1135*per+late} {vdd} {t0+1135*per+late+tr} 0
+ {t0+1142*per+late} 0 {t0+1142*per+late+tr} {vdd} {t0+1151*per+late} {vdd} {t0+1151*per+late+tr} 0
+ {t0+1190*per+early} 0 {t0+1190*per+early+tr} {vdd} {t0+1221*per+early} {vdd} {t0+1221*per+early+tr} 0)
vp2 p2 0 pwl(0 0 {t0+0*per+early} 0 {t0+0*per+early+tr} {vdd} {t0+44*per+early} {vdd} {t0+44*per+early+tr} 0
+ {t0+120*per+early} 0 {t0+120*per+early+tr} {vdd} {t0+228*per+early} {vdd} {t0+228*per+early+tr} 0
+ {t0+368*per+early} 0 {t0+368*per+early+tr} {vdd} {t0+540*per+early} {vdd} {t0+540*per+early+tr} 0
+ {t0+744*per+early} 0 {t0+744*per+early+tr} {vdd} {t0+980*per+early} {vdd} {t0+980*per+early+tr} 0
+ {t0+1032*per+early} 0 {t0+1032*per+early+tr} {vdd} {t0+1039*per+early} {vdd} {t0+1039*per+early+tr} 0
+ {t0+1135*per+late} 0 {t0+1135*per+late+tr} {vdd} {t0+1142*per+late} {vdd} {t0+1142*per+late+tr} 0
+ {t0+1186*per+early} 0 {t0+1186*per+early+tr} {vdd} {t0+1225*per+early} {vdd} {t0+1225*per+early+tr} 0
+ {t0+1241*per+early} 0 {t0+1241*per+early+tr} {vdd} {t0+1248*per+early} {vdd} {t0+1248*per+early+tr} 0)
vp1 p1 0 pwl(0 0 {t0+18*per+early} 0 {t0+18*per+early+tr} {vdd} {t0+44*per+early} {vdd} {t0+44*per+early+tr} 0
+ {t0+78*per+early} 0 {t0+78*per+early+tr} {vdd} {t0+120*per+early} {vdd} {t0+120*per+early+tr} 0
+ {t0+170*per+early} 0 {t0+170*per+early+tr} {vdd} {t0+228*per+early} {vdd} {t0+228*per+early+tr} 0
+ {t0+294*per+early} 0 {t0+294*per+early+tr} {vdd} {t0+368*per+early} {vdd} {t0+368*per+early+tr} 0
+ {t0+450*per+early} 0 {t0+450*per+early+tr} {vdd} {t0+540*per+early} {vdd} {t0+540*per+early+tr} 0
+ {t0+638*per+early} 0 {t0+638*per+early+tr} {vdd} {t0+744*per+early} {vdd} {t0+744*per+early+tr} 0
+ {t0+858*per+early} 0 {t0+858*per+early+tr} {vdd} {t0+980*per+early} {vdd} {t0+980*per+early+tr} 0
+ {t0+1022*per+early} 0 {t0+1022*per+early+tr} {vdd} {t0+1039*per+early} {vdd} {t0+1039*per+early+tr} 0
+ {t0+1065*per+early} 0 {t0+1065*per+early+tr} {vdd} {t0+1083*per+late} {vdd} {t0+1083*per+late+tr} 0
+ {t0+1125*per+late} 0 {t0+1125*per+late+tr} {vdd} {t0+1142*per+late} {vdd} {t0+1142*per+late+tr} 0
+ {t0+1168*per+late} 0 {t0+1168*per+late+tr} {vdd} {t0+1186*per+early} {vdd} {t0+1186*per+early+tr} 0
+ {t0+1190*per+early} 0 {t0+1190*per+early+tr} {vdd} {t0+1221*per+early} {vdd} {t0+1221*per+early+tr} 0
+ {t0+1241*per+early} 0 {t0+1241*per+early+tr} {vdd} {t0+1248*per+early} {vdd} {t0+1248*per+early+tr} 0)
vp0 p0 0 pwl(0 {vdd} {t0+0*per+early} {vdd} {t0+0*per+early+tr} 0 {t0+8*per+early} 0 {t0+8*per+early+tr} {vdd}
+ {t0+18*per+early} {vdd} {t0+18*per+early+tr} 0 {t0+30*per+early} 0 {t0+30*per+early+tr} {vdd}
+ {t0+44*per+early} {vdd} {t0+44*per+early+tr} 0 {t0+60*per+early} 0 {t0+60*per+early+tr} {vdd}
+ {t0+78*per+early} {vdd} {t0+78*per+early+tr} 0 {t0+98*per+early} 0 {t0+98*per+early+tr} {vdd}
+ {t0+120*per+early} {vdd} {t0+120*per+early+tr} 0 {t0+144*per+early} 0 {t0+144*per+early+tr} {vdd}
+ {t0+170*per+early} {vdd} {t0+170*per+early+tr} 0 {t0+198*per+early} 0 {t0+198*per+early+tr} {vdd}
+ {t0+228*per+early} {vdd} {t0+228*per+early+tr} 0 {t0+260*per+early} 0 {t0+260*per+early+tr} {vdd}
+ {t0+294*per+early} {vdd} {t0+294*per+early+tr} 0 {t0+330*per+early} 0 {t0+330*per+early+tr} {vdd}
+ {t0+368*per+early} {vdd} {t0+368*per+early+tr} 0 {t0+408*per+early} 0 {t0+408*per+early+tr} {vdd}
+ {t0+450*per+early} {vdd} {t0+450*per+early+tr} 0 {t0+494*per+early} 0 {t0+494*per+early+tr} {vdd}
+ {t0+540*per+early} {vdd} {t0+540*per+early+tr} 0 {t0+588*per+early} 0 {t0+588*per+early+tr} {vdd}
+ {t0+638*per+early} {vdd} {t0+638*per+early+tr} 0 {t0+690*per+early} 0 {t0+690*per+early+tr} {vdd}
+ {t0+744*per+early} {vdd} {t0+744*per+early+tr} 0 {t0+800*per+early} 0 {t0+800*per+early+tr} {vdd}
+ {t0+858*per+early} {vdd} {t0+858*per+early+tr} 0 {t0+918*per+early} 0 {t0+918*per+early+tr} {vdd}
+ {t0+980*per+early} {vdd} {t0+980*per+early+tr} 0 {t0+988*per+early} 0 {t0+988*per+early+tr} {vdd}
+ {t0+997*per+early} {vdd} {t0+997*per+early+tr} 0 {t0+1013*per+early} 0 {t0+1013*per+early+tr} {vdd}
+ {t0+1022*per+early} {vdd} {t0+1022*per+early+tr} 0 {t0+1032*per+early} 0 {t0+1032*per+early+tr} {vdd}
+ {t0+1065*per+early} {vdd} {t0+1065*per+early+tr} 0 {t0+1091*per+late} 0 {t0+1091*per+late+tr} {vdd}
+ {t0+1100*per+late} {vdd} {t0+1100*per+late+tr} 0 {t0+1116*per+late} 0 {t0+1116*per+late+tr} {vdd}
+ {t0+1125*per+late} {vdd} {t0+1125*per+late+tr} 0 {t0+1135*per+late} 0 {t0+1135*per+late+tr} {vdd}
+ {t0+1168*per+late} {vdd} {t0+1168*per+late+tr} 0 {t0+1190*per+early} 0 {t0+1190*per+early+tr} {vdd}
+ {t0+1221*per+early} {vdd} {t0+1221*per+early+tr} 0 {t0+1241*per+early} 0 {t0+1241*per+early+tr} {vdd})

* ---------------------------------------------------------------- divider and its load
xdiv   ck p4 p3 p2 p1 p0 fb vdiv 0 div
* PFD input buffer and the logic's input buffer, plus their route
xpfd   fb 0 0 vdd vdd fb_pfd   sky130_fd_sc_hd__buf_2
xlogic fb 0 0 vdd vdd fb_logic sky130_fd_sc_hd__buf_2
cw_fb  fb 0 20f

.control
set num_threads=1
set failed = 0

* ---------------------------------------------------------------- run 1, ratio 17, find t0
tran 20p 45n
let tfirst = -1
meas tran tfirst when v(fb)=v(half) rise=3
if tfirst < 0
  echo "error: no fb edge at 1.6 GHz"
  quit 1
end
alterparam t0 = $&tfirst
reset

* ---------------------------------------------------------------- run 2, ratio sequence at 1.6 GHz
* Vectors made before a tran stay with the old plot, so the sequence is
* composed once to size the run and again after it.
compose expect values 4 4 5 5 6 6 7 7 8 8 9 9 10 10 11 11 12 12 13 13 14 14 15 15 16 16 17 17 18 18 19 19 20 20 21 21 22 22 23 23 24 24 25 25 26 26 27 27 28 28 29 29 30 30 31 31 8 9 8 8 9 10 7 9 17 18 8 9 8 8 9 10 7 9 17 18 4 31 4 16 7 17
let tstop = tfirst + (mean(expect) * length(expect) + 20) * 0.625e-9
tran 20p $&tstop
compose expect values 4 4 5 5 6 6 7 7 8 8 9 9 10 10 11 11 12 12 13 13 14 14 15 15 16 16 17 17 18 18 19 19 20 20 21 21 22 22 23 23 24 24 25 25 26 26 27 27 28 28 29 29 30 30 31 31 8 9 8 8 9 10 7 9 17 18 8 9 8 8 9 10 7 9 17 18 4 31 4 16 7 17
let period = 0.625e-9
let nint = length(expect)
let errors = 0
let high_min = 1
let k = 0
while k < nint
  let ra = k + 3
  let rb = k + 4
  let ta = -1
  let tb = -1
  let tf = -1
  meas tran ta when v(fb)=v(half) rise=$&ra
  meas tran tb when v(fb)=v(half) rise=$&rb
  meas tran tf when v(fb)=v(half) fall=1 td=$&ta
  if ta < 0 | tb < 0 | tf < ta
    echo "error: fb edge missing in interval $&k"
    quit 1
  end
  let count = (tb - ta) / period
  let wanted = expect[k]
  if abs(count - wanted) > 0.25
    let errors = errors + 1
    echo "interval $&k: expected $&wanted, counted $&count"
  end
  if tf - ta < high_min
    let high_min = tf - ta
  end
  let k = k + 1
end
if k < nint | nint < 80
  echo "error: ratio sequence not checked"
  quit 1
end
let ratio_errors = errors
let fmax_ok_mhz = 1e-6 / period
let fb_high_min_ns = high_min * 1e9
print ratio_errors fmax_ok_mhz fb_high_min_ns

* ---------------------------------------------------------------- run 3, ratio 17 at 900 MHz, power and ck load
alterparam t0 = 1
alterparam per = 1.1111111n
reset
tran 20p 80n
let t2 = -1
let t4 = -1
let tck = -1
meas tran t2 when v(fb)=v(half) rise=2
meas tran t4 when v(fb)=v(half) rise=4
meas tran tck when v(ck)=v(half) rise=40
if t2 < 0 | t4 < 0 | tck < 0
  echo "error: no fb edge at 900 MHz"
  quit 1
end
meas tran idiv avg i(vdiv) from=$&t2 to=$&t4
meas tran vsup avg v(vdiv) from=$&t2 to=$&t4
let qfrom = tck - 0.25 * 1.1111111e-9
let qto = tck + 0.25 * 1.1111111e-9
meas tran qck integ i(vckin) from=$&qfrom to=$&qto
let div_mw = -idiv * vsup * 1e3
let ck_cap_ff = qck / vsup * 1e15
if div_mw <= 0 | ck_cap_ff <= 0
  echo "error: power or ck charge not measured"
  quit 1
end
print div_mw ck_cap_ff

* ---------------------------------------------------------------- CPU time
* This ngspice build times rusage by the wall clock, so the CPU time is read
* from /proc, in ticks of 1/100 s.
set cpu_ticks = ( `cut -d " " -f 14,15 /proc/$$/stat` )
let cpu_min = ($cpu_ticks[1] + $cpu_ticks[2]) / 6000
print cpu_min
.endc
.end
