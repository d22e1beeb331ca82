* Bias start-up, restart and vbpf settling
* Run in a folder that holds the corner's header.spice, cells.spice, kit.spice and .spiceinit.
.include header.spice
.include cells.spice
.include kit.spice

* supplies
vsup vdd 0 {vdd}
vgnd vss 0 0

* enable: low, rises at 20 ns, falls at 1.2 us, rises again at 1.4 us
venraw enraw 0 pwl(0 {vdd} 20n {vdd} 20.04n 0 1200n 0 1200.04n {vdd} 1400n {vdd} 1400.04n 0)
xenable vss vdd enraw en INVx1_ASAP7_75t_L

* settle: high until 220 ns (bypassed first start), low for the restart
vsetraw setraw 0 pwl(0 0 220n 0 220.04n {vdd})
xsettle vss vdd setraw settle INVx1_ASAP7_75t_L

xbias vdd vss en settle vbp vbpf vbn bias

* probes: one unit device on each line, drains at mid-rail
vprobe_n probe_n 0 0.35
nprobe_n probe_n vbn vss vss nmos_lvt l=40n nfin=2
vprobe_p probe_p 0 0.35
nprobe_p probe_p vbpf vdd vdd pmos_lvt l=40n nfin=2

* consumer gate loads: about 30 units on vbpf, 10 on vbn and vbp
vload_f load_f 0 0.45
nload_f load_f vbpf vdd vdd pmos_lvt l=40n nfin=60
vload_p load_p 0 0.45
nload_p load_p vbp vdd vdd pmos_lvt l=40n nfin=20
vload_n load_n 0 0.3
nload_n load_n vbn vss vss nmos_lvt l=40n nfin=20

.tran 2p 4u 0 20p
.options method=trap
.control
run
let in = -i(vprobe_n)
let ip = i(vprobe_p)

* read the settled values of both starts
meas tran in_first find in at=1150n
meas tran ip_first find ip at=1150n
meas tran in_second find in at=3950n
meas tran ip_second find ip at=3950n
meas tran xs_running find v(xbias.xs) at=1150n
meas tran vbn_first find v(vbn) at=1150n
meas tran vbp_first find v(vbp) at=1150n
meas tran vbpf_first find v(vbpf) at=1150n

* measure settling to 1 percent from each en edge
let thr_n1 = 0.99 * in_first
let thr_p1 = 0.99 * ip_first
let thr_n2 = 0.99 * in_second
let thr_p2 = 0.99 * ip_second
meas tran t_vbn_bypass when in = thr_n1 cross=1 from=20n
meas tran t_vbpf_bypass when ip = thr_p1 cross=last from=20n to=1150n
meas tran t_vbn_filtered when in = thr_n2 cross=1 from=1400n
meas tran t_vbpf_filtered when ip = thr_p2 cross=last from=1400n to=3950n

* check the disabled state
meas tran in_off find in at=1350n
meas tran ip_off find ip at=1350n
meas tran vbpf_off find v(vbpf) at=1350n
meas tran vbn_off find v(vbn) at=1350n
meas tran idd_run avg i(vsup) from=1000n to=1150n

let settle_bypass = t_vbpf_bypass - 20n
let settle_filtered = t_vbpf_filtered - 1400n
let start_bypass = t_vbn_bypass - 20n
let start_filtered = t_vbn_filtered - 1400n
echo "settle_bypass = $&settle_bypass"
echo "settle_filtered = $&settle_filtered"
echo "start_bypass = $&start_bypass"
echo "start_filtered = $&start_filtered"
let tend = time[length(time)-1]
echo "tend = $&tend"
wrdata bias_wave.txt v(vbn) v(vbp) v(vbpf) in ip v(en) v(settle) v(xbias.xs)
.endc
.end
