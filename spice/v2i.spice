* v2i: control voltage to fine tail current, replica bias for the loads

.subckt v2i VCTRL BAND0 BAND1 BAND2 BAND3 VBB IREF EN VBN VBP VDD VSS

* enable
XMenp enb EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMenn enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMoffn VBN enb VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1

* The input branch and the replica stay biased while EN is low, so that the mirror
* and VBP are settled when the ring starts. Only VBN is held low.

* input device, wide for a low knee near 0.3 V; source degeneration sets Kvco
XIN din VCTRL xs VSS sg13_lv_nmos w=10u l=0.26u ng=2
XRs xs VSS VSS rppd w=0.5u l=41u b=0

* mirror onto the fine diode, long L for flicker
* The output is cascoded from VBP, which sits one load VSG below VDD, so its drain
* does not move with VDD. Kvco is set by the 30:10 ratio.
* The output, the fine diode and the base current run at twice their first cut, with
* the diode at half a ring fine leg, which takes about 2 dB off the noise on VBN. The
* input branch keeps its size, because XIN's gate is part of the filter's Cp.
XMp1 din din VDD VDD sg13_lv_pmos w=10u l=1u ng=2
XMp2 m2 din VDD VDD sg13_lv_pmos w=30u l=1u ng=4
XMp2c VBN VBP m2 VDD sg13_lv_pmos w=80u l=0.5u ng=8

* fine diode, 1/2 of each ring fine leg, with the base current from IREF
XMd VBN VBN VSS VSS sg13_lv_nmos w=96u l=1u ng=10
* A pass gate here sat in saturation at ss (body effect) and ate the tuning range, so
* IREF joins through a short resistor and XMoffn sinks it while EN is low.
XRiref IREF VBN VSS rppd w=4u l=2u b=0

* cascode gate and its start-up, a copy of the ring's
XMcn cm VBB VSS VSS sg13_lv_nmos w=4u l=2u ng=1
XMcnc cn vcasc cm VSS sg13_lv_nmos w=2u l=0.5u ng=1
XMcpd cn cn VDD VDD sg13_lv_pmos w=4u l=4u ng=1
XMcp vcasc cn VDD VDD sg13_lv_pmos w=4u l=4u ng=1
XMcd vcasc vcasc cx VSS sg13_lv_nmos w=4u l=0.5u ng=1
XMcx cx cx VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1
XMsu1 su VSS VDD VDD sg13_lv_pmos w=0.3u l=10u ng=1
XMsu2 su vcasc VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
XMsu3 cn su VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1
XCvc vcasc VSS cap_cmim w=40u l=40u

* ripple filters
* VBN is taken to VSS and VBP to VDD, so that neither moves against its own reference
* at 20 MHz. Supply ripple reaches VBN through IREF and the mirror.
XCbn1 VBN VSS cap_cmim w=70u l=70u
XCbn2 VBN VSS cap_cmim w=70u l=70u
* XCbp and the replica must return to the ring's own VDD and VSS straps, because a
* difference between those supplies pushes the ring at about 1.7 GHz/V.
XCbp VBP VDD cap_cmim w=40u l=40u

* replica half stage, every device 1/2 of the ring's
* Each tail leg has its own cascode, as in the ring, and the band switches sit above
* the cascodes. The band legs are built from a unit leg (two 6 um mains under 1.5 um
* cascodes and 1.2 um switches) as the ring's are.
* At 1/8 the unit leg's 0.75 um cascode fingers tracked the ring poorly, and the
* ring with v2i pushed 160 MHz/V at ss in band 12 against 122 with the old legs.
* At 1/4 the load's flicker noise on VBP gave about 40 % of the V-to-I and bias part
* of the random jitter at ss.
XMrin VBP VDD rt VSS sg13_lv_nmos w=20u l=0.26u ng=2
XMrl VBP VBP VDD VDD sg13_lv_pmos w=32u l=0.26u ng=4
XMrf f VBN VSS VSS sg13_lv_nmos w=96u l=1u ng=10
XMrfc rt vcasc f VSS sg13_lv_nmos w=36u l=0.26u ng=4
* x1: one unit leg
XMrb0 r0 VBB VSS VSS sg13_lv_nmos w=12u l=1u ng=2
XMrc0 q0 vcasc r0 VSS sg13_lv_nmos w=3u l=0.26u ng=2
XMrs0 rt BAND0 q0 VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
* x2: two unit legs as fingers of one device stack
XMrb1 r1 VBB VSS VSS sg13_lv_nmos w=24u l=1u ng=4
XMrc1 q1 vcasc r1 VSS sg13_lv_nmos w=6u l=0.26u ng=4
XMrs1 rt BAND1 q1 VSS sg13_lv_nmos w=4.8u l=0.13u ng=4
* x4: four unit legs as fingers of one device stack
XMrb2 r2 VBB VSS VSS sg13_lv_nmos w=48u l=1u ng=8
XMrc2 q2 vcasc r2 VSS sg13_lv_nmos w=12u l=0.26u ng=8
XMrs2 rt BAND2 q2 VSS sg13_lv_nmos w=9.6u l=0.13u ng=8
* x8: eight unit legs as fingers of one device stack
XMrb3 r3 VBB VSS VSS sg13_lv_nmos w=96u l=1u ng=16
XMrc3 q3 vcasc r3 VSS sg13_lv_nmos w=24u l=0.26u ng=16
XMrs3 rt BAND3 q3 VSS sg13_lv_nmos w=19.2u l=0.13u ng=16

* wire loads
cenb enb VSS 2f
cdin din VSS 4f
cxs xs VSS 3f
cm2 m2 VSS 4f
ccm cm VSS 1f
ccn cn VSS 2f
ccx cx VSS 1f
cvcasc vcasc VSS 6f
csu su VSS 1f
crt rt VSS 8f
cf f VSS 4f
cr0 r0 VSS 2f
cr1 r1 VSS 4f
cr2 r2 VSS 8f
cr3 r3 VSS 16f
cq0 q0 VSS 2f
cq1 q1 VSS 4f
cq2 q2 VSS 8f
cq3 q3 VSS 16f
.ends v2i
