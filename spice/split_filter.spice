* Habsp split half-duty sampled loop filter

.subckt split_filter CPA CPB SHARE GEAR PRE VMID FAST VDD VSS

* proportional halves
* Drawn at about 0.165 pF, so that with the pump outputs, the buffer inputs, the switches, the V-to-I gate (or its copy)
* and the drawn wiring each half comes to 0.25 pF at tt. The extracted wiring adds 32 to 41 fF a half.
XCPA CPA VSS cap_cmim w=10.5u l=10.5u
XCPB CPB VSS cap_cmim w=10.5u l=10.5u

* integral halves, 13 pF each in two plates, each of the area of a 65.8 um square
XCIA1 CIA VSS cap_cmim w=70u l=61.85u
XCIA2 CIA VSS cap_cmim w=70u l=61.85u
XCIB1 CIB VSS cap_cmim w=70u l=61.85u
XCIB2 CIB VSS cap_cmim w=70u l=61.85u

* V-to-I load copy on CPB
* A copy of the V-to-I input device XIN with its rppd source resistor, so CPB carries the same gate capacitance as CPA.
* Its drain sits on a copy of the V-to-I diode XMp1, which puts it at the same VDD - VSG as the real drain and gives the
* same Miller gain on the gate-drain overlap. The copy draws what XIN draws (about 10 uA mid-window), and that current
* only runs from VDD to VSS through its own diode, so it loads no other node.
XDUMMY_V2I dvb CPB dvs VSS sg13_lv_nmos w=10u l=0.26u ng=2
XDUMMY_RS dvs VSS VSS rppd w=0.5u l=41u b=0
XDUMMY_DIODE dvb dvb VDD VDD sg13_lv_pmos w=10u l=1u ng=2

* sharing switches, about 1.5 kOhm mid-window at ss (1.14 V, 125 C), so sharing settles in about 1 ns there
* At 1u and 2u they were 9 kOhm at ss, and the extracted loop ran ahead of its model by 21 %.
XSAN CPA sh CIA VSS sg13_lv_nmos w=6u l=0.13u ng=2
XSAP CPA shb CIA VDD sg13_lv_pmos w=12u l=0.13u ng=4
XSBN CPB sh CIB VSS sg13_lv_nmos w=6u l=0.13u ng=2
XSBP CPB shb CIB VDD sg13_lv_pmos w=12u l=0.13u ng=4

* joining switches, closed in the normal gear, as strong as the sharing ones so a pulse on Cp_a reaches Cp_b in
* well under a nanosecond
XJPN CPA fastb CPB VSS sg13_lv_nmos w=6u l=0.13u ng=2
XJPP CPA fast CPB VDD sg13_lv_pmos w=12u l=0.13u ng=4
XJIN CIA fastb CIB VSS sg13_lv_nmos w=0.5u l=0.13u
XJIP CIA fast CIB VDD sg13_lv_pmos w=1u l=0.13u

* equaliser between the integral halves
* Always on, 13 kOhm at ss, so its time constant on the halves in series (about 0.1 us, five cycles) is far shorter
* than a fast gear of 36 to 68 cycles and a main and aux mismatch cannot pile up between the halves. It carries no
* current while the halves move together. rhigh, because a 0.15 um by 2 um transmission gate was 184 kOhm at ss.
XEQ CIA CIB VSS rhigh w=0.5u l=4u b=0

* precharge to VMID
XRAN CPA prc VMID VSS sg13_lv_nmos w=0.5u l=0.13u
XRAP CPA prcb VMID VDD sg13_lv_pmos w=1u l=0.13u
XRBN CPB prc VMID VSS sg13_lv_nmos w=0.5u l=0.13u
XRBP CPB prcb VMID VDD sg13_lv_pmos w=1u l=0.13u
XRCN CIA prc VMID VSS sg13_lv_nmos w=2u l=0.13u
XRCP CIA prcb VMID VDD sg13_lv_pmos w=4u l=0.13u
XRDN CIB prc VMID VSS sg13_lv_nmos w=2u l=0.13u
XRDP CIB prcb VMID VDD sg13_lv_pmos w=4u l=0.13u

* switch driver
XISB shb SHARE VDD VSS sg13g2_inv_1
XISH sh shb VDD VSS sg13g2_inv_1

* retiming on the SHARE rising edge, when no pump is active
* PRE is asserted through the reset pins, because SHARE does not toggle before the ring runs
XIPR preb PRE VDD VSS sg13g2_inv_1
XFGR fast SHARE GEAR preb VDD VSS sg13g2_dfrbpq_1
XFPR prcb SHARE preb preb VDD VSS sg13g2_dfrbpq_1
XIGR fastb fast VDD VSS sg13g2_inv_1
XIPC prc prcb VDD VSS sg13g2_inv_1

.ends split_filter
