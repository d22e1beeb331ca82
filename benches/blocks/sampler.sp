sampler testbench
* Run it in a folder holding the corner's header.spice, cells.spice and .spiceinit (make dev),
* and a kit.spice with INVx1, INVx2 and NOR2xp33 whose device lines start with N and carry no W.
.include header.spice
.include cells.spice
.include kit.spice

.param vring=0.5 tref=2.5n tring=312.5p slip=0.125
.param tedge={tring*(1-slip/8)}

* ring-level driver, an inverter on vring loaded to the ring's own slope
.subckt ringdrv a y vring vss
nmp y a vring vring pmos_lvt l=20n nfin=2
nmn y a vss vss nmos_lvt l=20n nfin=2
cl y vss 9f
.ends

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vvr vring 0 {vring}

* reference through a kit inverter, clk rises at 0.4 ns and every tref after
vck ckin 0 pulse({vdd} 0 0.4n 20p 20p {tref/2-20p} {tref})
xck vss vdd ckin clk INVx2_ASAP7_75t_L

* ring phases 0 and 180, detuned by slip so the crossing walks through the whole period
vdp dp 0 pulse(0 {vring} 0.6n 20p 20p {tedge/2-20p} {tedge})
vdn dn 0 pulse({vring} 0 0.6n 20p 20p {tedge/2-20p} {tedge})
xdp dp ph0 vring vss ringdrv
xdn dn ph180 vring vss ringdrv

* series sources: zero for the ring run, static or stepped input for the other tests
vp inp ph0 pulse(0 0 0 1p 1p 1n 2n)
vn inn ph180 pulse(0 0 0 1p 1p 1n 2n)

xs vdd vss clk inp inn q qb sampler
xlq vss vdd q ql INVx1_ASAP7_75t_L
xlqb vss vdd qb qbl INVx1_ASAP7_75t_L

.options method=trap
.control
set noaskquit
let vddv = @vdd[dc]
let vring = @vvr[dc]
let vcm = 0.25
let tck0 = 0.4n + 10p
let tref = 2.5n

* run the ring-like inputs over 8 reference cycles
tran 1p 21n
let tend = time[length(time)-1]
echo "tend_ring = $&tend"
meas tran tclk1 when v(clk)=0.35 rise=1
meas tran swing_max max v(inp) from=1n to=21n
meas tran swing_min min v(inp) from=1n to=21n
let slope = deriv(v(inp)-v(inn))
meas tran slope_max max slope from=1n to=21n
let ones = 0
let k = 1
repeat 8
  let tq = tclk1 + (k - 0.1)*tref
  meas tran qk find v(q) at=$&tq
  meas tran qbk find v(qb) at=$&tq
  if qk > 0.6 & qbk < 0.1
    let ones = ones + 1
  else
    if qk > 0.1 | qbk < 0.6
      echo "ring run: q and qb not complementary in cycle $&k"
      let ones = -100
    end
  end
  let k = k + 1
end
echo "ring_cycles_high = $&ones"
let ivdd = -i(vdd)
meas tran ivdd_avg avg ivdd from=1n to=21n
let power_uw = 1e6*ivdd_avg*$&vddv
echo "power_uw = $&power_uw"
destroy all

* hold the ring drivers, so inp and inn are set by the series sources alone
alter @vdp[pulse] = [ $&vring $&vring 0 1p 1p 1n 2n ]
alter @vdn[pulse] = [ $&vring $&vring 0 1p 1p 1n 2n ]

* resolve 1 mV of either sign, toggling every cycle
let vhi = vcm + 0.5m
let vlo = vcm - 0.5m
alter @vp[pulse] = [ $&vhi $&vlo 1.65n 1p 1p 2.5n 5n ]
alter @vn[pulse] = [ $&vlo $&vhi 1.65n 1p 1p 2.5n 5n ]
tran 1p 8n
let tend = time[length(time)-1]
echo "tend_resolve = $&tend"
let vhalf = vddv/2
meas tran tclk2 when v(clk)=$&vhalf rise=2
meas tran tclk3 when v(clk)=$&vhalf rise=3
meas tran tqfall when v(q)=$&vhalf fall=1 td=$&tclk2
meas tran tqrise when v(q)=$&vhalf rise=1 td=$&tclk3
let tcq_1mv_fall_ps = 1e12*(tqfall - tclk2)
let tcq_1mv_rise_ps = 1e12*(tqrise - tclk3)
echo "tcq_1mv_fall_ps = $&tcq_1mv_fall_ps"
echo "tcq_1mv_rise_ps = $&tcq_1mv_rise_ps"
let thl = tclk2 + 300p
let thh = tclk3 + 300p
let tel = tclk3 - 10p
let teh = tclk3 + 2.49n
meas tran q_held_low max v(q) from=$&thl to=$&tel
meas tran q_held_high min v(q) from=$&thh to=$&teh
destroy all

