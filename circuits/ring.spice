* ------------------------------------------------------------------------
* ring.spice   banded pseudo-differential ring oscillator
* ------------------------------------------------------------------------

.subckt ring vctrl band3 band2 band1 band0 ibn_ring preset_en ck ckb vdd vss

* ---------------------------------------------------------------- V-to-I
xmvi     pd         vctrl      deg        vss  sky130_fd_pr__nfet_01v8_lvt w=80   l=0.5  as=23.2   ad=23.2   ps=160.58 pd=160.58  $ wide lvt, linear down to 0.5 V
xrdeg1   deg        vss        vss  sky130_fd_pr__res_high_po w=0.69 l=39.5                                               $ one of four in parallel, sets K_vco
xrdeg2   deg        vss        vss  sky130_fd_pr__res_high_po w=0.69 l=39.5                                               $ one of four in parallel, sets K_vco
xrdeg3   deg        vss        vss  sky130_fd_pr__res_high_po w=0.69 l=39.5                                               $ one of four in parallel, sets K_vco
xrdeg4   deg        vss        vss  sky130_fd_pr__res_high_po w=0.69 l=39.5                                               $ one of four in parallel, sets K_vco

* ---------------------------------------------------------------- floor
* The floor copies follow a wide ibn_ring diode that runs in weak inversion. Its gate
* voltage falls with temperature faster than the copies' own, which cancels most of the
* ring's speed-up with temperature, so a band chosen cold still locks hot.
xmbias   ibn_ring   ibn_ring   vss        vss  sky130_fd_pr__nfet_01v8     w=100  l=1    as=29     ad=29     ps=200.58 pd=200.58  $ weak inversion at 20 uA, sets the floor's temperature slope
xmfb1    pd         floor_gate degb       vss  sky130_fd_pr__nfet_01v8_lvt w=80   l=0.5  as=23.2   ad=23.2   ps=160.58 pd=160.58  $ copy of xmvi on the filtered gate line
xmfb2    pd         floor_gate degb       vss  sky130_fd_pr__nfet_01v8_lvt w=80   l=0.5  as=23.2   ad=23.2   ps=160.58 pd=160.58  $ copy of xmvi on the filtered gate line
xmfb3    pd         floor_gate degb       vss  sky130_fd_pr__nfet_01v8_lvt w=80   l=0.5  as=23.2   ad=23.2   ps=160.58 pd=160.58  $ copy of xmvi on the filtered gate line
xmfb4    pd         floor_gate degb       vss  sky130_fd_pr__nfet_01v8_lvt w=80   l=0.5  as=23.2   ad=23.2   ps=160.58 pd=160.58  $ copy of xmvi on the filtered gate line
xmfb5    pd         floor_gate degb       vss  sky130_fd_pr__nfet_01v8_lvt w=80   l=0.5  as=23.2   ad=23.2   ps=160.58 pd=160.58  $ copy of xmvi on the filtered gate line
xmfb6    pd         floor_gate degb       vss  sky130_fd_pr__nfet_01v8_lvt w=80   l=0.5  as=23.2   ad=23.2   ps=160.58 pd=160.58  $ copy of xmvi on the filtered gate line
xrfb1    degb       vss        vss  sky130_fd_pr__res_high_po w=0.69 l=10                                                 $ same type and width as xrdeg
xrfb2    degb       vss        vss  sky130_fd_pr__res_high_po w=0.69 l=10                                                 $ same type and width as xrdeg
xrfb3    degb       vss        vss  sky130_fd_pr__res_high_po w=0.69 l=10                                                 $ same type and width as xrdeg
xrfb4    degb       vss        vss  sky130_fd_pr__res_high_po w=0.69 l=10                                                 $ same type and width as xrdeg
xrfb5    degb       vss        vss  sky130_fd_pr__res_high_po w=0.69 l=10                                                 $ same type and width as xrdeg
xrfb6    degb       vss        vss  sky130_fd_pr__res_high_po w=0.69 l=10                                                 $ same type and width as xrdeg
xrfb7    degb       vss        vss  sky130_fd_pr__res_high_po w=0.69 l=10                                                 $ same type and width as xrdeg
xrfb8    degb       vss        vss  sky130_fd_pr__res_high_po w=0.69 l=10                                                 $ same type and width as xrdeg
xrfb9    degb       vss        vss  sky130_fd_pr__res_high_po w=0.69 l=10                                                 $ same type and width as xrdeg
xrfb10   degb       vss        vss  sky130_fd_pr__res_high_po w=0.69 l=10                                                 $ same type and width as xrdeg
xrfb11   degb       vss        vss  sky130_fd_pr__res_high_po w=0.69 l=10                                                 $ same type and width as xrdeg
xrfb12   degb       vss        vss  sky130_fd_pr__res_high_po w=0.69 l=10                                                 $ same type and width as xrdeg
xrfb13   degb       vss        vss  sky130_fd_pr__res_high_po w=0.69 l=10                                                 $ same type and width as xrdeg
xrfb14   degb       vss        vss  sky130_fd_pr__res_high_po w=0.69 l=10                                                 $ same type and width as xrdeg
xrfb15   degb       vss        vss  sky130_fd_pr__res_high_po w=0.69 l=10                                                 $ same type and width as xrdeg
xrfb16   degb       vss        vss  sky130_fd_pr__res_high_po w=0.69 l=10                                                 $ same type and width as xrdeg
xrfb17   degb       vss        vss  sky130_fd_pr__res_high_po w=0.69 l=10                                                 $ same type and width as xrdeg
xrfb18   degb       vss        vss  sky130_fd_pr__res_high_po w=0.69 l=10                                                 $ same type and width as xrdeg
xrfb19   degb       vss        vss  sky130_fd_pr__res_high_po w=0.69 l=10                                                 $ same type and width as xrdeg
xrfb20   degb       vss        vss  sky130_fd_pr__res_high_po w=0.69 l=10                                                 $ same type and width as xrdeg
xrfb21   degb       vss        vss  sky130_fd_pr__res_high_po w=0.69 l=10                                                 $ same type and width as xrdeg
xrfb22   degb       vss        vss  sky130_fd_pr__res_high_po w=0.69 l=10                                                 $ same type and width as xrdeg
xrfb23   degb       vss        vss  sky130_fd_pr__res_high_po w=0.69 l=10                                                 $ same type and width as xrdeg
xrfb24   degb       vss        vss  sky130_fd_pr__res_high_po w=0.69 l=10                                                 $ same type and width as xrdeg

