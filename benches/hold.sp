* Habsp pump_filter: filter halves after 256 fast-gear cycles, and the return to the normal gear

.lib cornerMOSlv.lib mos_tt_mismatch

* The bias block is not a cell of this configuration, so its schematic comes in here.
.include $ROOT/spice/bias.spice

* UP and DN width at VDD/2, the PFD's reset width at tt (pfd bench: 280 ps at ff, 373 ps at ss)
.param width = 340p

* supply and bias, as in the top level
vdd vdd 0 {vdd}
vbiasen bias_en 0 {vdd}
xbias bias_en iref_m iref_x iref_v vbb vmid vdd 0 bias

* IREF_V into a diode as the V-to-I's input, VBB onto the bias block's own diode
xmirv iref_v iref_v 0 0 sg13_lv_nmos w=8u l=1u ng=1

* aligned UP and DN pulses at 50 MHz
vups ups 0 pulse(0 {vdd} 10n 50p 50p {width-50p} 20n)
vdns dns 0 pulse(0 {vdd} 10n 50p 50p {width-50p} 20n)
rup ups upr 200
rdn dns dnr 200
xbup up upr vdd 0 sg13g2_buf_2
xbdn dn dnr vdd 0 sg13g2_buf_2

* SHARE with 900 MHz timing at M = 9
vshs shs 0 pulse(0 {vdd} 20n 50p 50p 7.73n 20n)
rsh shs shr 200
xbsh share shr vdd 0 sg13g2_buf_2

* control
* PRE and GEAR are both taken on the SHARE edge at 20 ns, which starts the fast gear. GEAR falls between the 256th
* pulse and the SHARE edge at 5140 ns, which joins the halves.
* The control lines see the 1 kOhm of a logic output. Held on ideal sources, the extracted coupling to SHARE can stop
* a run at a SHARE edge with too small a time step (pfd_pump on the drawn pump_filter).
vpre pres 0 pwl(0 {vdd} 15n {vdd} 15.05n 0)
ven ens 0 pwl(0 0 15n 0 15.05n {vdd})
vgear gears 0 pwl(0 {vdd} 5135n {vdd} 5135.05n 0)
vm0 m0s 0 {vdd}
vm1 m1s 0 0
vm2 m2s 0 0
vm3 m3s 0 {vdd}
rpre pres pre 1k
ren ens en 1k
rgear gears gear 1k
rm0 m0s m0 1k
rm1 m1s m1 1k
rm2 m2s m2 1k
rm3 m3s m3 1k

* VCTRL is left free, as in the locked loop, so each half integrates its own pump's net charge and only the
* difference between the main and aux pumps parts the halves. A source on VCTRL would pin the main half and
* charge the whole aux offset to the idle half.
xdut up dn m0 m1 m2 m3 en gear pre share iref_m iref_x vmid vctrl vdd 0 pump_filter

* divider inputs and wires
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

* Probes: VCTRL (Cp_a, a port), cpb (Cp_b, a net of pump_filter) and the integral halves CIA and CIB of xfilt.
* The drawn top cell must label cpb, xfilt/CIA and xfilt/CIB for a layout fault to reach them.
save v(vctrl) v(xdut.cpb) v(xdut.xfilt.cia) v(xdut.xfilt.cib)
tran 20p 5240n 0 20p

* halves 0.5 ns before the SHARE edge at 5140 ns that joins them
meas tran cpa find v(vctrl) at=5139.5n
meas tran cpb find v(xdut.cpb) at=5139.5n
meas tran cia find v(xdut.xfilt.cia) at=5139.5n
meas tran cib find v(xdut.xfilt.cib) at=5139.5n
let cp_mv = (cpa - cpb)*1e3
let ci_mv = (cia - cib)*1e3
let both = vector(2)
let both[0] = abs(cp_mv)
let both[1] = abs(ci_mv)
let halves_mv = vecmax(both)

* The Cp difference also carries what the last pulse and sharing left on each plate, the same after one cycle as
* after 256. The difference after the last sharing and the one weighted by the designed 0.25 pF and 13 pF show how
* much of the figure the hold itself built up.
meas tran cpa_shared find v(vctrl) at=5129.5n
meas tran cpb_shared find v(xdut.cpb) at=5129.5n
let cp_shared_mv = (cpa_shared - cpb_shared)*1e3
let weighted_mv = (0.25*cp_mv + 13*ci_mv)/13.25

* VCTRL drift over the hold, and its move over the cycle of the join, both read after sharing
meas tran cpa_start find v(vctrl) at=29.5n
meas tran cpa_after find v(vctrl) at=5149.5n
let drift_mv = (cpa_shared - cpa_start)*1e3
let join_mv = (cpa_after - cpa_shared)*1e3

echo "Cp_a - Cp_b and Ci_a - Ci_b before the join, mV: $&cp_mv $&ci_mv"
echo "Cp_a - Cp_b after the last sharing, mV: $&cp_shared_mv"
echo "halves weighted by their capacitance, mV: $&weighted_mv"
echo "VCTRL drift over the hold and move at the join, mV: $&drift_mv $&join_mv"
echo "halves_mv = $&halves_mv"
rusage time tranpoints
.endc
.end
