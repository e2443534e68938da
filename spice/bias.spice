* bias: constant-gm reference, pump and V-to-I currents, band-leg bias, VMID

.subckt bias EN IREF_M IREF_X IREF_V VBB VMID VDD VSS

* enable
XMenp enb EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMenn enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMoffp vp EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMoffn vn enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* constant-gm core, K = 4, about 26 uA a branch at tt (from the pump unit current of
* 4.3 uA through the former 2.6/16 mirror), long L for flicker
* The core runs four times the current of its first cut, so the outputs mirror it at
* ratios a quarter as large. Its thermal noise then reaches the 66 uA V-to-I base current
* 6 dB lower (bias and V-to-I noise on VBN, ss, scratch .noise deck).
* Every mirror is cascoded, NMOS at vnc and PMOS at vpc, and each diode is taken across
* its cascode. Without them the branch currents rose about 50 %/V with VDD.
XMn1 a1 vn VSS VSS sg13_lv_nmos w=16u l=1u ng=4
XMnc1 vn vnc a1 VSS sg13_lv_nmos w=16u l=0.5u ng=4
XMn2 a2 vn vr VSS sg13_lv_nmos w=64u l=1u ng=16
XMnc2 vp vnc a2 VSS sg13_lv_nmos w=64u l=0.5u ng=8
* 1/4 of the first cut's 39.5 um by 1 um, for four times the current at the same gm/ID
XR1 vr VSS VSS rppd w=4u l=39.5u b=0
XMp1 b1 vp VDD VDD sg13_lv_pmos w=16u l=1u ng=4
XMpc1 vp vpc b1 VDD sg13_lv_pmos w=16u l=0.5u ng=4
XMp2 b2 vp VDD VDD sg13_lv_pmos w=16u l=1u ng=4
XMpc2 vn vpc b2 VDD sg13_lv_pmos w=16u l=0.5u ng=4

* cascode gates, one core unit each
* These two branches are left uncascoded, because cascoding them from each other
* gives the core a second state with no current.
XMpcb vnc vp VDD VDD sg13_lv_pmos w=16u l=1u ng=4
XMncd vnc vnc VSS VSS sg13_lv_nmos w=2.8u l=2u ng=1
XMnpb vpc vn VSS VSS sg13_lv_nmos w=16u l=1u ng=4
XMpcd vpc vpc VDD VDD sg13_lv_pmos w=10u l=2u ng=2

* start-up, off once vn rises; the weak pull-up wastes about 1 uA
XMsu1 su enb VDD VDD sg13_lv_pmos w=0.3u l=10u ng=1
XMsu2 su vn VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1
XMsu3 vp su vn VSS sg13_lv_nmos w=0.5u l=0.5u ng=1

* pump unit currents, about 3.7 uA each at tt
* The PFD and pumps carry 1.2 to 1.35 times their DC current per second of skew near lock,
* which the loop confirms, so at 4.3 uA the bandwidth reached 2.56 MHz at ff (M = 6). 2.25u
* in place of 2.6u gives the loop model 1.83-2.20 MHz at ff and 1.46-1.76 MHz at ss, with
* the random jitter estimate at ss 9.9 ps (parameter files scaled by 0.865).
XMim bm vp VDD VDD sg13_lv_pmos w=2.25u l=1u ng=1
XMimc IREF_M vpc bm VDD sg13_lv_pmos w=2.25u l=0.5u ng=1
XMix bx vp VDD VDD sg13_lv_pmos w=2.25u l=1u ng=1
XMixc IREF_X vpc bx VDD sg13_lv_pmos w=2.25u l=0.5u ng=1

* V-to-I base current, 60 uA
* Its gate, and the gate of the band-leg bias below, take vp through a low-pass of about
* 100 kOhm and 1.8 pF, held to VDD so that supply ripple leaves VSG alone. Both currents
* carried the core's noise straight into the ring's tail lines, where it set most of the
* random jitter. With the core at four times its first current and this filter, the noise
* at ss falls on VBN from 41 to 15 nV/rtHz at 1 MHz and from 34 to 9 nV/rtHz at 2.5 MHz,
* and on VBB to 17 and 10 nV/rtHz (scratch .noise decks). A longer time constant filters
* more, but both lines must settle before the first search count, 2.08 us after BIAS_EN:
* here the base current reaches 99.2 % and VBB lies 0.6 mV from its end at 2.0 us at ss,
* where 150 kOhm and 2.4 pF reached 93 %.
XMiv bv vpv VDD VDD sg13_lv_pmos w=33u l=1u ng=4
XMivc IREF_V vpc bv VDD sg13_lv_pmos w=33u l=0.5u ng=4
XRf vp vpv VSS rhigh w=0.5u l=35u b=0
XCf vpv VDD cap_cmim w=35u l=35u

* band-leg gate bias, diode of 2 ring units (66 uA) for a stiffer VBB
XMbb bb vpv VDD VDD sg13_lv_pmos w=36u l=1u ng=4
XMbbc VBB vpc bb VDD sg13_lv_pmos w=36u l=0.5u ng=4
XMbbd VBB VBB VSS VSS sg13_lv_nmos w=48u l=1u ng=5
XCbb VBB VSS cap_cmim w=70u l=70u

* VMID divider, 4 kOhm
XRt VDD VMID VSS rppd w=1u l=34u b=0
XRb VMID vm VSS rppd w=1u l=28.5u b=0
XMvm vm EN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1

* wire loads
cenb enb VSS 2f
cvn vn VSS 5f
cvp vp VSS 10f
cvpv vpv VSS 3f
cvr vr VSS 3f
cvnc vnc VSS 5f
cvpc vpc VSS 8f
ca1 a1 VSS 1f
ca2 a2 VSS 2f
cb1 b1 VSS 1f
cb2 b2 VSS 1f
cbm bm VSS 1f
cbx bx VSS 1f
cbv bv VSS 3f
cbb bb VSS 3f
csu su VSS 2f
cvm vm VSS 2f
.ends bias
