obuf test
vdd vdd 0 {vdd}
vck ck 0 pulse(0 {vdd} 1n 50p 50p 0.55n 1.2n)
x1 ck 0 o vdd 0 obuf
xl o 0 0 vdd vdd sp sky130_fd_sc_hd__clkbuf_16
.control
set num_threads=1
tran 2p 10n
meas tran t1 when v(o)=0.9 fall=3
print t1
.endc
.end
