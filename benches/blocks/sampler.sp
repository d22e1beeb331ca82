sampler testbench
* Run it in a folder holding the corner's header.spice, cells.spice and .spiceinit (make dev), a
* kit.spice with the kit cells that the netlists call, and vring.spice with the ring's supply at
* 3.2 GHz for the corner (.param vring=...).
.include header.spice
.include cells.spice
.include kit.spice
.include vring.spice

.param tring=312.5p tedge=30p
.csparam vddvalue={vdd}
.csparam vringvalue={vring}

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vvr vring 0 {vring}

* reference as in the analog top: source, two kit inverters to ref, one to refs, so refs
* falls on the rising edge of the source, 0.5 ns in, and one more to refsb for the antiphase
* samplers
vrefsrc refsrc 0 pulse(0 {vdd} 0.5n 10p 10p 1.24n 2.5n)
xrefin1 vss vdd refsrc refn INVx1_ASAP7_75t_L
xrefin2 vss vdd refn ref INVx2_ASAP7_75t_L
xrefs vss vdd ref refs INVx8_ASAP7_75t_L
xrefsb vss vdd refs refsb INVx8_ASAP7_75t_L

* Ring phases 0 and 180 at 3.2 GHz from a chain of three ring stages at band 15, started by kit
* inverters on vring, so that they cross at the ring's level and slope. A fourth stage, the two
* output buffers into 20 fF and the divider's input capacitance load them as in the ring. The
* control block moves the chain's start to place the 0 degree rising crossing against the clock.
vdp p00 0 pulse(0 {vdd} 0.2n {tedge} {tedge} {tring/2-tedge} {tring})
vdn p180p 0 pulse({vdd} 0 0.2n {tedge} {tedge} {tring/2-tedge} {tring})
xd0 vss vring p00 p0 INVx2_ASAP7_75t_L
xd180 vss vring p180p p180 INVx2_ASAP7_75t_L
vband bandon 0 {vdd}
xsa p0 p180 sa0 sa180 vring vss bandon bandon bandon bandon vss vss ring_stage
xsb sa0 sa180 sb0 sb180 vring vss bandon bandon bandon bandon vss vss ring_stage
xsc sb0 sb180 ph0 ph180 vring vss bandon bandon bandon bandon vss vss ring_stage
xsd ph0 ph180 sd0 sd180 vring vss bandon bandon bandon bandon vss vss ring_stage
xbuf0 vdd vring vss ph0 ph180 clk0 outbuf
xbuf180 vdd vring vss ph180 ph0 clk180 outbuf
cload0 clk0 0 20f
cload180 clk180 0 20f
cdiv0 ph0 0 0.27f
cdiv180 ph180 0 0.27f

* series sources: zero for the ring runs, static or stepped input for the other tests, one pair
* for the sampler under test and one for its antiphase partner, so each one's charge is read apart
vp inp ph0 pulse(0 0 0 1p 1p 1n 2n)
vn inn ph180 pulse(0 0 0 1p 1p 1n 2n)
vpa inpa ph0 pulse(0 0 0 1p 1p 1n 2n)
vna inna ph180 pulse(0 0 0 1p 1p 1n 2n)

* sampler under test, loaded by the logic's input, and its antiphase partner, whose outputs are
* unused as in the analog top
xs vdd vss refs inp inn q qb sampler
xlq vss vdd q ql INVx1_ASAP7_75t_L
xlqb vss vdd qb qbl INVx1_ASAP7_75t_L
xa vdd vss refsb inpa inna qa qab sampler

* The other four samplers and the replica load refs, and the other three antiphase samplers
* load refsb, as capacitors (2.3 fF a clock pin and 0.5 fF for the replica, measured at tt),
* because more latches made each run several times slower
cclocks refs 0 9.7f
cclocksb refsb 0 6.9f

