* Small hierarchy for the device count and filter node search
.subckt leaf a b vss
xm1 a b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm2 a b vss vss sg13_lv_pmos
+ w=2u l=0.13u ng=1
cwire a vss 2f
rint a inner 1k
cint inner vss 1f
.ends leaf
.subckt filter top vss
xl1 top mid vss leaf
xl2 mid top vss leaf
xc1 top vss cap_cmim w=10u l=10u
xc2 mid vss cap_cmim w=60u l=60u
xc3 mid vss cap_cmim w=60u l=60u
rbig top mid 1k
.ends filter
* the filter as an extraction gives it: flat, the levels below joined by '_'
.subckt filter_flat top vss
xm1 top mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1
rint top xl1_inner 1k
cint xl1_inner vss 1f
.ends filter_flat
