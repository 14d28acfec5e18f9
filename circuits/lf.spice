* ------------------------------------------------------------------------
* lf.spice   second-order loop filter with gear and preset switches
* ------------------------------------------------------------------------

.subckt lf vctrl narrow preset1 preset0 preset_en v_lo v_mid v_hi vdd vss

* ---------------------------------------------------------------- series R and C1
xr1      vctrl   rmid    vss  sky130_fd_pr__res_high_po w=1.41 l=42.2 $ 10 kohm, the bias copies this geometry
xr2      rmid    c1top   vss  sky130_fd_pr__res_high_po w=1.41 l=42.2 $ second 10 kohm for the narrow gear
xc1_1    c1top   vss     sky130_fd_pr__cap_mim_m3_1 w=63.6 l=63.6 $ quarter of C1, 8.13 pF
xc1_2    c1top   vss     sky130_fd_pr__cap_mim_m3_1 w=63.6 l=63.6 $ quarter of C1, 8.13 pF
xc1_3    c1top   vss     sky130_fd_pr__cap_mim_m3_1 w=63.6 l=63.6 $ quarter of C1, 8.13 pF
xc1_4    c1top   vss     sky130_fd_pr__cap_mim_m3_1 w=63.6 l=63.6 $ quarter of C1, 8.13 pF

* ---------------------------------------------------------------- C2
* The MIM is 1.3 pF less the load on vctrl, taken as 0.08 pF for the pump output and
* replica inputs, 0.05 pF for the switches and resistor, and 1.04 pF for the ring,
* whose V-to-I gate takes 0.09 pF and its feedforward capacitor the rest.
xc2      vctrl   vss     sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9 $ trimmed for 1.3 pF on vctrl

* ---------------------------------------------------------------- gear switch
xin1n    narrowb narrow  vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static level
xin1p    narrowb narrow  vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x NMOS for balance
xin2n    narrowd narrowb vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static level
xin2p    narrowd narrowb vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x NMOS for balance
xbyn     rmid    narrowb c1top   vss  sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.6 ps=60.6 $ about 150 ohm with xbyp
xbyp     rmid    narrowd c1top   vdd  sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ helps near the top of the window

* ---------------------------------------------------------------- preset decode
xip0n    p0b     preset0 vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static level
xip0p    p0b     preset0 vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x NMOS for balance
xip1n    p1b     preset1 vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static level
xip1p    p1b     preset1 vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x NMOS for balance
xndlon1  lob     preset_en lo_stack1 vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of minimum devices
xndlon2  lo_stack1 p1b     lo_stack2 vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of minimum devices
xndlon3  lo_stack2 p0b     vss     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of minimum devices
xndlop1  lob     preset_en vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ parallel pull-up
xndlop2  lob     p1b     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ parallel pull-up
xndlop3  lob     p0b     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ parallel pull-up
xislon   sel_lo  lob     vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static level
xislop   sel_lo  lob     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x NMOS for balance
xndmidn1 midb    preset_en mid_stack1 vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of minimum devices
xndmidn2 mid_stack1 preset0 vss     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of minimum devices
xndmidp1 midb    preset_en vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ parallel pull-up
xndmidp2 midb    preset0 vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ parallel pull-up
xismidn  sel_mid midb    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static level
xismidp  sel_mid midb    vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x NMOS for balance
xndhin1  hib     preset_en hi_stack1 vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of minimum devices
xndhin2  hi_stack1 preset1 hi_stack2 vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of minimum devices
xndhin3  hi_stack2 p0b     vss     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of minimum devices
xndhip1  hib     preset_en vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ parallel pull-up
xndhip2  hib     preset1 vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ parallel pull-up
xndhip3  hib     p0b     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ parallel pull-up
xishin   sel_hi  hib     vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static level
xiship   sel_hi  hib     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x NMOS for balance

* ---------------------------------------------------------------- preset switches
* Each ladder voltage is switched onto C1 directly as well as onto vctrl, so the preset
* settles through the ladder alone and not through the series resistor.
xplocn   c1top   sel_lo  v_lo    vss  sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ charges C1, 2 us settling
xplocp   c1top   lob     v_lo    vdd  sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ carries v_hi at cold, low overdrive
xplovn   vctrl   sel_lo  v_lo    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ charges C2
xplovp   vctrl   lob     v_lo    vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ charges C2 near the top of the window
xpmidcn  c1top   sel_mid v_mid   vss  sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ charges C1, 2 us settling
xpmidcp  c1top   midb    v_mid   vdd  sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ carries v_hi at cold, low overdrive
xpmidvn  vctrl   sel_mid v_mid   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ charges C2
xpmidvp  vctrl   midb    v_mid   vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ charges C2 near the top of the window
xphicn   c1top   sel_hi  v_hi    vss  sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ charges C1, 2 us settling
xphicp   c1top   hib     v_hi    vdd  sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ carries v_hi at cold, low overdrive
xphivn   vctrl   sel_hi  v_hi    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ charges C2
xphivp   vctrl   hib     v_hi    vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ charges C2 near the top of the window

* ---------------------------------------------------------------- wire estimates
cw_vctrl      vctrl      vss 5f
cw_rmid       rmid       vss 2f
cw_c1top      c1top      vss 10f
cw_narrow     narrow     vss 1f
cw_narrowb    narrowb    vss 1f
cw_narrowd    narrowd    vss 1f
cw_preset0    preset0    vss 1f
cw_preset1    preset1    vss 1f
cw_preset_en  preset_en  vss 1f
cw_p0b        p0b        vss 0.5f
cw_p1b        p1b        vss 0.5f
cw_v_lo       v_lo       vss 3f
cw_v_mid      v_mid      vss 3f
cw_v_hi       v_hi       vss 3f
cw_lob        lob        vss 1f
cw_sel_lo     sel_lo     vss 1f
cw_midb       midb       vss 1f
cw_sel_mid    sel_mid    vss 1f
cw_hib        hib        vss 1f
cw_sel_hi     sel_hi     vss 1f
cw_lo_stack1  lo_stack1  vss 0.5f
cw_lo_stack2  lo_stack2  vss 0.5f
cw_mid_stack1 mid_stack1 vss 0.5f
cw_hi_stack1  hi_stack1  vss 0.5f
cw_hi_stack2  hi_stack2  vss 0.5f

.ends lf
