* ------------------------------------------------------------------------
* pfd.spice   tri-state PFD with both-edge reference input
* ------------------------------------------------------------------------

.subckt pfd ref_in fb both_edges up upb dn dnb vdd vss

* ---------------------------------------------------------------- input buffers
xri1n ref_n ref_in vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ small load on the 50 ohm pin
xri1p ref_n ref_in vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ small load on the 50 ohm pin
xri2n ref_p ref_n  vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ drives the latch and two clocks
xri2p ref_p ref_n  vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ drives the latch and two clocks
xfi1n fb_n  fb     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long L matches the reference path
xfi1p fb_n  fb     vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ long L matches the reference path
xfi2n fb_p  fb_n   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives one flip-flop clock pair
xfi2p fb_p  fb_n   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives one flip-flop clock pair

* ---------------------------------------------------------------- both-edge enable latch
* Transparent while the reference is high, so the both-edge path is switched
* only then and no reference event is created or lost.
xenablet1n enable_store ref_p        both_edges vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static latch
xenablet1p enable_store ref_n        both_edges vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static latch
xenablei1n both_held_b  enable_store vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static latch
xenablei1p both_held_b  enable_store vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static latch
xenablei2n both_held    both_held_b  vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static latch
xenablei2p both_held    both_held_b  vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static latch
xenablet2n enable_store ref_n        both_held  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static latch
xenablet2p enable_store ref_p        both_held  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static latch

* ---------------------------------------------------------------- flip-flops

* rising reference
xriset1n  rise_master          ref_n         vdd                  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xriset1p  rise_master          ref_p         vdd                  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xriseg1na rise_master_b        rise_master   rise_master_b_stack  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xriseg1nb rise_master_b_stack  reset_b       vss                  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xriseg1pa rise_master_b        rise_master   vdd                  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xriseg1pb rise_master_b        reset_b       vdd                  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xriseg3na rise_master_fb       rise_master_b vss                  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xriseg3nb rise_master_fb       reset         vss                  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xriseg3pa rise_master_fb       rise_master_b rise_master_fb_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, internal node
xriseg3pb rise_master_fb_stack reset         vdd                  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, internal node
xriset2n  rise_master          ref_p         rise_master_fb       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xriset2p  rise_master          ref_n         rise_master_fb       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xriset3n  rise_slave           ref_p         rise_master_fb       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xriset3p  rise_slave           ref_n         rise_master_fb       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xriseg2na rise_b               rise_slave    rise_b_stack         vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ output, drives the merge and reset gates
xriseg2nb rise_b_stack         reset_b       vss                  vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ output, drives the merge and reset gates
xriseg2pa rise_b               rise_slave    vdd                  vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ output, drives the merge and reset gates
xriseg2pb rise_b               reset_b       vdd                  vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ output, drives the merge and reset gates
xrisei2n  rise_slave_fb        rise_b        vss                  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xrisei2p  rise_slave_fb        rise_b        vdd                  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xriset4n  rise_slave           ref_n         rise_slave_fb        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xriset4p  rise_slave           ref_p         rise_slave_fb        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node

* falling reference, enabled by the latch
xfallt1n  fall_master          ref_p         both_held            vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xfallt1p  fall_master          ref_n         both_held            vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xfallg1na fall_master_b        fall_master   fall_master_b_stack  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xfallg1nb fall_master_b_stack  reset_b       vss                  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xfallg1pa fall_master_b        fall_master   vdd                  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xfallg1pb fall_master_b        reset_b       vdd                  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xfallg3na fall_master_fb       fall_master_b vss                  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xfallg3nb fall_master_fb       reset         vss                  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xfallg3pa fall_master_fb       fall_master_b fall_master_fb_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, internal node
xfallg3pb fall_master_fb_stack reset         vdd                  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, internal node
xfallt2n  fall_master          ref_n         fall_master_fb       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xfallt2p  fall_master          ref_p         fall_master_fb       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xfallt3n  fall_slave           ref_n         fall_master_fb       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xfallt3p  fall_slave           ref_p         fall_master_fb       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xfallg2na fall_b               fall_slave    fall_b_stack         vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ output, drives the merge and reset gates
xfallg2nb fall_b_stack         reset_b       vss                  vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ output, drives the merge and reset gates
xfallg2pa fall_b               fall_slave    vdd                  vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ output, drives the merge and reset gates
xfallg2pb fall_b               reset_b       vdd                  vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ output, drives the merge and reset gates
xfalli2n  fall_slave_fb        fall_b        vss                  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xfalli2p  fall_slave_fb        fall_b        vdd                  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xfallt4n  fall_slave           ref_p         fall_slave_fb        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xfallt4p  fall_slave           ref_n         fall_slave_fb        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node