* floor gate filter
* The floor has 14.6 times the V-to-I stage's transconductance, so the bias generator's
* noise on ibn_ring is low-passed near 20 kHz before it reaches the copies. The filter
* settles over tens of microseconds, so xnbypass shorts its resistor while preset_en is
* high, and the floor has settled before the first band count.
xrfloor  ibn_ring   floor_gate vss  sky130_fd_pr__res_high_po w=0.35 l=199                                                $ 0.2 Mohm, res_xhigh_po is noiseless in .noise
xcfloor  floor_gate vss        sky130_fd_pr__cap_mim_m3_1 w=70   l=70                                                      $ 9.8 pF, placed over xmcfloor
xmcfloor vss        floor_gate vss        vss  sky130_fd_pr__nfet_01v8     w=600  l=8    as=174    ad=174    ps=1200.6 pd=1200.6  $ gate capacitor, about 20 pF at the floor's gate voltage
xnbypass ibn_ring   preset_en  floor_gate vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 as=0.58   ad=0.58   ps=4.58   pd=4.58    $ small, its charge moves the floor little at the fall of preset_en

* PMOS mirror
xmpd     pd         pd         vdd        vdd  sky130_fd_pr__pfet_01v8     w=300  l=1    as=87     ad=87     ps=600.58 pd=600.58  $ 15 units of 20 um, long so vdd moves the copies little

