* divider bench: division at both ends of the clock range, SHARE guard, LOCKWIN window

.param tr=40p tck0=0.5n tlw={1/900e6}

* supplies: the divider has its own, for its power figure
vdd VDD 0 {vdd}
vddd VDDD 0 {vdd}

* divide ratio; the control block sets it, the clock and the release time of each run
* the step sources change M inside a second reset in the ratio-change runs, and stay at 0 before them
vm0 m0base 0 dc {vdd}
vm1 m1base 0 dc 0
vm2 m2base 0 dc 0
vm3 m3base 0 dc {vdd}
vm0step M0 m0base pwl(0 0 1n 0 1.04n 0)
vm1step M1 m1base pwl(0 0 1n 0 1.04n 0)
vm2step M2 m2base pwl(0 0 1n 0 1.04n 0)
vm3step M3 m3base pwl(0 0 1n 0 1.04n 0)

* clock and reset through kit buffers
* the divider acts on falling CK edges; RSTB rises half a period before the fourth one
vck ckin 0 pulse(0 {vdd} {tck0 - tr/2} {tr} {tr} {tlw/2 - tr} {tlw})
xckbuf ckbuf ckin VDD 0 sg13g2_buf_4
vckmeter ckbuf CK 0
vrst rstbase 0 pwl(0 0 {tck0 + 3*tlw} 0 {tck0 + 3*tlw + tr} {vdd})
vrstpulse rstin rstbase pwl(0 0 1n 0 1.04n 0 2n 0 2.04n 0)
xrstbuf RSTB rstin VDD 0 sg13g2_buf_1

* PFD pulses for the LOCKWIN run at 900 MHz and M = 9; the division runs ignore them
* DIV rise k comes about 0.2 ns after falling edge 4 + 18k. REF against it, in periods: -0.5, +1.5, +0.5, -1.5, 0
* UP rises with REF, DN with DIV, and both fall 0.3 ns after the later one
.param td=0.3n dd=0.2n tact={tck0 + 3.5*tlw}
.param d1={tact + 18*tlw + dd} d2={tact + 36*tlw + dd} d3={tact + 54*tlw + dd}
.param d4={tact + 72*tlw + dd} d5={tact + 90*tlw + dd}
vup upin 0 pwl(0 0
+ {d1 - 0.5*tlw} 0 {d1 - 0.5*tlw + tr} {vdd} {d1 + td} {vdd} {d1 + td + tr} 0
+ {d2 + 1.5*tlw} 0 {d2 + 1.5*tlw + tr} {vdd} {d2 + 1.5*tlw + td} {vdd} {d2 + 1.5*tlw + td + tr} 0
+ {d3 + 0.5*tlw} 0 {d3 + 0.5*tlw + tr} {vdd} {d3 + 0.5*tlw + td} {vdd} {d3 + 0.5*tlw + td + tr} 0
+ {d4 - 1.5*tlw} 0 {d4 - 1.5*tlw + tr} {vdd} {d4 + td} {vdd} {d4 + td + tr} 0
+ {d5} 0 {d5 + tr} {vdd} {d5 + td} {vdd} {d5 + td + tr} 0)
vdn dnin 0 pwl(0 0
+ {d1} 0 {d1 + tr} {vdd} {d1 + td} {vdd} {d1 + td + tr} 0
+ {d2} 0 {d2 + tr} {vdd} {d2 + 1.5*tlw + td} {vdd} {d2 + 1.5*tlw + td + tr} 0
+ {d3} 0 {d3 + tr} {vdd} {d3 + 0.5*tlw + td} {vdd} {d3 + 0.5*tlw + td + tr} 0
+ {d4} 0 {d4 + tr} {vdd} {d4 + td} {vdd} {d4 + td + tr} 0
+ {d5} 0 {d5 + tr} {vdd} {d5 + td} {vdd} {d5 + td + tr} 0)
xupbuf UP upin VDD 0 sg13g2_buf_1
xdnbuf DN dnin VDD 0 sg13g2_buf_1

xdut CK M0 M1 M2 M3 RSTB UP DN DIV DIVM SHARE LOCKWIN VDDD 0 divider

