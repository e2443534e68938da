Habsp spur: reference spur from the VCTRL ripple in lock, times the ring's gain at the lock point

.csparam vdd_bench = {vdd}

* Each run sets these and reloads: the preset control voltage, the band, the pumps and
* the REF delay against DIV. PUMP_EN rises at 5 ns, because the PFD latches can come out
* of the operating point in any state and one stuck UP would pump for a whole cycle.
.param vset=0.55 band=8 pumps=0 refshift=0

* supply, enables and codes, M = 9, normal gear
vsup vdd 0 {vdd}
vbiasen bias_en 0 {vdd}
vvcoen vco_en 0 {vdd}
* The pump_filter lines have the 1 kOhm of a logic output. Held straight on an ideal source, the extracted
* coupling to SHARE stopped the run at ss with a time step too small.
vpumpen pump_ens 0 pwl(0 0 5n 0 5.05n {vdd*pumps})
vpre pres 0 0
vgear gears 0 0
vm0 m0s 0 {vdd}
vm1 m1s 0 0
vm2 m2s 0 0
vm3 m3s 0 {vdd}
rpumpen pump_ens pump_en 1k
rpre pres pre 1k
rgear gears gear 1k
rm0 m0s m0 1k
rm1 m1s m1 1k
rm2 m2s m2 1k
rm3 m3s m3 1k
vband0 band0 0 {vdd*(band - 2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vband2 band2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
vband3 band3 0 {vdd*floor(band/8)}

* REF, DIV and SHARE with the divider's timing at 900 MHz, M = 9, through kit buffers
* DIV rises at 11 ns and every 20 ns after; SHARE falls 2.22 ns (two VCO periods) before it.
* The first SHARE edge at 0.2 ns loads the switch driver's flops before any pump pulse.
vrefs refs 0 pulse(0 {vdd} {11n + refshift} 50p 50p 9.95n 20n)
vdivs divs 0 pulse(0 {vdd} 11n 50p 50p 9.95n 20n)
vshs shs 0 pulse(0 {vdd} 0.2n 50p 50p 8.53n 20n)
rref refs refr 200
rdiv divs divr 200
rsh shs shr 200
xbref ref refr vdd 0 sg13g2_buf_2
xbdiv div divr vdd 0 sg13g2_buf_2
xbsh share shr vdd 0 sg13g2_buf_2

* blocks, connected as in the top level
xbias bias_en iref_m iref_x iref_v vbb vmid vdd 0 bias
xpfd ref div pump_en up dn vdd 0 pfd
xpf up dn m0 m1 m2 m3 pump_en gear pre share iref_m iref_x vmid vctrl vdd 0 pump_filter
xv2i vctrl band0 band1 band2 band3 vbb iref_v vco_en vbn vbp vdd 0 v2i
xring vbn vbb vbp band0 band1 band2 band3 vco_en p n vdd 0 ring
xout p n vco_en clkout vdd 0 outbuf
xck p n vco_en ck vdd 0 outbuf

* next stages: the pad, the divider's clock input and its UP and DN sample inputs
cclkout clkout 0 100f
cckin ck 0 7f
cupin up 0 2f
cdnin dn 0 2f

* wire loads, as in the top level
cup up 0 8f
cdn dn 0 8f
cdiv div 0 10f
cshare share 0 10f
cvctrl vctrl 0 5f
cirefm iref_m 0 6f
cirefx iref_x 0 6f
cirefv iref_v 0 6f
cvbb vbb 0 8f
cvmid vmid 0 8f
cvbn vbn 0 6f
cvbp vbp 0 6f
cp p 0 6f
cn n 0 6f
cck ck 0 8f

* the filter starts at the preset voltage on all four nodes
.ic v(vctrl)={vset} v(xpf.cpb)={vset} v(xpf.xfilt.cia)={vset} v(xpf.xfilt.cib)={vset}

* the ring sits balanced at the operating point, and 60 fC on P starts it
ikick p 0 pwl(0 0 0.1n 0 0.2n 200u 0.4n 200u 0.5n 0)

* only these are measured; the filter nodes are checked against the preset
.save v(vctrl) v(clkout) v(xpf.cpb) v(xpf.xfilt.cia) v(xpf.xfilt.cib)

.options method=trap
.control
set num_threads=1
set noinit
let vhalf = vdd_bench/2
set vth = "$&vhalf"

* nominal Icp at M = 9 and Cp + Ci, to turn a drift into a REF shift
set icp = 32.4e-6
set ctotal = 26.5e-12

* The ring runs from a preset VCTRL with the pumps off. A sentinel catches a failed meas,
* which would otherwise keep an old value.
set fail = 0

* band: the highest band at or under 900 MHz at 0.55 V (eight periods after 6 ns), then the
* nearer of it and the band above
set blow = 0
set flow = 0
set bhigh = 16
set fhigh = 0
foreach step 8 4 2 1
  let trial = $blow + $step
  set trial = "$&trial"
  alterparam vset = 0.55
  alterparam band = $trial
  alterparam pumps = 0
  alterparam refshift = 0
  reset
  let fguess = 0.8*(450e6 + 50e6*$trial)
  let tstop = 6e-9 + 10/fguess
  set tstop = "$&tstop"
  tran 20p $tstop
  if $step eq 8
    let preset_error = abs(v(vctrl)[0] - 0.55) + abs(v(xpf.cpb)[0] - 0.55) + abs(v(xpf.xfilt.cia)[0] - 0.55) + abs(v(xpf.xfilt.cib)[0] - 0.55)
    if preset_error gt 1e-3
      echo "error: a filter node did not start at its preset"
      set fail = 1
    end
  end
  let ck1 = -1
  let ck9 = -1
  meas tran ck1 when v(clkout)=$vth rise=1 td=6n
  meas tran ck9 when v(clkout)=$vth rise=9 td=6n
  if ck9 le 0
    set fail = 1
  end
  let ftrial = 8/(ck9 - ck1)
  echo "band $trial at 0.55 V: $&ftrial Hz"
  if ftrial le 900e6
    set blow = "$trial"
    set flow = "$&ftrial"
  else
    if $trial lt $bhigh
      set bhigh = "$trial"
      set fhigh = "$&ftrial"
    end
  end
  destroy all
end

* band 0 has not run if every trial was over 900 MHz, and the band above may not have run
if $flow eq 0
  alterparam band = 0
  reset
  tran 20p 30n
  let ck1 = -1
  let ck9 = -1
  meas tran ck1 when v(clkout)=$vth rise=1 td=6n
  meas tran ck9 when v(clkout)=$vth rise=9 td=6n
  if ck9 le 0
    set fail = 1
  end
  let ftrial = 8/(ck9 - ck1)
  set flow = "$&ftrial"
  destroy all
end
let above = $blow + 1
if above lt 16
  if $bhigh gt above
    set bhigh = "$&above"
    alterparam band = $bhigh
    reset
    let fguess = 0.8*(450e6 + 50e6*$bhigh)
    let tstop = 6e-9 + 10/fguess
    set tstop = "$&tstop"
    tran 20p $tstop
    let ck1 = -1
    let ck9 = -1
    meas tran ck1 when v(clkout)=$vth rise=1 td=6n
    meas tran ck9 when v(clkout)=$vth rise=9 td=6n
    if ck9 le 0
      set fail = 1
    end
    let ftrial = 8/(ck9 - ck1)
    set fhigh = "$&ftrial"
    destroy all
  end
end
set bsel = "$blow"
set fsel = "$flow"
if $bhigh lt 16
  let gaplow = 900e6 - $flow
  let gaphigh = $fhigh - 900e6
  if gaphigh lt gaplow
    set bsel = "$bhigh"
    set fsel = "$fhigh"
  end
end
echo "chosen band $bsel, $fsel Hz at 0.55 V"

* lock VCTRL: two secant steps from 0.55 V, with 150 MHz/V as the first guess of the slope,
* each timed like the Kvco runs, since the ring still moves by a few tenths of a percent
* between the band search's window and theirs
let vtry = 0.55 + (900e6 - $fsel)/150e6
let vtry = vtry*(vtry gt 0.15)*(vtry lt 1.05) + 0.15*(vtry le 0.15) + 1.05*(vtry ge 1.05)
set vprev = 0.55
set fprev = "$fsel"
set vlock = "$&vtry"
foreach iteration 1 2
  alterparam vset = $vlock
  alterparam band = $bsel
  reset
  tran 20p 28n
  let ck1 = -1
  let ck17 = -1
  meas tran ck1 when v(clkout)=$vth rise=1 td=8n
  meas tran ck17 when v(clkout)=$vth rise=17 td=8n
  if ck17 le 0
    set fail = 1
  end
  let ftry = 16/(ck17 - ck1)
  let slope = (ftry - $fprev)/($vlock - $vprev)
  let vnext = $vlock + (900e6 - ftry)/slope
  let vnext = vnext*(vnext gt 0.15)*(vnext lt 1.05) + 0.15*(vnext le 0.15) + 1.05*(vnext ge 1.05)
  set vprev = "$vlock"
  set fprev = "$&ftry"
  set vlock = "$&vnext"
  destroy all
end

* Kvco at the lock point, from VCTRL 10 mV either side over 16 periods after 8 ns, against
* the VCTRL that each run holds
foreach side -1 1
  let vside = $vlock + $side*0.01
  set vside = "$&vside"
  alterparam vset = $vside
  reset
  tran 20p 28n
  let ck1 = -1
  let ck17 = -1
  meas tran ck1 when v(clkout)=$vth rise=1 td=8n
  meas tran ck17 when v(clkout)=$vth rise=17 td=8n
  if ck17 le 0
    set fail = 1
  end
  meas tran vhold avg v(vctrl) from=ck1 to=ck17
  let fside = 16/(ck17 - ck1)
  if $side lt 0
    set fminus = "$&fside"
    set vminus = "$&vhold"
  else
    set fplus = "$&fside"
    set vplus = "$&vhold"
  end
  destroy all
end
let kvco = ($fplus - $fminus)/($vplus - $vminus)
let flock = ($fplus + $fminus)/2
set kvco = "$&kvco"
set flock = "$&flock"
echo "lock point: band $bsel, VCTRL $vlock V, $flock Hz"

* Ripple, with the ring running at the lock point, in two runs: REF and DIV aligned, then
* REF shifted by the drift of the first run over nominal Icp / (Cp + Ci). The pump charge is
* linear in the shift, so the Fourier terms and the drift of the two runs are interpolated to
* the shift where the drift is zero, which is lock. The drift is taken from VCTRL averaged
* over the last two VCO periods of the sharing phase, where Cp and Ci agree, at both ends of
* a two-period window from 48.5 to 88.5 ns. The pump pulses need steps of 10 ps (20 ps reads
* the fundamental 6 % low), and the 2 ps output grid keeps the sums accurate.
* A window two periods later reads the spur 0.002 dB higher at tt, against 0.018 dB between
* 10 ps and 5 ps steps. A window two periods earlier would read 0.009 dB lower.
alterparam vset = $vlock
alterparam band = $bsel
alterparam pumps = 1
set shift = 0
set tw0 = 48.5e-9
set tw1 = 88.5e-9
foreach run 1 2
  alterparam refshift = $shift
  reset
  tran 2p 90n 0 10p
  linearize v(vctrl)
  let dt = time[1] - time[0]
  let span = $tw1 - $tw0
  let win = (time ge $tw0)*(time lt $tw1)
  let head = (time ge $tw0 - 2.22e-9)*(time lt $tw0)
  let tail = (time ge $tw1 - 2.22e-9)*(time lt $tw1)
  let ripple = v(vctrl)

  * the same steps run first on a test signal with known answers
  let probe = 0.55 + 2e-3*sin(2*pi*50e6*time + 0.7) + 0.4e-3*cos(2*pi*100e6*time - 0.2) + 0.2e-3*time/20e-9
  foreach pass 1 2
    if $pass eq 1
      let x = probe
    else
      let x = ripple
    end
    let x0 = mean(x*head)/mean(head)
    let x1 = mean(x*tail)/mean(tail)
    let xd = x - x0 - (x1 - x0)*(time - $tw0)/span
    let re1 = mean(win*xd*cos(2*pi*50e6*time))*length(x)*dt*2/span
    let im1 = mean(win*xd*sin(2*pi*50e6*time))*length(x)*dt*2/span
    let re2 = mean(win*xd*cos(2*pi*100e6*time))*length(x)*dt*2/span
    let im2 = mean(win*xd*sin(2*pi*100e6*time))*length(x)*dt*2/span
    let pp = vecmax(win*xd) - vecmin(win*xd)
    if $pass eq 1
      let amp1 = sqrt(re1^2 + im1^2)
      let amp2 = sqrt(re2^2 + im2^2)
      let probe_error = abs(amp1/2e-3 - 1) + abs(amp2/0.4e-3 - 1) + abs(pp/4.2746e-3 - 1)
      echo "measurement check on the test signal: $&amp1 V, $&amp2 V, $&pp V pp"
      if probe_error gt 0.03
        echo "error: the ripple measurement misreads its test signal"
        set fail = 1
      end
    end
  end
  let drift = (x1 - x0)/2
  if $run eq 1
    set drift_a = "$&drift"
    set re1_a = "$&re1"
    set im1_a = "$&im1"
    set re2_a = "$&re2"
    set im2_a = "$&im2"
    let next = drift*$ctotal/$icp
    if abs(next) lt 5e-12
      let next = 20e-12
    end
    set shift = "$&next"
  else
    set drift_b = "$&drift"
    set re1_b = "$&re1"
    set im1_b = "$&im1"
    set re2_b = "$&re2"
    set im2_b = "$&im2"
    set vpp = "$&pp"
  end
  destroy all
end

* interpolate both runs to zero drift
let slope = ($drift_a - $drift_b)/$shift
if abs(slope*$shift) le 1e-6
  echo "error: the REF shift did not move the drift"
  set fail = 1
end
let weight = $drift_a/($drift_a - $drift_b)
let lock_re1 = $re1_a + ($re1_b - $re1_a)*weight
let lock_im1 = $im1_a + ($im1_b - $im1_a)*weight
let lock_re2 = $re2_a + ($re2_b - $re2_a)*weight
let lock_im2 = $im2_a + ($im2_b - $im2_a)*weight
let v1 = sqrt(lock_re1^2 + lock_im1^2)
let v2 = sqrt(lock_re2^2 + lock_im2^2)
let lockshift = $shift*weight
let residual = $drift_b/slope
set v1 = "$&v1"
set v2 = "$&v2"
set lockshift = "$&lockshift"
set residual = "$&residual"

if $fail ne 0
  echo "error: a measurement failed, no figures"
  quit 1
end

* narrowband FM: a ripple of peak Vk at k fref puts a sideband at 20 log10(Kvco Vk / (2 k fref))
let ref_spur_dbc = 20*log10($kvco*$v1/(2*50e6))
let ref_spur2_dbc = 20*log10($kvco*$v2/(4*50e6))
let ref_ripple_mv = $vpp*1e3
let ref_ripple_fund_mv = $v1*1e3
let ref_ripple_second_mv = $v2*1e3
let kvco_mhz_per_v = $kvco/1e6
let lock_vctrl_v = $vlock
let lock_band = $bsel
let lock_freq_mhz = $flock/1e6
let lock_shift_ps = $lockshift*1e12
let residual_ps = $residual*1e12
print ref_spur_dbc ref_spur2_dbc ref_ripple_mv ref_ripple_fund_mv ref_ripple_second_mv
print kvco_mhz_per_v lock_vctrl_v lock_band lock_freq_mhz lock_shift_ps residual_ps

* run cost
shell sh $ROOT/benches/run_cost.sh
.endc
.end
