* pfd testbench
* Run in a folder that holds header.spice, cells.spice and kit.spice of one corner.
.include header.spice
.include cells.spice
.include kit.spice

.param fref=1e9 tref={1/fref} tedge=20p lead=0
.csparam vddvalue={vdd}

* supply ramps up from zero, so the run needs no operating point
vvdd vdd 0 pwl(0 0 0.5n {vdd})
vvss vss 0 0

* ref_d and div through kit inverters, div leads ref_d by lead
vpr pr 0 pulse({vdd} 0 {tref/2} {tedge} {tedge} {tref/2-tedge} {tref})
vpd pd 0 pulse({vdd} 0 {tref/2-lead} {tedge} {tedge} {tref/2-tedge} {tref})
xir vss vdd pr ref_d INVx2_ASAP7_75t_L
xid vss vdd pd div INVx2_ASAP7_75t_L

* block under test, pump switches as gate loads
xpfd vdd vss ref_d div up upb dn dnb early pfd
cup up 0 0.5f
cupb upb 0 0.5f
cdn dn 0 0.5f
cdnb dnb 0 0.5f

.options method=trap reltol=1e-3
.control
let failures = 0
let cases = 0
let zerowidth = 0

* sweep how far div leads ref_d, in ps
foreach lead 0 2 -2 5 -5 20 -20
  alterparam lead = {$lead * 1e-12}
  reset
  tran 0.5p 2.4n 0
  let cases = cases + 1
  let half = vddvalue / 2

  * clear measures, so a failed one is caught
  let wup = -1
  let wdn = -1
  let wreset = -1
  let early1 = -1
  let early2 = -1

  * measure the second reference cycle
  meas tran wup trig v(up) val=$&half td=1.2n rise=1 targ v(up) val=$&half td=1.2n fall=1
  meas tran wdn trig v(dn) val=$&half td=1.2n rise=1 targ v(dn) val=$&half td=1.2n fall=1
  meas tran wreset trig v(xpfd.rstn) val=$&half td=1.2n fall=1 targ v(xpfd.rstn) val=$&half td=1.2n rise=1
  meas tran early1 find v(early) at=1.8n
  meas tran early2 find v(early) at=2.35n
  if wup < 0 | wdn < 0 | wreset < 0 | early1 < 0 | early2 < 0
    echo "ERROR: a measure failed at lead $lead ps"
    let failures = failures + 1
  end

  * check pulse widths and the early bit
  let net = (wdn - wup) * 1e12
  let error = net - $lead
  let earlybit = early2 > half
  if $lead = 0
    let zerowidth = (wup + wdn) / 2
    if zerowidth < 25e-12 | zerowidth > 40e-12
      echo "ERROR: reset pulse $&zerowidth s outside 25 to 40 ps"
      let failures = failures + 1
    end
  end
  if abs($lead) >= 5 & abs(error) > 0.2 * abs($lead)
    echo "ERROR: net pulse $&net ps for lead $lead ps"
    let failures = failures + 1
  end
  if $lead >= 5 & earlybit = 0
    echo "ERROR: early low with div leading by $lead ps"
    let failures = failures + 1
  end
  if $lead <= -5 & earlybit = 1
    echo "ERROR: early high with div lagging by $lead ps"
    let failures = failures + 1
  end
  if abs(early1 - early2) > half
    echo "ERROR: early changed within the cycle"
    let failures = failures + 1
  end
  let tag = $lead
  if $lead < 0
    let tag = 100 - $lead
  end
  echo "up_width_lead{$&tag} = $&wup"
  echo "dn_width_lead{$&tag} = $&wdn"
  echo "reset_width_lead{$&tag} = $&wreset"
  echo "net_error_lead{$&tag} = $&error"
  echo "early_lead{$&tag} = $&earlybit"
end

echo "reset_pulse = $&zerowidth"
echo "cases = $&cases"
echo "failures = $&failures"
let tend = time[length(time) - 1]
echo "tend = $&tend"
.endc
.end
