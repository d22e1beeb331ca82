pfd null testbench
* Run it in a folder holding the corner's header.spice, cells.spice and .spiceinit (make dev), a
* kit.spice with the kit cells that the netlists call, and vring.spice with the ring's supply and
* the pump's vbn at 3.2 GHz and the sampler's decision delay for the corner
* (.param vring=... vbn=... decision=...), which may also set dvring or cring to run the ring low
* or its edges slow.
.include header.spice
.include cells.spice
.include kit.spice

.param tring=312.5p tedge=30p cring=0 dvring=0 lag=0
.include vring.spice
.csparam decision={decision}
.csparam vddvalue={vdd}

* supplies ramp up from zero, so the run needs no operating point
vdd vdd 0 pwl(0 0 0.5n {vdd})
vss vss 0 0
vvr vring 0 pwl(0 0 0.5n {vring+dvring})
vvbn vbn 0 pwl(0 0 0.5n {vbn})
ven en 0 pwl(0 0 1n 0 1.01n {vdd})
vr0 ratio0 0 0
vr1 ratio1 0 pwl(0 0 0.5n {vdd})

* Ring phases 0 and 180 at 3.2 GHz from a chain of three ring stages at band 15, so that ph0 and
* ph180 cross at the ring's level and slope, with a fourth stage as their load. Kit inverters on
* vring start the chain.
vp0 p00 0 pulse(0 {vdd} 0.2n {tedge} {tedge} {tring/2-tedge} {tring})
vp180 p180p 0 pulse({vdd} 0 0.2n {tedge} {tedge} {tring/2-tedge} {tring})
xd0 vss vring p00 p0 INVx2_ASAP7_75t_L
xd180 vss vring p180p p180 INVx2_ASAP7_75t_L
vband0 band0 0 pwl(0 0 0.5n {vdd})
vband1 band1 0 pwl(0 0 0.5n {vdd})
vband2 band2 0 pwl(0 0 0.5n {vdd})
vband3 band3 0 pwl(0 0 0.5n {vdd})
xsa p0 p180 sa0 sa180 vring vss band0 band1 band2 band3 vss vss ring_stage
xsb sa0 sa180 sb0 sb180 vring vss band0 band1 band2 band3 vss vss ring_stage
xsc sb0 sb180 ph0 ph180 vring vss band0 band1 band2 band3 vss vss ring_stage
xsd ph0 ph180 sd0 sd180 vring vss band0 band1 band2 band3 vss vss ring_stage
cph0 ph0 0 {cring}
cph180 ph180 0 {cring}

* reference as in the analog top, moved by lag
vrefsrc refsrc 0 pulse(0 {vdd} {0.5n+lag} 10p 10p 1.24n 2.5n)
xrefin1 vss vdd refsrc refn INVx1_ASAP7_75t_L
xrefin2 vss vdd refn ref INVx2_ASAP7_75t_L
xrefs vss vdd ref refs INVx8_ASAP7_75t_L

* in-phase sampler, divider, replica, PFD and pump as in the analog top; the other four
* samplers load refs as their clock pins' capacitance (2.3 fF each, measured at tt)
xsami vdd vss refs ph0 ph180 i_bit i_bitb sampler
cclocks refs 0 9.2f
xdiv vdd vss ph0 ph180 ratio0 ratio1 en div_out win winb divider
xrep vdd vss refs vring ref_d replica
xpfd vdd vss ref_d div_out up upb dn dnb early pfd
xpump vdd vss up upb dn dnb vdd vbn vp chargepump

* wire load on the nets of this level
cw_ph0 ph0 0 {cwire*wire}
cw_ph180 ph180 0 {cwire*wire}
cw_p0 p0 0 {cwire*wire}
cw_p180 p180 0 {cwire*wire}
cw_sa0 sa0 0 {cwire*wire}
cw_sa180 sa180 0 {cwire*wire}
cw_sb0 sb0 0 {cwire*wire}
cw_sb180 sb180 0 {cwire*wire}
cw_sd0 sd0 0 {cwire*wire}
cw_sd180 sd180 0 {cwire*wire}
cw_refs refs 0 {cwire*wire}
cw_win win 0 {cwire*wire}
cw_winb winb 0 {cwire*wire}
cw_i_bitb i_bitb 0 {cwire*wire}
cwinload win 0 0.5f
cwinbload winb 0 0.5f
cw_ref_d ref_d 0 {cwire*wire}
cw_div div_out 0 {cwire*wire}
cw_up up 0 {cwire*wire}
cw_upb upb 0 {cwire*wire}
cw_dn dn 0 {cwire*wire}
cw_dnb dnb 0 {cwire*wire}