* wire load on the nets of this level
cw_refs refs 0 {cwire*wire}
cw_refsb refsb 0 {cwire*wire}
cw_p0 p0 0 {cwire*wire}
cw_p180 p180 0 {cwire*wire}
cw_sa0 sa0 0 {cwire*wire}
cw_sa180 sa180 0 {cwire*wire}
cw_sb0 sb0 0 {cwire*wire}
cw_sb180 sb180 0 {cwire*wire}
cw_ph0 ph0 0 {cwire*wire}
cw_ph180 ph180 0 {cwire*wire}
cw_sd0 sd0 0 {cwire*wire}
cw_sd180 sd180 0 {cwire*wire}
cw_q q 0 {cwire*wire}
cw_qb qb 0 {cwire*wire}
cw_qa qa 0 {cwire*wire}
cw_qab qab 0 {cwire*wire}

* The output latch of the sampler under test is balanced in an operating point taken in reset,
* and there the operating point failed at ff_0p735v_m40c. Holding it with .ic made other runs
* fail there, so it only gets a starting guess.
.nodeset v(q)={vdd} v(qb)=0

.options method=trap
.control
set noaskquit
let vddv = vddvalue
let vringv = vringvalue
let vhalf = vddv/2
let vcm = vringv/2
let failures = 0
let tend = 0
let centre = 0
let base = 0
let base180 = 0
let shiftp = 0
let shiftn = 0
let pa = 0
let na = 0
let xslope = 0
let offlo = 0
let offhi = 0
let lo = 0
let hi = 0
let qlo = 0

* find the lag that puts the 0 degree crossing on the clock pin's crossing
let tend = 0
tran 1p 1.1n 0 1p
let tend = time[length(time)-1]
if tend < 1.09n
  echo "ERROR: a 1.1 ns run stopped early"
  let failures = failures + 1
end
meas tran tclk when v(refs)=$&vhalf fall=1
let tfrom = tclk - 156p
let vdiff = v(ph0) - v(ph180)
meas tran tx when vdiff=0 rise=1 td=$&tfrom
meas tran level find v(ph0) at=$&tx
let centre = tclk - tx
echo "crossing_level_v = $&level"
destroy all

* decision instant: move the crossing in 2 ps steps over 20 ps, then halve the step to 0.06 ps
let lags = vector(11)*2p - 10p + centre
let qs = vector(11)
let offs = vector(11)
let j = 0
repeat 11
  let t1 = 0.2n + lags[j]
  alter @vdp[pulse] = [ 0 $&vddv $&t1 30p 30p 126.25p 312.5p ]
  alter @vdn[pulse] = [ $&vddv 0 $&t1 30p 30p 126.25p 312.5p ]
  let tend = 0
  tran 1p 1.1n 0 1p
  let tend = time[length(time)-1]
  let tclk = -1
  let tx = -1
  meas tran tclk when v(refs)=$&vhalf fall=1
  let tfrom = tclk - 156p
  let vdiff = v(ph0) - v(ph180)
  meas tran tx when vdiff=0 rise=1 td=$&tfrom
  meas tran qa find v(q) at=1.05n
  meas tran qba find v(qb) at=1.05n
  if tend < 1.09n | tclk < 0 | tx < 0
    let failures = failures + 1
  end
  let offj = tx - tclk
  let offs[j] = offj
  if qa > 0.6 & qba < 0.1
    let qs[j] = 1
  else
    if qa < 0.1 & qba > 0.6
      let qs[j] = 0
    else
      let qs[j] = -1
      let failures = failures + 1
    end
  end
  destroy all
  let j = j + 1
end
let offps = offs*1e12
print offps qs
let flips = 0
let k = 0
repeat 10
  if qs[k] <> qs[k+1]
    let flips = flips + 1
    let lo = lags[k]
    let hi = lags[k+1]
    let qlo = qs[k]
    let offlo = offs[k]
    let offhi = offs[k+1]
  end
  let k = k + 1
end
if flips <> 1
  echo "ERROR: q flips $&flips times over the sweep"
  let failures = failures + 1
