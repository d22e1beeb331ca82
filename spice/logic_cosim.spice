* qclk logic co-simulation

* logic with kit-inverter drivers on every output
.subckt qclk_logic_spice vdd vss clk i_bit q_bit w_bit early div_clk t1 t2 t3 t4 t5 t6 t7 t8 t9 t10
+ t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34
+ t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58
+ t59 t60 t61 t62 t63 b0 b1 b2 b3 band0 band1 band2 band3 band4 coarse0 coarse1 ratio0 ratio1
+ bias_en settle kick pump_en div_en lock lol cal_fail

* Run the logic behind its input bridges
xcore clk i_bit q_bit w_bit early div_clk d_t1 d_t2 d_t3 d_t4 d_t5 d_t6 d_t7 d_t8 d_t9 d_t10 d_t11
+ d_t12 d_t13 d_t14 d_t15 d_t16 d_t17 d_t18 d_t19 d_t20 d_t21 d_t22 d_t23 d_t24 d_t25 d_t26 d_t27
+ d_t28 d_t29 d_t30 d_t31 d_t32 d_t33 d_t34 d_t35 d_t36 d_t37 d_t38 d_t39 d_t40 d_t41 d_t42 d_t43
+ d_t44 d_t45 d_t46 d_t47 d_t48 d_t49 d_t50 d_t51 d_t52 d_t53 d_t54 d_t55 d_t56 d_t57 d_t58 d_t59
+ d_t60 d_t61 d_t62 d_t63 d_b0 d_b1 d_b2 d_b3 d_band0 d_band1 d_band2 d_band3 d_band4 d_coarse0
+ d_coarse1 d_ratio0 d_ratio1 d_bias_en d_settle d_kick d_pump_en d_div_en d_lock d_lol d_cal_fail
+ qclk_logic_core

