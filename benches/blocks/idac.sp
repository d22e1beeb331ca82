* Integral DAC full scale, headroom and mid-scale DNL under mismatch
* Run in a folder that holds the corner's header.spice, cells.spice and .spiceinit.
.include header.spice
.include cells.spice

* supplies and bias, filter bypassed
vsup vdd 0 {vdd}
vgnd vss 0 0
vbias_en bias_on 0 {vdd}
xbias vdd vss bias_on bias_on vbp vbpf vbn bias

* code lines, static, and vring forced 200 mV below vdd
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
vt6 t6 0 0
vt7 t7 0 0
vt8 t8 0 0
vt9 t9 0 0
vt10 t10 0 0
vt11 t11 0 0
vt12 t12 0 0
vt13 t13 0 0
vt14 t14 0 0
vt15 t15 0 0
vt16 t16 0 0
vt17 t17 0 0
vt18 t18 0 0
vt19 t19 0 0
vt20 t20 0 0
vt21 t21 0 0
vt22 t22 0 0
vt23 t23 0 0
vt24 t24 0 0
vt25 t25 0 0
vt26 t26 0 0
vt27 t27 0 0
vt28 t28 0 0
vt29 t29 0 0
vt30 t30 0 0
vt31 t31 0 0
vt32 t32 0 0
vt33 t33 0 0
vt34 t34 0 0
vt35 t35 0 0
vt36 t36 0 0
vt37 t37 0 0
vt38 t38 0 0
vt39 t39 0 0
vt40 t40 0 0
vt41 t41 0 0
vt42 t42 0 0
vt43 t43 0 0
vt44 t44 0 0
vt45 t45 0 0
vt46 t46 0 0
vt47 t47 0 0
vt48 t48 0 0
vt49 t49 0 0
vt50 t50 0 0
vt51 t51 0 0
vt52 t52 0 0
vt53 t53 0 0
vt54 t54 0 0
vt55 t55 0 0
vt56 t56 0 0
vt57 t57 0 0
vt58 t58 0 0
vt59 t59 0 0
vt60 t60 0 0
vt61 t61 0 0
vt62 t62 0 0
vt63 t63 0 0
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vring vring 0 {vdd-0.2}
* one slice unit on vbpf as the scale of the ring current
vunit unit 0 {vdd-0.2}
nunit unit vbpf vdd vdd pmos_lvt l=40n nfin=2

xdac vdd vss vring vbpf t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 b0 b1 b2 b3 idac

* tight tolerances: one LSB is about 0.2% of the current at code 511
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
op
let i_zero = i(vring)
set i_zero = $&i_zero
let von = v(vdd)
set von = $&von
let i_unit = i(vunit)
set i_unit = $&i_unit
let vgon = v(xdac.vgon)
let aref = v(xdac.aref)
set vgon = $&vgon
set aref = $&aref

* set code 511: 31 units and every binary cell
foreach line vt1 vt2 vt3 vt4 vt5 vt6 vt7 vt8 vt9 vt10 vt11 vt12 vt13 vt14 vt15 vt16 vt17 vt18 vt19 vt20 vt21 vt22 vt23 vt24 vt25 vt26 vt27 vt28 vt29 vt30 vt31 vb0 vb1 vb2 vb3
  alter $line dc = $von
end
op
let i511 = i(vring) - $i_zero
set i511 = $&i511

* set code 512: 32 units, binary cells off
foreach line vb0 vb1 vb2 vb3
  alter $line dc = 0
end
alter vt32 dc = $von
op
let i512 = i(vring) - $i_zero
set i512 = $&i512

* set full scale at three vring levels
foreach line vt33 vt34 vt35 vt36 vt37 vt38 vt39 vt40 vt41 vt42 vt43 vt44 vt45 vt46 vt47 vt48 vt49 vt50 vt51 vt52 vt53 vt54 vt55 vt56 vt57 vt58 vt59 vt60 vt61 vt62 vt63 vb0 vb1 vb2 vb3
  alter $line dc = $von
