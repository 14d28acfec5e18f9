* ------------------------------------------------------------------------
* bias_standin.spice   behavioural bias for loop bring-up
* ------------------------------------------------------------------------

.subckt bias_standin ibn_cp ibn_ring ibn_win ibp_amp v_lo v_mid v_hi vdd vss

* ---------------------------------------------------------------- ladder taps
bv_lo  v_lo  vss v = v(vdd,vss)*0.6/1.8
bv_mid v_mid vss v = v(vdd,vss)*0.85/1.8
bv_hi  v_hi  vss v = v(vdd,vss)*1.1/1.8

* ---------------------------------------------------------------- currents
i_cp   vdd     ibn_cp   dc 12.5u
i_ring vdd     ibn_ring dc 20u
i_win  vdd     ibn_win  dc 10u
i_amp  ibp_amp vss      dc 10u
.ends bias_standin
