* Habsp pfd: reset delay, skews and dead zone, loaded as in the loop

* supply and bias, as in the top level
vdd vdd 0 {vdd}
vbiasen bias_en 0 {vdd}
xbias bias_en iref_m iref_x iref_v vbb vmid vdd 0 bias

* IREF_V into a diode as the V-to-I's input, VBB onto the bias block's own diode
xmirv iref_v iref_v 0 0 sg13_lv_nmos w=8u l=1u ng=1

* REF and DIV aligned at 50 MHz, SHARE with 900 MHz timing at M = 9
vrefs refs 0 pulse(0 {vdd} 10n 50p 50p 9.95n 20n)
vdivs divs 0 pulse(0 {vdd} 10n 50p 50p 9.95n 20n)
vshs shs 0 pulse(0 {vdd} 20n 50p 50p 7.73n 20n)
rref refs refr 200
rdiv divs divr 200
rsh shs shr 200
xbref ref refr vdd 0 sg13g2_buf_2
xbdiv div divr vdd 0 sg13g2_buf_2
xbsh share shr vdd 0 sg13g2_buf_2

* precharge released before the first compared edge, pumps on, normal gear, M = 9
vpre pre 0 pwl(0 {vdd} 5n {vdd} 5.05n 0)
ven en 0 pwl(0 0 5n 0 5.05n {vdd})
vgear gear 0 0
vm0 m0 0 {vdd}
vm1 m1 0 0
vm2 m2 0 0
vm3 m3 0 {vdd}

* blocks
xpfd ref div en up dn vdd 0 pfd
xpf up dn m0 m1 m2 m3 en gear pre share iref_m iref_x vmid vctrl vdd 0 pump_filter

* divider inputs and output wires
cupd up 0 10f
cdnd dn 0 10f
cup up 0 8f
cdn dn 0 8f
cirefm iref_m 0 6f
cirefx iref_x 0 6f
cirefv iref_v 0 6f
cvbb vbb 0 8f
cvmid vmid 0 8f

* V-to-I input on VCTRL, with its source resistor and diode load
xin din vctrl xs 0 sg13_lv_nmos w=10u l=0.26u ng=2
xrs xs 0 0 rppd w=0.5u l=41u b=0
xmp din din vdd vdd sg13_lv_pmos w=10u l=1u ng=2
cvctrl vctrl 0 5f
cdin din 0 4f
cxs xs 0 3f

* starting values for the bias core, whose start-up circuit also leaves the state with no current
.nodeset v(xbias.vn)=0.33 v(xbias.vp)={vdd-0.45} v(xbias.vnc)=0.5 v(xbias.vpc)={vdd-0.65}

.control
set num_threads=1
tran 5p 72n 0 5p
meas tran vsup avg v(vdd) from=1n to=2n
let half = vsup/2

* second and third aligned edges (30 ns and 50 ns)
meas tran upr1 when v(up)=half rise=2
meas tran upf1 when v(up)=half fall=2
meas tran dnr1 when v(dn)=half rise=2
meas tran dnf1 when v(dn)=half fall=2
meas tran upr2 when v(up)=half rise=3
meas tran upf2 when v(up)=half fall=3
meas tran dnr2 when v(dn)=half rise=3
meas tran dnf2 when v(dn)=half fall=3

* full swing of every output during the aligned pulses
meas tran upmax max v(up) from=29n to=32n
meas tran dnmax max v(dn) from=29n to=32n

let td1 = (upf1 - upr1)*1e12
let td2 = (upf2 - upr2)*1e12
let tdd = (dnf1 - dnr1)*1e12
let pfd_td_ps = (td1 + td2 + tdd)/3

let skew = vector(4)
let skew[0] = abs(upr1 - dnr1)*1e12
let skew[1] = abs(upf1 - dnf1)*1e12
let skew[2] = abs(upr2 - dnr2)*1e12
let skew[3] = abs(upf2 - dnf2)*1e12
let pfd_up_dn_skew_ps = vecmax(skew)

let swing = vector(2)
let swing[0] = upmax/vsup
let swing[1] = dnmax/vsup
let pfd_min_swing_pct = vecmin(swing)*100

echo "UP width, first pair: $&td1 ps, second pair: $&td2 ps; DN width: $&tdd ps"
echo "pfd_td_ps = $&pfd_td_ps"
echo "pfd_up_dn_skew_ps = $&pfd_up_dn_skew_ps"
echo "pfd_min_swing_pct = $&pfd_min_swing_pct"

* run cost
shell sh $ROOT/benches/run_cost.sh
.endc
.end
