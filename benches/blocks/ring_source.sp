* Ring current sources: proportional slice gain and output conductance with vring held
* Run in a folder that holds the corner's header.spice, cells.spice and .spiceinit. Each row holds
* vring at the model bench's ring level for one process (tt 0.4204 V and ff 0.4089 V at coarse 2,
* ss 0.4758 V at coarse 3), so read the row of the corner's own process. Currents are in uA and
* conductances in uS.
.include header.spice
.include cells.spice

* supplies and bias
vsup vdd 0 {vdd}
vgnd vss 0 0
vbias_en bias_on 0 {vdd}
xbias vdd vss bias_on bias_on vbp vbpf vbn bias

* pump idle, so its reference holds vp
ven en 0 {vdd}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
xcp vdd vss up upb dn dnb en vbn vp chargepump

* sources into vring, the slice's gate stepped through vshift, the DAC at code 512
vcoarse0 coarse0 0 0
vcoarse1 coarse1 0 {vdd}
vshift vpsource vp 0
xsource vdd 0 vsource vbpf vpsource coarse0 coarse1 ring_source
von on 0 {vdd}
voff off 0 0
xdac vdd vss vsource vbpf coarse0 coarse1
+ on on on on on on on on on on on on on on on on
+ on on on on on on on on on on on on on on on on
+ off off off off off off off off off off off off off off off off
+ off off off off off off off off off off off off off off off
+ off off off off idac
vring vsource 0 0.42

.options method=trap
.control
op
let supply = v(vdd)
set supply = $&supply

* tt row
alter vcoarse0 dc = 0
alter vcoarse1 dc = $supply
alter vshift dc = 0
alter vring dc = 0.4204
op
let value = i(vring) * 1e6
echo "tt_iring = $&value"
let value = v(vp)
echo "tt_vp = $&value"

* slice gain at its gate
dc vshift -0.004 0.004 0.004
let value = (i(vring)[0] - i(vring)[2]) / 0.008 * 1e6
echo "tt_gm_slice = $&value"

* output conductance of every source, then with the slice turned off
dc vring 0.4164 0.4244 0.004
let value = (i(vring)[0] - i(vring)[2]) / 0.008 * 1e6
echo "tt_go_all = $&value"
alter vshift dc = 0.5
dc vring 0.4164 0.4244 0.004
let value = (i(vring)[0] - i(vring)[2]) / 0.008 * 1e6
echo "tt_go_fixed_dac = $&value"

* ss row
alter vcoarse0 dc = $supply
alter vcoarse1 dc = $supply
alter vshift dc = 0
alter vring dc = 0.4758
op
let value = i(vring) * 1e6
echo "ss_iring = $&value"
let value = v(vp)
echo "ss_vp = $&value"

* slice gain at its gate
dc vshift -0.004 0.004 0.004
let value = (i(vring)[0] - i(vring)[2]) / 0.008 * 1e6
echo "ss_gm_slice = $&value"

* output conductance of every source, then with the slice turned off
dc vring 0.4718 0.4798 0.004
let value = (i(vring)[0] - i(vring)[2]) / 0.008 * 1e6
echo "ss_go_all = $&value"
alter vshift dc = 0.5
dc vring 0.4718 0.4798 0.004
let value = (i(vring)[0] - i(vring)[2]) / 0.008 * 1e6
echo "ss_go_fixed_dac = $&value"

* ff row
alter vcoarse0 dc = 0
alter vcoarse1 dc = $supply
alter vshift dc = 0
alter vring dc = 0.4089
op
let value = i(vring) * 1e6
echo "ff_iring = $&value"
let value = v(vp)
echo "ff_vp = $&value"

* slice gain at its gate
dc vshift -0.004 0.004 0.004
let value = (i(vring)[0] - i(vring)[2]) / 0.008 * 1e6
echo "ff_gm_slice = $&value"

* output conductance of every source, then with the slice turned off
dc vring 0.4049 0.4129 0.004
let value = (i(vring)[0] - i(vring)[2]) / 0.008 * 1e6
echo "ff_go_all = $&value"
alter vshift dc = 0.5
dc vring 0.4049 0.4129 0.004
let value = (i(vring)[0] - i(vring)[2]) / 0.008 * 1e6
echo "ff_go_fixed_dac = $&value"
.endc
.end
