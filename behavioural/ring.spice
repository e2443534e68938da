* Behavioural ring, paired with the behavioural V-to-I

.subckt ring VBN VBB VBP BAND0 BAND1 BAND2 BAND3 EN P N VDD VSS
.func ring_on(x) {0.5*(1+tanh((x-vdd/2)/0.05))}

* quadrature oscillator at v(VBN) GHz
* With EN low the state is pulled to (1, 0), so it starts at full amplitude when EN rises.
bx VSS x I=1p*(-6.2832e9*v(VBN)*ring_on(v(EN))*v(y) + 1e9*(1 - v(x)*v(x) - v(y)*v(y))*v(x) + 5e9*(1 - ring_on(v(EN)))*(1 - v(x)))
by VSS y I=1p*(6.2832e9*v(VBN)*ring_on(v(EN))*v(x) + 1e9*(1 - v(x)*v(x) - v(y)*v(y))*v(y) - 5e9*(1 - ring_on(v(EN)))*v(y))
cx x VSS 1p
cy y VSS 1p
* keeps x and y defined while ngspice steps the sources for the operating point
rx x VSS 1G
ry y VSS 1G

* outputs swing down from VDD like symmetric loads
bp p_o VSS V={vdd-0.3}+0.3*v(x)
bn n_o VSS V={vdd-0.3}-0.3*v(x)
rp p_o P 200
rn n_o N 200

* budget supply current (ring, replica and V-to-I, 5 mW)
bbudget VDD VSS I=5m/{vdd}*ring_on(v(EN))
.ends ring