* ---------------------------------------------------------------- band current steps
* Each band bit also turns off PMOS copies in proportion to its capacitor weight, so the
* ring current falls by a fixed share a band. The current steps grow with the band while
* the capacitor steps shrink, which keeps the frequency steps near even, and the share is
* a ratio of like devices, so it holds at cap_low, where the MIM bands are small.
xmpt     nt         pd         vdd        vdd  sky130_fd_pr__pfet_01v8     w=300  l=1    as=87     ad=87     ps=600.58 pd=600.58  $ 15 units, always on
xmpc0    pc0        pd         vdd        vdd  sky130_fd_pr__pfet_01v8     w=20   l=1    as=5.8    ad=5.8    ps=40.58  pd=40.58   $ 1 unit
xmps0    nt         band0      pc0        vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 as=0.58   ad=0.58   ps=4.58   pd=4.58    $ off with band0, drain side so its drop costs no current
xmpc1    pc1        pd         vdd        vdd  sky130_fd_pr__pfet_01v8     w=40   l=1    as=11.6   ad=11.6   ps=80.58  pd=80.58   $ 2 units
xmps1    nt         band1      pc1        vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 as=1.16   ad=1.16   ps=8.58   pd=8.58    $ off with band1, drain side so its drop costs no current
xmpc2    pc2        pd         vdd        vdd  sky130_fd_pr__pfet_01v8     w=80   l=1    as=23.2   ad=23.2   ps=160.58 pd=160.58  $ 4 units
xmps2    nt         band2      pc2        vdd  sky130_fd_pr__pfet_01v8     w=8    l=0.15 as=2.32   ad=2.32   ps=16.58  pd=16.58   $ off with band2, drain side so its drop costs no current
xmpc3    pc3        pd         vdd        vdd  sky130_fd_pr__pfet_01v8     w=160  l=1    as=46.4   ad=46.4   ps=320.58 pd=320.58  $ 8 units
xmps3    nt         band3      pc3        vdd  sky130_fd_pr__pfet_01v8     w=16   l=0.15 as=4.64   ad=4.64   ps=32.58  pd=32.58   $ off with band3, drain side so its drop costs no current
xmnt     nt         nt         vss        vss  sky130_fd_pr__nfet_01v8     w=144  l=2.5  as=41.76  ad=41.76  ps=288.58 pd=288.58  $ sink reference, the six sink units copy it at 0.83

* feedforward
* The two mirrors from vctrl to the sink gate, pd and nt, lag the frequency by 5 to 8
* degrees at the wide gear's crossing near 4.7 MHz, which is most of that gear's margin.
* xcff carries the fast part of a vctrl change straight onto nt, and its zero cancels that
* lag. Its 0.95 pF on vctrl is counted in the filter's C2.
xcff     nt         vctrl      sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2                                                   $ 1.0 pF, bottom plate on vctrl; leaves -2.2 to +0.7 degrees

* ---------------------------------------------------------------- ring current sink
xmtu1    vbot       nt         vss        vss  sky130_fd_pr__nfet_01v8     w=20   l=2.5  as=5.8    ad=5.8    ps=40.58  pd=40.58   $ one sixth of the sink, l = 2.5 for low flicker
xmtu2    vbot       nt         vss        vss  sky130_fd_pr__nfet_01v8     w=20   l=2.5  as=5.8    ad=5.8    ps=40.58  pd=40.58   $ one sixth of the sink, l = 2.5 for low flicker
xmtu3    vbot       nt         vss        vss  sky130_fd_pr__nfet_01v8     w=20   l=2.5  as=5.8    ad=5.8    ps=40.58  pd=40.58   $ one sixth of the sink, l = 2.5 for low flicker
xmtu4    vbot       nt         vss        vss  sky130_fd_pr__nfet_01v8     w=20   l=2.5  as=5.8    ad=5.8    ps=40.58  pd=40.58   $ one sixth of the sink, l = 2.5 for low flicker
xmtu5    vbot       nt         vss        vss  sky130_fd_pr__nfet_01v8     w=20   l=2.5  as=5.8    ad=5.8    ps=40.58  pd=40.58   $ one sixth of the sink, l = 2.5 for low flicker
xmtu6    vbot       nt         vss        vss  sky130_fd_pr__nfet_01v8     w=20   l=2.5  as=5.8    ad=5.8    ps=40.58  pd=40.58   $ one sixth of the sink, l = 2.5 for low flicker
xcbot    vdd        vbot       sky130_fd_pr__cap_mim_m3_1 w=20   l=20                                                      $ 0.8 pF, holds the ring supply over a cycle

