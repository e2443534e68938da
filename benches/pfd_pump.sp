* Habsp pfd_pump: static phase error from PFD and pump mismatch

.lib cornerMOSlv.lib mos_tt_mismatch

* supplies and references
vdd vdd 0 {vdd}
iirm vdd irm 3.6u
iirx vdd irx 3.6u
vmids vmids 0 0.55
rmid vmids vmid 5k

* VCTRL held at mid-window, so the charge of each cycle lands in vhold
* vhold reaches VCTRL through 100 Ohm, so the ideal source does not sit straight on the switched filter node. This moves
* VCTRL by about 3 mV during a pump pulse, and over a whole cycle the net charge still ends in vhold.
vhold vhold 0 0.55
rhold vhold vctrl 100

* REF and DIV aligned, 50 MHz, SHARE with 900 MHz timing at M = 9
vrefs refs 0 pulse(0 {vdd} 10n 50p 50p 9.95n 20n)
vdivs divs 0 pulse(0 {vdd} 10n 50p 50p 9.95n 20n)
vshs shs 0 pulse(0 {vdd} 20n 50p 50p 7.73n 20n)
rref refs refr 200
rdiv divs divr 200
rsh shs shr 200
xbref ref refr vdd 0 sg13g2_buf_2
xbdiv div divr vdd 0 sg13g2_buf_2
xbsh share shr vdd 0 sg13g2_buf_2

* control: precharge released on the first SHARE edge, pumps on, normal gear, M = 9
* Each control line has the 1 kOhm of a logic output. Held straight on an ideal source, the extracted coupling
* to SHARE stopped the run at a SHARE edge with a time step too small.
vpre pres 0 pwl(0 {vdd} 15n {vdd} 15.05n 0)
ven ens 0 pwl(0 0 15n 0 15.05n {vdd})
vgear gears 0 0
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

* blocks
xpfd ref div en up upb dn dnb vdd 0 pfd
xpf up upb dn dnb m0 m1 m2 m3 en gear pre share irm irx vmid vctrl vdd 0 pump_filter

* divider inputs and wires
cupd up 0 10f
cdnd dn 0 10f
cup up 0 8f
cupb upb 0 8f
cdn dn 0 8f
cdnb dnb 0 8f

* V-to-I input on VCTRL, with its source resistor and diode load
xin din vctrl xs 0 sg13_lv_nmos w=10u l=0.26u ng=2
xrs xs 0 0 rppd w=0.5u l=41u b=0
xmp din din vdd vdd sg13_lv_pmos w=10u l=1u ng=2
cvctrl vctrl 0 5f
cdin din 0 4f
cxs xs 0 3f

.control
set num_threads=1
tran 20p 110n
meas tran qnet integ i(vhold) from=45n to=105n
let qcycle = qnet/3
echo "charge per cycle into VCTRL, C: $&qcycle"
* nominal Icp at M = 9
let icp = 32.4e-6
let phase = abs(qcycle/icp)*1e12
echo "static_phase_ps = $&phase"
.endc
.end
