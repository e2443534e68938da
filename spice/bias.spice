* bias: constant-gm reference, pump and V-to-I currents, band-leg bias, VMID

* Sizes come from ngspice sweeps of the whole chain, not yet from the gm/ID tables.
.subckt bias EN IREF_M IREF_X IREF_V VBB VMID VDD VSS

* enable
XMenp enb EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMenn enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMoffp vp EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMoffn vn enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* constant-gm core, K = 4, 7.6 uA a branch at tt, long L for flicker
XMn1 vn vn VSS VSS sg13_lv_nmos w=4u l=1u ng=1
XMn2 vp vn vr VSS sg13_lv_nmos w=16u l=1u ng=4
XR1 vr VSS VSS rppd w=1u l=39.5u b=0
XMp1 vp vp VDD VDD sg13_lv_pmos w=4u l=1u ng=1
XMp2 vn vp VDD VDD sg13_lv_pmos w=4u l=1u ng=1

* start-up, off once vn rises; the weak pull-up wastes about 1 uA
XMsu1 su enb VDD VDD sg13_lv_pmos w=0.3u l=10u ng=1
XMsu2 su vn VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1
XMsu3 vp su vn VSS sg13_lv_nmos w=0.5u l=0.5u ng=1

* pump unit currents, 3.6 uA each
XMim IREF_M vp VDD VDD sg13_lv_pmos w=1.84u l=1u ng=1
XMix IREF_X vp VDD VDD sg13_lv_pmos w=1.84u l=1u ng=1

* V-to-I base current, 60 uA
XMiv IREF_V vp VDD VDD sg13_lv_pmos w=33u l=1u ng=4

* band-leg gate bias, diode of 2 ring units (66 uA) for a stiffer VBB
XMbb VBB vp VDD VDD sg13_lv_pmos w=36u l=1u ng=4
XMbbd VBB VBB VSS VSS sg13_lv_nmos w=12u l=0.5u ng=2

* VMID divider, 4 kOhm
XRt VDD VMID VSS rppd w=1u l=34u b=0
XRb VMID vm VSS rppd w=1u l=28.5u b=0
XMvm vm EN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1

* wire loads
cenb enb VSS 2f
cvn vn VSS 5f
cvp vp VSS 10f
cvr vr VSS 3f
csu su VSS 2f
cvm vm VSS 2f
.ends bias