* ---------------------------------------------------------------- start-up kick
* The two rings moved together see the coupling inverters as diode loads, with a stage
* gain near 2.5, so they can sit balanced after power-up. Each rising edge of preset_en
* pulls a1 up for the delay of three slow inverters, which leaves a1 high and b1 low when
* it lets go. The sequencer raises preset_en after reset, once the bias has started.
xpdly1   late1      preset_en  vdd        vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=1    as=0.122  ad=0.122  ps=1.42   pd=1.42    $ long, sets the kick to 1 to 2 ns
xndly1   late1      preset_en  vss        vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1    as=0.122  ad=0.122  ps=1.42   pd=1.42    $ long, sets the kick to 1 to 2 ns
xpdly2   late2      late1      vdd        vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=1    as=0.122  ad=0.122  ps=1.42   pd=1.42    $ long, sets the kick to 1 to 2 ns
xndly2   late2      late1      vss        vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1    as=0.122  ad=0.122  ps=1.42   pd=1.42    $ long, sets the kick to 1 to 2 ns
xpdly3   late_b     late2      vdd        vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=1    as=0.122  ad=0.122  ps=1.42   pd=1.42    $ long, sets the kick to 1 to 2 ns
xndly3   late_b     late2      vss        vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1    as=0.122  ad=0.122  ps=1.42   pd=1.42    $ long, sets the kick to 1 to 2 ns
xpnand1  kick_b     preset_en  vdd        vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 as=0.29   ad=0.29   ps=2.58   pd=2.58    $ low only while both inputs are high
xpnand2  kick_b     late_b     vdd        vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 as=0.29   ad=0.29   ps=2.58   pd=2.58    $ low only while both inputs are high
xnnand1  kick_b     preset_en  kick_mid   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 as=0.29   ad=0.29   ps=2.58   pd=2.58    $ stack, low only while both inputs are high
xnnand2  kick_mid   late_b     vss        vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 as=0.29   ad=0.29   ps=2.58   pd=2.58    $ stack, low only while both inputs are high
xpkick   a1         kick_b     vdd        vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 as=0.58   ad=0.58   ps=4.58   pd=4.58    $ beats the starved NMOS that pull a1 down
xpkickb  b1         vdd        vdd        vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 as=0.58   ad=0.58   ps=4.58   pd=4.58    $ always off, gives b1 the load that xpkick gives a1

* ---------------------------------------------------------------- ring core
xna1   a1       a3       vbot vss sky130_fd_pr__nfet_01v8_lvt w=2    l=0.3  as=0.58  ad=0.58  ps=4.58  pd=4.58   $ lvt at 2x Lmin for flicker
xpa1   a1       a3       vdd  vdd sky130_fd_pr__pfet_01v8     w=10   l=0.15 as=2.9   ad=2.9   ps=20.58 pd=20.58  $ Lmin, the slow PMOS sets the speed
xna2   a2       a1       vbot vss sky130_fd_pr__nfet_01v8_lvt w=2    l=0.3  as=0.58  ad=0.58  ps=4.58  pd=4.58   $ lvt at 2x Lmin for flicker
xpa2   a2       a1       vdd  vdd sky130_fd_pr__pfet_01v8     w=10   l=0.15 as=2.9   ad=2.9   ps=20.58 pd=20.58  $ Lmin, the slow PMOS sets the speed
xna3   a3       a2       vbot vss sky130_fd_pr__nfet_01v8_lvt w=2    l=0.3  as=0.58  ad=0.58  ps=4.58  pd=4.58   $ lvt at 2x Lmin for flicker
xpa3   a3       a2       vdd  vdd sky130_fd_pr__pfet_01v8     w=10   l=0.15 as=2.9   ad=2.9   ps=20.58 pd=20.58  $ Lmin, the slow PMOS sets the speed
xnb1   b1       b3       vbot vss sky130_fd_pr__nfet_01v8_lvt w=2    l=0.3  as=0.58  ad=0.58  ps=4.58  pd=4.58   $ lvt at 2x Lmin for flicker
xpb1   b1       b3       vdd  vdd sky130_fd_pr__pfet_01v8     w=10   l=0.15 as=2.9   ad=2.9   ps=20.58 pd=20.58  $ Lmin, the slow PMOS sets the speed
xnb2   b2       b1       vbot vss sky130_fd_pr__nfet_01v8_lvt w=2    l=0.3  as=0.58  ad=0.58  ps=4.58  pd=4.58   $ lvt at 2x Lmin for flicker
xpb2   b2       b1       vdd  vdd sky130_fd_pr__pfet_01v8     w=10   l=0.15 as=2.9   ad=2.9   ps=20.58 pd=20.58  $ Lmin, the slow PMOS sets the speed
xnb3   b3       b2       vbot vss sky130_fd_pr__nfet_01v8_lvt w=2    l=0.3  as=0.58  ad=0.58  ps=4.58  pd=4.58   $ lvt at 2x Lmin for flicker
xpb3   b3       b2       vdd  vdd sky130_fd_pr__pfet_01v8     w=10   l=0.15 as=2.9   ad=2.9   ps=20.58 pd=20.58  $ Lmin, the slow PMOS sets the speed