* next stages: PFD input, switch driver, counter clock and LOCKWIN flop, with their wires
xdivload divload DIV VDD VDD 0 sg13g2_nand2_1
cdiv DIV 0 10f
xshareload shareload SHARE VDD 0 sg13g2_inv_2
cshare SHARE 0 10f
xdivmload divmload DIVM VDD 0 sg13g2_inv_1
cdivm DIVM 0 10f
xlwload lwload LOCKWIN VDD 0 sg13g2_inv_1
clw LOCKWIN 0 5f

.control
set num_threads=1

* the supply names the corner, and with it the highest clock the ring can reach there
op
let vs = v(VDD)
set vsup = "$&vs"
set fhigh = 2.2e9
if vs lt 1.17
  set fhigh = 1.6e9
end
if vs gt 1.23
  set fhigh = 2.6e9
end

* division: check the held state, release RSTB, then check the first edges and the DIV and DIVM periods
* DIV falls M and rises 2M periods after the first falling CK edge that sees RSTB high, each
* plus the clock-to-DIV delay, which must stay under 0.9 period
set errors = 0
set guardmin = 9
set guardmax = 0
foreach fval $fhigh 300e6 900e6
 foreach mval 6 7 8 9
  let skip = ($fval eq 900e6)*($mval ne 9)
  if skip eq 0
    let per = 1/$fval
    let ckwave = vector(7)*0
    let ckwave[1] = $vsup
    let ckwave[2] = 0.5e-9 - 20e-12
    let ckwave[3] = 40e-12
    let ckwave[4] = 40e-12
    let ckwave[5] = per/2 - 40e-12
    let ckwave[6] = per
    alter @vck[pulse] = ckwave
    let release = 0.5e-9 + 3*per
    let rstwave = vector(6)*0
    let rstwave[2] = release
    let rstwave[4] = release + 40e-12
    let rstwave[5] = $vsup
    alter @vrst[pwl] = rstwave
    let bit0 = $vsup*(($mval eq 7) + ($mval eq 9))
    let bit12 = $vsup*($mval lt 8)
    let bit3 = $vsup*($mval gt 7)
    alter vm0 dc = $&bit0
    alter vm1 dc = $&bit12
    alter vm2 dc = $&bit12
    alter vm3 dc = $&bit3
    let tstop = (6*$mval + 9)*per + 0.5e-9
    if $fval eq 900e6
      let tstop = (3.5 + 18*6)*per + 0.5e-9
    end
    let tstep = 0.1*per
    tran $&tstep $&tstop
    let fclk = $fval
    let m = $mval
    let vt = v(VDD)[0]/2
    meas tran trl when v(RSTB)=vt rise=1
    let theld = trl - 0.25/$fval
    meas tran divheld find v(DIV) at=theld
    meas tran shareheld find v(SHARE) at=theld
    meas tran divmheld find v(DIVM) at=theld
    meas tran ck1 when v(CK)=vt fall=1 from=trl
    meas tran fall1 when v(DIV)=vt fall=1 from=trl
    meas tran rise1 when v(DIV)=vt rise=1 from=trl
    meas tran rise2 when v(DIV)=vt rise=2 from=trl
    meas tran rise3 when v(DIV)=vt rise=3 from=trl
    meas tran divm1 when v(DIVM)=vt rise=1 from=rise1
    meas tran divm4 when v(DIVM)=vt rise=4 from=rise1
    meas tran shfall when v(SHARE)=vt fall=1 from=fall1
    let first = (fall1 - ck1)*fclk
    let firstrise = (rise1 - ck1)*fclk
    let bad = (divheld lt vt) + (shareheld gt vt) + (divmheld gt vt)
    let bad = bad + (first lt m) + (first gt m + 0.9) + (firstrise lt 2*m) + (firstrise gt 2*m + 0.9)
    let bad = bad + (abs((rise1 - fall1)*fclk - m) gt 0.25)
    let bad = bad + (abs((rise2 - rise1)*fclk - 2*m) gt 0.25) + (abs((rise3 - rise2)*fclk - 2*m) gt 0.25)
    let bad = bad + (abs((divm4 - divm1)*fclk - 3*m) gt 0.25)
    let guard = (rise1 - shfall)*fclk
    let total = $errors + bad
    set errors = "$&total"
    let gmin = $guardmin
    let gmax = $guardmax
    if guard lt gmin
      set guardmin = "$&guard"
    end
    if guard gt gmax
      set guardmax = "$&guard"
    end
    echo run f = $fval M = $mval first fall after $&first periods, first rise after $&firstrise, guard $&guard, misses $&bad
  end
 end
