* ------------------------------------------------------------------------
* lf_standin.spice   behavioural loop filter for loop bring-up
* ------------------------------------------------------------------------

.subckt lf_standin vctrl narrow preset1 preset0 preset_en v_lo v_mid v_hi vdd vss
.func lvl(x) {min(max((x - 0.3*v(vdd,vss))/(0.4*v(vdd,vss)), 0), 1)}

* ---------------------------------------------------------------- series R and C1, C2
bseries vctrl nc1 i = v(vctrl,nc1) / (10k * (1 + lvl(v(narrow))))
c1 nc1 vss 32.5p
c2 vctrl vss 1.3p

* ---------------------------------------------------------------- preset
bpreset vctrl vss i = lvl(v(preset_en)) * (v(vctrl) - vsel(lvl(v(preset1)), lvl(v(preset0)))) / 1k
.func vsel(b1, b0) {b1 > 0.5 ? (b0 > 0.5 ? v(v_mid) : v(v_hi)) : (b0 > 0.5 ? v(v_mid) : v(v_lo))}
.ends lf_standin
