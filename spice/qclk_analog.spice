* qclk analog top
* Every analog block of the loop: bias, ring with its sources and integral DAC, output buffers,
* divider, replica, PFD, charge pump and the samplers. Logic-level controls come from the
* logic's kit-inverter drivers; ref is the reference after its own kit-inverter driver.

.subckt qclk_analog vdd vss ref en settle kick pump_en div_en coarse0 coarse1
+ band0 band1 band2 band3 band4 ratio0 ratio1
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ b0 b1 b2 b3
+ clk0 clk90 clk180 clk270 i_bit q_bit w_bit early div_out vring vp

* bias and ring currents
xbias vdd vss en settle vbp vbpf vbn bias
xsource vdd vss vring vbpf vp coarse0 coarse1 ring_source
xdac vdd vss vring vbpf coarse0 coarse1
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ b0 b1 b2 b3 idac

* ring
xring ph0 ph45 ph90 ph135 ph180 ph225 ph270 ph315 vring vss band0 band1 band2 band3 band4 kick ring

* output buffers, each into the customer's 20 fF
xbuf0 vdd vring vss ph0 ph180 clk0 outbuf
xbuf90 vdd vring vss ph90 ph270 clk90 outbuf
xbuf180 vdd vring vss ph180 ph0 clk180 outbuf
xbuf270 vdd vring vss ph270 ph90 clk270 outbuf
cload0 clk0 vss 20f
cload90 clk90 vss 20f
cload180 clk180 vss 20f
cload270 clk270 vss 20f

* dummy buffers so the odd ring nodes carry the same load
xbuf45 vdd vring vss ph45 ph225 dum45 outbuf
xbuf135 vdd vring vss ph135 ph315 dum135 outbuf
xbuf225 vdd vring vss ph225 ph45 dum225 outbuf
xbuf315 vdd vring vss ph315 ph135 dum315 outbuf

* reference distribution to the samplers and the replica; refs falls on the rising edge of ref
xrefs vss vdd ref refs INVx8_ASAP7_75t_L
xrefsb vss vdd refs refsb INVx8_ASAP7_75t_L

* samplers: I on 0/180, Q on 90/270, W on the divider's window
xsami vdd vss refs ph0 ph180 i_bit i_bitb sampler
xsamq vdd vss refs ph90 ph270 q_bit q_bitb sampler
xsamw vdd vss refs win winb w_bit w_bitb sampler

* dummy samplers on the odd ring nodes
xsam45 vdd vss refs ph45 ph225 dq45 dqb45 sampler
xsam135 vdd vss refs ph135 ph315 dq135 dqb135 sampler

* A sampler loads its inputs more while it evaluates, so every ring node pair also carries one
* clocked in antiphase, and one of the two always evaluates
xanti0 vdd vss refsb ph0 ph180 anti0 anti0b sampler
xanti90 vdd vss refsb ph90 ph270 anti90 anti90b sampler
xanti45 vdd vss refsb ph45 ph225 anti45 anti45b sampler
xanti135 vdd vss refsb ph135 ph315 anti135 anti135b sampler

* divider, replica and proportional path
xdiv vdd vss ph0 ph180 ratio0 ratio1 div_en div_out win winb divider
xrep vdd vss refs vring ref_d replica
xpfd vdd vss ref_d div_out up upb dn dnb early pfd
xpump vdd vss up upb dn dnb pump_en vbn vp chargepump

* wire load on the nets local to this level
cw_vbp vbp vss {cwire*wire}
cw_vbpf vbpf vss {cwire*wire}
cw_vbn vbn vss {cwire*wire}
cw_ph0 ph0 vss {cwire*wire}
cw_ph45 ph45 vss {cwire*wire}
cw_ph90 ph90 vss {cwire*wire}
cw_ph135 ph135 vss {cwire*wire}
cw_ph180 ph180 vss {cwire*wire}
cw_ph225 ph225 vss {cwire*wire}
cw_ph270 ph270 vss {cwire*wire}
cw_ph315 ph315 vss {cwire*wire}
cw_refs refs vss {cwire*wire}
cw_refsb refsb vss {cwire*wire}
cw_win win vss {cwire*wire}
cw_winb winb vss {cwire*wire}
cw_ref_d ref_d vss {cwire*wire}
cw_up up vss {cwire*wire}
cw_upb upb vss {cwire*wire}
cw_dn dn vss {cwire*wire}
cw_dnb dnb vss {cwire*wire}
cw_i_bitb i_bitb vss {cwire*wire}
cw_q_bitb q_bitb vss {cwire*wire}
cw_w_bitb w_bitb vss {cwire*wire}
cw_dum45 dum45 vss {cwire*wire}
cw_dum135 dum135 vss {cwire*wire}
cw_dum225 dum225 vss {cwire*wire}
cw_dum315 dum315 vss {cwire*wire}
cw_dq45 dq45 vss {cwire*wire}
cw_dqb45 dqb45 vss {cwire*wire}
cw_dq135 dq135 vss {cwire*wire}
cw_dqb135 dqb135 vss {cwire*wire}
cw_anti0 anti0 vss {cwire*wire}
cw_anti0b anti0b vss {cwire*wire}
cw_anti90 anti90 vss {cwire*wire}
cw_anti90b anti90b vss {cwire*wire}
cw_anti45 anti45 vss {cwire*wire}
cw_anti45b anti45b vss {cwire*wire}
cw_anti135 anti135 vss {cwire*wire}
cw_anti135b anti135b vss {cwire*wire}
.ends qclk_analog
