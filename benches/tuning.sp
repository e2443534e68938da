Habsp tuning: CLKOUT frequency of every band at both edges of the control window, and the divider at both ends of the range

.csparam vdd_bench = {vdd}

* supply, enables, band code and control voltage
vsup vdd 0 {vdd}
vbiasen bias_en 0 {vdd}
vvcoen vco_en 0 {vdd}
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vband3 band3 0 0
vctl vctl_set 0 0.3

* the loop filter as the V-to-I sees it, 20 kOhm equivalent resistance into Cp
rfilt vctl_set vctrl 20k
cfilt vctrl 0 0.5p

* oscillator chain
xbias bias_en iref_m iref_x iref_v vbb vmid vdd 0 bias
xv2i vctrl band0 band1 band2 band3 vbb iref_v vco_en vbn vbp vdd 0 v2i
xring vbn vbb vbp band0 band1 band2 band3 vco_en p n vdd 0 ring
xout p n vco_en clkout vdd 0 outbuf
xck p n vco_en ck vdd 0 outbuf

* next stages: the pumps' diode inputs, the pad load, the divider clock input, the filter
XMpump_m iref_m iref_m 0 0 sg13_lv_nmos w=2u l=1u ng=1
XMpump_x iref_x iref_x 0 0 sg13_lv_nmos w=2u l=1u ng=1
cclkout clkout 0 100f

* divider on the second buffer, held in reset for the first 12 ns (five CK periods at
* the bottom of the range, to fill its retiming register)
* Its supply stays at 0 V for the frequency runs, which keeps the TSPC nodes out of the
* operating point, and ramps up in the first nanosecond of the divider runs.
vsupdiv vdd_div 0 pwl(0 0 1n 0)
vm0 m0 0 0
vm1 m1 0 0
vm2 m2 0 0
vm3 m3 0 0
vrstb rstb 0 pwl(0 0 12n 0 12.1n {vdd})
vupdn updn 0 0
xdiv ck m0 m1 m2 m3 rstb updn updn div divm share lockwin vdd_div 0 divider
cdiv div 0 10f
cshare share 0 10f
cdivm divm 0 5f
clockwin lockwin 0 5f
cck ck 0 8f
cvmid vmid 0 26p

* wire loads, as in the top level
cirefm iref_m 0 6f
cirefx iref_x 0 6f
cirefv iref_v 0 6f
cvbb vbb 0 8f
cvmid_w vmid 0 8f
cvbn vbn 0 6f
cvbp vbp 0 6f
cp p 0 6f
cn n 0 6f
cvctrl vctrl 0 5f

* Every point starts from the settled operating point with VCO_EN high, where the ring
* sits balanced, and a 60 fC pulse on P starts it. Starting from VCO_EN would add about
* 20 ns of bias settling to each point.
ikick p 0 pwl(0 0 0.1n 0 0.2n 200u 0.4n 200u 0.5n 0)

* KLU in place of the default sparse solver sends fewer operating points on to source
* stepping and moves no window edge by more than 0.002 MHz.
.options method=trap klu
.control
set num_threads=1
let vhalf = vdd_bench/2
set vth = "$&vhalf"
let vhigh = vdd_bench
set vone = "$&vhigh"

set overlap = 1e9
set overlap_pair = -1
set step = 1e9
set step_max = -1e9
set step_max_pair = -1
set tail_mains = ( xmf xmband0 xmband1 xmband2 xmband3 )
set lo_prev = 0
set hi_prev = 0
let flo_table = vector(16)
let fhi_table = vector(16)

