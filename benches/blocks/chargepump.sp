* Charge pump currents, proportional reference and loop gain
* Run in a folder that holds the corner's header.spice, cells.spice and .spiceinit.
.include header.spice
.include cells.spice

* supplies and bias
vsup vdd 0 {vdd}
vgnd vss 0 0
vbias_en bias_on 0 {vdd}
xbias vdd vss bias_on bias_on vbp vbpf vbn bias

* pump controls, static for the dc sweeps
ven en 0 {vdd}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
xcp vdd vss up upb dn dnb en vbn vp chargepump

* proportional slice of ring_source as the load on vp
vring ring 0 0.5
nslice ring vp vdd vdd pmos_lvt l=40n nfin=36

* force vp, with an ac current for the pole
vforce force 0 dc 0.3
rforce force vp 1
iac vss vp dc 0 ac 1

.options method=trap
.control
set wr_singlescale

* find the reference point and slopes with the pump idle
dc vforce 0.05 0.55 0.005
let inone = -i(vforce)
let vref_node = v(xcp.vref)
meas dc vref when inone=0
let reff_curve = 1/deriv(inone)
let rdiode_curve = deriv(vref_node)/deriv(inone)
meas dc reff find reff_curve when inone=0
meas dc rdiode find rdiode_curve when inone=0
let vlo = vref - 0.1
let vhi = vref + 0.1
let vlo50 = vref - 0.05
let vhi50 = vref + 0.05
set vref_at = $&vref
set vlo_at = $&vlo
set vhi_at = $&vhi
set vlo50_at = $&vlo50
set vhi50_at = $&vhi50
set rdiode_v = $&rdiode
set reff_v = $&reff

* up sinks from vp
alter vup dc {vdd}
alter vupb dc 0
dc vforce 0.05 0.55 0.005
let icp_up = -i(vforce) - dc1.inone

* dn sources into vp
alter vup dc 0
alter vupb dc {vdd}
alter vdn dc {vdd}
alter vdnb dc 0
dc vforce 0.05 0.55 0.005
let icp_dn = -(-i(vforce) - dc1.inone)

* both pulses at once, then the pump disabled with up held
alter vup dc {vdd}
alter vupb dc 0
dc vforce 0.05 0.55 0.005
let ileak_both = -i(vforce) - dc1.inone
alter vdn dc 0
alter vdnb dc {vdd}
alter ven dc 0
dc vforce 0.05 0.55 0.005
let ileak_off = -i(vforce) - dc1.inone

let mismatch = (dc2.icp_up - dc3.icp_dn) / (0.5 * (dc2.icp_up + dc3.icp_dn))
let icp_up = dc2.icp_up
let icp_dn = dc3.icp_dn
let ileak_both = dc4.ileak_both
meas dc icp_up_ref find icp_up at=$vref_at
meas dc icp_dn_ref find icp_dn at=$vref_at
meas dc mismatch_lo find mismatch at=$vlo_at
meas dc mismatch_ref find mismatch at=$vref_at
meas dc mismatch_hi find mismatch at=$vhi_at
meas dc mismatch_max max mismatch from=$vlo_at to=$vhi_at
meas dc mismatch_min min mismatch from=$vlo_at to=$vhi_at
meas dc mismatch50_max max mismatch from=$vlo50_at to=$vhi50_at
meas dc mismatch50_min min mismatch from=$vlo50_at to=$vhi50_at
meas dc icp_up_min min icp_up from=$vlo_at to=$vhi_at
meas dc icp_dn_min min icp_dn from=$vlo_at to=$vhi_at
meas dc ileak_both_max max ileak_both from=$vlo_at to=$vhi_at
meas dc ileak_off_max max ileak_off from=$vlo_at to=$vhi_at
meas dc ileak_off_min min ileak_off from=$vlo_at to=$vhi_at

* loop gain at the assumed ring current of 330 uA, alpha 1, with the slice at coarse 1 (36 fins
* against the reference's 24)
let gmref = 1/$rdiode_v
let icp = 0.5 * (icp_up_ref + icp_dn_ref)
let loop_gain = 1.5 * gmref * icp * $reff_v / 330e-6
let r_series = $reff_v - $rdiode_v
echo "gm_ref = $&gmref"
echo "r_series = $&r_series"
echo "loop_gain = $&loop_gain"

* pole of vp with the pump idle, forcing source lifted
alter ven dc {vdd}
alter vup dc 0
alter vupb dc {vdd}
alter rforce 1e12
ac dec 50 1e6 1e10
let zmag = abs(v(vp))
let z0 = zmag[0]
let z3 = z0 / sqrt(2)
meas ac vp_pole when zmag=z3 fall=1
.endc
.end
