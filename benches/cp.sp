charge pump currents, mismatch, idle node, net charge, leakage and power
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
* Idle to 20 ns, up alone to 60 ns, idle to 80 ns, down alone to 120 ns. A branch
* alone is entered from idle, as behind the tri-state PFD. Each driver copies the
* PFD's output stage, so upb and dnb lag up and dn by one stage as they do there.
vsu   up_src 0 pulse(0 {vdd} 20n 0.1n 0.1n 39.9n 200n)
vsd   dn_src 0 pulse(0 {vdd} 80n 0.1n 0.1n 39.9n 200n)
xdrvu up_src up upb vdd driver
xdrvd dn_src dn dnb vdd driver

.subckt driver source out outb vdd
xmidn mid   source 0   0   sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmidp mid   source vdd vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58
xoutn out   mid    0   0   sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xoutp out   mid    vdd vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58
xpasn pass  vdd    mid 0   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpasp pass  0      mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xinvn inv   pass   0   0   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinvp inv   pass   vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xbarn outb  inv    0   0   sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xbarp outb  inv    vdd vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58
.ends driver

* ---------------------------------------------------------------- static controls
vc2   code2   0 0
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
cring vctrl 0 1.04p
vhold vctrl 0 0.85

.control
set num_threads=1
op
let supply = v(vdd)
set vs = "$&supply"

* ---------------------------------------------------------------- every code, both gears, over the window
* Each branch is measured alone, the other branch steered to the idle node. Currents
* and the idle node's error are read from 10 ns after a branch turns on to the end of
* its 40 ns, which allows the replica amplifier 10 ns to take the idle branch's current.
* Results cross analyses as control variables. Every measure starts from a value that
* it cannot return, so a failed one is seen.
set failed = 0
set mismatch = 0
set idle_error = 0
set leak = 0
foreach gear 0 1
  let level_narrow = $gear*$vs
  alter vnar dc=$&level_narrow
  foreach level 0.5 0.85 1.2
    alter vhold dc=$level
    foreach c2 0 1
      foreach c1 0 1
        foreach c0 0 1
          let level_c2 = $c2*$vs
          let level_c1 = $c1*$vs
          let level_c0 = $c0*$vs
          alter vc2 dc=$&level_c2
          alter vc1 dc=$&level_c1
          alter vc0 dc=$&level_c0
          tran 50p 120n 0 0.5n
          let code = 4*$c2 + 2*$c1 + $c0
          let fails = $failed
          let mismatch = $mismatch
          let idle_error = $idle_error
          let leak = $leak

          * idle, from the operating point
          let i_idle = 1
          let i_cp = 1
          meas tran i_idle avg i(vhold) from=5n to=20n
          meas tran i_cp   avg i(vddcp) from=5n to=20n
          if i_idle = 1 or i_cp = 1
            echo "error: no idle measure at vctrl = $level V, narrow = $gear, code $&code"
            let fails = fails + 1
          end
          if $gear = 0 and code = 4
            if abs(i_idle) > leak
              let leak = abs(i_idle)
            end
            if $level = 0.85
              set cp_supply = "$&i_cp"
            end
          end

          * one branch alone
          let err = abs(v(xcp.vidle) - v(vctrl))
          let i_up = 1
          let i_dn = -1
          let e_up = -1
          let e_dn = -1
          meas tran i_up avg i(vhold) from=30n to=60n
          meas tran i_dn avg i(vhold) from=90n to=120n
          meas tran e_up max err from=30n to=60n
          meas tran e_dn max err from=90n to=120n
          let i_dn = -i_dn
          if i_up < 1e-6 or i_up > 0.5e-3 or i_dn < 1e-6 or i_dn > 0.5e-3 or e_up < 0 or e_dn < 0
            echo "error: no pump current or idle measure at vctrl = $level V, narrow = $gear, code $&code"
            let fails = fails + 1
          else
            let spread = 200*abs(i_up - i_dn)/(i_up + i_dn)
            let error_mv = 1e3*e_up
            if e_dn > e_up
              let error_mv = 1e3*e_dn
            end
            let up_ua = 1e6*i_up
            let dn_ua = 1e6*i_dn
            echo "vctrl $level V, narrow $gear, code $&code: up $&up_ua uA, down $&dn_ua uA, mismatch $&spread %, idle error $&error_mv mV"
            if spread > mismatch
              let mismatch = spread
            end
            if error_mv > idle_error
              let idle_error = error_mv
            end
            if $level = 0.85
              let mean = (i_up + i_dn)/2
              if $gear = 0 and code = 4
                set up_mid = "$&i_up"
                set dn_mid = "$&i_dn"
              end
              if $gear = 0 and code = 0
                set code0_mean = "$&mean"
              end
              if $gear = 0 and code = 7
                set code7_mean = "$&mean"
              end
              if $gear = 1 and code = 4
                set narrow_mean = "$&mean"
              end
            end
          end
          set failed = "$&fails"
          set mismatch = "$&mismatch"
          set idle_error = "$&idle_error"
          set leak = "$&leak"
          destroy
        end
      end
    end
  end