foreach band 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15

  * band code
  let code = $band
  let bit3 = floor(code/8)
  let bit2 = floor((code - 8*bit3)/4)
  let bit1 = floor((code - 8*bit3 - 4*bit2)/2)
  let bit0 = code - 8*bit3 - 4*bit2 - 2*bit1
  let level = bit0*$vone
  alter vband0 dc = $&level
  let level = bit1*$vone
  alter vband1 dc = $&level
  let level = bit2*$vone
  alter vband2 dc = $&level
  let level = bit3*$vone
  alter vband3 dc = $&level

  * run length and step from a low guess of the band's frequency, 50 steps a cycle or more
  let fguess = 0.75*(420e6 + 50e6*code)
  let tstop = 8e-9 + 5.5/fguess
  let tstep = 1/(80*fguess)
  set tstop = "$&tstop"
  set tstep = "$&tstep"

  * bottom of the window
  alter vctl dc = 0.3
  tran $tstep $tstop
  meas tran lo_first when v(clkout)=$vth rise=1 td=8n
  meas tran lo_last when v(clkout)=$vth rise=5 td=8n
  let flo = 4/(lo_last - lo_first)/1e6
  set lo = "$&flo"
  destroy all

  * top of the window
  alter vctl dc = 0.8
  tran $tstep $tstop
  meas tran hi_first when v(clkout)=$vth rise=1 td=8n
  meas tran hi_last when v(clkout)=$vth rise=5 td=8n
  let fhi = 4/(hi_last - hi_first)/1e6
  set hi = "$&fhi"
  destroy all

  echo "band $band: $lo MHz at 0.30 V, $hi MHz at 0.80 V"
  let flo_table[$band] = $lo
  let fhi_table[$band] = $hi

  if $band = 0
    set fmin = "$lo"
    set fmin_top = "$hi"
  end
  if $band = 15
    set fmax = "$hi"
  end

  * overlap and step against the band below
  if $band > 0
    let width = $hi_prev - $lo_prev
    let ovl = ($hi_prev - $lo)/width*100
    let stp = (($hi + $lo) - ($hi_prev + $lo_prev))/2/width*100
    let below = $band - 1
    echo "bands $&below and $band: step $&stp %, overlap $&ovl %"
    let worst = $overlap
    if ovl < worst
      set overlap = "$&ovl"
      set overlap_pair = "$&below"
    end
    let worst = $step
    if stp < worst
      set step = "$&stp"
    end
    let worst = $step_max
    if stp > worst
      set step_max = "$&stp"
      set step_max_pair = "$&below"
    end
  end
  set lo_prev = "$lo"
  set hi_prev = "$hi"
end

* tail headroom, band 15 at the top of the window and the 900 MHz point
* The 900 MHz point is the band whose centre lies nearest 900 MHz, at the VCTRL that the
* straight line through its two window edges gives. The margin is VDS - VDSAT of every tail
* main that conducts in the three stages, fine main and band mains, at the balanced
* operating point. A band leg that is switched off has its drain near 0 V and is left out.
let target = 900
let nearest = 1e9
let point_band = 0
foreach band 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let miss = abs((flo_table[$band] + fhi_table[$band])/2 - target)
  if miss < nearest
    let nearest = miss
    let point_band = $band
  end
end
set point_band = "$&point_band"
let point_lo = flo_table[$point_band]
let point_hi = fhi_table[$point_band]
let point_vctrl = 0.3 + 0.5*(target - point_lo)/(point_hi - point_lo)
set point_vctrl = "$&point_vctrl"

foreach point 15 900
  let code = 15
  alter vctl dc = 0.8
  if $point = 900
    let code = $point_band
    alter vctl dc = $point_vctrl
  end
  let bit3 = floor(code/8)
  let bit2 = floor((code - 8*bit3)/4)
  let bit1 = floor((code - 8*bit3 - 4*bit2)/2)
  let bit0 = code - 8*bit3 - 4*bit2 - 2*bit1
  let level = bit0*$vone
  alter vband0 dc = $&level
  let level = bit1*$vone
  alter vband1 dc = $&level
  let level = bit2*$vone
  alter vband2 dc = $&level
  let level = bit3*$vone
  alter vband3 dc = $&level
  op
  let margin_min = 1e3
  foreach stage 1 2 3
    foreach device $tail_mains
      let current = @n.xring.xs{$stage}.{$device}.nsg13_lv_nmos[ids]
      let margin = (@n.xring.xs{$stage}.{$device}.nsg13_lv_nmos[vds] - @n.xring.xs{$stage}.{$device}.nsg13_lv_nmos[vdss])*1e3
      if current > 1e-6
        if $stage = 1
          echo "tail main $device at point $point: $&margin mV over VDSAT"
        end
        if margin < margin_min
          let margin_min = margin
        end
      end
    end
  end
  if $point = 15
    set margin_band15 = "$&margin_min"
  else
    set margin_900 = "$&margin_min"
  end
  destroy all
end