* feedback
xfbackt1n  fback_master          fb_n           vdd                   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xfbackt1p  fback_master          fb_p           vdd                   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xfbackg1na fback_master_b        fback_master   fback_master_b_stack  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xfbackg1nb fback_master_b_stack  reset_b        vss                   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xfbackg1pa fback_master_b        fback_master   vdd                   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xfbackg1pb fback_master_b        reset_b        vdd                   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xfbackg3na fback_master_fb       fback_master_b vss                   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xfbackg3nb fback_master_fb       reset          vss                   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xfbackg3pa fback_master_fb       fback_master_b fback_master_fb_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, internal node
xfbackg3pb fback_master_fb_stack reset          vdd                   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, internal node
xfbackt2n  fback_master          fb_p           fback_master_fb       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xfbackt2p  fback_master          fb_n           fback_master_fb       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xfbackt3n  fback_slave           fb_p           fback_master_fb       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xfbackt3p  fback_slave           fb_n           fback_master_fb       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xfbackg2na fb_b                  fback_slave    fb_b_stack            vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ output, drives the merge and reset gates
xfbackg2nb fb_b_stack            reset_b        vss                   vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ output, drives the merge and reset gates
xfbackg2pa fb_b                  fback_slave    vdd                   vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ output, drives the merge and reset gates
xfbackg2pb fb_b                  reset_b        vdd                   vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ output, drives the merge and reset gates
xfbacki2n  fback_slave_fb        fb_b           vss                   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xfbacki2p  fback_slave_fb        fb_b           vdd                   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xfbackt4n  fback_slave           fb_n           fback_slave_fb        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node
xfbackt4p  fback_slave           fb_p           fback_slave_fb        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, internal node

* ---------------------------------------------------------------- merge and reset
xouna up_int       rise_b up_int_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ merges both reference flip-flops
xounb up_int_stack fall_b vss          vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ merges both reference flip-flops
xoupa up_int       rise_b vdd          vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ merges both reference flip-flops
xoupb up_int       fall_b vdd          vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ merges both reference flip-flops
* The DN side carries a NAND with one input tied high, so UP and DN see
* the same gate delay after their flip-flops.
xodna  dn_int       fb_b   dn_int_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches the UP merge gate
xodnb  dn_int_stack vdd    vss          vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches the UP merge gate
xodpa  dn_int       fb_b   vdd          vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ matches the UP merge gate
xodpb  dn_int       vdd    vdd          vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ matches the UP merge gate
xrgna1 detect       rise_b rd_p_nstack  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ one stage from the flip-flops
xrgna2 rd_p_nstack  fall_b vss          vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ one stage from the flip-flops
xrgnb  detect       fb_b   vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one stage from the flip-flops
xrgpa1 detect       rise_b rd_p_pstack  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ one stage from the flip-flops
xrgpa2 detect       fall_b rd_p_pstack  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ one stage from the flip-flops
xrgpb  rd_p_pstack  fb_b   vdd          vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ one stage from the flip-flops
xrgr detect detect_rc vss sky130_fd_pr__res_high_po w=0.35 l=13 $ about 60 ps of the reset delay with the gate below
xrsn reset_b detect_rc vss vss sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58 $ its gate loads the resistor, drives three resets
xrsp reset_b detect_rc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6  ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, stretches the reset pulse
xmrn reset   reset_b   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master reset only, not timed
xmrp reset   reset_b   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ master reset only, not timed

* ---------------------------------------------------------------- output drivers
* Each turn-on edge waits for a delayed copy of itself while the turn-off edge
* passes at once, so the overlap seen by the pump is shorter than the reset loop.
xupd1n up_delay1    up_int    vss          vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ part of the turn-on delay
xupd1p up_delay1    up_int    vdd          vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ part of the turn-on delay
xupd2n up_delay2    up_delay1 vss          vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ part of the turn-on delay
xupd2p up_delay2    up_delay1 vdd          vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ part of the turn-on delay
xupana up_mid       up_int    up_mid_stack vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ first stage of the driver
xupanb up_mid_stack up_delay2 vss          vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ first stage of the driver
xupapa up_mid       up_int    vdd          vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58 $ first stage of the driver
xupapb up_mid       up_delay2 vdd          vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58 $ first stage of the driver
xupb2n up           up_mid    vss          vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ drives 20 fF of switch gate and wire
xupb2p up           up_mid    vdd          vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58 $ drives 20 fF of switch gate and wire
xupbtn upb_pass     vdd       up_mid       vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches one driver stage
xupbtp upb_pass     vss       up_mid       vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ matches one driver stage
xupb3n upb_mid      upb_pass  vss          vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches one driver stage
xupb3p upb_mid      upb_pass  vdd          vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ matches one driver stage
xupb4n upb          upb_mid   vss          vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ drives 20 fF of switch gate and wire
xupb4p upb          upb_mid   vdd          vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58 $ drives 20 fF of switch gate and wire
xdnd1n dn_delay1    dn_int    vss          vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ part of the turn-on delay
xdnd1p dn_delay1    dn_int    vdd          vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ part of the turn-on delay
xdnd2n dn_delay2    dn_delay1 vss          vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ part of the turn-on delay
xdnd2p dn_delay2    dn_delay1 vdd          vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ part of the turn-on delay
xdnana dn_mid       dn_int    dn_mid_stack vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ first stage of the driver
xdnanb dn_mid_stack dn_delay2 vss          vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ first stage of the driver
xdnapa dn_mid       dn_int    vdd          vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58 $ first stage of the driver
xdnapb dn_mid       dn_delay2 vdd          vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58 $ first stage of the driver
xdnb2n dn           dn_mid    vss          vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ drives 20 fF of switch gate and wire
xdnb2p dn           dn_mid    vdd          vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58 $ drives 20 fF of switch gate and wire
xdnbtn dnb_pass     vdd       dn_mid       vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches one driver stage
xdnbtp dnb_pass     vss       dn_mid       vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ matches one driver stage
xdnb3n dnb_mid      dnb_pass  vss          vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches one driver stage
xdnb3p dnb_mid      dnb_pass  vdd          vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ matches one driver stage
xdnb4n dnb          dnb_mid   vss          vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ drives 20 fF of switch gate and wire
xdnb4p dnb          dnb_mid   vdd          vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58 $ drives 20 fF of switch gate and wire

