* stub
.subckt obuf ck ckb clk_out vdd vss
xp clk_out ck vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
xn clk_out ck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends
