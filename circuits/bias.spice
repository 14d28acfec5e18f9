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
* A current-mode bandgap sets the unit current as (V_be + m dV_be) / R1, with m = R1/R2
* chosen so that the sum rises with temperature as fast as res_high_po does. The current
* then holds over temperature and supply and follows only R's process spread.
xmba  na    drive vdd  vdd  sky130_fd_pr__pfet_01v8 w=16.8 l=6 ad=4.87 as=4.87 pd=34.18 ps=34.18 $ branch A, 5% above B, see start-up
xmbb  nb    drive vdd  vdd  sky130_fd_pr__pfet_01v8 w=16 l=6 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ branch B, 10 uA, long L for 1% matching
xmpo  ibn_cp drive vdd vdd  sky130_fd_pr__pfet_01v8 w=18.86 l=6 ad=5.47 as=5.47 pd=38.30 ps=38.30 $ 1.18 copy for 12.5 uA

xq1   vss   vss   na        sky130_fd_pr__pnp_05v5_W3p40L3p40                                 $ unit emitter
xq2a  vss   vss   ne        sky130_fd_pr__pnp_05v5_W3p40L3p40                                 $ emitter 1 of 8
xq2b  vss   vss   ne        sky130_fd_pr__pnp_05v5_W3p40L3p40                                 $ emitter 2 of 8
xq2c  vss   vss   ne        sky130_fd_pr__pnp_05v5_W3p40L3p40                                 $ emitter 3 of 8
xq2d  vss   vss   ne        sky130_fd_pr__pnp_05v5_W3p40L3p40                                 $ emitter 4 of 8
xq2e  vss   vss   ne        sky130_fd_pr__pnp_05v5_W3p40L3p40                                 $ emitter 5 of 8
xq2f  vss   vss   ne        sky130_fd_pr__pnp_05v5_W3p40L3p40                                 $ emitter 6 of 8
xq2g  vss   vss   ne        sky130_fd_pr__pnp_05v5_W3p40L3p40                                 $ emitter 7 of 8
xq2h  vss   vss   ne        sky130_fd_pr__pnp_05v5_W3p40L3p40                                 $ emitter 8 of 8
xr2   nb    ne    vss       sky130_fd_pr__res_high_po w=1.41 l=42.2                           $ R2, one filter unit across dV_be
xr1a1 na    ra1   vss       sky130_fd_pr__res_high_po w=1.41 l=211                            $ R1 of branch A, 1 of 3
xr1a2 ra1   ra2   vss       sky130_fd_pr__res_high_po w=1.41 l=211                            $ R1 of branch A, 2 of 3
xr1a3 ra2   vss   vss       sky130_fd_pr__res_high_po w=1.41 l=211                            $ R1 of branch A, 3 of 3
xr1b1 nb    rb1   vss       sky130_fd_pr__res_high_po w=1.41 l=211                            $ R1 of branch B, 1 of 3
xr1b2 rb1   rb2   vss       sky130_fd_pr__res_high_po w=1.41 l=211                            $ R1 of branch B, 2 of 3
xr1b3 rb2   vss   vss       sky130_fd_pr__res_high_po w=1.41 l=211                            $ R1 of branch B, 3 of 3

* amplifier
* The inputs sit at V_be, down to 0.55 V at 125 C, so the pair is low-threshold PMOS in
* its own well. It drives an NMOS stage into a diode master, because the mirror gate sits
* too high above the inputs at 125 C for the pair to drive it directly.
xmat  tail  pbias vdd  vdd  sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58      $ 5 uA tail from the beta multiplier
xmai  ota_m na    tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide pair for low offset
xmaf  gate  nb    tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xmai
xmal  ota_m ota_m vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ load, long L for low offset
xmao  gate  ota_m vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ matches xmal
xmg   drive gate  vss  vss  sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58     $ 10 uA at the load's density, so gate sits at ota_m
xmpd  drive drive vdd  vdd  sky130_fd_pr__pfet_01v8 w=16 l=6 ad=4.64 as=4.64 pd=32.58 ps=32.58     $ diode master, matches xmbb
xcc   gate  vss  sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                               $ 1 pF, dominant pole

* start-up
* With no current in either branch both inputs rest at ground. Until a half copy of the
* branch current beats a sink of a fifth, the kick device lifts node A, which turns the
* mirror on. Above that, while the emitters barely conduct, both inputs see only R1, and
* mirror mismatch or offset could hold a second operating point (up to half the current
* at -40 C). Branch A is therefore 5% wider than B, so node A stays above node B until
* the emitters take over. The pump copy's ratio absorbs the 2.6% that this adds.
xmsc  sense drive vdd  vdd  sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ half copy, 5 uA
xmss  sense nbias vss  vss  sky130_fd_pr__nfet_01v8 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78  $ sink, about 2 uA
xmsk  na    sense vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ kick, off once running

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
cw_tail     tail     vss 1f
cw_ota_m    ota_m    vss 0.5f
cw_drive    drive    vss 2f
cw_gate     gate     vss 1f
cw_na       na       vss 1f
cw_nb       nb       vss 1f
cw_ne       ne       vss 2f
cw_ra1      ra1      vss 0.5f
cw_ra2      ra2      vss 0.5f
cw_rb1      rb1      vss 0.5f
cw_rb2      rb2      vss 0.5f
cw_sense    sense    vss 0.5f

.ends bias