* ---------------------------------------------------------------- wire estimates
cw_ref_n                    ref_n                    vss 2f
cw_ref_in                   ref_in                   vss 3f
cw_ref_p                    ref_p                    vss 2f
cw_fb_n                     fb_n                     vss 2f
cw_fb                       fb                       vss 2f
cw_fb_p                     fb_p                     vss 2f
cw_enable_store             enable_store             vss 1f
cw_both_edges               both_edges               vss 2f
cw_both_held_b              both_held_b              vss 1f
cw_both_held                both_held                vss 1f
cw_rise_master              rise_master              vss 1f
cw_rise_master_b            rise_master_b            vss 1f
cw_rise_master_b_stack      rise_master_b_stack      vss 0.3f
cw_reset_b                  reset_b                  vss 2f
cw_rise_master_fb           rise_master_fb           vss 1f
cw_reset                    reset                    vss 2f
cw_rise_master_fb_stack     rise_master_fb_stack     vss 0.3f
cw_rise_slave               rise_slave               vss 1f
cw_rise_b                   rise_b                   vss 1f
cw_rise_b_stack             rise_b_stack             vss 0.3f
cw_rise_slave_fb            rise_slave_fb            vss 1f
cw_fall_master              fall_master              vss 1f
cw_fall_master_b            fall_master_b            vss 1f
cw_fall_master_b_stack      fall_master_b_stack      vss 0.3f
cw_fall_master_fb           fall_master_fb           vss 1f
cw_fall_master_fb_stack     fall_master_fb_stack     vss 0.3f
cw_fall_slave               fall_slave               vss 1f
cw_fall_b                   fall_b                   vss 1f
cw_fall_b_stack             fall_b_stack             vss 0.3f
cw_fall_slave_fb            fall_slave_fb            vss 1f
cw_fback_master             fback_master             vss 1f
cw_fback_master_b           fback_master_b           vss 1f
cw_fback_master_b_stack     fback_master_b_stack     vss 0.3f
cw_fback_master_fb          fback_master_fb          vss 1f
cw_fback_master_fb_stack    fback_master_fb_stack    vss 0.3f
cw_fback_slave              fback_slave              vss 1f
cw_fb_b                     fb_b                     vss 1f
cw_fb_b_stack               fb_b_stack               vss 0.3f
cw_fback_slave_fb           fback_slave_fb           vss 1f
cw_up_int                   up_int                   vss 1f
cw_up_int_stack             up_int_stack             vss 0.3f
cw_dn_int                   dn_int                   vss 1f
cw_dn_int_stack             dn_int_stack             vss 0.3f
cw_detect                   detect                   vss 1f
cw_rd_p_nstack              rd_p_nstack              vss 0.3f
cw_rd_p_pstack              rd_p_pstack              vss 0.3f
cw_detect_rc                detect_rc                vss 1f
cw_up_delay1                up_delay1                vss 1f
cw_up_delay2                up_delay2                vss 1f
cw_up_mid                   up_mid                   vss 1f
cw_up_mid_stack             up_mid_stack             vss 0.3f
cw_up                       up                       vss 3f
cw_upb_pass                 upb_pass                 vss 1f
cw_upb_mid                  upb_mid                  vss 1f
cw_upb                      upb                      vss 3f
cw_dn_delay1                dn_delay1                vss 1f
cw_dn_delay2                dn_delay2                vss 1f
cw_dn_mid                   dn_mid                   vss 1f
cw_dn_mid_stack             dn_mid_stack             vss 0.3f
cw_dn                       dn                       vss 3f
cw_dnb_pass                 dnb_pass                 vss 1f
cw_dnb_mid                  dnb_mid                  vss 1f
cw_dnb                      dnb                      vss 3f

.ends pfd
