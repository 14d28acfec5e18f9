* ------------------------------------------------------------------------
* window.spice   2.5 ns phase window and result registers
* ------------------------------------------------------------------------

.subckt window up dn ref_in fb ibn_win win rise seq vdd vss

* ---------------------------------------------------------------- input buffers
xri1n ref_n ref_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ second load on the reference pin
xri1p ref_n ref_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ second load on the reference pin
xri2n ref_p ref_n  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives one pass gate
xri2p ref_p ref_n  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives one pass gate
xfi1n fb_n  fb     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ divider output, light load
xfi1p fb_n  fb     vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ divider output, light load
xfi2n fb_p  fb_n   vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives one flip-flop clock pair
xfi2p fb_p  fb_n   vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives one flip-flop clock pair
xuin  up_n  up     vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ fast, starts the edge logic
xuip  up_n  up     vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ fast, starts the edge logic
xdin  dn_n  dn     vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ fast, starts the edge logic
xdip  dn_n  dn     vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ fast, starts the edge logic

* ---------------------------------------------------------------- comparison state

* exactly one of UP and DN
xx1na only_up_n       up        only_up_n_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ steers 30 uA, sharp edge
xx1nb only_up_n_stack dn_n      vss             vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ steers 30 uA, sharp edge
xx1pa only_up_n       up        vdd             vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ steers 30 uA, sharp edge
xx1pb only_up_n       dn_n      vdd             vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ steers 30 uA, sharp edge
xx2na only_dn_n       up_n      only_dn_n_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ steers 30 uA, sharp edge
xx2nb only_dn_n_stack dn        vss             vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ steers 30 uA, sharp edge
xx2pa only_dn_n       up_n      vdd             vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ steers 30 uA, sharp edge
xx2pb only_dn_n       dn        vdd             vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ steers 30 uA, sharp edge
xx3na open            only_up_n open_stack      vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ steers 30 uA, sharp edge
xx3nb open_stack      only_dn_n vss             vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ steers 30 uA, sharp edge
xx3pa open            only_up_n vdd             vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ steers 30 uA, sharp edge
xx3pb open            only_dn_n vdd             vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ steers 30 uA, sharp edge
xx4n  open_b          open      vss             vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ steers 30 uA, sharp edge
xx4p  open_b          open      vdd             vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ steers 30 uA, sharp edge

* either of UP and DN
xa1na idle       up   vss        vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the latch and one inverter
xa1nb idle       dn   vss        vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the latch and one inverter
xa1pa idle       up   idle_stack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives the latch and one inverter
xa1pb idle_stack dn   vdd        vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives the latch and one inverter
xa2n  busy       idle vss        vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the latch and the delay
xa2p  busy       idle vdd        vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives the latch and the delay
* The precharge is turned off at once when a comparison starts and back on
* only after the result latch has closed.
xa3n  busy_delay1    busy        vss            vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, part of the precharge delay
xa3p  busy_delay1    busy        vdd            vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, part of the precharge delay
xa4n  busy_delay2    busy_delay1 vss            vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, part of the precharge delay
xa4p  busy_delay2    busy_delay1 vdd            vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, part of the precharge delay
xa5na charge_b       busy        vss            vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives one inverter
xa5nb charge_b       busy_delay2 vss            vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives one inverter
xa5pa charge_b       busy        charge_b_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, drives one inverter
xa5pb charge_b_stack busy_delay2 vdd            vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, drives one inverter
xa6n  charge_off     charge_b    vss            vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the precharge gate
xa6p  charge_off     charge_b    vdd            vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives the precharge gate

* ---------------------------------------------------------------- bias
xmd ibn_win     ibn_win vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ diode for 10 uA, 0.8 V
xmw tail_window ibn_win vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ three diodes, 30 uA
xmu tail_update ibn_win vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ three diodes, 30 uA

