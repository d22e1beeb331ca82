* Bias start-up, restart and the filters' precharge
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

* settle: high for the 64 reference cycles after each en edge, as the logic holds it
vsetraw setraw 0 pwl(0 0 180n 0 180.04n {vdd} 1400n {vdd} 1400.04n 0 1560n 0 1560.04n {vdd})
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

.tran 2p 2u 0 20p
.options method=trap
.control
run
let in = -i(vprobe_n)
let ip = i(vprobe_p)

* settled values just before each settle ends
meas tran in_first find in at=175n
meas tran ip_first find ip at=175n
meas tran in_second find in at=1555n
meas tran ip_second find ip at=1555n
meas tran vbn_first find v(vbn) at=175n
meas tran vbp_first find v(vbp) at=175n
meas tran vbpf_first find v(vbpf) at=175n
meas tran vbn_second find v(vbn) at=1555n
meas tran vbpf_second find v(vbpf) at=1555n
meas tran xs_running find v(xbias.xs) at=175n

* lines within 1 mV and probe currents within 1 percent, from each en edge
let vbn_error1 = abs(v(vbn) - vbn_first)
let vbpf_error1 = abs(v(vbpf) - vbpf_first)
let vbn_error2 = abs(v(vbn) - vbn_second)
let vbpf_error2 = abs(v(vbpf) - vbpf_second)
let thr_p1 = 0.99 * ip_first
let thr_p2 = 0.99 * ip_second
meas tran t_vbn_first when vbn_error1 = 1m cross=last from=20n to=175n
meas tran t_vbpf_first when vbpf_error1 = 1m cross=last from=20n to=175n
meas tran t_ip_first when ip = thr_p1 cross=last from=20n to=175n
meas tran t_vbn_second when vbn_error2 = 1m cross=last from=1400n to=1555n
meas tran t_vbpf_second when vbpf_error2 = 1m cross=last from=1400n to=1555n
meas tran t_ip_second when ip = thr_p2 cross=last from=1400n to=1555n

* steps of the filtered lines as the bypass opens
meas tran vbpf_open find v(vbpf) at=280n
meas tran vbn_open find v(vbn) at=280n
meas tran vbp_open find v(vbp) at=280n
meas tran vbpf_late find v(vbpf) at=1150n

* disabled state
meas tran in_off find in at=1350n
meas tran ip_off find ip at=1350n
meas tran vbpf_off find v(vbpf) at=1350n
meas tran vbn_off find v(vbn) at=1350n
meas tran idd_run avg i(vsup) from=1000n to=1150n

let start_vbn = t_vbn_first - 20n
let start_vbpf = t_vbpf_first - 20n
let start_ip = t_ip_first - 20n
let restart_vbn = t_vbn_second - 1400n
let restart_vbpf = t_vbpf_second - 1400n
let restart_ip = t_ip_second - 1400n
let step_vbpf = vbpf_open - vbpf_first
let step_vbn = vbn_open - vbn_first
let drift_vbpf = vbpf_late - vbpf_open
echo "start_vbn = $&start_vbn"
echo "start_vbpf = $&start_vbpf"
echo "start_ip = $&start_ip"
echo "restart_vbn = $&restart_vbn"
echo "restart_vbpf = $&restart_vbpf"
echo "restart_ip = $&restart_ip"
echo "step_vbpf = $&step_vbpf"
echo "step_vbn = $&step_vbn"
echo "drift_vbpf = $&drift_vbpf"
let tend = time[length(time)-1]
echo "tend = $&tend"
wrdata bias_wave.txt v(vbn) v(vbp) v(vbpf) in ip v(en) v(settle) v(xbias.xs)
.endc
.end
