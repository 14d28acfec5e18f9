* ------------------------------------------------------------------------
* cp_standin.spice   behavioural charge pump for loop bring-up
* ------------------------------------------------------------------------

.subckt cp_standin up upb dn dnb code2 code1 code0 narrow enable ibn_cp ibp_amp vctrl vdd vss
.param iunit = 12.5u

* ---------------------------------------------------------------- bias loads
r_cp  ibn_cp  vss 50k
r_amp vdd     ibp_amp 100k

* ---------------------------------------------------------------- pump current
* Levels are read with a soft ramp over the middle 40% of the supply, so
* the current has no step the solver must chase.
bpump vss vctrl i = iunit * (4 + 4*lvl(v(code2)) + 2*lvl(v(code1)) + lvl(v(code0)))
+ * (1 - 0.75*lvl(v(narrow))) * lvl(v(enable)) * (lvl(v(up)) - lvl(v(dn)))
.func lvl(x) {min(max((x - 0.3*v(vdd,vss))/(0.4*v(vdd,vss)), 0), 1)}
.ends cp_standin