* ---------------------------------------------------------------- window timer
* The timer node is precharged while the detector is idle and discharged by
* 30 uA while exactly one output is high, so it holds its level once both are up.
* It is timed by the bias current into a MIM capacitor rather than by a resistor
* from vdd, because the kit's R and C corners move together and spread RC from
* 0.73 to 1.35 of typical, while the beta-multiplier current holds within 5%.
xpw  timer_window charge_off vdd         vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharges 80 fF within 0.5 ns
xsw  timer_window open       tail_window vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steering switch, low drop at 30 uA
xsw2 vdd          open_b     tail_window vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the steering switch
xcw timer_window vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2 $ sets 2.5 ns with 30 uA
xtwn  late    timer_window vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ strong pull-up, trips above half of vdd
xtwp  late    timer_window vdd vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ strong pull-up, trips above half of vdd
xtw2n in_time late         vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives one latch
xtw2p in_time late         vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, drives one latch
* The result follows the timer during the comparison and holds once UP and DN
* are both low again. The timer itself stops when both are high.
xresultt1n result_store busy         in_time vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static latch
xresultt1p result_store idle         in_time vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static latch
xresulti1n held_b       result_store vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static latch
xresulti1p held_b       result_store vdd     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static latch
xresulti2n held         held_b       vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static latch
xresulti2p held         held_b       vdd     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static latch
xresultt2n result_store idle         held    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static latch
xresultt2p result_store busy         held    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static latch

* ---------------------------------------------------------------- reference edge
* While only DN is high the reference edge is still to come, so the level of a
* delayed reference is inverted to give the edge that will close the comparison.
* The delay outlasts the PFD's own, so a reference edge on its way through the
* PFD is not read twice.
xer ref_p ref_rc vss sky130_fd_pr__res_high_po w=0.35 l=21 $ 1.4 ns with the capacitor below
xec ref_rc vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 1.4 ns with the resistor above
xeln  ref_late_n      ref_rc      vss             vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives one pass gate
xelp  ref_late_n      ref_rc      vdd             vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, drives one pass gate
xe1na ref_ahead       dn          ref_ahead_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ fast, drives two pass gates
xe1nb ref_ahead_stack up_n        vss             vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ fast, drives two pass gates
xe1pa ref_ahead       dn          vdd             vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ fast, drives two pass gates
xe1pb ref_ahead       up_n        vdd             vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ fast, drives two pass gates
xe2n  ref_ahead_b     ref_ahead   vss             vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ fast, drives two pass gates
xe2p  ref_ahead_b     ref_ahead   vdd             vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ fast, drives two pass gates
xe3n  edge            ref_ahead   ref_p           vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one flip-flop input
xe3p  edge            ref_ahead_b ref_p           vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one flip-flop input
xe4n  edge            ref_ahead_b ref_late_n      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one flip-flop input
xe4p  edge            ref_ahead   ref_late_n      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one flip-flop input

* ---------------------------------------------------------------- update timer
* Started by each rising fb edge and cleared by its own output, it gives one
* short update pulse 3.5 ns later and is ready again well before the next edge.
* It copies the window timer rather than using a gate chain, whose delay spreads
* two to one over the corners, so the update stays clear of the window's edge.
xtimingt1n  timing_master          fb_n            vdd                    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xtimingt1p  timing_master          fb_p            vdd                    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xtimingg1na timing_master_b        timing_master   timing_master_b_stack  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xtimingg1nb timing_master_b_stack  update_b        vss                    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xtimingg1pa timing_master_b        timing_master   vdd                    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xtimingg1pb timing_master_b        update_b        vdd                    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xtimingg3na timing_master_fb       timing_master_b vss                    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xtimingg3nb timing_master_fb       update          vss                    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xtimingg3pa timing_master_fb       timing_master_b timing_master_fb_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, internal node
xtimingg3pb timing_master_fb_stack update          vdd                    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, internal node
xtimingt2n  timing_master          fb_p            timing_master_fb       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xtimingt2p  timing_master          fb_n            timing_master_fb       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xtimingt3n  timing_slave           fb_p            timing_master_b        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xtimingt3p  timing_slave           fb_n            timing_master_b        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xtimingg2na timing                 timing_slave    vss                    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xtimingg2nb timing                 update          vss                    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xtimingg2pa timing                 timing_slave    timing_stack           vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, internal node
xtimingg2pb timing_stack           update          vdd                    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, internal node
xtimingi2n  timing_slave_fb        timing          vss                    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xtimingi2p  timing_slave_fb        timing          vdd                    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xtimingt4n  timing_slave           fb_n            timing_slave_fb        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xtimingt4p  timing_slave           fb_p            timing_slave_fb        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xft2n       timing_b               timing          vss                    vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the steering switch
xft2p       timing_b               timing          vdd                    vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives the steering switch
xpu         timer_update           timing          vdd                    vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ precharges 80 fF within 0.5 ns
xsu         timer_update           timing          tail_update            vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ steering switch, low drop at 30 uA
xsu2        vdd                    timing_b        tail_update            vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ matches the steering switch
xcu timer_update vss sky130_fd_pr__cap_mim_m3_1 w=6.75 l=6.75 $ sets 3.5 ns with 30 uA
xtun  update_n timer_update vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches the window threshold
xtup  update_n timer_update vdd vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches the window threshold
xtu2n update_b update_n     vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives four flip-flop clocks
xtu2p update_b update_n     vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives four flip-flop clocks
xtu3n update   update_b     vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives four flip-flop clocks
xtu3p update   update_b     vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives four flip-flop clocks