* Drive the complement, then restore it through one kit inverter per line
* The bridge swaps its levels, so a single inverter gives real edges and the
* right polarity.
adac [ d_t1 d_t2 d_t3 d_t4 d_t5 d_t6 d_t7 d_t8 d_t9 d_t10 d_t11 d_t12 d_t13 d_t14 d_t15 d_t16 d_t17
+ d_t18 d_t19 d_t20 d_t21 d_t22 d_t23 d_t24 d_t25 d_t26 d_t27 d_t28 d_t29 d_t30 d_t31 d_t32 d_t33
+ d_t34 d_t35 d_t36 d_t37 d_t38 d_t39 d_t40 d_t41 d_t42 d_t43 d_t44 d_t45 d_t46 d_t47 d_t48 d_t49
+ d_t50 d_t51 d_t52 d_t53 d_t54 d_t55 d_t56 d_t57 d_t58 d_t59 d_t60 d_t61 d_t62 d_t63 d_b0 d_b1 d_b2
+ d_b3 d_band0 d_band1 d_band2 d_band3 d_band4 d_coarse0 d_coarse1 d_ratio0 d_ratio1 d_bias_en
+ d_settle d_kick d_pump_en d_div_en d_lock d_lol d_cal_fail ] [ n_t1 n_t2 n_t3 n_t4 n_t5 n_t6 n_t7
+ n_t8 n_t9 n_t10 n_t11 n_t12 n_t13 n_t14 n_t15 n_t16 n_t17 n_t18 n_t19 n_t20 n_t21 n_t22 n_t23
+ n_t24 n_t25 n_t26 n_t27 n_t28 n_t29 n_t30 n_t31 n_t32 n_t33 n_t34 n_t35 n_t36 n_t37 n_t38 n_t39
+ n_t40 n_t41 n_t42 n_t43 n_t44 n_t45 n_t46 n_t47 n_t48 n_t49 n_t50 n_t51 n_t52 n_t53 n_t54 n_t55
+ n_t56 n_t57 n_t58 n_t59 n_t60 n_t61 n_t62 n_t63 n_b0 n_b1 n_b2 n_b3 n_band0 n_band1 n_band2
+ n_band3 n_band4 n_coarse0 n_coarse1 n_ratio0 n_ratio1 n_bias_en n_settle n_kick n_pump_en n_div_en
+ n_lock n_lol n_cal_fail ] qclk_logic_dac
.model qclk_logic_dac dac_bridge(out_low={vdd} out_high=0 out_undef={vdd}
+ input_load=1e-15 t_rise=1e-12 t_fall=1e-12)
xinv_t1 vss vdd n_t1 t1 INVx1_ASAP7_75t_L
xinv_t2 vss vdd n_t2 t2 INVx1_ASAP7_75t_L
xinv_t3 vss vdd n_t3 t3 INVx1_ASAP7_75t_L
xinv_t4 vss vdd n_t4 t4 INVx1_ASAP7_75t_L
xinv_t5 vss vdd n_t5 t5 INVx1_ASAP7_75t_L
xinv_t6 vss vdd n_t6 t6 INVx1_ASAP7_75t_L
xinv_t7 vss vdd n_t7 t7 INVx1_ASAP7_75t_L
xinv_t8 vss vdd n_t8 t8 INVx1_ASAP7_75t_L
xinv_t9 vss vdd n_t9 t9 INVx1_ASAP7_75t_L
xinv_t10 vss vdd n_t10 t10 INVx1_ASAP7_75t_L
xinv_t11 vss vdd n_t11 t11 INVx1_ASAP7_75t_L
xinv_t12 vss vdd n_t12 t12 INVx1_ASAP7_75t_L
xinv_t13 vss vdd n_t13 t13 INVx1_ASAP7_75t_L
xinv_t14 vss vdd n_t14 t14 INVx1_ASAP7_75t_L
xinv_t15 vss vdd n_t15 t15 INVx1_ASAP7_75t_L
xinv_t16 vss vdd n_t16 t16 INVx1_ASAP7_75t_L
xinv_t17 vss vdd n_t17 t17 INVx1_ASAP7_75t_L
xinv_t18 vss vdd n_t18 t18 INVx1_ASAP7_75t_L
xinv_t19 vss vdd n_t19 t19 INVx1_ASAP7_75t_L
xinv_t20 vss vdd n_t20 t20 INVx1_ASAP7_75t_L
xinv_t21 vss vdd n_t21 t21 INVx1_ASAP7_75t_L
xinv_t22 vss vdd n_t22 t22 INVx1_ASAP7_75t_L
xinv_t23 vss vdd n_t23 t23 INVx1_ASAP7_75t_L
xinv_t24 vss vdd n_t24 t24 INVx1_ASAP7_75t_L
xinv_t25 vss vdd n_t25 t25 INVx1_ASAP7_75t_L
xinv_t26 vss vdd n_t26 t26 INVx1_ASAP7_75t_L
xinv_t27 vss vdd n_t27 t27 INVx1_ASAP7_75t_L
xinv_t28 vss vdd n_t28 t28 INVx1_ASAP7_75t_L
xinv_t29 vss vdd n_t29 t29 INVx1_ASAP7_75t_L
xinv_t30 vss vdd n_t30 t30 INVx1_ASAP7_75t_L
xinv_t31 vss vdd n_t31 t31 INVx1_ASAP7_75t_L
xinv_t32 vss vdd n_t32 t32 INVx1_ASAP7_75t_L
xinv_t33 vss vdd n_t33 t33 INVx1_ASAP7_75t_L
xinv_t34 vss vdd n_t34 t34 INVx1_ASAP7_75t_L
xinv_t35 vss vdd n_t35 t35 INVx1_ASAP7_75t_L
xinv_t36 vss vdd n_t36 t36 INVx1_ASAP7_75t_L
xinv_t37 vss vdd n_t37 t37 INVx1_ASAP7_75t_L
xinv_t38 vss vdd n_t38 t38 INVx1_ASAP7_75t_L
xinv_t39 vss vdd n_t39 t39 INVx1_ASAP7_75t_L
xinv_t40 vss vdd n_t40 t40 INVx1_ASAP7_75t_L
xinv_t41 vss vdd n_t41 t41 INVx1_ASAP7_75t_L
xinv_t42 vss vdd n_t42 t42 INVx1_ASAP7_75t_L
xinv_t43 vss vdd n_t43 t43 INVx1_ASAP7_75t_L
xinv_t44 vss vdd n_t44 t44 INVx1_ASAP7_75t_L
xinv_t45 vss vdd n_t45 t45 INVx1_ASAP7_75t_L
xinv_t46 vss vdd n_t46 t46 INVx1_ASAP7_75t_L
xinv_t47 vss vdd n_t47 t47 INVx1_ASAP7_75t_L
xinv_t48 vss vdd n_t48 t48 INVx1_ASAP7_75t_L
xinv_t49 vss vdd n_t49 t49 INVx1_ASAP7_75t_L
xinv_t50 vss vdd n_t50 t50 INVx1_ASAP7_75t_L
xinv_t51 vss vdd n_t51 t51 INVx1_ASAP7_75t_L
xinv_t52 vss vdd n_t52 t52 INVx1_ASAP7_75t_L
xinv_t53 vss vdd n_t53 t53 INVx1_ASAP7_75t_L
xinv_t54 vss vdd n_t54 t54 INVx1_ASAP7_75t_L
xinv_t55 vss vdd n_t55 t55 INVx1_ASAP7_75t_L
xinv_t56 vss vdd n_t56 t56 INVx1_ASAP7_75t_L
xinv_t57 vss vdd n_t57 t57 INVx1_ASAP7_75t_L
xinv_t58 vss vdd n_t58 t58 INVx1_ASAP7_75t_L
xinv_t59 vss vdd n_t59 t59 INVx1_ASAP7_75t_L
xinv_t60 vss vdd n_t60 t60 INVx1_ASAP7_75t_L
xinv_t61 vss vdd n_t61 t61 INVx1_ASAP7_75t_L
xinv_t62 vss vdd n_t62 t62 INVx1_ASAP7_75t_L
xinv_t63 vss vdd n_t63 t63 INVx1_ASAP7_75t_L
xinv_b0 vss vdd n_b0 b0 INVx1_ASAP7_75t_L
xinv_b1 vss vdd n_b1 b1 INVx1_ASAP7_75t_L
xinv_b2 vss vdd n_b2 b2 INVx1_ASAP7_75t_L
xinv_b3 vss vdd n_b3 b3 INVx1_ASAP7_75t_L
xinv_band0 vss vdd n_band0 band0 INVx1_ASAP7_75t_L
xinv_band1 vss vdd n_band1 band1 INVx1_ASAP7_75t_L
xinv_band2 vss vdd n_band2 band2 INVx1_ASAP7_75t_L
xinv_band3 vss vdd n_band3 band3 INVx1_ASAP7_75t_L
xinv_band4 vss vdd n_band4 band4 INVx1_ASAP7_75t_L
xinv_coarse0 vss vdd n_coarse0 coarse0 INVx1_ASAP7_75t_L
xinv_coarse1 vss vdd n_coarse1 coarse1 INVx1_ASAP7_75t_L
xinv_ratio0 vss vdd n_ratio0 ratio0 INVx1_ASAP7_75t_L
xinv_ratio1 vss vdd n_ratio1 ratio1 INVx1_ASAP7_75t_L
xinv_bias_en vss vdd n_bias_en bias_en INVx1_ASAP7_75t_L
xinv_settle vss vdd n_settle settle INVx1_ASAP7_75t_L
xinv_kick vss vdd n_kick kick INVx1_ASAP7_75t_L
xinv_pump_en vss vdd n_pump_en pump_en INVx1_ASAP7_75t_L
xinv_div_en vss vdd n_div_en div_en INVx1_ASAP7_75t_L
xinv_lock vss vdd n_lock lock INVx1_ASAP7_75t_L
xinv_lol vss vdd n_lol lol INVx1_ASAP7_75t_L
xinv_cal_fail vss vdd n_cal_fail cal_fail INVx1_ASAP7_75t_L
.ends qclk_logic_spice

