* outbuf: ring differential output to a CMOS clock

* Sizes come from ngspice sweeps of the whole chain, not yet from the gm/ID tables.
.subckt outbuf P N EN OUT VDD VSS

* differential to single-ended, tail held on by EN
XM1 am P tail VSS sg13_lv_nmos w=4u l=0.13u ng=1
XM2 a N tail VSS sg13_lv_nmos w=4u l=0.13u ng=1
XM3 am am VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XM4 a am VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMt tail EN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1

* OUT rests low while EN is low
XMoff a EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* inverter chain; the first trip point is set low for duty near 50 %, the rest are 2.5:1
XMi1p b a VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMi1n b a VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XMi2p c b VDD VDD sg13_lv_pmos w=5u l=0.13u ng=1
XMi2n c b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMi3p OUT c VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2
XMi3n OUT c VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1

* wire loads
cam am VSS 2f
ca a VSS 2f
ctail tail VSS 2f
cb b VSS 2f
cc c VSS 2f
.ends outbuf
