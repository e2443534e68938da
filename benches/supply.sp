Habsp supply: CLKOUT jitter from 10 mVpp of ripple at 20 MHz on the oscillator supply, and static pushing by block

.param ripple_mv = 10
.csparam vdd_bench = {vdd}
.csparam ripple_peak = {ripple_mv/2000}

* The oscillator supply feeds bias, v2i, ring and both output buffers. It carries
* the ripple (vrip) on top of its DC level (vosc), and each group of blocks hangs
* below it on a step source of its own (0 V except in the pushing runs). Everything
* else sits on the clean supply.
vsup vdd 0 {vdd}
vosc vdd_dc 0 {vdd}
vrip vdd_osc vdd_dc sin(0 {ripple_mv/2000} 20meg 0 0 0)
vstep_bias vdd_bias vdd_osc 0
vstep_core vdd_core vdd_osc 0
vstep_buf vdd_buf vdd_osc 0

* enables and band code, from kit buffers on the clean supply
vbiasen_s bias_en_s 0 {vdd}
vvcoen_s vco_en_s 0 {vdd}
vband0 band0_s 0 0
vband1 band1_s 0 0
vband2 band2_s 0 0
vband3 band3_s 0 0
xbbias bias_en bias_en_s vdd 0 sg13g2_buf_1
xbvco vco_en vco_en_s vdd 0 sg13g2_buf_1
xbb0 band0 band0_s vdd 0 sg13g2_buf_1
xbb1 band1 band1_s vdd 0 sg13g2_buf_1
xbb2 band2 band2_s vdd 0 sg13g2_buf_1
xbb3 band3 band3_s vdd 0 sg13g2_buf_1

* control voltage through the loop filter as the V-to-I sees it, 20 kOhm into Cp
vctl vctl_set 0 0.55
rfilt vctl_set vctrl 20k
cfilt vctrl 0 0.5p

* oscillator chain
xbias bias_en iref_m iref_x iref_v vbb vmid vdd_bias 0 bias
xv2i vctrl band0 band1 band2 band3 vbb iref_v vco_en vbn vbp vdd_core 0 v2i
xring vbn vbb vbp band0 band1 band2 band3 vco_en p n vdd_core 0 ring
xout p n vco_en clkout vdd_buf 0 outbuf
xck p n vco_en ck vdd_buf 0 outbuf

* next stages: the pumps' diode inputs, the pad load, VMID's filter capacitance
XMpump_m iref_m iref_m 0 0 sg13_lv_nmos w=2u l=1u ng=1
XMpump_x iref_x iref_x 0 0 sg13_lv_nmos w=2u l=1u ng=1
cclkout clkout 0 100f
cvmid vmid 0 26p

* divider on the second buffer with its own clean supply, M = 9
* Its supply is held at 0 V for the search and pushing runs, which keeps the TSPC
* nodes out of the operating point, and ramps up in the first nanosecond of the
* jitter runs. RSTB is released after five CK periods at the bottom of the range.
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

* Every run starts from the settled operating point, where the ring sits balanced,
* and a 60 fC pulse on P starts it.
ikick p 0 pwl(0 0 0.1n 0 0.2n 200u 0.4n 200u 0.5n 0)

* starting values for the operating point
* The bias core and the cascode gates each have a second state with no current. Their
* start-up circuits leave it, but Newton started near the working state converges
* without gmin stepping, which failed at some band codes after a transient.
.nodeset v(xbias.vn)=0.33 v(xbias.vp)={vdd-0.45} v(xbias.vnc)=0.5 v(xbias.vpc)={vdd-0.65}
.nodeset v(xring.vcasc)=0.57 v(xv2i.vcasc)=0.57 v(vbn)=0.3 v(vbp)={vdd-0.6} v(vbb)=0.32

.options method=trap
.control
set num_threads=1
set start = `cut -d " " -f1 /proc/uptime`
let vhalf = vdd_bench/2
set vth = "$&vhalf"
let vnom = vdd_bench
set vone = "$&vnom"
set ripple = "$&ripple_peak"

* Values that must outlive a run are kept in set variables, because destroy all
* removes every vector made after the run started.

