* ------------------------------------------------------------------------
* obuf_standin.spice   behavioural output buffer for loop bring-up
* ------------------------------------------------------------------------

.subckt obuf_standin ck ckb clk_out vdd vss
bdrive drive vss v = v(vdd,vss) * (0.5 + 0.5*tanh(8*(v(ck) - v(ckb))))
rout drive clk_out 100
.ends obuf_standin