* ---------------------------------------------------------------- result registers
* A comparison still open with only DN high at the update is reported out,
* because by then more than the window has passed since its fb edge.
xvd1na1      verdict_b               up               verdict_b_nstack        vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ one stage from UP, for setup before the update
xvd1na2      verdict_b               dn_n             verdict_b_nstack        vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ one stage from UP, for setup before the update
xvd1nb       verdict_b_nstack        held             vss                     vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ one stage from UP, for setup before the update
xvd1pa1      verdict_b               up               verdict_b_pstack        vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ one stage from UP, for setup before the update
xvd1pa2      verdict_b_pstack        dn_n             vdd                     vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ one stage from UP, for setup before the update
xvd1pb       verdict_b               held             vdd                     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ one stage from UP, for setup before the update
xvd2n        verdict                 verdict_b        vss                     vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ fast, one flip-flop input
xvd2p        verdict                 verdict_b        vdd                     vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ fast, one flip-flop input
xverdictt1n  verdict_master          update_b         verdict                 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xverdictt1p  verdict_master          update           verdict                 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xverdictg1na verdict_master_b        verdict_master   verdict_master_b_stack  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xverdictg1nb verdict_master_b_stack  vdd              vss                     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xverdictg1pa verdict_master_b        verdict_master   vdd                     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xverdictg1pb verdict_master_b        vdd              vdd                     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xverdictg3na verdict_master_fb       verdict_master_b vss                     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xverdictg3nb verdict_master_fb       vss              vss                     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xverdictg3pa verdict_master_fb       verdict_master_b verdict_master_fb_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, internal node
xverdictg3pb verdict_master_fb_stack vss              vdd                     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, internal node
xverdictt2n  verdict_master          update           verdict_master_fb       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xverdictt2p  verdict_master          update_b         verdict_master_fb       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xverdictt3n  verdict_slave           update           verdict_master_b        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xverdictt3p  verdict_slave           update_b         verdict_master_b        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xverdictg2na win                     verdict_slave    vss                     vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ output, drives a kit buffer and wire
xverdictg2nb win                     vss              vss                     vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ output, drives a kit buffer and wire
xverdictg2pa win                     verdict_slave    win_stack               vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ output, drives a kit buffer and wire
xverdictg2pb win_stack               vss              vdd                     vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ output, drives a kit buffer and wire
xverdicti2n  verdict_slave_fb        win              vss                     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xverdicti2p  verdict_slave_fb        win              vdd                     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xverdictt4n  verdict_slave           update_b         verdict_slave_fb        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xverdictt4p  verdict_slave           update           verdict_slave_fb        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xedget1n     edge_master             update_b         edge                    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xedget1p     edge_master             update           edge                    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xedgeg1na    edge_master_b           edge_master      edge_master_b_stack     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xedgeg1nb    edge_master_b_stack     vdd              vss                     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xedgeg1pa    edge_master_b           edge_master      vdd                     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xedgeg1pb    edge_master_b           vdd              vdd                     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xedgeg3na    edge_master_fb          edge_master_b    vss                     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xedgeg3nb    edge_master_fb          vss              vss                     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xedgeg3pa    edge_master_fb          edge_master_b    edge_master_fb_stack    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, internal node
xedgeg3pb    edge_master_fb_stack    vss              vdd                     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, internal node
xedget2n     edge_master             update           edge_master_fb          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xedget2p     edge_master             update_b         edge_master_fb          vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xedget3n     edge_slave              update           edge_master_b           vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xedget3p     edge_slave              update_b         edge_master_b           vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xedgeg2na    rise                    edge_slave       vss                     vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ output, drives a kit buffer and wire
xedgeg2nb    rise                    vss              vss                     vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ output, drives a kit buffer and wire
xedgeg2pa    rise                    edge_slave       rise_stack              vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ output, drives a kit buffer and wire
xedgeg2pb    rise_stack              vss              vdd                     vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ output, drives a kit buffer and wire
xedgei2n     edge_slave_fb           rise             vss                     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xedgei2p     edge_slave_fb           rise             vdd                     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xedget4n     edge_slave              update_b         edge_slave_fb           vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xedget4p     edge_slave              update           edge_slave_fb           vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xtogglet1n   toggle_master           update_b         seq_b                   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xtogglet1p   toggle_master           update           seq_b                   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xtoggleg1na  toggle_master_b         toggle_master    toggle_master_b_stack   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xtoggleg1nb  toggle_master_b_stack   vdd              vss                     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xtoggleg1pa  toggle_master_b         toggle_master    vdd                     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xtoggleg1pb  toggle_master_b         vdd              vdd                     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xtoggleg3na  toggle_master_fb        toggle_master_b  vss                     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xtoggleg3nb  toggle_master_fb        vss              vss                     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xtoggleg3pa  toggle_master_fb        toggle_master_b  toggle_master_fb_stack  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, internal node
xtoggleg3pb  toggle_master_fb_stack  vss              vdd                     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, internal node
xtogglet2n   toggle_master           update           toggle_master_fb        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xtogglet2p   toggle_master           update_b         toggle_master_fb        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xtogglet3n   toggle_slave            update           toggle_master_b         vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xtogglet3p   toggle_slave            update_b         toggle_master_b         vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xtoggleg2na  seq                     toggle_slave     vss                     vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ output, drives a kit buffer and wire
xtoggleg2nb  seq                     vss              vss                     vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ output, drives a kit buffer and wire
xtoggleg2pa  seq                     toggle_slave     seq_stack               vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ output, drives a kit buffer and wire
xtoggleg2pb  seq_stack               vss              vdd                     vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ output, drives a kit buffer and wire
xtogglei2n   toggle_slave_fb         seq              vss                     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xtogglei2p   toggle_slave_fb         seq              vdd                     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xtogglet4n   toggle_slave            update_b         toggle_slave_fb         vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xtogglet4p   toggle_slave            update           toggle_slave_fb         vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xrs2n        seq_b                   seq              vss                     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, toggle feedback
xrs2p        seq_b                   seq              vdd                     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, toggle feedback