* ripple off for the search and the pushing runs
set fband8 = 0
alter @vrip[sin] = [ 0 0 20e6 0 0 0 ]

foreach target 600 900

  * band search at mid-window: the highest band at or below the target, then the
  * band above it when that one is nearer
  alter vctl dc = 0.55
  set lo = 0
  set hi = 15
  set flo = 0
  set fhi = 0
  while $lo < $hi
    let mid = floor(($lo + $hi + 1)/2)
    set mid = "$&mid"

    * Every search starts at band 8, so the second target takes it from the first.
    set cached = 0
    if $mid = 8
      if $fband8 > 0
        set cached = 1
        set fmid = "$fband8"
        echo "search for $target MHz: band 8 at 0.55 V runs at $fmid MHz (from the first search)"
      end
    end

    if $cached = 0
      let bit3 = floor($mid/8)
      let bit2 = floor(($mid - 8*bit3)/4)
      let bit1 = floor(($mid - 8*bit3 - 4*bit2)/2)
      let bit0 = $mid - 8*bit3 - 4*bit2 - 2*bit1
      let level = bit0*$vone
      alter vband0 dc = $&level
      let level = bit1*$vone
      alter vband1 dc = $&level
      let level = bit2*$vone
      alter vband2 dc = $&level
      let level = bit3*$vone
      alter vband3 dc = $&level

      * A band is at least as fast as the highest band below it that has run, so the
      * run stops 10.5 periods of that band after 8 ns.
      set tstop = 32e-9
      if $flo > 0
        let tbound = 8e-9 + 10.5/($flo*1e6)
        if tbound < $tstop
          set tstop = "$&tbound"
        end
      end
      set tries = 0
      while $tries < 2
        tran 16p $tstop
        let slast = -1
        meas tran sfirst when v(clkout)=$vth rise=2 td=8n
        meas tran slast when v(clkout)=$vth rise=10 td=8n
        if slast > 0
          break
        end
        destroy all
        let count = $tries + 1
        set tries = "$&count"
        echo "search for $target MHz: band $mid ended before its tenth edge at $tstop s"
        set tstop = 32e-9
      end
      if $tries = 2
        echo "error: the band search run missed its edges"
        quit 1
      end
      let fmid = 8/(slast - sfirst)/1e6
      set fmid = "$&fmid"
      destroy all
      echo "search for $target MHz: band $mid at 0.55 V runs at $fmid MHz"
      if $mid = 8
        set fband8 = "$fmid"
      end
    end
    if $fmid > $target
      let next = $mid - 1
      set hi = "$&next"
      set fhi = "$fmid"
    else
      set lo = "$mid"
      set flo = "$fmid"
    end
  end
  set band = "$lo"
  set fband = "$flo"
  if $lo < 15
    if $fhi > 0
      let above = $fhi - $target
      let below = $target - $flo
      if $flo = 0
        let below = 1e9
      end
      if above < below
        let next = $lo + 1
        set band = "$&next"
        set fband = "$fhi"
      end
    end
  end

  * band code
  let bit3 = floor($band/8)
  let bit2 = floor(($band - 8*bit3)/4)
  let bit1 = floor(($band - 8*bit3 - 4*bit2)/2)
  let bit0 = $band - 8*bit3 - 4*bit2 - 2*bit1
  let level = bit0*$vone
  alter vband0 dc = $&level
  let level = bit1*$vone
  alter vband1 dc = $&level
  let level = bit2*$vone
  alter vband2 dc = $&level
  let level = bit3*$vone
  alter vband3 dc = $&level

  * VCTRL by secant steps from 0.55 V, to within 0.3 % of the target
  * The search left no frequency for band 0 when band 0 is above the target, so the
  * first step then runs at 0.55 V again.
  set v0 = 0.55
  set f0 = "$fband"
  set v1 = 0.55
  set f1 = "$fband"
  set iter = 0
  while $iter < 6
    if $f1 > 0
      let miss = abs($f1/$target - 1)
      if miss < 0.003
        break
      end
      let slope = 180
      if $iter > 0
        let slope = ($f1 - $f0)/($v1 - $v0)
      end
      if slope < 20
        let slope = 20
      end
      let next = $v1 + ($target - $f1)/slope
      if next < 0.1
        let next = 0.1
      end
      if next > 1.1
        let next = 1.1
      end
      set v0 = "$v1"
      set f0 = "$f1"
      set v1 = "$&next"
    end
    alter vctl dc = $v1

    * The secant step aims at the target, so the run stops 10.5 periods after 8 ns at 0.9
    * of the lower of the target and the last frequency.
    let fbound = $target
    if $f1 > 0
      if $f1 < $target
        let fbound = $f1
      end
    end
    let tbound = 8e-9 + 10.5/(0.9*fbound*1e6)
    set tstop = 32e-9
    if tbound < $tstop
      set tstop = "$&tbound"
    end
    set tries = 0
    while $tries < 2
      tran 12p $tstop
      let slast = -1
      meas tran sfirst when v(clkout)=$vth rise=2 td=8n
      meas tran slast when v(clkout)=$vth rise=10 td=8n
      if slast > 0
        break
      end
      destroy all
      let count = $tries + 1
      set tries = "$&count"
      echo "search for $target MHz: the run at $v1 V ended before its tenth edge at $tstop s"
      set tstop = 32e-9
    end
    if $tries = 2
      echo "error: the VCTRL search run missed its edges"
      quit 1
    end
    let fnew = 8/(slast - sfirst)/1e6
    set f1 = "$&fnew"
    destroy all
    echo "search for $target MHz: band $band at $v1 V runs at $f1 MHz"
    let count = $iter + 1
    set iter = "$&count"
  end
  echo "operating point for $target MHz: band $band, VCTRL $v1 V"

  * static pushing by group
  * Each group's supply goes 20 mV below and above nominal while the others stay at
  * nominal, then all three move together for the total. The runs take the 16 ps step of
  * the band search: against 10 ps every pushing figure at tt and ss moved by at most
  * 0.5 MHz/V (run sv1 in the oscillator notes).
  * The supply steps move the frequency by well under 3 %, so each run stops 14.5 periods
  * after 8 ns at 0.97 of the operating frequency.
  foreach group bias core buf all
    let tbound = 8e-9 + 14.5/(0.97*$f1*1e6)
    set tstop_push = 32e-9
    if tbound < $tstop_push
      set tstop_push = "$&tbound"
    end
    set flow = 0
    set fhigh = 0
    foreach level -0.02 0.02
      foreach source bias core buf
        let step = 0
        strcmp differ $group $source
        if $differ = 0
          let step = $level
        end
        strcmp differ $group all
        if $differ = 0
          let step = $level
        end
        alter vstep_$source dc = $&step
      end
      set tries = 0
      while $tries < 2
        tran 16p $tstop_push
        let plast = -1
        meas tran pfirst when v(clkout)=$vth rise=2 td=8n
        meas tran plast when v(clkout)=$vth rise=14 td=8n
        if plast > 0
          break
        end
        destroy all
        let count = $tries + 1
        set tries = "$&count"
        echo "pushing near $target MHz, $group: the run ended before its fourteenth edge at $tstop_push s"
        set tstop_push = 32e-9
      end
      if $tries = 2
        echo "error: the pushing run missed its edges"
        quit 1
      end
      let fnew = 12/(plast - pfirst)/1e6
      if $level < 0
        set flow = "$&fnew"
      else
        set fhigh = "$&fnew"
      end
      destroy all
    end
    let push = ($fhigh - $flow)/0.04
    echo "pushing near $target MHz, $group: $flow MHz at -20 mV, $fhigh MHz at +20 mV"
    set push$group$target = "$&push"
  end
  alter vstep_bias dc = 0
  alter vstep_core dc = 0
  alter vstep_buf dc = 0

  * jitter runs: the divider running, the ripple off and then on, from the same
  * start and at the same band and VCTRL, at least 100 steps a VCO period (against 200,
  * dj_pp_ps read 13.49 against 13.41 ps at tt and 22.25 against 22.19 ps at ss, run sv1)
  alter @vsupdiv[pwl] = [ 0 0 1e-9 $vone ]
  let tmax = 1/(100*$f1*1e6)
  let tstop = 115e-9 + 3/($f1*1e6)
  let nedge = floor(100e-9*$f1*1e6 + 0.5) + 1
  set tmax = "$&tmax"
  set tstop = "$&tstop"
  set nedge = "$&nedge"

  * ripple off: the edges over two ripple periods from 15 ns
  alter @vrip[sin] = [ 0 0 20e6 0 0 0 ]
  tran $tmax $tstop 0 $tmax
  set offplot = "$curplot"
  let tk = vector($nedge)
  let k = 0
  while k < $nedge
    let rise = k + 1
    meas tran tedge when v(clkout)=$vth rise=$&rise td=15n
    let tk[k] = tedge
    let k = k + 1
  end

  * ripple on: the same edges, counted from half a period before the first one
  let tstart = tk[0] - 0.5/($f1*1e6)
  set tstart = "$&tstart"
  alter @vrip[sin] = [ 0 $ripple 20e6 0 0 0 ]
  tran $tmax $tstop 0 $tmax
  let tk = vector($nedge)
  let k = 0
  while k < $nedge
    let rise = k + 1
    meas tran tedge when v(clkout)=$vth rise=$&rise td=$tstart
    let tk[k] = tedge
    let k = k + 1
  end

  * time interval error against an ideal clock of the same mean period
  * The first and last edges lie two ripple periods apart, so the mean period taken
  * between them carries no part of the modulation. A least-squares line would, and
  * would read the peak-to-peak low. The ripple-off edges are subtracted edge by edge,
  * which removes the ring's start-up drift, and each run's own error is printed too.
  let idx = vector($nedge)
  let last = $nedge - 1
  let shift = tk - {$offplot}.tk
  let tie = shift - shift[0] - (shift[last] - shift[0])*idx/last
  let dj = (maximum(tie) - minimum(tie))*1e12
  let tie = tk - tk[0] - (tk[last] - tk[0])*idx/last
  let djon = (maximum(tie) - minimum(tie))*1e12
  let tie = {$offplot}.tk - {$offplot}.tk[0] - ({$offplot}.tk[last] - {$offplot}.tk[0])*idx/last
  let djoff = (maximum(tie) - minimum(tie))*1e12
  let fmean = last/(tk[last] - tk[0])/1e6
  echo "jitter near $target MHz: $nedge edges at $&fmean MHz, TIE $&dj ps peak-to-peak"
  echo "each run alone near $target MHz: ripple on $&djon ps, ripple off $&djoff ps"
  set dj$target = "$&dj"
  set djon$target = "$&djon"
  set djoff$target = "$&djoff"
  destroy all
  alter @vrip[sin] = [ 0 0 20e6 0 0 0 ]
  alter @vsupdiv[pwl] = [ 0 0 1e-9 0 ]
