* pfd time step testbench
* Run in a folder that holds header.spice, cells.spice and kit.spice of one corner. Set sets,
* firstseed and maxstep below, and method in the options line.
.include header.spice
.include cells.spice
.include kit.spice

* Cycles of 1 ns in place of the reference's 2.5 ns, because the PFD is quiet from about 200 ps
* after each edge and only the number of locked edges matters for a stop.
.param tref=1n tstart=0.5n tedge=20p tpulse=200p
.csparam vddvalue={vdd}
.csparam trefvalue={tref}
.csparam tstartvalue={tstart}

* lead of div against ref_d in each reference cycle
.param lead0=0 lead1=0 lead2=0 lead3=0 lead4=0 lead5=0 lead6=0 lead7=0 lead8=0
.param c0={tstart-lead0} c1={tstart+tref-lead1} c2={tstart+2*tref-lead2}
.param c3={tstart+3*tref-lead3} c4={tstart+4*tref-lead4} c5={tstart+5*tref-lead5}
.param c6={tstart+6*tref-lead6} c7={tstart+7*tref-lead7} c8={tstart+8*tref-lead8}

* supply ramp and uic start as in the flip-flop deck of the loop's time step note
vvdd vdd 0 pwl(0 0 200p {vdd})
vvss vss 0 0

* ref_d and div through kit inverters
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
+ {c8} {vdd} {c8+tedge} 0 {c8+tpulse} 0 {c8+tpulse+tedge} {vdd})
xir vss vdd pr ref_d INVx2_ASAP7_75t_L
xid vss vdd pd div INVx2_ASAP7_75t_L

* block under test with the pump switches as gate loads
xpfd vdd vss ref_d div up upb dn dnb early pfd
cup up 0 0.5f
cupb upb 0 0.5f
cdn dn 0 0.5f
cdnb dnb 0 0.5f

* solver settings of the loop decks
.options method=trap chgtol=1e-15 klu
.control
let sets = 20
let firstseed = 1
let maxstep = 4p
let failures = 0
let stops = 0
let tstart = tstartvalue
let tref = trefvalue
let stop = tstart + 8.5*tref

* each edge set draws nine leads within 5 ps of zero
let set = 0
repeat $&sets
  let seed = firstseed + set
  setseed $&seed
  let k = 0
  repeat 9
    let x = 5p*sunif(0)
    alterparam lead{$&k} = $&x
    let k = k + 1
  end
  reset
  tran 1p $&stop 0 $&maxstep uic
  let tend = time[length(time)-1]
  if tend < stop - 1p
    echo "seed $&seed stopped at $&tend"
    let stops = stops + 1
  else
    echo "seed $&seed reached $&tend"
  end
  destroy all
  let set = set + 1
end
echo "sets = $&sets"
echo "stops = $&stops"
.endc
.end
