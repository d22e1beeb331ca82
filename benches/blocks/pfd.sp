* pfd testbench
* Run in a folder that holds header.spice, cells.spice and kit.spice of one corner.
.include header.spice
.include cells.spice
.include kit.spice

.param tref=2.5n tstart=1n tedge=20p tpulse=200p
.csparam vddvalue={vdd}
.csparam trefvalue={tref}
.csparam tstartvalue={tstart}

* lead of div against ref_d in each reference cycle, cycle 0 settles the flops
.param lead0=0 lead1=0 lead2=0 lead3=0 lead4=0 lead5=0 lead6=0 lead7=0 lead8=0
.param lead9=0 lead10=0 lead11=0 lead12=0 lead13=0 lead14=0 lead15=0 lead16=0
.param c0={tstart-lead0} c1={tstart+tref-lead1} c2={tstart+2*tref-lead2}
.param c3={tstart+3*tref-lead3} c4={tstart+4*tref-lead4} c5={tstart+5*tref-lead5}
.param c6={tstart+6*tref-lead6} c7={tstart+7*tref-lead7} c8={tstart+8*tref-lead8}
.param c9={tstart+9*tref-lead9} c10={tstart+10*tref-lead10} c11={tstart+11*tref-lead11}
.param c12={tstart+12*tref-lead12} c13={tstart+13*tref-lead13} c14={tstart+14*tref-lead14}
.param c15={tstart+15*tref-lead15} c16={tstart+16*tref-lead16}

* supply ramps up from zero, so the run needs no operating point
vvdd vdd 0 pwl(0 0 0.5n {vdd})
vvss vss 0 0

* ref_d at 400 MHz and div through kit inverters; div is a short pulse so that a large lead
* in one cycle cannot run into the next
vpr pr 0 pulse({vdd} 0 {tstart} {tedge} {tedge} {tref/2-tedge} {tref})
vpd pd 0 pwl(0 {vdd}
+ {c0} {vdd} {c0+tedge} 0 {c0+tpulse} 0 {c0+tpulse+tedge} {vdd}
+ {c1} {vdd} {c1+tedge} 0 {c1+tpulse} 0 {c1+tpulse+tedge} {vdd}
+ {c2} {vdd} {c2+tedge} 0 {c2+tpulse} 0 {c2+tpulse+tedge} {vdd}
+ {c3} {vdd} {c3+tedge} 0 {c3+tpulse} 0 {c3+tpulse+tedge} {vdd}
+ {c4} {vdd} {c4+tedge} 0 {c4+tpulse} 0 {c4+tpulse+tedge} {vdd}
+ {c5} {vdd} {c5+tedge} 0 {c5+tpulse} 0 {c5+tpulse+tedge} {vdd}
+ {c6} {vdd} {c6+tedge} 0 {c6+tpulse} 0 {c6+tpulse+tedge} {vdd}
+ {c7} {vdd} {c7+tedge} 0 {c7+tpulse} 0 {c7+tpulse+tedge} {vdd}
+ {c8} {vdd} {c8+tedge} 0 {c8+tpulse} 0 {c8+tpulse+tedge} {vdd}
+ {c9} {vdd} {c9+tedge} 0 {c9+tpulse} 0 {c9+tpulse+tedge} {vdd}
+ {c10} {vdd} {c10+tedge} 0 {c10+tpulse} 0 {c10+tpulse+tedge} {vdd}
+ {c11} {vdd} {c11+tedge} 0 {c11+tpulse} 0 {c11+tpulse+tedge} {vdd}
+ {c12} {vdd} {c12+tedge} 0 {c12+tpulse} 0 {c12+tpulse+tedge} {vdd}
+ {c13} {vdd} {c13+tedge} 0 {c13+tpulse} 0 {c13+tpulse+tedge} {vdd}
+ {c14} {vdd} {c14+tedge} 0 {c14+tpulse} 0 {c14+tpulse+tedge} {vdd}
+ {c15} {vdd} {c15+tedge} 0 {c15+tpulse} 0 {c15+tpulse+tedge} {vdd}
+ {c16} {vdd} {c16+tedge} 0 {c16+tpulse} 0 {c16+tpulse+tedge} {vdd})
xir vss vdd pr ref_d INVx2_ASAP7_75t_L
xid vss vdd pd div INVx2_ASAP7_75t_L