end

let worst = $dj600
if $dj900 > $dj600
  let worst = $dj900
end
echo "pushing_600_mhz_per_v = $pushall600"
echo "pushing_900_mhz_per_v = $pushall900"
echo "pushing_bias_600_mhz_per_v = $pushbias600"
echo "pushing_bias_900_mhz_per_v = $pushbias900"
echo "pushing_ring_v2i_600_mhz_per_v = $pushcore600"
echo "pushing_ring_v2i_900_mhz_per_v = $pushcore900"
echo "pushing_buffers_600_mhz_per_v = $pushbuf600"
echo "pushing_buffers_900_mhz_per_v = $pushbuf900"
echo "tie_on_run_600_ps = $djon600"
echo "tie_on_run_900_ps = $djon900"
echo "tie_off_run_600_ps = $djoff600"
echo "tie_off_run_900_ps = $djoff900"
echo "dj_600_ps = $dj600"
echo "dj_900_ps = $dj900"
echo "dj_pp_ps = $&worst"

* CPU and wall seconds
* ngspice's rusage counts wall time on this build, so CPU time is read from the
* kernel's count for this process (/proc stat, 100 ticks a second).
rusage time tranpoints
let cpu = (`cut -d " " -f14 /proc/$$/stat` + `cut -d " " -f15 /proc/$$/stat`)/100
let wall = `cut -d " " -f1 /proc/uptime` - $start
echo "cpu_s = $&cpu"
echo "wall_s = $&wall"
.endc

.end
