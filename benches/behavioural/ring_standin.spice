* ------------------------------------------------------------------------
* ring_standin.spice   behavioural ring oscillator for loop bring-up
* ------------------------------------------------------------------------

* f = f0 * step^band * (1 + kv*x + kq*x^2), x = vctrl - 0.85, with f0, step,
* kv and kq fitted to the ring at the corner (step = 1 fits one band alone).
* A quadrature integrator pair carries the phase, with a weak amplitude loop
* that holds the circle at radius 1.

.subckt ring_standin vctrl band3 band2 band1 band0 ibn_ring preset_en ck ckb vdd vss
+ f0=1150e6 step=0.935 kv=0.30 kq=0
.func lvl(x) {min(max((x - 0.3*v(vdd,vss))/(0.4*v(vdd,vss)), 0), 1)}

* ---------------------------------------------------------------- bias load
r_ring ibn_ring vss 30k

* ---------------------------------------------------------------- frequency
bfreq freq 0 v = f0 * pow(step, 8*lvl(v(band3)) + 4*lvl(v(band2)) + 2*lvl(v(band1)) + lvl(v(band0)))
+ * max(1 + kv*(v(vctrl) - 0.85) + kq*(v(vctrl) - 0.85)*(v(vctrl) - 0.85), 0.05)
rfreq freq 0 1meg

* ---------------------------------------------------------------- phase integrators
bx 0 x i = -6.283185307*1e-9*v(freq)*v(y) + 2e8*1e-9*v(x)*(1 - v(x)*v(x) - v(y)*v(y))
cx x 0 1e-9
by 0 y i =  6.283185307*1e-9*v(freq)*v(x) + 2e8*1e-9*v(y)*(1 - v(x)*v(x) - v(y)*v(y))
cy y 0 1e-9
.ic v(x)=1 v(y)=0

* ---------------------------------------------------------------- outputs
bck  ck  vss v = v(vdd,vss) * (0.5 + 0.5*tanh(12*v(y)))
bckb ckb vss v = v(vdd,vss) * (0.5 - 0.5*tanh(12*v(y)))
.ends ring_standin