* coupling inverters
xnlb1  b1       a1       vbot vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.3  as=0.244 ad=0.244 ps=2.26  pd=2.26   $ 0.4x main, couples without latching
xplb1  b1       a1       vdd  vdd sky130_fd_pr__pfet_01v8     w=4    l=0.15 as=1.16  ad=1.16  ps=8.58  pd=8.58   $ 0.4x main, couples without latching
xnla1  a1       b1       vbot vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.3  as=0.244 ad=0.244 ps=2.26  pd=2.26   $ 0.4x main, couples without latching
xpla1  a1       b1       vdd  vdd sky130_fd_pr__pfet_01v8     w=4    l=0.15 as=1.16  ad=1.16  ps=8.58  pd=8.58   $ 0.4x main, couples without latching
xnlb2  b2       a2       vbot vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.3  as=0.244 ad=0.244 ps=2.26  pd=2.26   $ 0.4x main, couples without latching
xplb2  b2       a2       vdd  vdd sky130_fd_pr__pfet_01v8     w=4    l=0.15 as=1.16  ad=1.16  ps=8.58  pd=8.58   $ 0.4x main, couples without latching
xnla2  a2       b2       vbot vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.3  as=0.244 ad=0.244 ps=2.26  pd=2.26   $ 0.4x main, couples without latching
xpla2  a2       b2       vdd  vdd sky130_fd_pr__pfet_01v8     w=4    l=0.15 as=1.16  ad=1.16  ps=8.58  pd=8.58   $ 0.4x main, couples without latching
xnlb3  b3       a3       vbot vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.3  as=0.244 ad=0.244 ps=2.26  pd=2.26   $ 0.4x main, couples without latching
xplb3  b3       a3       vdd  vdd sky130_fd_pr__pfet_01v8     w=4    l=0.15 as=1.16  ad=1.16  ps=8.58  pd=8.58   $ 0.4x main, couples without latching
xnla3  a3       b3       vbot vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.3  as=0.244 ad=0.244 ps=2.26  pd=2.26   $ 0.4x main, couples without latching
xpla3  a3       b3       vdd  vdd sky130_fd_pr__pfet_01v8     w=4    l=0.15 as=1.16  ad=1.16  ps=8.58  pd=8.58   $ 0.4x main, couples without latching

