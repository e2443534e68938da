* v2i: control voltage to fine tail current, replica bias for the loads

.subckt v2i VCTRL BAND0 BAND1 BAND2 BAND3 VBB IREF EN VBN VBP VDD VSS

* enable
XMenp enb EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMenn enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMoffn VBN enb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* The input branch and the replica stay biased while EN is low, so that the mirror
* and VBP are settled when the ring starts. Only VBN is held low.

* input device, wide for a low knee near 0.3 V; source degeneration sets Kvco
XIN din VCTRL xs VSS sg13_lv_nmos w=10u l=0.26u ng=2
XRs xs VSS VSS rppd w=0.5u l=41u b=0

* mirror onto the fine diode, long L for flicker
* The output is cascoded from VBP, which sits one load VSG below VDD, so its drain
* does not move with VDD. Kvco is set by the 15:10 ratio.
XMp1 din din VDD VDD sg13_lv_pmos w=10u l=1u ng=2
XMp2 m2 din VDD VDD sg13_lv_pmos w=15u l=1u ng=2
XMp2c VBN VBP m2 VDD sg13_lv_pmos w=40u l=0.5u ng=4

* fine diode, 1/4 of each ring fine leg, with the base current from IREF
XMd VBN VBN VSS VSS sg13_lv_nmos w=48u l=1u ng=5
* A pass gate here sat in saturation at ss (body effect) and ate the tuning range, so
* IREF joins through a short resistor and XMoffn sinks it while EN is low.
XRiref IREF VBN VSS rppd w=2u l=2u b=0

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

* replica half stage, every device 1/4 of the ring's
* Each tail leg has its own cascode, as in the ring, and the band switches sit above
* the cascodes. The band legs repeat one unit leg, as the ring's do.
* At 1/8 the unit leg's 0.75 um cascode fingers tracked the ring poorly, and the
* ring with v2i pushed 160 MHz/V at ss in band 12 against 122 with the old legs.
XMrin VBP VDD rt VSS sg13_lv_nmos w=10u l=0.26u ng=1
XMrl VBP VBP VDD VDD sg13_lv_pmos w=16u l=0.26u ng=2
XMrf f VBN VSS VSS sg13_lv_nmos w=48u l=1u ng=5
XMrfc rt vcasc f VSS sg13_lv_nmos w=18u l=0.26u ng=2
xleg0 rt BAND0 vcasc VBB VSS replica_leg
xleg1a rt BAND1 vcasc VBB VSS replica_leg
xleg1b rt BAND1 vcasc VBB VSS replica_leg
xleg2a rt BAND2 vcasc VBB VSS replica_leg
xleg2b rt BAND2 vcasc VBB VSS replica_leg
xleg2c rt BAND2 vcasc VBB VSS replica_leg
xleg2d rt BAND2 vcasc VBB VSS replica_leg
xleg3a rt BAND3 vcasc VBB VSS replica_leg
xleg3b rt BAND3 vcasc VBB VSS replica_leg
xleg3c rt BAND3 vcasc VBB VSS replica_leg
xleg3d rt BAND3 vcasc VBB VSS replica_leg
xleg3e rt BAND3 vcasc VBB VSS replica_leg
xleg3f rt BAND3 vcasc VBB VSS replica_leg
xleg3g rt BAND3 vcasc VBB VSS replica_leg
xleg3h rt BAND3 vcasc VBB VSS replica_leg

* wire loads
cenb enb VSS 2f
cdin din VSS 4f
cxs xs VSS 3f
cm2 m2 VSS 2f
ccm cm VSS 1f
ccn cn VSS 2f
ccx cx VSS 1f
cvcasc vcasc VSS 6f
csu su VSS 1f
crt rt VSS 4f
cf f VSS 2f
.ends v2i

.subckt replica_leg RT BAND VCASC VBB VSS
XMmain r VBB VSS VSS sg13_lv_nmos w=6u l=1u ng=1
XMcasc q VCASC r VSS sg13_lv_nmos w=1.5u l=0.26u ng=1
XMswitch RT BAND q VSS sg13_lv_nmos w=1.2u l=0.13u ng=1

cr r VSS 1f
cq q VSS 1f
.ends replica_leg
