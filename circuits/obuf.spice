* ------------------------------------------------------------------------
* obuf.spice   differential clock to single-ended spine driver
* ------------------------------------------------------------------------

.subckt obuf ck ckb clk_out vdd vss

* ---------------------------------------------------------------- self-biased differential stage
* Both pairs see ck and ckb, so the output switches at their crossing and the duty cycle
* does not depend on the threshold of either input.
xn1   bias  ck    ns  vss sky130_fd_pr__nfet_01v8 w=2   l=0.15 as=0.58 ad=0.58 ps=4.58  pd=4.58   $ input pair, light load on ck
xn2   amp   ckb   ns  vss sky130_fd_pr__nfet_01v8 w=2   l=0.15 as=0.58 ad=0.58 ps=4.58  pd=4.58   $ matches xn1
xp1   bias  ck    ps  vdd sky130_fd_pr__pfet_01v8 w=4   l=0.15 as=1.16 ad=1.16 ps=8.58  pd=8.58   $ 2x NMOS for equal pull
xp2   amp   ckb   ps  vdd sky130_fd_pr__pfet_01v8 w=4   l=0.15 as=1.16 ad=1.16 ps=8.58  pd=8.58   $ matches xp1
xnt   ns    bias  vss vss sky130_fd_pr__nfet_01v8 w=4   l=0.15 as=1.16 ad=1.16 ps=8.58  pd=8.58   $ tail, twice one input device
xpt   ps    bias  vdd vdd sky130_fd_pr__pfet_01v8 w=8   l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58  $ tail, twice one input device

* ---------------------------------------------------------------- driver
xni   mid   amp   vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 as=0.35 ad=0.35 ps=2.98  pd=2.98   $ fan-out 2.3 to the driver
xpi   mid   amp   vdd vdd sky130_fd_pr__pfet_01v8 w=4   l=0.15 as=1.16 ad=1.16 ps=8.58  pd=8.58   $ strong pull-up trims the duty cycle
xno   clk_out mid vss vss sky130_fd_pr__nfet_01v8 w=4   l=0.15 as=1.16 ad=1.16 ps=8.58  pd=8.58   $ 60 fF in about 50 ps
xpo   clk_out mid vdd vdd sky130_fd_pr__pfet_01v8 w=8   l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58  $ 2x NMOS for equal edges

* ---------------------------------------------------------------- wire estimates
cw_bias    bias    vss 1.5f
cw_amp     amp     vss 1.5f
cw_ns      ns      vss 1f
cw_ps      ps      vss 1f
cw_mid     mid     vss 1.5f
cw_clk_out clk_out vss 2f

.ends obuf
