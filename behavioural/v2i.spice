* Behavioural V-to-I, paired with the behavioural ring

.subckt v2i VCTRL BAND0 BAND1 BAND2 BAND3 VBB IREF EN VBN VBP VDD VSS
.func v2i_on(x) {0.5*(1+tanh((x-vdd/2)/0.05))}

* reference current load
vsense IREF iref_s 0
rload iref_s iref_d 10k
vload iref_d VSS 0.45

* VBN carries the ring frequency in GHz
* f = 420 MHz + 59 MHz x band + 180 MHz/V x (VCTRL - 0.30 V), held above 50 MHz
bfreq vbn_o VSS V=v2i_on(v(EN))*max(0.05, 0.42 + 0.059*(v2i_on(v(BAND0)) + 2*v2i_on(v(BAND1)) + 4*v2i_on(v(BAND2)) + 8*v2i_on(v(BAND3))) + 0.18*(min(max(v(VCTRL), 0), vdd) - 0.30))
rvbn vbn_o VBN 1k
bvbp vbp_o VSS V={vdd-0.5}
rvbp vbp_o VBP 1k
.ends v2i
