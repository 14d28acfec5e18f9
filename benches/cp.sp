charge pump currents, mismatch, leakage and power
* ------------------------------------------------------------------------
* cp.sp   pump currents over the control window
* ------------------------------------------------------------------------

* ---------------------------------------------------------------- supply and bias
vdd   vdd   0 {vdd}
vddcp vddcp 0 {vdd}
xbias icp iring iwin iamp v_lo v_mid v_hi vdd 0 bias
xlr   iring iring 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlw   iwin  iwin  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- up and down drivers
* Idle to 100 ns, both on to 200 ns, down alone to 300 ns, up alone to 400 ns.
vsu   up_src 0 pwl(0 0 100n 0 100.1n {vdd} 200n {vdd} 200.1n 0 300n 0 300.1n {vdd})
vsd   dn_src 0 pwl(0 0 100n 0 100.1n {vdd} 300n {vdd} 300.1n 0)
xiu1n upb up_src 0   0   sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xiu1p upb up_src vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xiu2n up  upb    0   0   sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xiu2p up  upb    vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xid1n dnb dn_src 0   0   sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xid1p dnb dn_src vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xid2n dn  dnb    0   0   sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xid2p dn  dnb    vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- static controls
vc2   code2   0 {vdd}
vc1   code1   0 0
vc0   code0   0 0
vnar  narrow  0 0
ven   enable  0 {vdd}
vpen  preset_en 0 0
vp1   preset1 0 0
vp0   preset0 0 0

* ---------------------------------------------------------------- pump, filter and load
xcp   up upb dn dnb code2 code1 code0 narrow enable icp iamp vctrl vddcp 0 cp
xlf   vctrl narrow preset1 preset0 preset_en v_lo v_mid v_hi vdd 0 lf
cring vctrl 0 0.15p
vhold vctrl 0 0.85

.control
set num_threads=1
op
let supply = v(vdd)
set vs = "$&supply"

* ---------------------------------------------------------------- code 4, wide gear, over the window
* The up current is the down current plus the net current with both switches on, which
* follows the idle state as in lock. With one branch on alone, the replica cannot absorb
* the other branch's current, its idle node runs to a rail, and the kicked gate line takes
* some 50 ns to recover, so single-branch windows are read only for the down current.
set mismatch = 0
set leak = 0
set k = 0
foreach level 0.5 0.85 1.2
  alter vhold dc=$level
  tran 20p 400n 0 1n
  meas tran i_idle avg i(vhold) from=40n to=100n
  meas tran i_dn   avg i(vhold) from=240n to=300n
  meas tran i_both avg i(vhold) from=140n to=200n
  meas tran i_cp   avg i(vddcp) from=40n to=100n
  let i_dn = -i_dn
  let i_up = i_dn + i_both
  if i_up < 1e-6 or i_dn < 1e-6
    echo "error: no pump current at vctrl = $level V"
    quit 1
  end
  let spread = 200*abs(i_up - i_dn)/(i_up + i_dn)
  let old = $mismatch
  if spread > old
    set mismatch = "$&spread"
  end
  let old = $leak
  if abs(i_idle) > old
    let i_abs = abs(i_idle)
    set leak = "$&i_abs"
  end
  if $level = 0.85
    set up_mid = "$&i_up"
    set dn_mid = "$&i_dn"
    set cp_supply = "$&i_cp"
  end
end
alter vhold dc=0.85

* ---------------------------------------------------------------- code 0 and 7, narrow gear
alter vc2 dc=0
tran 20p 400n 0 1n
meas tran i_dn   avg i(vhold) from=240n to=300n
meas tran i_both avg i(vhold) from=140n to=200n
let i_code = i_both/2 - i_dn
set code0_mean = "$&i_code"

alter vc2 dc=$vs
alter vc1 dc=$vs
alter vc0 dc=$vs
tran 20p 400n 0 1n
meas tran i_dn   avg i(vhold) from=240n to=300n
meas tran i_both avg i(vhold) from=140n to=200n
let i_code = i_both/2 - i_dn
set code7_mean = "$&i_code"

alter vc1 dc=0
alter vc0 dc=0
alter vnar dc=$vs
tran 20p 400n 0 1n
meas tran i_dn   avg i(vhold) from=240n to=300n
meas tran i_both avg i(vhold) from=140n to=200n
let i_code = i_both/2 - i_dn
set narrow_mean = "$&i_code"

* ---------------------------------------------------------------- figures
let i_up_ua = 1e6*$up_mid
let i_dn_ua = 1e6*$dn_mid
let mismatch_max_pct = $mismatch
let i_code0_ua  = 1e6*$code0_mean
let i_code7_ua  = 1e6*$code7_mean
let i_narrow_ua = 1e6*$narrow_mean
let leak_na = 1e9*$leak
let cp_mw = 1e3*abs($cp_supply)*$vs
if i_code0_ua < 1 or i_code7_ua < 1 or i_narrow_ua < 1
  echo "error: a code or gear measure failed"
  quit 1
end
print i_up_ua i_dn_ua mismatch_max_pct i_code0_ua i_code7_ua i_narrow_ua leak_na cp_mw
.endc
.end
