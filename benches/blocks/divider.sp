* divider testbench
* Run in a folder that holds header.spice, cells.spice and kit.spice of one corner.
.include header.spice
.include cells.spice
.include kit.spice

.param vring=0.5 dvring=0 fck=3.2e9 tck={1/fck} tedge=20p cpre=1f cring=2f
.csparam vddvalue={vdd}

* supplies and static controls
* supplies ramp up from zero, so the run needs no operating point
vvdd vdd 0 pwl(0 0 0.5n {vdd})
vvss vss 0 0
vring vring 0 pwl(0 0 0.5n {vring+dvring})
ven en 0 pwl(0 0 1n 0 1.02n {vdd})
vr0 ratio0 0 0
vr1 ratio1 0 0

* Ring-level clocks ck0 and ck180 through two kit inverters on the ring supply each, the second
* driven at ring level as a ring stage is
vp0 p00 0 pulse(0 {vdd} {tck/4} {tedge} {tedge} {tck/2-tedge} {tck})
vp180 p180p 0 pulse(0 {vdd} {tck*3/4} {tedge} {tedge} {tck/2-tedge} {tck})
xd0 vss vring p00 p0 INVx1_ASAP7_75t_L
xd180 vss vring p180p p180 INVx1_ASAP7_75t_L
cpre0 p0 0 {cpre}
cpre180 p180 0 {cpre}
xc0 vss vring p0 ck0 INVx1_ASAP7_75t_L
xc180 vss vring p180 ck180 INVx1_ASAP7_75t_L
cring0 ck0 0 {cring}
cring180 ck180 0 {cring}

* divider under test, loaded by an estimate of a PFD flop clock pin
xdiv vdd vss ck0 ck180 ratio0 ratio1 en div_out win winb divider
cdiv div_out 0 0.7f

.options method=trap reltol=1e-3
.control
let failures = 0
let cases = 0

* sweep clock frequency and ratio
foreach freq 3.2e9 4.2e9
  alterparam fck = $freq
  reset
  foreach code 0 1 2 3
    let r0 = $code % 2
    let r1 = floor($code / 2)
    alter vr0 dc = 0
    alter vr1 dc = 0
    if r0 > 0
      alter vr0 dc = $&vddvalue
    end
    if r1 > 0
      alter vr1 dc = $&vddvalue
    end
    let stop = 1.2e-9 + 4.3 * (6 + $code) / $freq
    tran 1p $&stop 0
    let cases = cases + 1
    let period = 1 / $freq
    let half = vddvalue / 2

    * clear measures, so a failed one is caught
    let t0 = -1
    let t180 = -1
    let tdiv1 = -1
    let tdiv2 = -1
    let tdiv3 = -1
    let twin = -1
    let twinfall = -1
    let idle = -1

    * measure edges
    meas tran idle max v(div_out) from=0.2n to=0.95n
    let ckdiff = v(ck0) - v(ck180)
    meas tran t0 when ckdiff=0 rise=1 td=1n
    meas tran t180 when ckdiff=0 fall=1 td=1n
    meas tran tdiv1 when v(div_out)=$&half rise=2
    meas tran tdiv2 when v(div_out)=$&half rise=3
    meas tran tdiv3 when v(div_out)=$&half rise=4
    let wdiff = v(win) - v(winb)
    meas tran twin when wdiff=0 rise=1 td=$&tdiv1
    meas tran twinfall when wdiff=0 fall=1 td=$&twin

    * check every measure
    if idle < 0 | t0 < 0 | t180 < 0 | tdiv1 < 0 | tdiv2 < 0 | tdiv3 < 0 | twin < 0 | twinfall < 0
      echo "ERROR: a measure failed at fck $freq code $code"
      let failures = failures + 1
    end

    * derive ratio, delays and window
    let ratio = (tdiv3 - tdiv1) / (2 * period)
    let edge = t0 + floor((tdiv2 - t0) / period) * period
    let divdelay = tdiv2 - edge
    let edge180 = t180 + floor((twin - t180) / period) * period
    let windelay = twin - edge180
    let winwidth = (twinfall - twin) / period
    let wincentre = (twin + twinfall) / 2 - (edge + windelay)
    let expected = 6 + $code
    if abs(ratio - expected) > 0.01
      echo "ERROR: ratio $&ratio, expected $&expected"
      let failures = failures + 1
    end
    if abs(winwidth - 1) > 0.1 | abs(wincentre / period) > 0.1
      echo "ERROR: window width $&winwidth periods, centre offset $&wincentre s"
      let failures = failures + 1
    end
    if $freq < 3.5e9 & windelay > 39e-12
      echo "ERROR: window delay $&windelay s over T/8 at 3.2 GHz"
      let failures = failures + 1
    end
    if idle > half
      echo "ERROR: div_out not held low while en is low"
      let failures = failures + 1
    end
    let f = floor($freq / 1e8)
    echo "divider_ratio_f{$&f}_code{$code} = $&ratio"
    echo "divider_delay_f{$&f}_code{$code} = $&divdelay"
    echo "window_delay_f{$&f}_code{$code} = $&windelay"
    echo "window_centre_f{$&f}_code{$code} = $&wincentre"
  end
end

* delay at 3.2 GHz and N = 6 as driven above, with the ring 30 mV low, and with its edges about
* 30% slower
alterparam fck = 3.2e9
foreach drive 0 1 2
  alterparam dvring = 0
  alterparam cring = 2f
  alterparam cpre = 1f
  if $drive = 1
    alterparam dvring = -0.03
  end
  if $drive = 2
    alterparam cring = 3.2f
    alterparam cpre = 1.6f
  end
  reset
  alter vr0 dc = 0
  alter vr1 dc = 0
  tran 1p 6n 0
  let cases = cases + 1
  let half = vddvalue / 2
  let t0 = -1
  let tdiv2 = -1
  let tlow = -1
  let thigh = -1
  let ckdiff = v(ck0) - v(ck180)
  meas tran tdiv2 when v(div_out)=$&half rise=3
  meas tran t0 when ckdiff=0 rise=1 td=1n
  let back = tdiv2 - 200p
  meas tran tlow when ckdiff=-0.02 rise=1 td=$&back
  meas tran thigh when ckdiff=0.02 rise=1 td=$&back
  if t0 < 0 | tdiv2 < 0 | tlow < 0 | thigh < 0
    echo "ERROR: a measure failed with drive $drive"
    let failures = failures + 1
  end
  let period = 1 / 3.2e9
  let edge = t0 + floor((tdiv2 - t0) / period) * period
  let divdelay = tdiv2 - edge
  let slope = 40e-12 / (thigh - tlow)
  echo "divider_delay_drive{$drive} = $&divdelay"
  echo "ring_slope_mv_ps_drive{$drive} = $&slope"
end

echo "cases = $&cases"
echo "failures = $&failures"
let tend = time[length(time) - 1]
echo "tend = $&tend"
.endc
.end