* input load, from the charge each ring node delivers on a 0.5 V ramp during reset and during evaluation
alter @vp[pulse] = [ 0 0.5 1.6n 50p 50p 2.4n 5n ]
alter @vn[pulse] = [ $&vcm $&vcm 0 1p 1p 1n 2n ]
tran 1p 5n
let tend = time[length(time)-1]
echo "tend_load = $&tend"
meas tran qeval integ i(vp) from=1.59n to=1.7n
meas tran qreset integ i(vp) from=3.99n to=4.1n
let cin_eval_ff = abs(qeval)/0.5*1e15
let cin_reset_ff = abs(qreset)/0.5*1e15
echo "cin_eval_ff = $&cin_eval_ff"
echo "cin_reset_ff = $&cin_reset_ff"
destroy all

* aperture, from the step time that leaves a fraction f of the sampling weight after it
let amp = 10m
let fractions = vector(3)
let fractions[0] = 0.1
let fractions[1] = 0.5
let fractions[2] = 0.9
let tstep = vector(3)
let j = 0
repeat 3
  let f = fractions[j]
  let lo = tck0 - 60p
  let hi = tck0 + 40p
  repeat 8
    let mid = (lo + hi)/2
    let p1 = vcm - amp*f/2
    let p2 = vcm + amp*(1 - f)/2
    let n1 = vcm + amp*f/2
    let n2 = vcm - amp*(1 - f)/2
    alter @vp[pulse] = [ $&p1 $&p2 $&mid 1p 1p 5n 10n ]
    alter @vn[pulse] = [ $&n1 $&n2 $&mid 1p 1p 5n 10n ]
    tran 1p 1.2n
    meas tran qa find v(q) at=1.15n
    meas tran qba find v(qb) at=1.15n
    let tend = time[length(time)-1]
    set qs = $&qa
    set qbs = $&qba
    set te = $&tend
    destroy all
    if $te < 1.19n
      echo "aperture run stopped early"
      let lo = 1
    end
    if $qs > 0.6 & $qbs < 0.1
      let lo = mid
    else
      let hi = mid
    end
  end
  let tstep[j] = (lo + hi)/2 - tck0
  let j = j + 1
end
let aperture_ps = 1e12*(tstep[0] - tstep[2])
let sampling_instant_ps = 1e12*tstep[1]
echo "aperture_ps = $&aperture_ps"
echo "sampling_instant_ps = $&sampling_instant_ps"

* offset over fixed seeds, one 15 mV threshold offset per drawn device
let sigma = 0.015
let seeds = 5
let offsets = vector(seeds)
let s = 0
repeat $&seeds
  let seed = s + 1
  setseed $&seed
  let g = sigma*sgauss(vector(41))
  let k = 0
  foreach dev n.xs.nm1 n.xs.nm10 n.xs.nm20 n.xs.nm11 n.xs.nm21 n.xs.nm12 n.xs.nm22 n.xs.nm13 n.xs.nm23 n.xs.nm14 n.xs.nm24 n.xs.nm15 n.xs.nm25 n.xs.nm16 n.xs.nm26 n.xs.nm17 n.xs.nm27 n.xs.nm30 n.xs.nm40 n.xs.nm31 n.xs.nm41 n.xs.nm32 n.xs.nm42 n.xs.nm33 n.xs.nm43 n.xs.nm34 n.xs.nm44 n.xs.nm35 n.xs.nm45 n.xs.nm50 n.xs.nm60 n.xs.nm51 n.xs.nm61 n.xs.nm52 n.xs.nm62 n.xs.nm53 n.xs.nm63 n.xs.nm70 n.xs.nm71 n.xs.nm72 n.xs.nm73
    let dv = g[k]
    alter $dev delvtrand = $&dv
    let k = k + 1
  end
  let lo = -0.032
  let hi = 0.032
  repeat 7
    let mid = (lo + hi)/2
    let p1 = vcm + mid/2
    let n1 = vcm - mid/2
    alter @vp[pulse] = [ $&p1 $&p1 0 1p 1p 5n 10n ]
    alter @vn[pulse] = [ $&n1 $&n1 0 1p 1p 5n 10n ]
    tran 1p 1.2n
    meas tran qa find v(q) at=1.15n
    meas tran qba find v(qb) at=1.15n
    set qs = $&qa
    set qbs = $&qba
    destroy all
    if $qs > 0.6 & $qbs < 0.1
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
let offset_rms_ps = offset_rms_mv/10
echo "offset_rms_mv = $&offset_rms_mv"
echo "offset_rms_ps = $&offset_rms_ps"
.endc
.end
