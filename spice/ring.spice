* ring: three-stage differential ring, symmetric loads, cascoded banded tail

.subckt ring VBN VBB VBP BAND0 BAND1 BAND2 BAND3 EN P N VDD VSS

* enable
XMenp enb EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMenn enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* VBB is passed through a gate, so the band legs are off whenever EN is low
* The pass gate is wide because the band legs put about 9 pF on vbb_on.
XMbbp vbb_on EN VBB VSS sg13_lv_nmos w=8u l=0.13u ng=1
XMbbn vbb_on enb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* cascode gate
* A band-unit sink, itself cascoded from vcasc, feeds a long PMOS mirror into two
* stacked diodes, and vcasc moves under 10 mV/V with VDD. The mirror is not cascoded
* from VBP, because VBP sits at VDD until the replica conducts, and the replica needs
* vcasc, so that loop had a stable state with no current.
* The branch stays biased while EN is low, because the decoupling capacitor would
* take about 1 us to charge from the diode current.
XMcn cm VBB VSS VSS sg13_lv_nmos w=4u l=2u ng=1
XMcnc cn vcasc cm VSS sg13_lv_nmos w=2u l=0.5u ng=1
XMcpd cn cn VDD VDD sg13_lv_pmos w=4u l=4u ng=1
XMcp vcasc cn VDD VDD sg13_lv_pmos w=4u l=4u ng=1
XMcd vcasc vcasc cx VSS sg13_lv_nmos w=4u l=0.5u ng=1
XMcx cx cx VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1

* vcasc decoupling, 14.7 pF
* The tail nodes swing with VDD and reach vcasc through the cascodes' Cgd, so vcasc
* needs a low impedance at the ripple frequency.
XCvc1 vcasc VSS cap_cmim w=70u l=70u
XCvc2 vcasc VSS cap_cmim w=70u l=70u

* cascode gate start-up
* vcasc cascodes its own sink, so it has a second stable state at 0 V. While vcasc is
* low, su pulls the mirror on.
XMsu1 su VSS VDD VDD sg13_lv_pmos w=0.3u l=10u ng=1
XMsu2 su vcasc VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
XMsu3 cn su VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1

* band cascode gates, vcasc when the bit is set and 0 V otherwise
XMi0p b0n BAND0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMi0n b0n BAND0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMi1p b1n BAND1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMi1n b1n BAND1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMi2p b2n BAND2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMi2n b2n BAND2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMi3p b3n BAND3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMi3n b3n BAND3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* The ring's swing reaches each gate line through the cascodes' Cgd and rectifies to a
* level above vcasc that grows with the load per driver. Each line's driver is the unit
* driver scaled with its leg, so every line sits at the same level.
* x1: unit driver
XMg0 g0 BAND0 vcasc VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMg0off g0 b0n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* x2: two unit drivers as fingers
XMg1 g1 BAND1 vcasc VSS sg13_lv_nmos w=1u l=0.13u ng=2
XMg1off g1 b1n VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=2
* x4: four unit drivers as fingers
XMg2 g2 BAND2 vcasc VSS sg13_lv_nmos w=2u l=0.13u ng=4
XMg2off g2 b2n VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=4
* x8: eight unit drivers as fingers
XMg3 g3 BAND3 vcasc VSS sg13_lv_nmos w=4u l=0.13u ng=8
XMg3off g3 b3n VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=8

* Holds stage 1 out of balance while stopped, so the ring starts the same way every
* time. It is weak (about 20 uA) because it works against a diode load.
XMkick p1 enb VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1

xs1 P N p1 n1 VBN vbb_on VBP vcasc g0 g1 g2 g3 VDD VSS ring_stage
xs2 p1 n1 p2 n2 VBN vbb_on VBP vcasc g0 g1 g2 g3 VDD VSS ring_stage
xs3 p2 n2 P N VBN vbb_on VBP vcasc g0 g1 g2 g3 VDD VSS ring_stage

* wire loads
cenb enb VSS 2f
cvbb vbb_on VSS 10f
ccm cm VSS 1f
ccn cn VSS 2f
ccx cx VSS 1f
cvcasc vcasc VSS 10f
csu su VSS 1f
cb0n b0n VSS 1f
cb1n b1n VSS 1f
cb2n b2n VSS 1f
cb3n b3n VSS 1f
cg0 g0 VSS 6f
cg1 g1 VSS 12f
cg2 g2 VSS 24f
cg3 g3 VSS 48f
cp1 p1 VSS 4f
cn1 n1 VSS 4f
cp2 p2 VSS 4f
cn2 n2 VSS 4f
.ends ring

.subckt ring_stage INP INN OUTP OUTN VBN VBB VBP VCASC G0 G1 G2 G3 VDD VSS

* input pair, 2x min L, wide so its VGS leaves the cascoded tail room at ss
XM1 OUTP INP tail VSS sg13_lv_nmos w=40u l=0.26u ng=4
XM2 OUTN INN tail VSS sg13_lv_nmos w=40u l=0.26u ng=4

* symmetric loads, 2x min L
XMd1 OUTP OUTP VDD VDD sg13_lv_pmos w=32u l=0.26u ng=4
XMl1 OUTP VBP VDD VDD sg13_lv_pmos w=32u l=0.26u ng=4
XMd2 OUTN OUTN VDD VDD sg13_lv_pmos w=32u l=0.26u ng=4
XMl2 OUTN VBP VDD VDD sg13_lv_pmos w=32u l=0.26u ng=4

* linear load, keeps f close to linear in I
XCl OUTP OUTN cap_cmim w=5u l=5u

* fine leg, 4x the V-to-I output diode, cascoded
* Mains are 1 um long and wide, for a low VDSAT under the cascode.
XMf f VBN VSS VSS sg13_lv_nmos w=192u l=1u ng=20
XMfc tail VCASC f VSS sg13_lv_nmos w=72u l=0.26u ng=8

* band legs, unit 33 uA (24 um main in 8 um fingers under a 6 um cascode)
* The cascode doubles as the band switch, with its gate at vcasc or at 0 V. The units of
* a leg share one t node, where they sit at the same voltage anyway.
* x1: one unit leg
XMband0 t0 VBB VSS VSS sg13_lv_nmos w=24u l=1u ng=3
XMsw0 tail G0 t0 VSS sg13_lv_nmos w=6u l=0.26u ng=1
* x2: two unit legs as fingers of one device pair
XMband1 t1 VBB VSS VSS sg13_lv_nmos w=48u l=1u ng=6
XMsw1 tail G1 t1 VSS sg13_lv_nmos w=12u l=0.26u ng=2
* x4: four unit legs as fingers of one device pair
XMband2 t2 VBB VSS VSS sg13_lv_nmos w=96u l=1u ng=12
XMsw2 tail G2 t2 VSS sg13_lv_nmos w=24u l=0.26u ng=4
* x8: eight unit legs as fingers of one device pair
XMband3 t3 VBB VSS VSS sg13_lv_nmos w=192u l=1u ng=24
XMsw3 tail G3 t3 VSS sg13_lv_nmos w=48u l=0.26u ng=8

* wire loads
cop OUTP VSS 4f
con OUTN VSS 4f
ctail tail VSS 10f
cf f VSS 4f
ct0 t0 VSS 2f
ct1 t1 VSS 4f
ct2 t2 VSS 8f
ct3 t3 VSS 16f
.ends ring_stage