end
op
let i_fs = i(vring) - $i_zero
set i_fs = $&i_fs
let v120 = $von - 0.12
alter vring dc = $&v120
op
let i_fs_120mv = i(vring) - $i_zero
set i_fs_120mv = $&i_fs_120mv
let v300 = $von - 0.3
alter vring dc = $&v300
op
let i_fs_300mv = i(vring) - $i_zero
set i_fs_300mv = $&i_fs_300mv
let v200 = $von - 0.2
alter vring dc = $&v200

* draw offsets for the cells that switch at the mid-scale carry, 30 fixed seeds
* Only t32 and the binary cells change between codes 511 and 512, so the step needs no other offsets.
let lsb = $i_fs / 1023
set lsb = $&lsb
set seed = 0
set dnl_sum = 0
set dnl_sumsq = 0
set dnl_worst = 0
foreach line vb0 vb1 vb2 vb3
  alter $line dc = 0
end
repeat 30
  let next = $seed + 1
  set seed = $&next
  setseed $seed
  let dv = 0.015 * sgauss(0)
  alter @n.xdac.nm174[delvtrand] = $&dv
  let dv = 0.015 * sgauss(0)
  alter @n.xdac.nm175[delvtrand] = $&dv
  let dv = 0.015 * sgauss(0)
  alter @n.xdac.nm176[delvtrand] = $&dv
  let dv = 0.015 * sgauss(0)
  alter @n.xdac.nm334[delvtrand] = $&dv
  let dv = 0.015 * sgauss(0)
  alter @n.xdac.nm337[delvtrand] = $&dv
  let dv = 0.015 * sgauss(0)
  alter @n.xdac.nm340[delvtrand] = $&dv
  let dv = 0.015 * sgauss(0)
  alter @n.xdac.nm341[delvtrand] = $&dv
  let dv = 0.015 * sgauss(0)
  alter @n.xdac.nm344[delvtrand] = $&dv
  let dv = 0.015 * sgauss(0)
  alter @n.xdac.nm345[delvtrand] = $&dv
  let dv = 0.015 * sgauss(0)
  alter @n.xdac.nm346[delvtrand] = $&dv
  let dv = 0.015 * sgauss(0)
  alter @n.xdac.nm347[delvtrand] = $&dv
  foreach line vt33 vt34 vt35 vt36 vt37 vt38 vt39 vt40 vt41 vt42 vt43 vt44 vt45 vt46 vt47 vt48 vt49 vt50 vt51 vt52 vt53 vt54 vt55 vt56 vt57 vt58 vt59 vt60 vt61 vt62 vt63
    alter $line dc = 0
  end
  op
  let hi = i(vring)
  set hi = $&hi
  alter vt32 dc = 0
  foreach line vb0 vb1 vb2 vb3
    alter $line dc = $von
  end
  op
  let lo = i(vring)
  set lo = $&lo
  foreach line vb0 vb1 vb2 vb3
    alter $line dc = 0
  end
  alter vt32 dc = $von
  let d = ($hi - $lo) / $lsb - 1
  let s1 = $dnl_sum + d
  let s2 = $dnl_sumsq + d^2
  let w = max(abs(d), $dnl_worst)
  set dnl_sum = $&s1
  set dnl_sumsq = $&s2
  set dnl_worst = $&w
end

* report
let step_lsb = ($i512 - $i511) / $lsb
let dnl_mean = $dnl_sum / 30
let dnl_sigma = sqrt($dnl_sumsq / 30 - dnl_mean^2)
let dnl_3sigma = abs(dnl_mean) + 3 * dnl_sigma
let dnl_worst = $dnl_worst
echo "dnl_mean_lsb = $&dnl_mean"
echo "dnl_sigma_lsb = $&dnl_sigma"
echo "full_scale = $i_fs"
echo "full_scale_120mv = $i_fs_120mv"
echo "full_scale_300mv = $i_fs_300mv"
echo "lsb = $lsb"
echo "midscale_step_lsb = $&step_lsb"
echo "dnl_3sigma_lsb = $&dnl_3sigma"
echo "dnl_worst_lsb = $&dnl_worst"
let fs_ratio = $i_fs / (33 * $i_unit)
echo "full_scale_per_330_units = $&fs_ratio"
echo "zero_code_current = $i_zero"
echo "on_level = $vgon"
echo "reference_drain = $aref"
.endc
.end
