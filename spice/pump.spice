* Habsp current-steering charge pump

.subckt pump UP DN M0 M1 M2 M3 M0B M1B M2B M3B EN VBN VCN VBP VCP OUT VDD VSS

* sizes come from ngspice gm/ID sweeps of sg13_lv_nmos and sg13_lv_pmos at tt, ss and ff

* sink legs x1 x2 x4 x8
* L = 2 um for matching, W for gm/ID near 15 so that 0.16 V across the source keeps it saturated
XNS0 ns0 VBN VSS VSS sg13_lv_nmos w=4u l=2u ng=1
XNS1 ns1 VBN VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XNS2 ns2 VBN VSS VSS sg13_lv_nmos w=16u l=2u ng=4
XNS3 ns3 VBN VSS VSS sg13_lv_nmos w=32u l=2u ng=8
XNE0 ns0 M0 nsum VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XNE1 ns1 M1 nsum VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNE2 ns2 M2 nsum VSS sg13_lv_nmos w=2u l=0.13u ng=2
XNE3 ns3 M3 nsum VSS sg13_lv_nmos w=4u l=0.13u ng=4
* The cascode is kept at 12 um because its drain shares charge with OUT each time a switch closes
XNC ncas VCN nsum VSS sg13_lv_nmos w=12u l=0.35u ng=4

* sink steering
XNO OUT dnon ncas VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XND DUM dnoff ncas VSS sg13_lv_nmos w=1.2u l=0.13u ng=1

* source legs x1 x2 x4 x8
XPS0 ps0 VBP VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XPS1 ps1 VBP VDD VDD sg13_lv_pmos w=16u l=1u ng=2
XPS2 ps2 VBP VDD VDD sg13_lv_pmos w=32u l=1u ng=4
XPS3 ps3 VBP VDD VDD sg13_lv_pmos w=64u l=1u ng=8
XPE0 ps0 M0B psum VDD sg13_lv_pmos w=1u l=0.13u ng=1
XPE1 ps1 M1B psum VDD sg13_lv_pmos w=2u l=0.13u ng=1
XPE2 ps2 M2B psum VDD sg13_lv_pmos w=4u l=0.13u ng=2
XPE3 ps3 M3B psum VDD sg13_lv_pmos w=8u l=0.13u ng=4
XPC pcas VCP psum VDD sg13_lv_pmos w=24u l=0.25u ng=8

* source steering
XPO OUT upon pcas VDD sg13_lv_pmos w=3u l=0.13u ng=2
XPD DUM upoff pcas VDD sg13_lv_pmos w=3u l=0.13u ng=2

* steering logic
* Each side makes its own complement from its one PFD output, and its two switch gates form a cross-coupled pair, so
* the dummy switch opens only after the OUT switch has closed and closes before it opens, at both edges. The gates are
* _2 cells because the drawn steering nets carry 6 to 15 fF of wire, and with _1 cells the chain outlasted the 340 ps
* PFD pulse, so XPD never opened at tt. XGUB (UP on its slower input B) and XGDO (_1) are the offset trim, set on the
* extracted block at tt, ss and ff.

* source side, a NOR pair
* A disabled pump holds ub high, which parks the source current in DUM.
XGUB ub EN UP VDD VSS sg13g2_nand2_2
XGUT ut ub VDD VSS sg13g2_inv_2
XGUO upon ut upoff VDD VSS sg13g2_nor2_2
XGUD upoff ub upon VDD VSS sg13g2_nor2_2

* sink side, a NAND pair
* EN reaches only db. DN low always resets the pair to XND on, so a pump disabled during a DN pulse keeps XNO on
* until that pulse ends.
XGDB db DN EN VDD VSS sg13g2_nand2_2
XGDO dnon dnoff db VDD VSS sg13g2_nand2_1
XGDD dnoff dnon DN VDD VSS sg13g2_nand2_2

* dummy-node buffer
* Two 5T followers in parallel, NMOS and PMOS input, so that one of them has headroom anywhere from 0.3 to 0.8 V
* Both keep their diode side on OUT, so when OUT goes to a rail they saturate in the same direction and recover together.
XBNT bnt VBN VSS VSS sg13_lv_nmos w=12u l=2u ng=3
XBN1 bn1 OUT bnt VSS sg13_lv_nmos w=4u l=0.3u
XBN2 DUM DUM bnt VSS sg13_lv_nmos w=4u l=0.3u
XBNL bn1 bn1 VDD VDD sg13_lv_pmos w=2u l=0.5u
XBNM DUM bn1 VDD VDD sg13_lv_pmos w=2u l=0.5u
XBPT bpt VBP VDD VDD sg13_lv_pmos w=24u l=1u ng=3
XBP1 bp1 OUT bpt bpt sg13_lv_pmos w=8u l=0.3u
XBP2 DUM DUM bpt bpt sg13_lv_pmos w=8u l=0.3u
XBPL bp1 bp1 VSS VSS sg13_lv_nmos w=1u l=0.5u
XBPM DUM bp1 VSS VSS sg13_lv_nmos w=1u l=0.5u

* dummy-node reservoir
* The buffers give about 11 uA each, less than Icp, so during a lone UP or DN pulse this 0.6 pF plate supplies the unsteered current and keeps DUM close enough to OUT for a 1 ns pulse.
XCDUM DUM VSS cap_cmim w=20u l=20u

.ends pump