* ---------------------------------------------------------------- band capacitors
* Each weight is built of whole unit capacitors, so the MIM edge term scales with the
* weight and the bands stay binary at cap_low and cap_high.
xca1_0_0  a1  sa1_0  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 1 of 1, 3.2 fF
xsa1_0     sa1_0  band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 as=0.145  ad=0.145  ps=1.58   pd=1.58    $ scaled with its weight, R*C near 12 ps
xca1_1_0  a1  sa1_1  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 1 of 2, 3.2 fF
xca1_1_1  a1  sa1_1  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 2 of 2, 3.2 fF
xsa1_1     sa1_1  band1 vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 as=0.29   ad=0.29   ps=2.58   pd=2.58    $ scaled with its weight, R*C near 12 ps
xca1_2_0  a1  sa1_2  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 1 of 4, 3.2 fF
xca1_2_1  a1  sa1_2  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 2 of 4, 3.2 fF
xca1_2_2  a1  sa1_2  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 3 of 4, 3.2 fF
xca1_2_3  a1  sa1_2  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 4 of 4, 3.2 fF
xsa1_2     sa1_2  band2 vss vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 as=0.58   ad=0.58   ps=4.58   pd=4.58    $ scaled with its weight, R*C near 12 ps
xca1_3_0  a1  sa1_3  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 1 of 8, 3.2 fF
xca1_3_1  a1  sa1_3  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 2 of 8, 3.2 fF
xca1_3_2  a1  sa1_3  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 3 of 8, 3.2 fF
xca1_3_3  a1  sa1_3  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 4 of 8, 3.2 fF
xca1_3_4  a1  sa1_3  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 5 of 8, 3.2 fF
xca1_3_5  a1  sa1_3  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 6 of 8, 3.2 fF
xca1_3_6  a1  sa1_3  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 7 of 8, 3.2 fF
xca1_3_7  a1  sa1_3  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 8 of 8, 3.2 fF
xsa1_3     sa1_3  band3 vss vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 as=1.16   ad=1.16   ps=8.58   pd=8.58    $ scaled with its weight, R*C near 12 ps
xca2_0_0  a2  sa2_0  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 1 of 1, 3.2 fF
xsa2_0     sa2_0  band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 as=0.145  ad=0.145  ps=1.58   pd=1.58    $ scaled with its weight, R*C near 12 ps
xca2_1_0  a2  sa2_1  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 1 of 2, 3.2 fF
xca2_1_1  a2  sa2_1  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 2 of 2, 3.2 fF
xsa2_1     sa2_1  band1 vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 as=0.29   ad=0.29   ps=2.58   pd=2.58    $ scaled with its weight, R*C near 12 ps
xca2_2_0  a2  sa2_2  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 1 of 4, 3.2 fF
xca2_2_1  a2  sa2_2  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 2 of 4, 3.2 fF
xca2_2_2  a2  sa2_2  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 3 of 4, 3.2 fF
xca2_2_3  a2  sa2_2  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 4 of 4, 3.2 fF
xsa2_2     sa2_2  band2 vss vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 as=0.58   ad=0.58   ps=4.58   pd=4.58    $ scaled with its weight, R*C near 12 ps
xca2_3_0  a2  sa2_3  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 1 of 8, 3.2 fF
xca2_3_1  a2  sa2_3  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 2 of 8, 3.2 fF
xca2_3_2  a2  sa2_3  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 3 of 8, 3.2 fF
xca2_3_3  a2  sa2_3  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 4 of 8, 3.2 fF
xca2_3_4  a2  sa2_3  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 5 of 8, 3.2 fF
xca2_3_5  a2  sa2_3  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 6 of 8, 3.2 fF
xca2_3_6  a2  sa2_3  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 7 of 8, 3.2 fF
xca2_3_7  a2  sa2_3  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 8 of 8, 3.2 fF
xsa2_3     sa2_3  band3 vss vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 as=1.16   ad=1.16   ps=8.58   pd=8.58    $ scaled with its weight, R*C near 12 ps
xca3_0_0  a3  sa3_0  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 1 of 1, 3.2 fF
xsa3_0     sa3_0  band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 as=0.145  ad=0.145  ps=1.58   pd=1.58    $ scaled with its weight, R*C near 12 ps
xca3_1_0  a3  sa3_1  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 1 of 2, 3.2 fF
xca3_1_1  a3  sa3_1  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 2 of 2, 3.2 fF
xsa3_1     sa3_1  band1 vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 as=0.29   ad=0.29   ps=2.58   pd=2.58    $ scaled with its weight, R*C near 12 ps
xca3_2_0  a3  sa3_2  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 1 of 4, 3.2 fF
xca3_2_1  a3  sa3_2  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 2 of 4, 3.2 fF
xca3_2_2  a3  sa3_2  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 3 of 4, 3.2 fF
xca3_2_3  a3  sa3_2  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 4 of 4, 3.2 fF
xsa3_2     sa3_2  band2 vss vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 as=0.58   ad=0.58   ps=4.58   pd=4.58    $ scaled with its weight, R*C near 12 ps
xca3_3_0  a3  sa3_3  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 1 of 8, 3.2 fF
xca3_3_1  a3  sa3_3  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 2 of 8, 3.2 fF
xca3_3_2  a3  sa3_3  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 3 of 8, 3.2 fF
xca3_3_3  a3  sa3_3  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 4 of 8, 3.2 fF
xca3_3_4  a3  sa3_3  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 5 of 8, 3.2 fF
xca3_3_5  a3  sa3_3  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 6 of 8, 3.2 fF
xca3_3_6  a3  sa3_3  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 7 of 8, 3.2 fF
xca3_3_7  a3  sa3_3  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 8 of 8, 3.2 fF
xsa3_3     sa3_3  band3 vss vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 as=1.16   ad=1.16   ps=8.58   pd=8.58    $ scaled with its weight, R*C near 12 ps
xcb1_0_0  b1  sb1_0  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 1 of 1, 3.2 fF
xsb1_0     sb1_0  band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 as=0.145  ad=0.145  ps=1.58   pd=1.58    $ scaled with its weight, R*C near 12 ps
xcb1_1_0  b1  sb1_1  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 1 of 2, 3.2 fF
xcb1_1_1  b1  sb1_1  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 2 of 2, 3.2 fF
xsb1_1     sb1_1  band1 vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 as=0.29   ad=0.29   ps=2.58   pd=2.58    $ scaled with its weight, R*C near 12 ps
xcb1_2_0  b1  sb1_2  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 1 of 4, 3.2 fF
xcb1_2_1  b1  sb1_2  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 2 of 4, 3.2 fF
xcb1_2_2  b1  sb1_2  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 3 of 4, 3.2 fF
xcb1_2_3  b1  sb1_2  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 4 of 4, 3.2 fF
xsb1_2     sb1_2  band2 vss vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 as=0.58   ad=0.58   ps=4.58   pd=4.58    $ scaled with its weight, R*C near 12 ps
xcb1_3_0  b1  sb1_3  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 1 of 8, 3.2 fF
xcb1_3_1  b1  sb1_3  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 2 of 8, 3.2 fF
xcb1_3_2  b1  sb1_3  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 3 of 8, 3.2 fF
xcb1_3_3  b1  sb1_3  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 4 of 8, 3.2 fF
xcb1_3_4  b1  sb1_3  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 5 of 8, 3.2 fF
xcb1_3_5  b1  sb1_3  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 6 of 8, 3.2 fF
xcb1_3_6  b1  sb1_3  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 7 of 8, 3.2 fF
xcb1_3_7  b1  sb1_3  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 8 of 8, 3.2 fF
xsb1_3     sb1_3  band3 vss vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 as=1.16   ad=1.16   ps=8.58   pd=8.58    $ scaled with its weight, R*C near 12 ps
xcb2_0_0  b2  sb2_0  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 1 of 1, 3.2 fF
xsb2_0     sb2_0  band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 as=0.145  ad=0.145  ps=1.58   pd=1.58    $ scaled with its weight, R*C near 12 ps
xcb2_1_0  b2  sb2_1  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 1 of 2, 3.2 fF
xcb2_1_1  b2  sb2_1  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 2 of 2, 3.2 fF
xsb2_1     sb2_1  band1 vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 as=0.29   ad=0.29   ps=2.58   pd=2.58    $ scaled with its weight, R*C near 12 ps
xcb2_2_0  b2  sb2_2  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 1 of 4, 3.2 fF
xcb2_2_1  b2  sb2_2  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 2 of 4, 3.2 fF
xcb2_2_2  b2  sb2_2  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 3 of 4, 3.2 fF
xcb2_2_3  b2  sb2_2  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 4 of 4, 3.2 fF
xsb2_2     sb2_2  band2 vss vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 as=0.58   ad=0.58   ps=4.58   pd=4.58    $ scaled with its weight, R*C near 12 ps
xcb2_3_0  b2  sb2_3  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 1 of 8, 3.2 fF
xcb2_3_1  b2  sb2_3  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 2 of 8, 3.2 fF
xcb2_3_2  b2  sb2_3  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 3 of 8, 3.2 fF
xcb2_3_3  b2  sb2_3  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 4 of 8, 3.2 fF
xcb2_3_4  b2  sb2_3  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 5 of 8, 3.2 fF
xcb2_3_5  b2  sb2_3  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 6 of 8, 3.2 fF
xcb2_3_6  b2  sb2_3  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 7 of 8, 3.2 fF
xcb2_3_7  b2  sb2_3  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 8 of 8, 3.2 fF
xsb2_3     sb2_3  band3 vss vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 as=1.16   ad=1.16   ps=8.58   pd=8.58    $ scaled with its weight, R*C near 12 ps
xcb3_0_0  b3  sb3_0  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 1 of 1, 3.2 fF
xsb3_0     sb3_0  band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 as=0.145  ad=0.145  ps=1.58   pd=1.58    $ scaled with its weight, R*C near 12 ps
xcb3_1_0  b3  sb3_1  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 1 of 2, 3.2 fF
xcb3_1_1  b3  sb3_1  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 2 of 2, 3.2 fF
xsb3_1     sb3_1  band1 vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 as=0.29   ad=0.29   ps=2.58   pd=2.58    $ scaled with its weight, R*C near 12 ps
xcb3_2_0  b3  sb3_2  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 1 of 4, 3.2 fF
xcb3_2_1  b3  sb3_2  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 2 of 4, 3.2 fF
xcb3_2_2  b3  sb3_2  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 3 of 4, 3.2 fF
xcb3_2_3  b3  sb3_2  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 4 of 4, 3.2 fF
xsb3_2     sb3_2  band2 vss vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 as=0.58   ad=0.58   ps=4.58   pd=4.58    $ scaled with its weight, R*C near 12 ps
xcb3_3_0  b3  sb3_3  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 1 of 8, 3.2 fF
xcb3_3_1  b3  sb3_3  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 2 of 8, 3.2 fF
xcb3_3_2  b3  sb3_3  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 3 of 8, 3.2 fF
xcb3_3_3  b3  sb3_3  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 4 of 8, 3.2 fF
xcb3_3_4  b3  sb3_3  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 5 of 8, 3.2 fF
xcb3_3_5  b3  sb3_3  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 6 of 8, 3.2 fF
xcb3_3_6  b3  sb3_3  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 7 of 8, 3.2 fF
xcb3_3_7  b3  sb3_3  sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115                                     $ unit 8 of 8, 3.2 fF
xsb3_3     sb3_3  band3 vss vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 as=1.16   ad=1.16   ps=8.58   pd=8.58    $ scaled with its weight, R*C near 12 ps