* divider at both ends of the range: band 0 with VCTRL at 0 V, band 15 with VCTRL at VDD
* Three DIV periods are timed against the CK period measured between them, and a period
* that is not 2M clock periods to within half a period counts as an error.
* Each run stops 8M + 4 CK periods after the reset at the slowest clock that the frequency
* runs allow (band 0 extrapolated to 0 V, band 15 at 0.8 V). The step comes from a low guess
* of the period and not from the stop time, so the edges do not depend on where the run
* stops. A run that misses an edge runs again to 14 ns + 10.4 M periods of that guess.
* At 40 steps a period of the guess every DIV period at M = 9 lies within 0.008 CK periods of
* 2M at tt, against 0.002 with 120 steps, where the limit is half a period.
let slowest = $fmin - 0.6*($fmin_top - $fmin)
if slowest < 0.5*$fmin
  let slowest = 0.5*$fmin
end
set fslow0 = "$&slowest"
set fslow15 = "$fmax"
set errors = 0
set divider_fail = 0
alter @vsupdiv[pwl] = [ 0 0 1e-9 $vone ]
foreach end 0 15
  set fslow = "$fslow0"
  if $end = 15
    set fslow = "$fslow15"
  end
  let level = ($end/15)*$vone
  alter vband0 dc = $&level
  alter vband1 dc = $&level
  alter vband2 dc = $&level
  alter vband3 dc = $&level
  alter vctl dc = $&level
  foreach m 6 7 8 9
    let bit3 = floor($m/8)
    let bit2 = floor(($m - 8*bit3)/4)
    let bit1 = floor(($m - 8*bit3 - 4*bit2)/2)
    let bit0 = $m - 8*bit3 - 4*bit2 - 2*bit1
    let level = bit0*$vone
    alter vm0 dc = $&level
    let level = bit1*$vone
    alter vm1 dc = $&level
    let level = bit2*$vone
    alter vm2 dc = $&level
    let level = bit3*$vone
    alter vm3 dc = $&level

    let fguess = 0.8*(450e6 + 50e6*$end)
    let tlong = 14e-9 + 2*$m*5.2/fguess
    let tstop = 12.1e-9 + (8*$m + 4)/($fslow*1e6)
    if tstop > tlong
      let tstop = tlong
    end
    let tstep = 1/(40*fguess)
    set tlong = "$&tlong"
    set tstop = "$&tstop"
    set tstep = "$&tstep"
    let cycles = 6*$m + 1
    set cycles = "$&cycles"
    set tries = 0
    while $tries < 2
      tran $tstep $tstop
      let div1 = -1
      let div4 = -1
      let ck_last = -1
      meas tran div1 when v(div)=$vth rise=1 td=12n
      meas tran div2 when v(div)=$vth rise=2 td=12n
      meas tran div3 when v(div)=$vth rise=3 td=12n
      meas tran div4 when v(div)=$vth rise=4 td=12n
      if div4 > 0
        meas tran ck_first when v(ck)=$vth rise=1 td=div1
        meas tran ck_last when v(ck)=$vth rise=$cycles td=div1
      end
      if ck_last > 0
        break
      end
      destroy all
      let count = $tries + 1
      set tries = "$&count"
      if $tries = 1
        echo "divider at band $end, M = $m: an edge fell after $tstop s, run again to $tlong s"
        set tstop = "$tlong"
      end
    end
    if $tries = 2
      echo "error: the divider run at band $end, M = $m missed an edge at the old stop time"
      set divider_fail = 1
      continue
    end
    let tck = (ck_last - ck_first)/(6*$m)
    let miss = 0
    let gap = abs((div2 - div1)/tck - 2*$m)
    if gap > 0.5
      let miss = miss + 1
    end
    let gap = abs((div3 - div2)/tck - 2*$m)
    if gap > 0.5
      let miss = miss + 1
    end
    let gap = abs((div4 - div3)/tck - 2*$m)
    if gap > 0.5
      let miss = miss + 1
    end
    let total = $errors + miss
    set errors = "$&total"
    let fck = 1/tck/1e6
    echo "divider at band $end, M = $m, CK $&fck MHz: $&miss of 3 periods miss 2M"
    destroy all
  end
end

echo "fmin_mhz = $fmin"
echo "fmax_mhz = $fmax"
echo "overlap_pct = $overlap"
echo "band_step_min_pct = $step"
echo "band_step_max_pct = $step_max"
echo "band_step_max_pair = $step_max_pair"
echo "overlap_min_pair = $overlap_pair"
echo "tail_margin_band15_mv = $margin_band15"
echo "tail_point_900_band = $point_band"
echo "tail_point_900_vctrl_v = $point_vctrl"
echo "tail_margin_900_mv = $margin_900"
if $divider_fail = 0
  echo "divide_errors = $errors"
end

* run cost
shell sh $ROOT/benches/run_cost.sh
.endc

.end
