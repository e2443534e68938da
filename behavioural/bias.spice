* Behavioural bias

.subckt bias EN IREF_M IREF_X IREF_V VBB VMID VDD VSS
.func bias_on(x) {0.5*(1+tanh((x-vdd/2)/0.05))}
.func bias_room(x) {0.5*(1+tanh((x-0.1)/0.02))}

* unit currents
* Each source fades out within 0.1 V of VDD, so an open output does not run away.
bm VDD IREF_M I=3.72u*bias_on(v(EN))*bias_room(v(VDD)-v(IREF_M))
bx VDD IREF_X I=3.72u*bias_on(v(EN))*bias_room(v(VDD)-v(IREF_X))
bv VDD IREF_V I=10u*bias_on(v(EN))*bias_room(v(VDD)-v(IREF_V))

* voltages
bvbb vbb_o VSS V=0.39*bias_on(v(EN))
rvbb vbb_o VBB 5k
bvmid vmid_o VSS V=0.55*bias_on(v(EN))
rvmid vmid_o VMID 5k

* budget supply current (0.5 mW)
ibudget VDD VSS {0.5m/vdd}
.ends bias