end
repeat 5
  let mid = (lo + hi)/2
  let t1 = 0.2n + mid
  alter @vdp[pulse] = [ 0 $&vddv $&t1 30p 30p 126.25p 312.5p ]
  alter @vdn[pulse] = [ $&vddv 0 $&t1 30p 30p 126.25p 312.5p ]
  let tend = 0
  tran 1p 1.1n 0 1p
  let tend = time[length(time)-1]
  if tend < 1.09n
    echo "ERROR: a 1.1 ns run stopped early"
    let failures = failures + 1
  end
  meas tran tclk when v(refs)=$&vhalf fall=1
  let tfrom = tclk - 156p
  let vdiff = v(ph0) - v(ph180)
  meas tran tx when vdiff=0 rise=1 td=$&tfrom
  meas tran qa find v(q) at=1.05n
  let slope = deriv(vdiff)
  meas tran slopex find slope at=$&tx
  let xslope = slopex
  let xoff = tx - tclk
  if (qa > 0.35 & qlo > 0.5) | (qa < 0.35 & qlo < 0.5)
    let lo = mid
    let offlo = xoff
  else
    let hi = mid
    let offhi = xoff
  end
  destroy all
end
let decision_delay_ps = 1e12*(offlo + offhi)/2
let input_slope_mv_per_ps = xslope*1e-9
echo "decision_delay_ps = $&decision_delay_ps"
echo "input_slope_mv_per_ps = $&input_slope_mv_per_ps"

* Hold the chain's first inverters high, so that ph0 and ph180 sit at one static level and the
* series sources alone set the inputs around vcm. The antiphase partner evaluates at the
* operating point, so its inputs always keep 40 mV apart, which spares it a balanced decision.
alter @vdp[pulse] = [ $&vddv $&vddv 0 1p 1p 1n 2n ]
alter @vdn[pulse] = [ $&vddv $&vddv 0 1p 1p 1n 2n ]
alter @vpa[pulse] = [ 0.02 0.02 0 1p 1p 1n 2n ]
alter @vna[pulse] = [ -0.02 -0.02 0 1p 1p 1n 2n ]
op
let base = v(ph0)
let base180 = v(ph180)
echo "static_ph0_v = $&base"
echo "static_ph180_v = $&base180"
destroy all
let shiftp = vcm - base
let shiftn = vcm - base180
let pa = shiftp + 0.02
let na = shiftn - 0.02
alter @vpa[pulse] = [ $&pa $&pa 0 1p 1p 1n 2n ]
alter @vna[pulse] = [ $&na $&na 0 1p 1p 1n 2n ]

* kickback: with the inputs 40 mV apart around vcm, the charge each sampler draws from a ring
* node over the 150 ps after each edge of refs, and over the half cycle that follows it
alter @vp[pulse] = [ $&pa $&pa 0 1p 1p 1n 2n ]
alter @vn[pulse] = [ $&na $&na 0 1p 1p 1n 2n ]
let tend = 0
tran 1p 3.1n 0 1p
let tend = time[length(time)-1]
if tend < 3.09n
  echo "ERROR: kickback run stopped early"
  let failures = failures + 1
end
meas tran tfall when v(refs)=$&vhalf fall=1
meas tran trise when v(refs)=$&vhalf rise=1
let fall_end = tfall + 150p
let rise_end = trise + 150p
let fall_half = tfall + 1.2n
let rise_half = trise + 1.2n
let fall_from = tfall - 20p
let rise_from = trise - 20p
meas tran kick_fall integ i(vp) from=$&fall_from to=$&fall_end
meas tran kick_rise integ i(vp) from=$&rise_from to=$&rise_end
meas tran kicka_fall integ i(vpa) from=$&fall_from to=$&fall_end
meas tran kicka_rise integ i(vpa) from=$&rise_from to=$&rise_end
meas tran net_fall integ i(vp) from=$&fall_from to=$&fall_half
meas tran net_rise integ i(vp) from=$&rise_from to=$&rise_half
meas tran neta_fall integ i(vpa) from=$&fall_from to=$&fall_half
meas tran neta_rise integ i(vpa) from=$&rise_from to=$&rise_half
let kick_eval_fc = 1e15*kick_fall
let kick_reset_fc = 1e15*kick_rise
let kick_pair_fall_fc = 1e15*(kick_fall + kicka_fall)
let kick_pair_rise_fc = 1e15*(kick_rise + kicka_rise)
let net_pair_fall_fc = 1e15*(net_fall + neta_fall)
let net_pair_rise_fc = 1e15*(net_rise + neta_rise)
echo "kick_eval_fc = $&kick_eval_fc"
echo "kick_reset_fc = $&kick_reset_fc"
echo "kick_pair_fall_fc = $&kick_pair_fall_fc"
echo "kick_pair_rise_fc = $&kick_pair_rise_fc"
echo "net_pair_fall_fc = $&net_pair_fall_fc"
echo "net_pair_rise_fc = $&net_pair_rise_fc"
destroy all