* ---------------------------------------------------------------- level restore
* The ring swings between vbot and vdd. Each restored edge is started by a rising ring node,
* so x and y keep the ring's symmetry whatever the swing.
xnx    x        a3       vss  vss sky130_fd_pr__nfet_01v8     w=3    l=0.15 as=0.87  ad=0.87  ps=6.58  pd=6.58   $ regular Vt, so it is off at vbot
xny    y        b3       vss  vss sky130_fd_pr__nfet_01v8     w=3    l=0.15 as=0.87  ad=0.87  ps=6.58  pd=6.58   $ regular Vt, so it is off at vbot
xpx    x        y        vdd  vdd sky130_fd_pr__pfet_01v8     w=1.5  l=0.15 as=0.435 ad=0.435 ps=3.58  pd=3.58   $ weak, the NMOS wins the contention
xpy    y        x        vdd  vdd sky130_fd_pr__pfet_01v8     w=1.5  l=0.15 as=0.435 ad=0.435 ps=3.58  pd=3.58   $ weak, the NMOS wins the contention
xnck   ck       y        vss  vss sky130_fd_pr__nfet_01v8     w=2    l=0.15 as=0.58  ad=0.58  ps=4.58  pd=4.58   $ drives the divider and obuf
xpck   ck       y        vdd  vdd sky130_fd_pr__pfet_01v8     w=4    l=0.15 as=1.16  ad=1.16  ps=8.58  pd=8.58   $ drives the divider and obuf
xnckb  ckb      x        vss  vss sky130_fd_pr__nfet_01v8     w=2    l=0.15 as=0.58  ad=0.58  ps=4.58  pd=4.58   $ matches ck
xpckb  ckb      x        vdd  vdd sky130_fd_pr__pfet_01v8     w=4    l=0.15 as=1.16  ad=1.16  ps=8.58  pd=8.58   $ matches ck