* Logic with digital outputs, for the behavioural settling run
.subckt qclk_logic_core clk i_bit q_bit w_bit early div_clk d_t1 d_t2 d_t3 d_t4 d_t5 d_t6 d_t7 d_t8
+ d_t9 d_t10 d_t11 d_t12 d_t13 d_t14 d_t15 d_t16 d_t17 d_t18 d_t19 d_t20 d_t21 d_t22 d_t23 d_t24
+ d_t25 d_t26 d_t27 d_t28 d_t29 d_t30 d_t31 d_t32 d_t33 d_t34 d_t35 d_t36 d_t37 d_t38 d_t39 d_t40
+ d_t41 d_t42 d_t43 d_t44 d_t45 d_t46 d_t47 d_t48 d_t49 d_t50 d_t51 d_t52 d_t53 d_t54 d_t55 d_t56
+ d_t57 d_t58 d_t59 d_t60 d_t61 d_t62 d_t63 d_b0 d_b1 d_b2 d_b3 d_band0 d_band1 d_band2 d_band3
+ d_band4 d_coarse0 d_coarse1 d_ratio0 d_ratio1 d_bias_en d_settle d_kick d_pump_en d_div_en d_lock
+ d_lol d_cal_fail

* Convert the sampler and divider levels at vdd/2
aadc [clk i_bit q_bit w_bit early div_clk] [d_clk d_i_bit d_q_bit d_w_bit d_early d_div_clk]
+ qclk_logic_adc
.model qclk_logic_adc adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1e-12 fall_delay=1e-12)

* Run the logic
* The library is chosen by the deck: build/logic/model.spice defines qclk_logic_lib for
* the default build and each preset build writes its own card.
acosim [d_clk d_i_bit d_q_bit d_w_bit d_early d_div_clk] [ d_t1 d_t2 d_t3 d_t4 d_t5 d_t6 d_t7 d_t8
+ d_t9 d_t10 d_t11 d_t12 d_t13 d_t14 d_t15 d_t16 d_t17 d_t18 d_t19 d_t20 d_t21 d_t22 d_t23 d_t24
+ d_t25 d_t26 d_t27 d_t28 d_t29 d_t30 d_t31 d_t32 d_t33 d_t34 d_t35 d_t36 d_t37 d_t38 d_t39 d_t40
+ d_t41 d_t42 d_t43 d_t44 d_t45 d_t46 d_t47 d_t48 d_t49 d_t50 d_t51 d_t52 d_t53 d_t54 d_t55 d_t56
+ d_t57 d_t58 d_t59 d_t60 d_t61 d_t62 d_t63 d_b0 d_b1 d_b2 d_b3 d_band0 d_band1 d_band2 d_band3
+ d_band4 d_coarse0 d_coarse1 d_ratio0 d_ratio1 d_bias_en d_settle d_kick d_pump_en d_div_en d_lock
+ d_lol d_cal_fail ] qclk_logic_lib
.ends qclk_logic_core
