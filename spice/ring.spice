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
* level above vcasc that grows with the load per driver. Every unit leg has a driver of
* its own, shared by the three stages, so every line sits at the same level.
xgate0 g0 BAND0 b0n vcasc VSS band_gate
xgate1a g1 BAND1 b1n vcasc VSS band_gate
xgate1b g1 BAND1 b1n vcasc VSS band_gate
xgate2a g2 BAND2 b2n vcasc VSS band_gate
xgate2b g2 BAND2 b2n vcasc VSS band_gate
xgate2c g2 BAND2 b2n vcasc VSS band_gate
xgate2d g2 BAND2 b2n vcasc VSS band_gate
xgate3a g3 BAND3 b3n vcasc VSS band_gate
xgate3b g3 BAND3 b3n vcasc VSS band_gate
xgate3c g3 BAND3 b3n vcasc VSS band_gate
xgate3d g3 BAND3 b3n vcasc VSS band_gate
xgate3e g3 BAND3 b3n vcasc VSS band_gate
xgate3f g3 BAND3 b3n vcasc VSS band_gate
xgate3g g3 BAND3 b3n vcasc VSS band_gate
xgate3h g3 BAND3 b3n vcasc VSS band_gate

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

* band legs x1 x2 x4 x8, unit 33 uA, half the bias diode
* Every leg is the unit repeated, so the step is the same where the band code carries.
xleg0 tail G0 VBB VSS band_leg
xleg1a tail G1 VBB VSS band_leg
xleg1b tail G1 VBB VSS band_leg
xleg2a tail G2 VBB VSS band_leg
xleg2b tail G2 VBB VSS band_leg
xleg2c tail G2 VBB VSS band_leg
xleg2d tail G2 VBB VSS band_leg
xleg3a tail G3 VBB VSS band_leg
xleg3b tail G3 VBB VSS band_leg
xleg3c tail G3 VBB VSS band_leg
xleg3d tail G3 VBB VSS band_leg
xleg3e tail G3 VBB VSS band_leg
xleg3f tail G3 VBB VSS band_leg
xleg3g tail G3 VBB VSS band_leg
xleg3h tail G3 VBB VSS band_leg

* wire loads
cop OUTP VSS 4f
con OUTN VSS 4f
ctail tail VSS 10f
cf f VSS 4f
.ends ring_stage

.subckt band_gate G BAND BANDN VCASC VSS
XMpass G BAND VCASC VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMoff G BANDN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends band_gate

.subckt band_leg TAIL G VBB VSS

* The switch is the leg's cascode, with its gate at vcasc or at 0 V.
XMmain t VBB VSS VSS sg13_lv_nmos w=24u l=1u ng=3
XMcasc TAIL G t VSS sg13_lv_nmos w=6u l=0.26u ng=1

ct t VSS 2f
.ends band_leg
