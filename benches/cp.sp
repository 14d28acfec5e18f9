charge pump currents, mismatch, idle node, leakage and power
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
* alone is entered from idle, as behind the tri-state PFD.
vsu   up_src 0 pwl(0 0 20n 0 20.1n {vdd} 60n {vdd} 60.1n 0)
vsd   dn_src 0 pwl(0 0 80n 0 80.1n {vdd} 120n {vdd} 120.1n 0)
xiu1n upb up_src 0   0   sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xiu1p upb up_src vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xiu2n up  upb    0   0   sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xiu2p up  upb    vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xid1n dnb dn_src 0   0   sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xid1p dnb dn_src vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xid2n dn  dnb    0   0   sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xid2p dn  dnb    vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
cring vctrl 0 0.15p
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
print i_up_ua i_dn_ua mismatch_max_pct idle_error_max_mv i_code0_ua i_code7_ua i_narrow_ua leak_na cp_mw

* ---------------------------------------------------------------- CPU time
* This ngspice build times rusage by the wall clock, so the CPU time is read
* from /proc, in ticks of 1/100 s.
set cpu_ticks = ( `cut -d " " -f 14,15 /proc/$$/stat` )
let cpu_min = ($cpu_ticks[1] + $cpu_ticks[2]) / 6000
print cpu_min
.endc
.end