end

* the last run, 900 MHz and M = 9, meets the PFD pulses: LOCKWIN, guard, reset timing, power
let t1 = rise1 + 13.5/fclk
let t2 = t1 + 18/fclk
let t3 = t2 + 18/fclk
let t4 = t3 + 18/fclk
let t5 = t4 + 18/fclk
meas tran lw1 find v(LOCKWIN) at=t1
meas tran lw2 find v(LOCKWIN) at=t2
meas tran lw3 find v(LOCKWIN) at=t3
meas tran lw4 find v(LOCKWIN) at=t4
meas tran lw5 find v(LOCKWIN) at=t5
meas tran iavg avg i(vddd) from=rise1 to=t4
let lockwin_in = (lw1 gt vt) * (lw3 gt vt) * (lw5 gt vt)
let lockwin_out = ((lw2 gt vt) + (lw4 gt vt)) gt 0
let share_guard_periods = guard
let release_fall_periods = first
let release_rise_periods = firstrise
let divm_held = divmheld gt vt
let power_uw = 0 - iavg*v(VDD)[0]*1e6
let divide_errors = $errors
let share_guard_min = $guardmin
let share_guard_max = $guardmax
print divide_errors share_guard_min share_guard_max
print share_guard_periods release_fall_periods release_rise_periods divm_held
print lockwin_in lockwin_out power_uw

* CK input capacitance from the charge into CK over rising edges, with a fine time step
tran 2p 6n
let vt = v(VDD)[0]/2
meas tran cka when v(CK)=vt rise=3
meas tran ckb when v(CK)=vt rise=4
meas tran ckc when v(CK)=vt rise=5
let qa1 = cka - 0.25/900e6
let qa2 = cka + 0.25/900e6
let qb1 = ckb - 0.25/900e6
let qb2 = ckb + 0.25/900e6
let qc1 = ckc - 0.25/900e6
let qc2 = ckc + 0.25/900e6
meas tran qa integ i(vckmeter) from=qa1 to=qa2
meas tran qb integ i(vckmeter) from=qb1 to=qb2
meas tran qc integ i(vckmeter) from=qc1 to=qc2
let ck_input_ff = (qa + qb + qc)/3/v(VDD)[0]*1e15
print ck_input_ff