* ---------------------------------------------------------------- wire estimates
cw_ref_n                      ref_n                      vss 1f
cw_ref_in                     ref_in                     vss 2f
cw_ref_p                      ref_p                      vss 1f
cw_fb_n                       fb_n                       vss 1f
cw_fb                         fb                         vss 2f
cw_fb_p                       fb_p                       vss 1f
cw_up_n                       up_n                       vss 1f
cw_up                         up                         vss 1f
cw_dn_n                       dn_n                       vss 1f
cw_dn                         dn                         vss 1f
cw_only_up_n                  only_up_n                  vss 1f
cw_only_up_n_stack            only_up_n_stack            vss 0.3f
cw_only_dn_n                  only_dn_n                  vss 1f
cw_only_dn_n_stack            only_dn_n_stack            vss 0.3f
cw_open                       open                       vss 1f
cw_open_stack                 open_stack                 vss 0.3f
cw_open_b                     open_b                     vss 1f
cw_idle                       idle                       vss 1f
cw_idle_stack                 idle_stack                 vss 0.3f
cw_busy                       busy                       vss 1f
cw_busy_delay1                busy_delay1                vss 1f
cw_busy_delay2                busy_delay2                vss 1f
cw_charge_b                   charge_b                   vss 1f
cw_charge_b_stack             charge_b_stack             vss 0.3f
cw_charge_off                 charge_off                 vss 1f
cw_ibn_win                    ibn_win                    vss 2f
cw_tail_window                tail_window                vss 1f
cw_tail_update                tail_update                vss 1f
cw_timer_window               timer_window               vss 2f
cw_late                       late                       vss 1f
cw_in_time                    in_time                    vss 1f
cw_result_store               result_store               vss 1f
cw_held_b                     held_b                     vss 1f
cw_held                       held                       vss 1f
cw_ref_rc                     ref_rc                     vss 1f
cw_ref_late_n                 ref_late_n                 vss 1f
cw_ref_ahead                  ref_ahead                  vss 1f
cw_ref_ahead_stack            ref_ahead_stack            vss 0.3f
cw_ref_ahead_b                ref_ahead_b                vss 1f
cw_edge                       edge                       vss 1f
cw_timing_master              timing_master              vss 1f
cw_timing_master_b            timing_master_b            vss 1f
cw_timing_master_b_stack      timing_master_b_stack      vss 0.3f
cw_update_b                   update_b                   vss 1f
cw_timing_master_fb           timing_master_fb           vss 1f
cw_update                     update                     vss 1f
cw_timing_master_fb_stack     timing_master_fb_stack     vss 0.3f
cw_timing_slave               timing_slave               vss 1f
cw_timing                     timing                     vss 1f
cw_timing_stack               timing_stack               vss 0.3f
cw_timing_slave_fb            timing_slave_fb            vss 1f
cw_timing_b                   timing_b                   vss 1f
cw_timer_update               timer_update               vss 2f
cw_update_n                   update_n                   vss 1f
cw_verdict_b                  verdict_b                  vss 1f
cw_verdict_b_nstack           verdict_b_nstack           vss 0.3f
cw_verdict_b_pstack           verdict_b_pstack           vss 0.3f
cw_verdict                    verdict                    vss 1f
cw_verdict_master             verdict_master             vss 1f
cw_verdict_master_b           verdict_master_b           vss 1f
cw_verdict_master_b_stack     verdict_master_b_stack     vss 0.3f
cw_verdict_master_fb          verdict_master_fb          vss 1f
cw_verdict_master_fb_stack    verdict_master_fb_stack    vss 0.3f
cw_verdict_slave              verdict_slave              vss 1f
cw_win                        win                        vss 2f
cw_win_stack                  win_stack                  vss 0.3f
cw_verdict_slave_fb           verdict_slave_fb           vss 1f
cw_edge_master                edge_master                vss 1f
cw_edge_master_b              edge_master_b              vss 1f
cw_edge_master_b_stack        edge_master_b_stack        vss 0.3f
cw_edge_master_fb             edge_master_fb             vss 1f
cw_edge_master_fb_stack       edge_master_fb_stack       vss 0.3f
cw_edge_slave                 edge_slave                 vss 1f
cw_rise                       rise                       vss 2f
cw_rise_stack                 rise_stack                 vss 0.3f
cw_edge_slave_fb              edge_slave_fb              vss 1f
cw_toggle_master              toggle_master              vss 1f
cw_seq_b                      seq_b                      vss 1f
cw_toggle_master_b            toggle_master_b            vss 1f
cw_toggle_master_b_stack      toggle_master_b_stack      vss 0.3f
cw_toggle_master_fb           toggle_master_fb           vss 1f
cw_toggle_master_fb_stack     toggle_master_fb_stack     vss 0.3f
cw_toggle_slave               toggle_slave               vss 1f
cw_seq                        seq                        vss 2f
cw_seq_stack                  seq_stack                  vss 0.3f
cw_toggle_slave_fb            toggle_slave_fb            vss 1f

.ends window