* aperture: the step time that leaves a fraction f of the sampling weight after it
let amp = 10m
let fractions = vector(3)
let fractions[0] = 0.1
let fractions[1] = 0.5
let fractions[2] = 0.9
let tstep = vector(3)
let tck0 = 0
let tend = 0
tran 1p 1.1n 0 1p
let tend = time[length(time)-1]
if tend < 1.09n
  echo "ERROR: a 1.1 ns run stopped early"
  let failures = failures + 1
end
meas tran tclk when v(refs)=$&vhalf fall=1
let tck0 = tclk
destroy all
let j = 0
repeat 3
  let f = fractions[j]
  let lo = tck0 - 40p
  let hi = tck0 + 40p
  repeat 9
    let mid = (lo + hi)/2
    let p1 = shiftp - amp*f/2
    let p2 = shiftp + amp*(1 - f)/2
    let n1 = shiftn + amp*f/2
    let n2 = shiftn - amp*(1 - f)/2
    alter @vp[pulse] = [ $&p1 $&p2 $&mid 1p 1p 5n 10n ]
    alter @vn[pulse] = [ $&n1 $&n2 $&mid 1p 1p 5n 10n ]
    let tend = 0
    tran 1p 1.1n 0 1p
    let tend = time[length(time)-1]
    if tend < 1.09n
      echo "ERROR: a 1.1 ns run stopped early"
      let failures = failures + 1
    end
    meas tran qa find v(q) at=1.05n
    set qv = $&qa
    destroy all
    if $qv > 0.35
      let lo = mid
    else
      let hi = mid
    end
  end
  let tstep[j] = (lo + hi)/2 - tck0
  let j = j + 1
end
let aperture_ps = 1e12*(tstep[0] - tstep[2])
let step_instant_ps = 1e12*tstep[1]
echo "aperture_ps = $&aperture_ps"
echo "step_instant_ps = $&step_instant_ps"

* clock to q on 1 mV of either sign, and q held through the reset phase
let vhi = shiftp + 0.5m
let vlo = shiftp - 0.5m
let vhin = shiftn + 0.5m
let vlon = shiftn - 0.5m
alter @vp[pulse] = [ $&vhi $&vlo 1.75n 1p 1p 2.5n 5n ]
alter @vn[pulse] = [ $&vlon $&vhin 1.75n 1p 1p 2.5n 5n ]
let tend = 0
tran 1p 6n
let tend = time[length(time)-1]
if tend < 5.99n
  echo "ERROR: a 6 ns run stopped early"
  let failures = failures + 1
end
meas tran tclk2 when v(refs)=$&vhalf fall=2
meas tran tclk3 when v(refs)=$&vhalf fall=3
meas tran tqfall when v(q)=$&vhalf fall=1 td=$&tclk2
meas tran tqrise when v(q)=$&vhalf rise=1 td=$&tclk3
let tcq_1mv_fall_ps = 1e12*(tqfall - tclk2)
let tcq_1mv_rise_ps = 1e12*(tqrise - tclk3)
echo "tcq_1mv_fall_ps = $&tcq_1mv_fall_ps"
echo "tcq_1mv_rise_ps = $&tcq_1mv_rise_ps"
if tcq_1mv_fall_ps > 300 | tcq_1mv_rise_ps > 300
  echo "ERROR: q missed a 1 mV input"
  let failures = failures + 1
end
destroy all