end

* ---------------------------------------------------------------- net charge, narrow gear
* One pair of equal UP and DN pulses at zero offset, 200 ps wide at half supply, as the
* PFD's reset makes them, at code 4. The net charge is the holding source's charge
* over the comparison. The pump's own gate and wire loads leave the pulses at its
* inputs up to about 10 ps apart, which the check allows. The default charge tolerance
* of 10 fC and a coarse reltol moved the charge by up to 0.4 fC, so both are tightened
* for these runs alone.
option chgtol=1e-16 reltol=1e-5
alter vnar dc=$vs
alter vc2 dc=$vs
alter vc1 dc=0
alter vc0 dc=0
alter @vsu[pulse] = [ 0 $vs 5n 50p 50p 150p 200n ]
alter @vsd[pulse] = [ 0 $vs 5n 50p 50p 150p 200n ]
set net_worst = 0
foreach level 0.5 0.85 1.2
  alter vhold dc=$level
  tran 1p 30n 0 10p
  let fails = $failed
  let half = $vs/2
  let up_on = -1
  let up_off = -1
  let dn_on = -1
  let dn_off = -1
  let q = 1
  meas tran up_on  when v(up)=half rise=1
  meas tran up_off when v(up)=half fall=1
  meas tran dn_on  when v(dn)=half rise=1
  meas tran dn_off when v(dn)=half fall=1
  meas tran q integ i(vhold) from=4n to=29n
  let width_up = 1e12*(up_off - up_on)
  let width_dn = 1e12*(dn_off - dn_on)
  if up_on < 0 or up_off < 0 or dn_on < 0 or dn_off < 0 or q = 1
    echo "error: no pulse or charge measure at vctrl = $level V"
    let fails = fails + 1
  else
    if abs(width_up - width_dn) > 20 or abs(width_up - 200) > 50 or abs(width_dn - 200) > 50
      echo "error: UP $&width_up ps and DN $&width_dn ps at vctrl = $level V are not equal 200 ps pulses"
      let fails = fails + 1
    end
  end
  let net_fc = 1e15*q
  echo "vctrl $level V, narrow gear, code 4: UP $&width_up ps, DN $&width_dn ps, net charge $&net_fc fC"
  if abs(net_fc) > $net_worst
    set net_worst = "$&net_fc"
    if net_fc < 0
      let magnitude = -net_fc
      set net_worst = "$&magnitude"
    end
  end
  if $level = 0.5
    set net_low = "$&net_fc"
  end
  if $level = 0.85
    set net_mid = "$&net_fc"
  end
  if $level = 1.2
    set net_high = "$&net_fc"
  end
  set failed = "$&fails"
  destroy
end

* ---------------------------------------------------------------- figures
if $failed > 0
  echo "error: $failed measures failed, no figures printed"
  quit 1
end
let i_up_ua = 1e6*$up_mid
let i_dn_ua = 1e6*$dn_mid
let mismatch_max_pct = $mismatch
let idle_error_max_mv = $idle_error
let i_code0_ua  = 1e6*$code0_mean
let i_code7_ua  = 1e6*$code7_mean
let i_narrow_ua = 1e6*$narrow_mean
let leak_na = 1e9*$leak
let cp_mw = 1e3*abs($cp_supply)*$vs
let net_charge_0v5_fc  = $net_low
let net_charge_0v85_fc = $net_mid
let net_charge_1v2_fc  = $net_high
let net_charge_max_fc  = $net_worst
print i_up_ua i_dn_ua mismatch_max_pct idle_error_max_mv i_code0_ua i_code7_ua i_narrow_ua leak_na cp_mw
print net_charge_0v5_fc net_charge_0v85_fc net_charge_1v2_fc net_charge_max_fc

* ---------------------------------------------------------------- CPU time
* This ngspice build times rusage by the wall clock, so the CPU time is read
* from /proc, in ticks of 1/100 s.
set cpu_ticks = ( `cut -d " " -f 14,15 /proc/$$/stat` )
let cpu_min = ($cpu_ticks[1] + $cpu_ticks[2]) / 6000
print cpu_min
.endc
.end
