* v2i: control voltage to fine tail current, replica bias for the loads

* Sizes come from ngspice sweeps of the whole chain, not yet from the gm/ID tables.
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
XMp1 din din VDD VDD sg13_lv_pmos w=10u l=1u ng=2
XMp2 VBN din VDD VDD sg13_lv_pmos w=10u l=1u ng=2

* band legs add 2.5 % of the tuning current per band, to hold Kvco across bands
XMk0 k0 din VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1
XMks0 VBN BAND0 k0 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMk1 k1 din VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1
XMks1 VBN BAND1 k1 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMk2 k2 din VDD VDD sg13_lv_pmos w=1u l=1u ng=1
XMks2 VBN BAND2 k2 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMk3 k3 din VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XMks3 VBN BAND3 k3 VSS sg13_lv_nmos w=2u l=0.13u ng=1

* fine diode, 1/4 of each ring fine leg, with the base current from IREF
XMd VBN VBN VSS VSS sg13_lv_nmos w=6u l=0.5u ng=1
* A pass gate here sat in saturation at ss (body effect) and ate the tuning range, so
* IREF joins through a short resistor and XMoffn sinks it while EN is low.
XRiref IREF VBN VSS rppd w=2u l=2u b=0

* replica half stage, every device 1/8 of the ring's
XMrin VBP VDD rt VSS sg13_lv_nmos w=4u l=0.26u ng=1
XMrl VBP VBP VDD VDD sg13_lv_pmos w=6u l=0.26u ng=1
XMrf rt VBN VSS VSS sg13_lv_nmos w=3u l=0.5u ng=1
XMrb0 r0 VBB VSS VSS sg13_lv_nmos w=0.75u l=0.5u ng=1
XMrs0 rt BAND0 r0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMrb1 r1 VBB VSS VSS sg13_lv_nmos w=1.5u l=0.5u ng=1
XMrs1 rt BAND1 r1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMrb2 r2 VBB VSS VSS sg13_lv_nmos w=3u l=0.5u ng=1
XMrs2 rt BAND2 r2 VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XMrb3 r3 VBB VSS VSS sg13_lv_nmos w=6u l=0.5u ng=2
XMrs3 rt BAND3 r3 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1

* wire loads
cenb enb VSS 2f
cdin din VSS 4f
cxs xs VSS 3f
crt rt VSS 4f
cr0 r0 VSS 1f
cr1 r1 VSS 1f
cr2 r2 VSS 1f
cr3 r3 VSS 1f
ck0 k0 VSS 1f
ck1 k1 VSS 1f
ck2 k2 VSS 1f
ck3 k3 VSS 1f
.ends v2i