* input load, from the charge each ring node delivers on a ramp while the sampler under test
* evaluates and while it is in reset, for it alone and with its antiphase partner
let vtop = shiftp + vringv/2
let vbottom = shiftp - vringv/2
alter @vp[pulse] = [ $&vbottom $&vtop 0.6n 50p 50p 1.2n 5n ]
alter @vpa[pulse] = [ $&vbottom $&vtop 0.6n 50p 50p 1.2n 5n ]
alter @vn[pulse] = [ $&shiftn $&shiftn 0 1p 1p 1n 2n ]
alter @vna[pulse] = [ $&shiftn $&shiftn 0 1p 1p 1n 2n ]
let tend = 0
tran 1p 3n
let tend = time[length(time)-1]
if tend < 2.99n
  echo "ERROR: input load run stopped early"
  let failures = failures + 1
end
meas tran qeval integ i(vp) from=0.59n to=0.7n
meas tran qreset integ i(vp) from=1.84n to=1.95n
meas tran qaeval integ i(vpa) from=0.59n to=0.7n
meas tran qareset integ i(vpa) from=1.84n to=1.95n
let cin_eval_ff = abs(qeval)/vringv*1e15
let cin_reset_ff = abs(qreset)/vringv*1e15
let cin_pair_eval_ff = abs(qeval + qaeval)/vringv*1e15
let cin_pair_reset_ff = abs(qreset + qareset)/vringv*1e15
echo "cin_eval_ff = $&cin_eval_ff"
echo "cin_reset_ff = $&cin_reset_ff"
echo "cin_pair_eval_ff = $&cin_pair_eval_ff"
echo "cin_pair_reset_ff = $&cin_pair_reset_ff"
destroy all

* offset over fixed seeds, one 15 mV threshold offset per drawn device of the sampler under test
let sigma = 0.015
let seeds = 30
let offsets = vector(seeds)
let s = 0
repeat $&seeds
  let seed = s + 1
  setseed $&seed
  let g = sigma*sgauss(vector(37))
  let k = 0
  foreach dev n.xs.nm1 n.xs.nm10 n.xs.nm20 n.xs.nm11 n.xs.nm21 n.xs.nm12 n.xs.nm22 n.xs.nm13 n.xs.nm23 n.xs.nm14 n.xs.nm24 n.xs.nm15 n.xs.nm25 n.xs.nm16 n.xs.nm26 n.xs.nm17 n.xs.nm27 n.xs.nm30 n.xs.nm40 n.xs.nm31 n.xs.nm41 n.xs.nm32 n.xs.nm42 n.xs.nm33 n.xs.nm43 n.xs.nm50 n.xs.nm60 n.xs.nm51 n.xs.nm61 n.xs.nm52 n.xs.nm62 n.xs.nm53 n.xs.nm63 n.xs.nm70 n.xs.nm71 n.xs.nm72 n.xs.nm73
    let dv = g[k]
    alter $dev delvtrand = $&dv
    let k = k + 1
  end
  let lo = -0.032
  let hi = 0.032
  repeat 7
    let mid = (lo + hi)/2
    let p1 = shiftp + mid/2
    let n1 = shiftn - mid/2
    alter @vp[pulse] = [ $&p1 $&p1 0 1p 1p 5n 10n ]
    alter @vn[pulse] = [ $&n1 $&n1 0 1p 1p 5n 10n ]
    let tend = 0
    tran 1p 1.1n 0 1p
    let tend = time[length(time)-1]
    if tend < 1.09n
      echo "ERROR: a 1.1 ns run stopped early"
      let failures = failures + 1
    end
    meas tran qa find v(q) at=1.05n
    set qv = $&qa
    destroy all
    if $qv > 0.35
      let hi = mid
    else
      let lo = mid
    end
  end
  let offsets[s] = (lo + hi)/2
  let om = 1000*offsets[s]
  echo "offset_seed$&s = $&om mV"
  let s = s + 1
end
let offset_rms_mv = 1000*sqrt(mean(offsets*offsets))
let offset_rms_ps = offset_rms_mv/input_slope_mv_per_ps
echo "offset_rms_mv = $&offset_rms_mv"
echo "offset_rms_ps = $&offset_rms_ps"
echo "failures = $&failures"
.endc
.end
