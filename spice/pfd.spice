* Habsp phase-frequency detector

.subckt pfd REF DIV EN UP UPB DN DNB VDD VSS

* REF half
* A is precharged while REF is low and B falls on the REF edge. A has a weak staticizer and B a weak keeper, so either state holds for a full 20 ns period at 125 C.
XPRU nru rst VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XP1U au REF nru VDD sg13_lv_pmos w=0.6u l=0.13u
XN1U au rst VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XKIUN ku au VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XKIUP ku au VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XKPU au ku VDD VDD sg13_lv_pmos w=0.15u l=0.5u
XKNU au ku VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XP2U bu au VDD VDD sg13_lv_pmos w=1u l=0.13u
XP4U bu rdelb VDD VDD sg13_lv_pmos w=4u l=0.13u
XN2U bu REF xu VSS sg13_lv_nmos w=2u l=0.13u
XN3U xu au yu VSS sg13_lv_nmos w=2u l=0.13u
XN4U yu rdelb VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XKBU bu UP VDD VDD sg13_lv_pmos w=0.15u l=0.5u

* DIV half
XPRD nrd rst VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XP1D ad DIV nrd VDD sg13_lv_pmos w=0.6u l=0.13u
XN1D ad rst VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XKIDN kd ad VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XKIDP kd ad VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XKPD ad kd VDD VDD sg13_lv_pmos w=0.15u l=0.5u
XKND ad kd VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XP2D bd ad VDD VDD sg13_lv_pmos w=1u l=0.13u
XP4D bd rdelb VDD VDD sg13_lv_pmos w=4u l=0.13u
XN2D bd DIV xd VSS sg13_lv_nmos w=2u l=0.13u
XN3D xd ad yd VSS sg13_lv_nmos w=2u l=0.13u
XN4D yd rdelb VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XKBD bd DN VDD VDD sg13_lv_pmos w=0.15u l=0.5u

* UP and UPB
* UP goes through two inverters and UPB through a pass gate and one inverter, sized so that the crossings of each pair line up within 15 ps with the pump and divider loads
XNCU cu bu VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPCU cu bu VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XNFU fu bu VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPFU fu bu VDD VDD sg13_lv_pmos w=1u l=0.13u
XNEU eu fu VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPEU eu fu VDD VDD sg13_lv_pmos w=1u l=0.13u
XNOU UP eu VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPOU UP eu VDD VDD sg13_lv_pmos w=2u l=0.13u
XNTU fu VDD tu VSS sg13_lv_nmos w=0.35u l=0.13u
XPTU fu VSS tu VDD sg13_lv_pmos w=0.35u l=0.13u
XNBU UPB tu VSS VSS sg13_lv_nmos w=1u l=0.13u
XPBU UPB tu VDD VDD sg13_lv_pmos w=2u l=0.13u

* DN and DNB
XNCD cd bd VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPCD cd bd VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XNFD fd bd VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPFD fd bd VDD VDD sg13_lv_pmos w=1u l=0.13u
XNED ed fd VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPED ed fd VDD VDD sg13_lv_pmos w=1u l=0.13u
XNOD DN ed VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPOD DN ed VDD VDD sg13_lv_pmos w=2u l=0.13u
XNTD fd VDD td VSS sg13_lv_nmos w=0.35u l=0.13u
XPTD fd VSS td VDD sg13_lv_pmos w=0.35u l=0.13u
XNBD DNB td VSS VSS sg13_lv_nmos w=1u l=0.13u
XPBD DNB td VDD VDD sg13_lv_pmos w=2u l=0.13u

* reset when both halves have fired, or EN low
XNEB enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPEB enb EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNA1 rrawb cu na VSS sg13_lv_nmos w=1u l=0.13u
XNA2 na cd VSS VSS sg13_lv_nmos w=1u l=0.13u
XNA3 rrawb enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPA1 pa cu VDD VDD sg13_lv_pmos w=1u l=0.13u
XPA2 pa cd VDD VDD sg13_lv_pmos w=1u l=0.13u
XPA3 rrawb enb pa VDD sg13_lv_pmos w=1u l=0.13u

* reset delay
* td is set by this rhigh resistor into the gates of XP4 and XN4, which work as the inverter that ends both pulses.
* rhigh is used for its -2300 ppm/K, which offsets the gates slowing with temperature and holds td within 250 to 400 ps from ff to ss.
XRD rrawb rdelb VSS rhigh w=0.5u l=3.8u b=0
* rdelb turns back at 0.4 to 0.55 V, so the inverter that resets A is skewed high to make a full pulse at ff
XNDB rst rdelb VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XPDB rst rdelb VDD VDD sg13_lv_pmos w=2u l=0.13u

* wire loads
Cau au VSS 1f
Cbu bu VSS 1.5f
Cxu xu VSS 0.5f
Cyu yu VSS 0.5f
Cku ku VSS 0.5f
Cnru nru VSS 0.5f
Ccu cu VSS 1f
Cfu fu VSS 1f
Ceu eu VSS 1f
Ctu tu VSS 1f
Cad ad VSS 1f
Cbd bd VSS 1.5f
Cxd xd VSS 0.5f
Cyd yd VSS 0.5f
Ckd kd VSS 0.5f
Cnrd nrd VSS 0.5f
Ccd cd VSS 1f
Cfd fd VSS 1f
Ced ed VSS 1f
Ctd td VSS 1f
Cenb enb VSS 0.5f
Crrawb rrawb VSS 1f
Cna na VSS 0.5f
Cpa pa VSS 0.5f
Crdelb rdelb VSS 2f
Crst rst VSS 2f
.ends pfd