* ---------------------------------------------------------------- wire estimates
cw_pc0          pc0        vss 1f
cw_pc1          pc1        vss 1.5f
cw_pc2          pc2        vss 2f
cw_pc3          pc3        vss 3f
cw_vctrl        vctrl      vss 3f
cw_ibn_ring     ibn_ring   vss 3f
cw_pd           pd         vss 8f
cw_nt           nt         vss 10f
cw_deg          deg        vss 2f
cw_degb         degb       vss 5f
cw_floor_gate   floor_gate vss 10f
cw_preset_en    preset_en  vss 3f
cw_late1        late1      vss 0.5f
cw_late2        late2      vss 0.5f
cw_late_b       late_b     vss 1f
cw_kick_b       kick_b     vss 1f
cw_kick_mid     kick_mid   vss 0.5f
cw_vbot         vbot       vss 10f
cw_a1           a1         vss 3f
cw_a2           a2         vss 3f
cw_a3           a3         vss 3f
cw_b1           b1         vss 3f
cw_b2           b2         vss 3f
cw_b3           b3         vss 3f
cw_sa1_0        sa1_0      vss 0.5f
cw_sa1_1        sa1_1      vss 1f
cw_sa1_2        sa1_2      vss 2f
cw_sa1_3        sa1_3      vss 4f
cw_sa2_0        sa2_0      vss 0.5f
cw_sa2_1        sa2_1      vss 1f
cw_sa2_2        sa2_2      vss 2f
cw_sa2_3        sa2_3      vss 4f
cw_sa3_0        sa3_0      vss 0.5f
cw_sa3_1        sa3_1      vss 1f
cw_sa3_2        sa3_2      vss 2f
cw_sa3_3        sa3_3      vss 4f
cw_sb1_0        sb1_0      vss 0.5f
cw_sb1_1        sb1_1      vss 1f
cw_sb1_2        sb1_2      vss 2f
cw_sb1_3        sb1_3      vss 4f
cw_sb2_0        sb2_0      vss 0.5f
cw_sb2_1        sb2_1      vss 1f
cw_sb2_2        sb2_2      vss 2f
cw_sb2_3        sb2_3      vss 4f
cw_sb3_0        sb3_0      vss 0.5f
cw_sb3_1        sb3_1      vss 1f
cw_sb3_2        sb3_2      vss 2f
cw_sb3_3        sb3_3      vss 4f
cw_x            x          vss 1f
cw_y            y          vss 1f
cw_ck           ck         vss 3f
cw_ckb          ckb        vss 3f
cw_band0        band0      vss 5f
cw_band1        band1      vss 5f
cw_band2        band2      vss 5f
cw_band3        band3      vss 5f

.ends ring
