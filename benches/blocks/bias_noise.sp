* Bias and proportional reference noise into the ring
* Run in a folder that holds the corner's header.spice, cells.spice and .spiceinit. Plain
* Sparse solver, because KLU breaks .noise. Densities are single-sided, in V/rtHz and A/rtHz.
.include header.spice
.include cells.spice

* supplies and bias, filter in
vsup vdd 0 dc {vdd} ac 1
vgnd vss 0 0
ven en 0 {vdd}
vsettle settle 0 0
xbias vdd vss en settle vbp vbpf vbn bias

* pump idle, so its reference holds vp
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
xcp vdd vss up upb dn dnb en vbn vp chargepump

* sources and DAC at coarse 1 and code 512, each bias line through a probe source
vcoarse0 coarse0 0 {vdd}
vcoarse1 coarse1 0 0
vprobe_f vbpf_in vbpf 0
vprobe_p vp_in vp 0
xsource vdd 0 vsource vbpf_in vp_in coarse0 coarse1 ring_source
von on 0 {vdd}
voff off 0 0
xdac vdd vss vsource vbpf_in coarse0 coarse1
+ on on on on on on on on on on on on on on on on
+ on on on on on on on on on on on on on on on on
+ off off off off off off off off off off off off off off off off
+ off off off off off off off off off off off off off off off
+ off off off off idac

* ring supply held near the loop's level, its current read as a voltage (1 V per A)
vring vsource 0 0.425
hsense isense 0 vring 1

.options method=trap
.control
op
let value = i(vring)
echo "iring_dc = $&value"
let value = v(vbp)
echo "vbp_dc = $&value"
let value = v(vbpf)
echo "vbpf_dc = $&value"
let value = v(vbn)
echo "vbn_dc = $&value"
let value = v(vp)
echo "vp_dc = $&value"

* ring current per volt on each bias line, the supply's ac kept for the noise runs' input
alter vsup acmag = 0
alter vprobe_f acmag = 1
ac lin 1 1meg 1meg
let gain_vbpf = abs(v(isense))
alter vprobe_f acmag = 0
alter vprobe_p acmag = 1
ac lin 1 1meg 1meg
let gain_vp = abs(v(isense))
alter vprobe_p acmag = 0
alter vsup acmag = 1
echo "gain_vbpf = $&ac1.gain_vbpf"
echo "gain_vp = $&ac2.gain_vp"

* spectra for integration
noise v(vbpf,vdd) vsup dec 20 1meg 200meg 1
setplot previous
wrdata bias_noise_vbpf.txt onoise_spectrum onoise_r.xbias.r2
noise v(vbn) vsup dec 20 1meg 200meg 1
setplot previous
wrdata bias_noise_vbn.txt onoise_spectrum onoise_r.xbias.r3
noise v(vp,vdd) vsup dec 20 1meg 200meg
setplot previous
wrdata bias_noise_vp.txt onoise_spectrum
noise v(isense) vsup dec 20 1meg 200meg
setplot previous
wrdata bias_noise_iring.txt onoise_spectrum

* table at the named frequencies
echo "noise_table: f_hz vbpf_v vbpf_filter_v vbn_v vbn_filter_v vp_v iring_a iring_vbpf_a iring_vp_a"
foreach freq 1e6 5e6 20e6 100e6
  noise v(vbpf,vdd) vsup lin 1 $freq $freq 1
  let value = onoise_spectrum
  set vbpf_total = $&value
  let value = onoise_r.xbias.r2
  set vbpf_filter = $&value
  noise v(vbn) vsup lin 1 $freq $freq 1
  let value = onoise_spectrum
  set vbn_total = $&value
  let value = onoise_r.xbias.r3
  set vbn_filter = $&value
  noise v(vp,vdd) vsup lin 1 $freq $freq 1
  let value = onoise_spectrum
  set vp_total = $&value
  noise v(isense) vsup lin 1 $freq $freq 1
  let value = onoise_spectrum
  set iring_total = $&value
  let value = $vbpf_total * ac1.gain_vbpf
  set iring_vbpf = $&value
  let value = $vp_total * ac2.gain_vp
  set iring_vp = $&value
  echo "noise_row: $freq $vbpf_total $vbpf_filter $vbn_total $vbn_filter $vp_total $iring_total $iring_vbpf $iring_vp"
end
.endc
.end