* block under test, pump switches as gate loads
xpfd vdd vss ref_d div up upb dn dnb early pfd
cup up 0 0.5f
cupb upb 0 0.5f
cdn dn 0 0.5f
cdnb dnb 0 0.5f
cw_ref_d ref_d 0 {cwire*wire}
cw_div div 0 {cwire*wire}
cw_up up 0 {cwire*wire}
cw_upb upb 0 {cwire*wire}
cw_dn dn 0 {cwire*wire}
cw_dnb dnb 0 {cwire*wire}
cw_early early 0 {cwire*wire}

.options method=trap klu
.control
let failures = 0
let cases = 0
let half = vddvalue/2
let tref = trefvalue
let tstart = tstartvalue

* search the lead at which early rises, over 5 to 45 ps; the settling edge leaves early low,
* and the measured edge follows it after 1 ns to save run time
let lo = 5p
let hi = 45p
let n = 0
let tsearch = 1n
let stop = tstart + tsearch + 0.4n
let from = tstart + tsearch - 0.3n
let tread = stop - 10p
alterparam tref = $&tsearch
repeat 9
  let x = (lo + hi)/2
  if n eq 0
    let x = lo
  end
  if n eq 1
    let x = hi
  end
  alterparam lead0 = -100p
  alterparam lead1 = $&x
  reset

  * A maximum step of 1 ps stopped a run on the corner of a div edge, so it is kept at 0.9 ps
  tran 1p $&stop 0 0.9p
  let tend = time[length(time)-1]
  let read = -1
  meas tran read find v(early) at=$&tread
  if tend lt stop - 1p | read lt -0.5
    echo "ERROR: search run at lead $&x stopped at $&tend or lost its reading"
    let failures = failures + 1
  end
  let bit = read gt half
  let xps = 1e12*x

  * clock to early, which grows near the decision
  let delay = 0
  if bit eq 1
    let tup = -1
    let tearly = -1
    meas tran tup when v(up)=$&half rise=1 td=$&from
    meas tran tearly when v(early)=$&half rise=1 td=$&from
    let delay = 1e12*(tearly - tup)
  end
  echo "search lead $&xps ps: early $&bit, up to early $&delay ps"
  if n eq 0 & bit eq 1
    echo "ERROR: early high with div leading by 5 ps"
    let failures = failures + 1
  end
  if n eq 1 & bit eq 0
    echo "ERROR: early low with div leading by 45 ps"
    let failures = failures + 1
  end
  if n gt 1 & bit eq 1
    let hi = x
  end
  if n gt 1 & bit eq 0
    let lo = x
  end
  destroy all
  let n = n + 1
end
alterparam tref = $&tref
let offset_ps = 1e12*(lo + hi)/2
echo "offset_ps = $&offset_ps"
if offset_ps lt 15 | offset_ps gt 35
  echo "ERROR: early flop offset $&offset_ps ps outside 15 to 35 ps"
  let failures = failures + 1
end

* lock: leads within 10 ps of zero, early must read 0 all through every cycle
compose lockleads values 0 1 (-1) 3 (-3) 5 (-5) 8 (-8) 10 (-10)
* wide: leads at and beyond a quarter ring period at 3.6 GHz (69.4 ps) and 2.4 GHz (104.2 ps)
compose wideleads values 69.4 (-69.4) 104.2 (-104.2) 139 (-139) 208 (-208) 625 (-625) 1000 (-1000) 1200 (-1200)