* ratio change: the divider runs at M = a, RSTB is pulled low for one REF period, M moves to b
* half-way through it, as the logic moves it on the falling REF edge, and RSTB is released.
* The runs take the corner's high clock alone, where the counter has the least slack.
* The checks after the release are those of the division runs, at M = b. The reset starts two
* periods into a count. 20 ns is a whole number of periods at every clock here, so the release
* comes half a period before a falling CK edge, as in the division runs, and is taken there.
set ratioerrors = 0
foreach pair 96 69 78 87
  let mfrom = floor($pair/10)
  let mto = $pair - 10*mfrom
  set ma = "$&mfrom"
  set mb = "$&mto"
  foreach fval $fhigh
    let per = 1/$fval
    let ckwave = vector(7)*0
    let ckwave[1] = $vsup
    let ckwave[2] = 0.5e-9 - 20e-12
    let ckwave[3] = 40e-12
    let ckwave[4] = 40e-12
    let ckwave[5] = per/2 - 40e-12
    let ckwave[6] = per
    alter @vck[pulse] = ckwave
    let release = 0.5e-9 + 3*per
    let rstwave = vector(6)*0
    let rstwave[2] = release
    let rstwave[4] = release + 40e-12
    let rstwave[5] = $vsup
    alter @vrst[pwl] = rstwave
    let tlow = release + (6*$ma + 2)*per
    let thigh = tlow + 20e-9
    let tmove = tlow + 10e-9
    let pulsewave = vector(10)*0
    let pulsewave[2] = tlow
    let pulsewave[4] = tlow + 40e-12
    let pulsewave[5] = 0 - $vsup
    let pulsewave[6] = thigh
    let pulsewave[7] = 0 - $vsup
    let pulsewave[8] = thigh + 40e-12
    alter @vrstpulse[pwl] = pulsewave
    let a0 = $vsup*(($ma eq 7) + ($ma eq 9))
    let a12 = $vsup*($ma lt 8)
    let a3 = $vsup*($ma gt 7)
    let b0 = $vsup*(($mb eq 7) + ($mb eq 9))
    let b12 = $vsup*($mb lt 8)
    let b3 = $vsup*($mb gt 7)
    alter vm0 dc = $&a0
    alter vm1 dc = $&a12
    alter vm2 dc = $&a12
    alter vm3 dc = $&a3
    let stepwave = vector(6)*0
    let stepwave[2] = tmove
    let stepwave[4] = tmove + 40e-12
    let stepwave[5] = b0 - a0
    alter @vm0step[pwl] = stepwave
    let stepwave[5] = b12 - a12
    alter @vm1step[pwl] = stepwave
    alter @vm2step[pwl] = stepwave
    let stepwave[5] = b3 - a3
    alter @vm3step[pwl] = stepwave
    let tstop = thigh + (6*$mb + 4)*per
    let tstep = 0.1*per
    tran $&tstep $&tstop
    let fclk = $fval
    let m = $mb
    let vt = v(VDD)[0]/2

    * a failed measurement leaves these values, which count as misses
    let arise1 = 0
    let arise2 = 0
    let trl1 = 0
    let trl = 0
    let ck1 = 0
    let fall1 = 0
    let rise1 = 0
    let rise2 = 0
    let rise3 = 0
    let divm1 = 0
    let divm4 = 0
    let divheld = 0
    let shareheld = $vsup
    let divmheld = $vsup
    meas tran trl1 when v(RSTB)=vt rise=1
    meas tran arise1 when v(DIV)=vt rise=1 from=trl1
    meas tran arise2 when v(DIV)=vt rise=2 from=trl1
    meas tran trl when v(RSTB)=vt rise=2
    let theld = trl - 0.25/$fval
    meas tran divheld find v(DIV) at=theld
    meas tran shareheld find v(SHARE) at=theld
    meas tran divmheld find v(DIVM) at=theld
    meas tran ck1 when v(CK)=vt fall=1 from=trl
    meas tran fall1 when v(DIV)=vt fall=1 from=trl
    meas tran rise1 when v(DIV)=vt rise=1 from=trl
    meas tran rise2 when v(DIV)=vt rise=2 from=trl
    meas tran rise3 when v(DIV)=vt rise=3 from=trl
    meas tran divm1 when v(DIVM)=vt rise=1 from=rise1
    meas tran divm4 when v(DIVM)=vt rise=4 from=rise1
    let first = (fall1 - ck1)*fclk
    let firstrise = (rise1 - ck1)*fclk
    let bad = (abs((arise2 - arise1)*fclk - 2*$ma) gt 0.25)
    let bad = bad + (divheld lt vt) + (shareheld gt vt) + (divmheld gt vt)
    let bad = bad + (first lt m) + (first gt m + 0.9) + (firstrise lt 2*m) + (firstrise gt 2*m + 0.9)
    let bad = bad + (abs((rise1 - fall1)*fclk - m) gt 0.25)
    let bad = bad + (abs((rise2 - rise1)*fclk - 2*m) gt 0.25) + (abs((rise3 - rise2)*fclk - 2*m) gt 0.25)
    let bad = bad + (abs((divm4 - divm1)*fclk - 3*m) gt 0.25)
    let total = $ratioerrors + bad
    set ratioerrors = "$&total"
    echo ratio change f = $fval M = $ma to $mb: first fall after $&first periods, first rise after $&firstrise, misses $&bad
  end
end
let ratio_change_errors = $ratioerrors
print ratio_change_errors

* run cost
shell sh $ROOT/benches/run_cost.sh
.endc
.end