.options method=trap reltol=1e-4
.control
set noaskquit
let vddv = vddvalue
let vhalf = vddv/2
let tref = 2.5n
let tring = 312.5p
let failures = 0

* find the terminal-count ring edge from a first run
let tc = 0
let trefs0 = 0
tran 1p 5.2n 0 1p uic
let tend = time[length(time)-1]
if tend < 5.19n
  echo "ERROR: first run stopped at $&tend"
  let failures = failures + 1
end
let vdiff = v(ph0) - v(ph180)
meas tran tx0 when vdiff=0 rise=1 td=1n
meas tran tlow when vdiff=-0.02 rise=1 td=1n
meas tran thigh when vdiff=0.02 rise=1 td=1n
meas tran level find v(ph0) at=$&tx0
let slope_mv_ps = 40e-12/(thigh - tlow)
echo "ring_slope_mv_ps = $&slope_mv_ps"
echo "ring_crossing_level = $&level"
meas tran tdiv when v(div_out)=$&vhalf rise=1 td=2.6n
meas tran trefs when v(refs)=$&vhalf fall=1 td=1.5n
let tc = tx0 + floor((tdiv - tx0)/tring)*tring
let trefs0 = trefs
let divider_delay = tdiv - tc
let divider_delay_ps = 1e12*divider_delay
echo "divider_delay_ps = $&divider_delay_ps"
destroy all

* move the reference so the ring's 0 degree crossing falls at the decision instant
let target = tc - decision
let shift = target - trefs0
let shift = shift - floor(shift/tref)*tref
alterparam lag = $&shift
reset
tran 1p 10.1n 0 1p uic
let tend = time[length(time)-1]
if tend < 10.09n
  echo "ERROR: second run stopped at $&tend"
  let failures = failures + 1
end

* edges and pulse widths over the last two reference cycles
let sum_track = 0
let sum_pfd = 0
let sum_place = 0
let k = 0
repeat 2
  let from = 5n + k*tref
  let trs = -1
  let trd = -1
  let tdo = -1
  let wup = -1
  let wdn = -1
  meas tran trs when v(refs)=$&vhalf fall=1 td=$&from
  meas tran trd when v(ref_d)=$&vhalf rise=1 td=$&trs
  meas tran tdo when v(div_out)=$&vhalf rise=1 td=$&from
  let vdiff = v(ph0) - v(ph180)
  let back = trs - tring/2
  meas tran tx when vdiff=0 rise=1 td=$&back
  let early = trd - 50p
  if tdo < trd
    let early = tdo - 50p
  end
  meas tran wup trig v(up) val=$&vhalf td=$&early rise=1 targ v(up) val=$&vhalf td=$&early fall=1
  meas tran wdn trig v(dn) val=$&vhalf td=$&early rise=1 targ v(dn) val=$&vhalf td=$&early fall=1
  if trs < 0 | trd < 0 | tdo < 0 | wup < 0 | wdn < 0
    echo "ERROR: a measure failed in cycle $&k"
    let failures = failures + 1
  end
  let sum_track = sum_track + trd - tdo
  let sum_pfd = sum_pfd + wup - wdn
  let sum_place = sum_place + tx - trs
  let wup_ps = 1e12*wup
  let wdn_ps = 1e12*wdn
  echo "cycle $&k: up $&wup_ps ps, dn $&wdn_ps ps"
  let k = k + 1
end
let replica_minus_divider_ps = 1e12*sum_track/2
let pfd_error_ps = 1e12*sum_pfd/2
let ring_to_clock_ps = 1e12*sum_place/2
let replica_delay_ps = 1e12*(trd - trs)
echo "ring_to_clock_ps = $&ring_to_clock_ps"
echo "replica_delay_ps = $&replica_delay_ps"
echo "replica_minus_divider_ps = $&replica_minus_divider_ps"
echo "pfd_error_ps = $&pfd_error_ps"

* The second run's refs edge lands about 1 ps from where the first run placed it, so the error
* is also given with the ring moved onto the decision instant. The divider and replica delays do
* not depend on that placement.
let pfd_error_at_decision_ps = pfd_error_ps + 1e12*decision - ring_to_clock_ps
echo "pfd_error_at_decision_ps = $&pfd_error_at_decision_ps"
echo "failures = $&failures"
.endc
.end
