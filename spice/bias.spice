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
* ratios a quarter as large, which takes 6 dB off its thermal noise in every output.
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
* XMsu3 pulls vp straight down, because vp carries the 10 pF gate filter through the
* settling switch below, and XMsu4 turns the PMOS cascodes on, so that the current that
* raises vn can flow. Pulling vp towards vn, the core had not started 4 us after EN at
* tt, and without XMsu4 it stuck with vp at 0 V for 1 us at ff.
XMsu1 su enb VDD VDD sg13_lv_pmos w=0.3u l=10u ng=1
XMsu2 su vn VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1
XMsu3 vp su VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
XMsu4 vpc su VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1

* pump unit currents, about 3.7 uA each at tt
* The PFD and pumps carry 1.2 to 1.35 times their DC current per second of skew near lock,
* which the loop confirms, so at 4.3 uA the bandwidth reached 2.56 MHz at ff (M = 6), and
* the mirrors are 2.25 um wide in place of 2.6 um.
XMim bm vp VDD VDD sg13_lv_pmos w=2.25u l=1u ng=1
XMimc IREF_M vpc bm VDD sg13_lv_pmos w=2.25u l=0.5u ng=1
XMix bx vp VDD VDD sg13_lv_pmos w=2.25u l=1u ng=1
XMixc IREF_X vpc bx VDD sg13_lv_pmos w=2.25u l=0.5u ng=1

* V-to-I base current, 120 uA
XMiv bv vpv VDD VDD sg13_lv_pmos w=66u l=1u ng=8
XMivc IREF_V vpcf bv VDD sg13_lv_pmos w=66u l=0.5u ng=8

* band-leg gate bias, diode of 4 ring units (132 uA) for a stiffer, quieter VBB
XMbb bb vpv VDD VDD sg13_lv_pmos w=72u l=1u ng=8
XMbbc VBB vpcf bb VDD sg13_lv_pmos w=72u l=0.5u ng=8
XMbbd VBB VBB VSS VSS sg13_lv_nmos w=96u l=1u ng=10
XCbb VBB VSS cap_cmim w=70u l=70u

* gate filters of both outputs, 1 MOhm into 10 pF (16 kHz), and 100 kOhm into 1.9 pF on
* their cascode gates
* Both currents carry the core's noise into the ring's tail lines, where it sets most of
* the random jitter. A resistor's own noise falls above the pole as 1/(R C^2), so R and C
* are both large and the pole sits far below the loop bandwidth. The core's noise on vpc
* reached VBB through the output conductance of XMbb at about 5 %, so the cascode gates
* are filtered too, more lightly, because they must settle without a switch. Every cap
* returns to VDD, so that supply ripple leaves VSG alone. The gate leakage of the switches
* below holds vpv 0.4 mV above vp at ss.
* With these filters, the VBB diode at twice its current, the V-to-I's output at twice
* its current and its replica at half the ring, the random jitter estimate at ss is
* 11.02 ps at M = 6, with 7.18 ps from the ring and 8.29 ps from the V-to-I and bias.
XRf vp vpv VSS rhigh w=0.5u l=350u b=0
XCf1 vpv VDD cap_cmim w=58u l=58u
XCf2 vpv VDD cap_cmim w=58u l=58u
XRfc vpc vpcf VSS rhigh w=0.5u l=35u b=0
XCfc vpcf VDD cap_cmim w=36u l=36u

* settling switch across the gate filter, on from EN for about 1 us
* Both lines must settle before the first search count, 2.08 us after BIAS_EN, and the
* filter alone takes about 10 us. The switch opens 0.85 to 1.22 us after EN (ff to ss),
* once the core has settled. At the first count VBB lies within 0.11 mV of its level
* 4 us after EN, and at ss vpv still sits 0.9 mV above its final level, which it
* reaches with the filter's 10 us (about 0.9 % of the base current).
XMfsn vp fs vpv VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMfsp vp fsb vpv VDD sg13_lv_pmos w=4u l=0.13u ng=1

* settling timer, 1 MOhm into 1.9 pF from EN, cleared while EN is low
XRtm EN ct VSS rhigh w=0.5u l=350u b=0
XCt ct VSS cap_cmim w=36u l=36u
XMtr ct enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* long first inverter, for little current while ct passes its threshold
XMt1p fs ct VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1
XMt1n fs ct VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1
XMt2p fsb fs VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMt2n fsb fs VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* VMID divider, 4 kOhm
XRt VDD VMID VSS rppd w=1u l=34u b=0
XRb VMID vm VSS rppd w=1u l=28.5u b=0
XMvm vm EN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1

* wire loads
cenb enb VSS 2f
cvn vn VSS 5f
cvp vp VSS 10f
cvpv vpv VSS 3f
cvpcf vpcf VSS 3f
cct ct VSS 2f
cfs fs VSS 2f
cfsb fsb VSS 2f
cvr vr VSS 3f
cvnc vnc VSS 5f
cvpc vpc VSS 8f
ca1 a1 VSS 1f
ca2 a2 VSS 2f
cb1 b1 VSS 1f
cb2 b2 VSS 1f
cbm bm VSS 1f
cbx bx VSS 1f
cbv bv VSS 6f
cbb bb VSS 3f
csu su VSS 2f
cvm vm VSS 2f
.ends bias