let program = 0
let lockmargin = 1
let lockearly = 0
let zerowidth = -1
repeat 2
  if program eq 0
    let leads = lockleads
  else
    let leads = wideleads
  end
  let count = length(leads)
  alterparam lead0 = 0
  let k = 0
  while k lt count
    let x = 1e-12*leads[k]
    let k = k + 1
    alterparam lead{$&k} = $&x
  end
  reset
  let stop = tstart + (count + 1)*tref
  tran 1p $&stop 0 0.9p
  let tend = time[length(time)-1]
  if tend lt stop - 1p
    echo "ERROR: run stopped at $&tend"
    let failures = failures + 1
  end

  * measure each cycle from half a period before its ref_d edge
  let k = 1
  while k le count
    let lead = leads[k-1]
    let tk = tstart + k*tref
    let from = tk - tref/2
    let tmid = tk + tref/2
    let tlate = tk + tref - 20p
    let wup = -1
    let wdn = -1
    let early1 = -1
    let early2 = -1
    meas tran wup trig v(up) val=$&half td=$&from rise=1 targ v(up) val=$&half td=$&from fall=1
    meas tran wdn trig v(dn) val=$&half td=$&from rise=1 targ v(dn) val=$&half td=$&from fall=1
    meas tran early1 find v(early) at=$&tmid
    meas tran early2 find v(early) at=$&tlate
    if wup lt 0 | wdn lt 0 | early1 lt -0.5 | early2 lt -0.5
      echo "ERROR: a measure failed at lead $&lead ps"
      let failures = failures + 1
    end
    let cases = cases + 1
    let net = 1e12*(wdn - wup)
    let error = net - lead
    let bit = early1 gt half
    let wupps = 1e12*wup
    let wdnps = 1e12*wdn
    echo "lead $&lead ps: up $&wupps ps, dn $&wdnps ps, net error $&error ps, early $&bit"

    * net pulse and early bit
    if abs(lead) ge 5 & abs(error) gt 0.2*abs(lead)
      echo "ERROR: net pulse $&net ps for lead $&lead ps"
      let failures = failures + 1
    end
    if (early1 gt half) ne (early2 gt half)
      echo "ERROR: early changed within the cycle at lead $&lead ps"
      let failures = failures + 1
    end
    if program eq 0
      if lead eq 0
        let zerowidth = (wup + wdn)/2
      end
      let tup = -1
      let tdnd = -1
      meas tran tup when v(up)=$&half rise=1 td=$&from
      meas tran tdnd when v(xpfd.dnd)=$&half rise=1 td=$&from
      if tup lt 0 | tdnd lt 0
        echo "ERROR: up or dnd edge not found at lead $&lead ps"
        let failures = failures + 1
      end
      let margin = tdnd - tup
      if margin lt lockmargin
        let lockmargin = margin
      end
      if bit eq 1
        let lockearly = 1
        echo "ERROR: early high in lock at lead $&lead ps"
        let failures = failures + 1
      end
    end
    if program eq 1 & abs(lead) gt 69
      if (lead gt 0) ne bit
        echo "ERROR: early reads $&bit with div leading by $&lead ps"
        let failures = failures + 1
      end
      if lead gt 0
        let name = floor(lead)
        echo "early_lead{$&name} = $&bit"
      else
        let name = floor(-lead)
        echo "early_lag{$&name} = $&bit"
      end
    end
    let k = k + 1
  end
  destroy all
  let program = program + 1
end

* reset pulse at zero lead, against its 25 to 40 ps budget
let reset_pulse_ps = 1e12*zerowidth
let lock_margin_ps = 1e12*lockmargin
echo "reset_pulse_ps = $&reset_pulse_ps"
if reset_pulse_ps lt 25 | reset_pulse_ps gt 40
  echo "ERROR: reset pulse $&reset_pulse_ps ps outside 25 to 40 ps"
  let failures = failures + 1
end
echo "lock_early = $&lockearly"
echo "lock_margin_ps = $&lock_margin_ps"
echo "cases = $&cases"
echo "failures = $&failures"
.endc
.end
