* ring: three-stage differential ring, symmetric loads, banded tail

* Sizes come from ngspice sweeps of the whole chain, not yet from the gm/ID tables.
.subckt ring VBN VBB VBP BAND0 BAND1 BAND2 BAND3 EN P N VDD VSS

* enable
XMenp enb EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMenn enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* VBB is passed through a gate, so the band legs are off whenever EN is low
XMbbp vbb_on EN VBB VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMbbn vbb_on enb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* Holds stage 1 out of balance while stopped, so the ring starts the same way every
* time. It is weak (about 20 uA) because it works against a diode load.
XMkick p1 enb VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1

xs1 P N p1 n1 VBN vbb_on VBP BAND0 BAND1 BAND2 BAND3 VDD VSS ring_stage
xs2 p1 n1 p2 n2 VBN vbb_on VBP BAND0 BAND1 BAND2 BAND3 VDD VSS ring_stage
xs3 p2 n2 P N VBN vbb_on VBP BAND0 BAND1 BAND2 BAND3 VDD VSS ring_stage

* wire loads
cenb enb VSS 2f
cvbb vbb_on VSS 6f
cp1 p1 VSS 4f
cn1 n1 VSS 4f
cp2 p2 VSS 4f
cn2 n2 VSS 4f
.ends ring

.subckt ring_stage INP INN OUTP OUTN VBN VBB VBP BAND0 BAND1 BAND2 BAND3 VDD VSS

* input pair, 2x min L, wide for gain over 2 at the lowest tail current
XM1 OUTP INP tail VSS sg13_lv_nmos w=32u l=0.26u ng=4
XM2 OUTN INN tail VSS sg13_lv_nmos w=32u l=0.26u ng=4

* symmetric loads, 2x min L, swing under 0.65 V at band 15
XMd1 OUTP OUTP VDD VDD sg13_lv_pmos w=24u l=0.26u ng=4
XMl1 OUTP VBP VDD VDD sg13_lv_pmos w=24u l=0.26u ng=4
XMd2 OUTN OUTN VDD VDD sg13_lv_pmos w=24u l=0.26u ng=4
XMl2 OUTN VBP VDD VDD sg13_lv_pmos w=24u l=0.26u ng=4

* linear load, sets 500 MHz at 250 uA in band 0 and keeps f close to linear in I
XCl OUTP OUTN cap_cmim w=5u l=5u

* fine leg, 4x the V-to-I output diode
XMf tail VBN VSS VSS sg13_lv_nmos w=24u l=0.5u ng=4

* band legs x1 x2 x4 x8, unit 33 uA, half the bias diode; switches drop under 30 mV
XMband0 t0 VBB VSS VSS sg13_lv_nmos w=6u l=0.5u ng=1
XMsw0 tail BAND0 t0 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XMband1 t1 VBB VSS VSS sg13_lv_nmos w=12u l=0.5u ng=2
XMsw1 tail BAND1 t1 VSS sg13_lv_nmos w=3u l=0.13u ng=1
XMband2 t2 VBB VSS VSS sg13_lv_nmos w=24u l=0.5u ng=4
XMsw2 tail BAND2 t2 VSS sg13_lv_nmos w=6u l=0.13u ng=1
XMband3 t3 VBB VSS VSS sg13_lv_nmos w=48u l=0.5u ng=8
XMsw3 tail BAND3 t3 VSS sg13_lv_nmos w=12u l=0.13u ng=2

* wire loads
cop OUTP VSS 4f
con OUTN VSS 4f
ctail tail VSS 6f
ct0 t0 VSS 1f
ct1 t1 VSS 1f
ct2 t2 VSS 2f
ct3 t3 VSS 3f
.ends ring_stage
