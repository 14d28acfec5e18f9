* ------------------------------------------------------------------------
* bias.spice   beta-multiplier bias, preset ladder and pump current
* ------------------------------------------------------------------------

.subckt bias ibn_cp ibn_ring ibn_win ibp_amp v_lo v_mid v_hi vdd vss

* ---------------------------------------------------------------- beta multiplier
xmn1  nbias nbias vss    vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ long L for 5 uA at low overdrive
xmn2  pbias nbias nsrc   vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ K = 4 against xmn1
xrs   nsrc  vss   vss        sky130_fd_pr__res_high_po w=1.41 l=111                           $ sets 5 uA with K = 4
xmp1  nbias pbias vdd    vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror unit, 5 uA
xmp2  pbias pbias vdd    vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror unit, 5 uA

* start-up
xms1  start vss   vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak pull-up, 1 to 2 uA
xms2  start nbias vss    vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ copies 5 uA, beats the pull-up
xms3  pbias start vss    vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ kick only, off once running

* ---------------------------------------------------------------- block currents
xmr   ibn_ring pbias vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 4 units for 20 uA
xmw   ibn_win  pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2 units for 10 uA
xma1  ibp_amp  nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ unit 1 of 2 for 10 uA
xma2  ibp_amp  nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ unit 2 of 2 for 10 uA

* ---------------------------------------------------------------- preset ladder
* Each segment is a whole number of 833 ohm units with its length trimmed for one head
* resistance, so every tap is a fixed fraction of vdd (ladder current 60 uA).
xl14  vdd   v_hi  vss  sky130_fd_pr__res_high_po w=2.85 l=101.06 $ 14 units, vdd to 1.1 V
xl2   v_hi  vref  vss  sky130_fd_pr__res_high_po w=2.85 l=13.36  $ 2 units, 1.1 to 1.0 V
xl3   vref  v_mid vss  sky130_fd_pr__res_high_po w=2.85 l=20.67  $ 3 units, 1.0 to 0.85 V
xl5   v_mid v_lo  vss  sky130_fd_pr__res_high_po w=2.85 l=35.29  $ 5 units, 0.25 V step
xl12  v_lo  vss   vss  sky130_fd_pr__res_high_po w=2.85 l=86.43  $ 12 units, 0.6 V tap

* ---------------------------------------------------------------- pump unit current
* The amplifier forces the 1.0 V tap across eight copies of the filter's 10 kohm resistor,
* so the pump current times the filter's R is a fixed fraction of vdd.
xmat  tail  nbias vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ 5 uA tail
xmai  ota_m vr    tail vss  sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide pair for low offset
xmaf  drive vref  tail vss  sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xmai
xmal  ota_m ota_m vdd  vdd  sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ load, 2.5 uA
xmao  drive ota_m vdd  vdd  sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ matches xmal

* Miller capacitor with a nulling resistor, because the pass device has a gain of gm times 80 kohm.
xcc   drive zc   sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                           $ 1 pF, 10 MHz unity gain
xrz   zc    vr   vss  sky130_fd_pr__res_high_po w=1.41 l=42.2                                   $ near 1/gm of xmpp

xmpp  vr    drive vdd vdd  sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ pass device, 12.5 uA
xmpo  ibn_cp drive vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1:1 copy to the pump
xrb1  vr    rb1   vss       sky130_fd_pr__res_high_po w=1.41 l=42.2                           $ filter R copy 1 of 8
xrb2  rb1   rb2   vss       sky130_fd_pr__res_high_po w=1.41 l=42.2                           $ filter R copy 2 of 8
xrb3  rb2   rb3   vss       sky130_fd_pr__res_high_po w=1.41 l=42.2                           $ filter R copy 3 of 8
xrb4  rb3   rb4   vss       sky130_fd_pr__res_high_po w=1.41 l=42.2                           $ filter R copy 4 of 8
xrb5  rb4   rb5   vss       sky130_fd_pr__res_high_po w=1.41 l=42.2                           $ filter R copy 5 of 8
xrb6  rb5   rb6   vss       sky130_fd_pr__res_high_po w=1.41 l=42.2                           $ filter R copy 6 of 8
xrb7  rb6   rb7   vss       sky130_fd_pr__res_high_po w=1.41 l=42.2                           $ filter R copy 7 of 8
xrb8  rb7   vss   vss       sky130_fd_pr__res_high_po w=1.41 l=42.2                           $ filter R copy 8 of 8

* ---------------------------------------------------------------- wire estimates
cw_nbias    nbias    vss 2f
cw_pbias    pbias    vss 3f
cw_nsrc     nsrc     vss 1f
cw_start    start    vss 0.5f
cw_ibn_ring ibn_ring vss 3f
cw_ibn_win  ibn_win  vss 3f
cw_ibp_amp  ibp_amp  vss 3f
cw_ibn_cp   ibn_cp   vss 3f
cw_v_hi     v_hi     vss 3f
cw_v_mid    v_mid    vss 3f
cw_v_lo     v_lo     vss 3f
cw_vref     vref     vss 1f
cw_tail     tail     vss 1f
cw_ota_m    ota_m    vss 0.5f
cw_drive    drive    vss 1f
cw_vr       vr       vss 1f
cw_rb1      rb1      vss 0.5f
cw_rb2      rb2      vss 0.5f
cw_rb3      rb3      vss 0.5f
cw_rb4      rb4      vss 0.5f
cw_rb5      rb5      vss 0.5f
cw_rb6      rb6      vss 0.5f
cw_rb7      rb7      vss 0.5f
cw_zc       zc       vss 1f

.ends bias
