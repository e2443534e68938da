* Habsp phase-frequency detector

.subckt pfd REF DIV EN UP DN VDD VSS

* Each half has an arm latch (au, abu) that is set while its input is low, and an output latch (qu, qbu) that is set by
* the rising edge of an armed input. UP and DN come from qbu and qbd. When both halves are set, clrb clears both latches,
* and an input that is still high cannot set its latch again before its next low phase.

* REF arm latch
* near minimum size, it only drives the set gate
XPAU1 au REF VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPAU2 au abu VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNAU1 au REF nau VSS sg13_lv_nmos w=0.6u l=0.13u
XNAU2 nau abu VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPBU1 abu clrb VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPBU2 abu au VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNBU1 abu clrb nbu VSS sg13_lv_nmos w=0.6u l=0.13u
XNBU2 nbu au VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* REF set gate
* 1.5 um NMOS so the three-high stack sets the latch about as fast as a two-input NAND
XPSU1 sbu REF VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XPSU2 sbu au VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XPSU3 sbu clrb VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNSU1 sbu REF nsu1 VSS sg13_lv_nmos w=1.5u l=0.13u
XNSU2 nsu1 au nsu2 VSS sg13_lv_nmos w=1.5u l=0.13u
XNSU3 nsu2 clrb VSS VSS sg13_lv_nmos w=1.5u l=0.13u

* REF output latch
XPQU1 qu sbu VDD VDD sg13_lv_pmos w=1u l=0.13u
XPQU2 qu qbu VDD VDD sg13_lv_pmos w=1u l=0.13u
XNQU1 qu sbu nqu VSS sg13_lv_nmos w=1u l=0.13u
XNQU2 nqu qbu VSS VSS sg13_lv_nmos w=1u l=0.13u
XPRU1 qbu clrb VDD VDD sg13_lv_pmos w=2.5u l=0.13u
XPRU2 qbu qu VDD VDD sg13_lv_pmos w=1u l=0.13u
XNRU1 qbu clrb nru VSS sg13_lv_nmos w=1.8u l=0.13u
XNRU2 nru qu VSS VSS sg13_lv_nmos w=1.8u l=0.13u

* DIV arm latch
XPAD1 ad DIV VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPAD2 ad abd VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNAD1 ad DIV nad VSS sg13_lv_nmos w=0.6u l=0.13u
XNAD2 nad abd VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPBD1 abd clrb VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPBD2 abd ad VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNBD1 abd clrb nbd VSS sg13_lv_nmos w=0.6u l=0.13u
XNBD2 nbd ad VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* DIV set gate
XPSD1 sbd DIV VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XPSD2 sbd ad VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XPSD3 sbd clrb VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNSD1 sbd DIV nsd1 VSS sg13_lv_nmos w=1.5u l=0.13u
XNSD2 nsd1 ad nsd2 VSS sg13_lv_nmos w=1.5u l=0.13u
XNSD3 nsd2 clrb VSS VSS sg13_lv_nmos w=1.5u l=0.13u

* DIV output latch
XPQD1 qd sbd VDD VDD sg13_lv_pmos w=1u l=0.13u
XPQD2 qd qbd VDD VDD sg13_lv_pmos w=1u l=0.13u
XNQD1 qd sbd nqd VSS sg13_lv_nmos w=1u l=0.13u
XNQD2 nqd qbd VSS VSS sg13_lv_nmos w=1u l=0.13u
XPRD1 qbd clrb VDD VDD sg13_lv_pmos w=2.5u l=0.13u
XPRD2 qbd qd VDD VDD sg13_lv_pmos w=1u l=0.13u
XNRD1 qbd clrb nrd VSS sg13_lv_nmos w=1.8u l=0.13u
XNRD2 nrd qd VSS VSS sg13_lv_nmos w=1.8u l=0.13u

* reset delay
* rd falls through rhigh once both qu and qd are high, and rises through the PMOS as soon as either has cleared, so the
* reset always completes before it ends. The ramp starts one gate before UP and DN rise, which cancels most of the gate
* delay in td. rhigh falls with temperature, which offsets part of the gates' slowing at 125 C.
* rhigh (about 10 kOhm) and the 9 fF gate of XCRD set td. The 2 um stack keeps the NMOS resistance small beside rhigh.
XPC1 rd qu VDD VDD sg13_lv_pmos w=1u l=0.13u
XPC2 rd qd VDD VDD sg13_lv_pmos w=1u l=0.13u
XRC rd nc1 VSS rhigh w=0.5u l=3.6u b=0
XNC1 nc1 qu nc2 VSS sg13_lv_nmos w=2u l=0.13u
XNC2 nc2 qd VSS VSS sg13_lv_nmos w=2u l=0.13u
XCRD VSS rd VSS VSS sg13_lv_nmos w=1u l=1u

* clear driver and EN
* 2 um PMOS against a 0.5 um stack, so rs trips early on the ramp. XNCL is 3 um for the twelve gate inputs on clrb.
XPS1 rs rd VDD VDD sg13_lv_pmos w=2u l=0.13u
XPS2 rs EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNS1 rs rd ns VSS sg13_lv_nmos w=0.5u l=0.13u
XNS2 ns EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNCL clrb rs VSS VSS sg13_lv_nmos w=3u l=0.13u
XPCL clrb rs VDD VDD sg13_lv_pmos w=2u l=0.13u

* UP and DN
* Each output goes through a pass gate and one inverter. Both halves are sized alike, with the DN inverter wider
* because DN drives two gate inputs in each pump and UP one.
XNTU qbu VDD tu VSS sg13_lv_nmos w=0.65u l=0.13u
XPTU qbu VSS tu VDD sg13_lv_pmos w=1.5u l=0.13u
XNOU UP tu VSS VSS sg13_lv_nmos w=1.8u l=0.13u
XPOU UP tu VDD VDD sg13_lv_pmos w=3.6u l=0.13u

XNTD qbd VDD td VSS sg13_lv_nmos w=0.65u l=0.13u
XPTD qbd VSS td VDD sg13_lv_pmos w=1.5u l=0.13u
XNOD DN td VSS VSS sg13_lv_nmos w=2.2u l=0.13u
XPOD DN td VDD VDD sg13_lv_pmos w=4.4u l=0.13u

* wire loads
Cau au VSS 0.8f
Cabu abu VSS 0.8f
Csbu sbu VSS 0.8f
Cqu qu VSS 0.8f
Cqbu qbu VSS 1.5f
Cnau nau VSS 0.3f
Cnbu nbu VSS 0.3f
Cnsu1 nsu1 VSS 0.3f
Cnsu2 nsu2 VSS 0.3f
Cnqu nqu VSS 0.3f
Cnru nru VSS 0.3f
Ctu tu VSS 1f
Cad ad VSS 0.8f
Cabd abd VSS 0.8f
Csbd sbd VSS 0.8f
Cqd qd VSS 0.8f
Cqbd qbd VSS 1.5f
Cnad nad VSS 0.3f
Cnbd nbd VSS 0.3f
Cnsd1 nsd1 VSS 0.3f
Cnsd2 nsd2 VSS 0.3f
Cnqd nqd VSS 0.3f
Cnrd nrd VSS 0.3f
Ctd td VSS 1f
Cnc1 nc1 VSS 0.5f
Cnc2 nc2 VSS 0.5f
Crd rd VSS 1f
Crs rs VSS 1f
Cns ns VSS 0.3f
Cclrb clrb VSS 3f
.ends pfd
