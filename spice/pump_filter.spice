* Habsp main and aux pumps with the split sampled filter

.include pump.spice
.include split_filter.spice

.subckt pump_filter UP DN M0 M1 M2 M3 EN GEAR PRE SHARE IREF_M IREF_X VMID VCTRL VDD VSS

* pump reference
* IREF_M and IREF_X each drop about 0.2 V on their own rhigh resistor and then meet on one 7.2 uA diode node, VBN. Both pumps hang off this single mirror, so their currents do not depend on how the bias block splits its output.
* The drop on IREF_M sets the NMOS cascode gate, VCN. rhigh falls with temperature as the gates slow, which keeps the drop near 0.2 V at ss and ff.
XRRM IREF_M vbn VSS rhigh w=0.5u l=25u b=0
XRRX IREF_X vbn VSS rhigh w=0.5u l=25u b=0
XRMC vbn IREF_M rm VSS sg13_lv_nmos w=1.3u l=0.35u
XRMS rm vbn VSS VSS sg13_lv_nmos w=4u l=2u
XRXC vbn IREF_M rx VSS sg13_lv_nmos w=1.3u l=0.35u
XRXS rx vbn VSS VSS sg13_lv_nmos w=4u l=2u

* PMOS reference, one unit leg, with its own drop for VCP
XRPS rp vbn VSS VSS sg13_lv_nmos w=4u l=2u
XRPC vcp IREF_M rp VSS sg13_lv_nmos w=1.3u l=0.35u
XRRP vbp vcp VSS rhigh w=0.5u l=21u b=0
XRPQ vbp vcp rq VDD sg13_lv_pmos w=2.7u l=0.25u
XRPR rq vbp VDD VDD sg13_lv_pmos w=8u l=1u

* bias decoupling, MOS gates of 10 um by 2 um, each about 0.23 pF at its node's bias at tt
* VCN: the two NMOS cascode gates and the reference cascodes come to about 0.13 pF, and the leg select edges kick it
* through XNC. Four gates (0.93 pF) make the node seven times stiffer.
XDCN1 VSS IREF_M VSS VSS sg13_lv_nmos w=10u l=2u ng=2
XDCN2 VSS IREF_M VSS VSS sg13_lv_nmos w=10u l=2u ng=2
XDCN3 VSS IREF_M VSS VSS sg13_lv_nmos w=10u l=2u ng=2
XDCN4 VSS IREF_M VSS VSS sg13_lv_nmos w=10u l=2u ng=2
* vcp: the PMOS cascode gates and wiring come to about 0.18 pF, and the enable edges spiked it by up to 0.33 mV.
* Four gates (0.96 pF) to VDD make it six times stiffer.
XDCP1 VDD vcp VDD VDD sg13_lv_pmos w=10u l=2u ng=2
XDCP2 VDD vcp VDD VDD sg13_lv_pmos w=10u l=2u ng=2
XDCP3 VDD vcp VDD VDD sg13_lv_pmos w=10u l=2u ng=2
XDCP4 VDD vcp VDD VDD sg13_lv_pmos w=10u l=2u ng=2
* vbp: the source legs' own gates already hold it to VDD with about 4 pF, so two gates (0.43 pF) only add the local
* charge next to the reference that the other two nodes get.
XDBP1 VDD vbp VDD VDD sg13_lv_pmos w=10u l=2u ng=2
XDBP2 VDD vbp VDD VDD sg13_lv_pmos w=10u l=2u ng=2

* leg select complements
XIM0 M0B M0 VDD VSS sg13g2_inv_1
XIM1 M1B M1 VDD VSS sg13g2_inv_1
XIM2 M2B M2 VDD VSS sg13g2_inv_1
XIM3 M3B M3 VDD VSS sg13g2_inv_1

* pump enables, the aux pump only in the fast gear
XNAX enxb EN fast VDD VSS sg13g2_nand2_1
XIAX enx enxb VDD VSS sg13g2_inv_1

* pumps and filter
XMAIN UP DN M0 M1 M2 M3 M0B M1B M2B M3B EN vbn IREF_M vbp vcp VCTRL VDD VSS pump
XAUX UP DN M0 M1 M2 M3 M0B M1B M2B M3B enx vbn IREF_M vbp vcp cpb VDD VSS pump
XFILT VCTRL cpb SHARE GEAR PRE VMID fast VDD VSS split_filter

.ends pump_filter
