* Habsp pfd_pump: static phase error from PFD and pump mismatch

.lib cornerMOSlv.lib mos_tt

* supply and bias, as in the top level
vdd vdd 0 {vdd}
vbiasen bias_en 0 {vdd}
xbias bias_en iref_m iref_x iref_v vbb vmid vdd 0 bias

* unit currents, read in series with the pump inputs
vsirm iref_m irm 0
vsirx iref_x irx 0

* IREF_V into a diode as the V-to-I's input, VBB onto the bias block's own diode
xmirv iref_v iref_v 0 0 sg13_lv_nmos w=8u l=1u ng=1

* VCTRL held at mid-window, so the charge of each cycle lands in vhold
* vhold reaches VCTRL through 100 Ohm, so the ideal source does not sit straight on the switched filter node. This moves
* VCTRL by about 3 mV during a pump pulse, and Cp hands that charge back to vhold well inside the window.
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
xpfd ref div en up dn vdd 0 pfd
xpf up dn m0 m1 m2 m3 en gear pre share irm irx vmid vctrl vdd 0 pump_filter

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
save i(vhold) i(vsirm) i(vsirx)

* The step follows the local truncation error, held tight (trtol 0.03 against ngspice's 7) and at most 200 ps, so it
* is fine through the pulses and the SHARE edges and long between them. Against a fixed 5 ps step, the pfd_pump windows
* read -1.4510 against -1.4458 fC a cycle at tt, and -1.6987 against -1.6964 and -0.4327 against -0.4323 fC in ss
* samples 1 and 2, where the former fixed 10 ps step read -1.4611, -1.7038 and -0.4411 fC; a run costs 18 to 20 CPU s
* in place of 46 to 49 at 10 ps.
option trtol=0.03
tran 200p 60n 0 200p

* Sampling window of the second enabled cycle, from 0.5 ns before the REF edge to 0.5 ns before SHARE rises. The
* sharing switches are open there, so Ci and its drain after the precharge stay outside. The first pulse after EN
* carries up to 0.17 fC more sink charge at ss than every later one, so its cycle is left out. The windows of the
* second and third cycles differed by at most 0.006 fC (0.15 ps) in the runs of the step table in the pump and filter
* notes, so the run ends after the second.
meas tran q2 integ i(vhold) from=49.5n to=59.5n
meas tran irm_avg avg i(vsirm) from=49.5n to=59.5n
meas tran irx_avg avg i(vsirx) from=49.5n to=59.5n
let charge_fc = q2*1e15
let unit_current_ua = (irm_avg + irx_avg)/2*1e6
let signed_phase_ps = charge_fc/(9*unit_current_ua)*1e3
let static_phase_ps = abs(signed_phase_ps)
echo "charge_fc = $&charge_fc"
echo "unit_current_ua = $&unit_current_ua"
echo "signed_phase_ps = $&signed_phase_ps"
echo "static_phase_ps = $&static_phase_ps"
rusage time totalcputime
.endc
.end
