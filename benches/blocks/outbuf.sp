outbuf testbench
* Run it in a folder holding the corner's header.spice, cells.spice and .spiceinit (make dev),
* and a kit.spice with INVx1, INVx2 and NOR2xp33 whose device lines start with N and carry no W.
.include header.spice
.include cells.spice
.include kit.spice

* vring at the loop's lock level at tt; set 0.4275 at ss and 0.4163 at ff
.param vring=0.4256 tring=312.5p

* ring-level driver, an inverter on vring loaded to the ring's own slope
.subckt ringdrv a y vring vss
nmp y a vring vring pmos_lvt l=20n nfin=3
nmn y a vss vss nmos_lvt l=20n nfin=2
cl y vss 9f
.ends

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vvr vring 0 {vring}

* ring phases 0 and 180 at 3.2 GHz
vdp dp 0 pulse(0 {vring} 0.2n 20p 20p {tring/2-20p} {tring})
vdn dn 0 pulse({vring} 0 0.2n 20p 20p {tring/2-20p} {tring})
xdp dp ph0 vring vss ringdrv
xdn dn ph180 vring vss ringdrv

* zero-volt sources to read the charge each ring node delivers
vsp ph0 in 0
vsn ph180 inb 0

xb vdd vring vss in inb out outbuf
cload out 0 20f

.options method=trap
.control
set noaskquit
let vddv = @vdd[dc]
let vr = @vvr[dc]
let vmid = vddv/2
let vrmid = vr/2
let tring = 312.5p
let t0 = 2.5n
let t1 = 2.5n + 8*tring
let vlow = vr/5

* run 16 ring periods and measure the last 8
tran 0.5p 5.6n
let tend = time[length(time)-1]
echo "tend = $&tend"
meas tran tor1 when v(out)=$&vmid rise=1 td=$&t0
meas tran tor9 when v(out)=$&vmid rise=9 td=$&t0
meas tran tof when v(out)=$&vmid fall=1 td=$&tor1
meas tran tir1 when v(in)=$&vrmid rise=1 td=$&t0
meas tran tir9 when v(in)=$&vrmid rise=9 td=$&t0
meas tran tif when v(in)=$&vrmid fall=1 td=$&tir1
let per = tor9 - tor1
let duty_error_pct = 100*((tof - tor1)/(per/8) - 0.5)
let in_duty_error_pct = 100*((tif - tir1)/((tir9 - tir1)/8) - 0.5)
let freq_ghz = 8/per/1e9
echo "freq_ghz = $&freq_ghz"
echo "duty_error_pct = $&duty_error_pct"
echo "in_duty_error_pct = $&in_duty_error_pct"

* delay from the ring node crossing vring/2 to out crossing vdd/2
meas tran tor when v(out)=$&vmid rise=1 td=$&tir1
meas tran tofd when v(out)=$&vmid fall=1 td=$&tif
let delay_rise_ps = 1e12*(tor - tir1)
let delay_fall_ps = 1e12*(tofd - tif)
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"

* power from vdd, the 20 fF load included
let ivdd = -i(vdd)
meas tran ivdd_avg avg ivdd from=$&t0 to=$&t1
let power_uw = 1e6*ivdd_avg*vddv
echo "power_uw = $&power_uw"

* load on each ring node, from the charge it delivers on its rising edge
meas tran tinr when v(in)=$&vlow rise=1 td=$&t0
meas tran qin integ i(vsp) from=$&tinr to=$&t1
meas tran tinbr when v(inb)=$&vlow rise=1 td=$&t0
meas tran qinb integ i(vsn) from=$&tinbr to=$&t1
let tinr2 = tinr + tring/2
let tinbr2 = tinbr + tring/2
meas tran qin_half integ i(vsp) from=$&tinr to=$&tinr2
meas tran qinb_half integ i(vsn) from=$&tinbr to=$&tinbr2
let cin_ff = 1e15*qin_half/vr
let cinb_ff = 1e15*qinb_half/vr
echo "cin_ff = $&cin_ff"
echo "cinb_ff = $&cinb_ff"
destroy all

* repeat with both ring nodes 5% short of half a period high, where only the crossings of in and inb stay centred
let pw = tring/2 - 20p - 0.05*tring
alter @vdp[pulse] = [ 0 $&vr 0.2n 20p 20p $&pw $&tring ]
let tdn = 0.2n + tring/2
alter @vdn[pulse] = [ 0 $&vr $&tdn 20p 20p $&pw $&tring ]
tran 0.5p 5.6n
let tend = time[length(time)-1]
echo "tend_skewed = $&tend"
meas tran tor1 when v(out)=$&vmid rise=1 td=$&t0
meas tran tor9 when v(out)=$&vmid rise=9 td=$&t0
meas tran tof when v(out)=$&vmid fall=1 td=$&tor1
meas tran tir1 when v(in)=$&vrmid rise=1 td=$&t0
meas tran tir9 when v(in)=$&vrmid rise=9 td=$&t0
meas tran tif when v(in)=$&vrmid fall=1 td=$&tir1
let skewed_duty_error_pct = 100*((tof - tor1)/((tor9 - tor1)/8) - 0.5)
let skewed_in_duty_error_pct = 100*((tif - tir1)/((tir9 - tir1)/8) - 0.5)
echo "skewed_duty_error_pct = $&skewed_duty_error_pct"
echo "skewed_in_duty_error_pct = $&skewed_in_duty_error_pct"
.endc
.end
