v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {integral DAC: resistive current divider fed by a regulated source, steered at the bottoms} 0 -200 0 0 0.2 0.2 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 80 0 0 {name=p3 lab=vring}
C {ipin.sym} -200 120 0 0 {name=p4 lab=vbpf}
C {ipin.sym} -200 160 0 0 {name=p5 lab=coarse0}
C {ipin.sym} -200 200 0 0 {name=p6 lab=coarse1}
C {ipin.sym} -200 240 0 0 {name=p7 lab=t1,t2,t3,t4,t5,t6,t7,t8,t9,t10,t11,t12,t13,t14,t15,t16,t17,t18,t19,t20,t21,t22,t23,t24,t25,t26,t27,t28,t29,t30,t31,t32,t33,t34,t35,t36,t37,t38,t39,t40,t41,t42,t43,t44,t45,t46,t47,t48,t49,t50,t51,t52,t53,t54,t55,t56,t57,t58,t59,t60,t61,t62,t63}
C {ipin.sym} -200 280 0 0 {name=p8 lab=b0}
C {ipin.sym} -200 320 0 0 {name=p9 lab=b1}
C {ipin.sym} -200 360 0 0 {name=p10 lab=b2}
C {ipin.sym} -200 400 0 0 {name=p11 lab=b3}
C {pfet_lvt.sym} 0 -1200 0 0 {name=M1 l=20n nfin=1}
C {lab_pin.sym} 20 -1170 0 0 {name=l1 sig_type=std_logic lab=cb0}
C {lab_pin.sym} -20 -1200 2 0 {name=l2 sig_type=std_logic lab=coarse0}
C {lab_pin.sym} 20 -1230 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -1200 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {inverts coarse0 for the group switch} 60 -1180 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 600 -1200 0 0 {name=M2 l=20n nfin=1}
C {lab_pin.sym} 620 -1230 0 0 {name=l5 sig_type=std_logic lab=cb0}
C {lab_pin.sym} 580 -1200 2 0 {name=l6 sig_type=std_logic lab=coarse0}
C {lab_pin.sym} 620 -1170 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -1200 0 0 {name=l8 sig_type=std_logic lab=vss}
T {inverts coarse0 for the group switch} 660 -1180 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 1200 -1200 0 0 {name=M3 l=20n nfin=1}
C {lab_pin.sym} 1220 -1170 0 0 {name=l9 sig_type=std_logic lab=cb1}
C {lab_pin.sym} 1180 -1200 2 0 {name=l10 sig_type=std_logic lab=coarse1}
C {lab_pin.sym} 1220 -1230 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -1200 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {inverts coarse1 for the group switch} 1260 -1180 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 1800 -1200 0 0 {name=M4 l=20n nfin=1}
C {lab_pin.sym} 1820 -1230 0 0 {name=l13 sig_type=std_logic lab=cb1}
C {lab_pin.sym} 1780 -1200 2 0 {name=l14 sig_type=std_logic lab=coarse1}
C {lab_pin.sym} 1820 -1170 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -1200 0 0 {name=l16 sig_type=std_logic lab=vss}
T {inverts coarse1 for the group switch} 1860 -1180 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 0 -900 0 0 {name=M5[1:6] l=500n nfin=1}
C {lab_pin.sym} 20 -870 0 0 {name=l17 sig_type=std_logic lab=nref}
C {lab_pin.sym} -20 -900 2 0 {name=l18 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 20 -930 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -900 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {reference, 6:9:13:21 over the coarse settings: a little steeper than the fixed slice, whose ring gain falls at ss} 60 -880 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 600 -900 0 0 {name=M6[1:3] l=500n nfin=1}
C {lab_pin.sym} 620 -870 0 0 {name=l21 sig_type=std_logic lab=r0}
C {lab_pin.sym} 580 -900 2 0 {name=l22 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 620 -930 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -900 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {3 more with coarse0} 660 -880 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 1200 -900 0 0 {name=M7[1:7] l=500n nfin=1}
C {lab_pin.sym} 1220 -870 0 0 {name=l25 sig_type=std_logic lab=r1}
C {lab_pin.sym} 1180 -900 2 0 {name=l26 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 1220 -930 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -900 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {7 more with coarse1; 500n tracks the slice's 40n} 1260 -880 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 0 -600 0 0 {name=M30 l=20n nfin=1}
C {lab_pin.sym} 20 -570 0 0 {name=l29 sig_type=std_logic lab=nref}
C {lab_pin.sym} -20 -600 2 0 {name=l30 sig_type=std_logic lab=cb0}
C {lab_pin.sym} 20 -630 0 0 {name=l31 sig_type=std_logic lab=r0}
C {lab_pin.sym} 20 -600 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {joins the coarse0 group; switching its gate instead kicked vbpf by 20 mV} 60 -580 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 600 -600 0 0 {name=M31 l=20n nfin=1}
C {lab_pin.sym} 620 -570 0 0 {name=l33 sig_type=std_logic lab=nref}
C {lab_pin.sym} 580 -600 2 0 {name=l34 sig_type=std_logic lab=cb1}
C {lab_pin.sym} 620 -630 0 0 {name=l35 sig_type=std_logic lab=r1}
C {lab_pin.sym} 620 -600 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {joins the coarse1 group} 660 -580 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 1800 -900 0 0 {name=M33[1:5] l=500n nfin=1}
C {lab_pin.sym} 1820 -870 0 0 {name=lm33xd sig_type=std_logic lab=rc}
C {lab_pin.sym} 1780 -900 2 0 {name=lm33xg sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 1820 -930 0 0 {name=lm33xs sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -900 0 0 {name=lm33xb sig_type=std_logic lab=vdd}
T {5 more at coarse 3; the 21 gates load vbpf with about 18 fF} 1860 -880 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 1800 -600 0 0 {name=M34 l=20n nfin=1}
C {lab_pin.sym} 1820 -570 0 0 {name=lm34xd sig_type=std_logic lab=nref}
C {lab_pin.sym} 1780 -600 2 0 {name=lm34xg sig_type=std_logic lab=c3b}
C {lab_pin.sym} 1820 -630 0 0 {name=lm34xs sig_type=std_logic lab=rc}
C {lab_pin.sym} 1820 -600 0 0 {name=lm34xb sig_type=std_logic lab=vdd}
T {joins the coarse 3 group with c3b low} 1860 -580 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 2400 -600 0 0 {name=M35 l=20n nfin=1}
C {lab_pin.sym} 2420 -570 0 0 {name=lm35xd sig_type=std_logic lab=coarse0}
C {lab_pin.sym} 2380 -600 2 0 {name=lm35xg sig_type=std_logic lab=coarse1}
C {lab_pin.sym} 2420 -630 0 0 {name=lm35xs sig_type=std_logic lab=c3}
C {lab_pin.sym} 2420 -600 0 0 {name=lm35xb sig_type=std_logic lab=vss}
T {c3 follows coarse0 with coarse1 high} 2460 -580 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 3000 -600 0 0 {name=M36 l=20n nfin=1}
C {lab_pin.sym} 3020 -570 0 0 {name=lm36xd sig_type=std_logic lab=c3}
C {lab_pin.sym} 2980 -600 2 0 {name=lm36xg sig_type=std_logic lab=cb1}
C {lab_pin.sym} 3020 -630 0 0 {name=lm36xs sig_type=std_logic lab=coarse0}
C {lab_pin.sym} 3020 -600 0 0 {name=lm36xb sig_type=std_logic lab=vdd}
T {other half of that transmission gate} 3060 -580 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 3600 -600 0 0 {name=M37 l=20n nfin=1}
C {lab_pin.sym} 3620 -570 0 0 {name=lm37xd sig_type=std_logic lab=vss}
C {lab_pin.sym} 3580 -600 2 0 {name=lm37xg sig_type=std_logic lab=cb1}
C {lab_pin.sym} 3620 -630 0 0 {name=lm37xs sig_type=std_logic lab=c3}
C {lab_pin.sym} 3620 -600 0 0 {name=lm37xb sig_type=std_logic lab=vss}
T {holds c3 low with coarse1 low; switches in series left a node that the operating point at -40 C could not solve} 3660 -580 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 4200 -600 0 0 {name=M38 l=20n nfin=1}
C {lab_pin.sym} 4220 -570 0 0 {name=lm38xd sig_type=std_logic lab=c3b}
C {lab_pin.sym} 4180 -600 2 0 {name=lm38xg sig_type=std_logic lab=c3}
C {lab_pin.sym} 4220 -630 0 0 {name=lm38xs sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4220 -600 0 0 {name=lm38xb sig_type=std_logic lab=vdd}
T {inverts c3 for the group switch} 4260 -580 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 4800 -600 0 0 {name=M39 l=20n nfin=1}
C {lab_pin.sym} 4820 -570 0 0 {name=lm39xd sig_type=std_logic lab=vss}
C {lab_pin.sym} 4780 -600 2 0 {name=lm39xg sig_type=std_logic lab=c3}
C {lab_pin.sym} 4820 -630 0 0 {name=lm39xs sig_type=std_logic lab=c3b}
C {lab_pin.sym} 4820 -600 0 0 {name=lm39xb sig_type=std_logic lab=vss}
T {inverts c3 for the group switch} 4860 -580 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 0 -300 0 0 {name=M8[1:32] l=1u nfin=1}
C {lab_pin.sym} 20 -330 0 0 {name=l37 sig_type=std_logic lab=nref}
C {lab_pin.sym} -20 -300 2 0 {name=l38 sig_type=std_logic lab=nref}
C {lab_pin.sym} 20 -270 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -300 0 0 {name=l40 sig_type=std_logic lab=vss}
T {32 of 1u keep the diode low enough for the reference at ss} 60 -280 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 600 -300 0 0 {name=M9[1:16] l=1u nfin=1}
C {lab_pin.sym} 620 -330 0 0 {name=l41 sig_type=std_logic lab=rep}
C {lab_pin.sym} 580 -300 2 0 {name=l42 sig_type=std_logic lab=nref}
C {lab_pin.sym} 620 -270 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -300 0 0 {name=l44 sig_type=std_logic lab=vss}
T {2:1 sink: the replica's reference current} 660 -280 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 0 0 0 0 {name=M10[1:32] l=40n nfin=1}
C {lab_pin.sym} 20 30 0 0 {name=l45 sig_type=std_logic lab=reptop}
C {lab_pin.sym} -20 0 2 0 {name=l46 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 -30 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {replica source, 1/16 of the main source; 32 instances for a 7% match} 60 20 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 600 0 0 0 {name=M11[1:32] l=40n nfin=16}
C {lab_pin.sym} 620 30 0 0 {name=l49 sig_type=std_logic lab=top}
C {lab_pin.sym} 580 0 2 0 {name=l50 sig_type=std_logic lab=gate}
C {lab_pin.sym} 620 -30 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {main source: 512 fins keep the gate inside the amplifier's range at ss} 660 20 0 0 0.2 0.2 {}
C {idac_unit.sym} 1300 0 0 0 {name=xrep[1:4] r=84k}
C {lab_pin.sym} 1300 -60 0 0 {name=l53 sig_type=std_logic lab=reptop}
C {lab_pin.sym} 1380 0 0 0 {name=l54 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1380 40 0 0 {name=l55 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1220 0 2 0 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 -60 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 100 0 0 {name=l58 sig_type=std_logic lab=vss}
T {replica load: four units carry 16 units' current at one unit's drop} 1440 20 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 0 400 0 0 {name=M12 l=100n nfin=8}
C {lab_pin.sym} 20 370 0 0 {name=l59 sig_type=std_logic lab=ad}
C {lab_pin.sym} -20 400 2 0 {name=l60 sig_type=std_logic lab=rep}
C {lab_pin.sym} 20 430 0 0 {name=l61 sig_type=std_logic lab=atail}
C {lab_pin.sym} 20 400 0 0 {name=l62 sig_type=std_logic lab=vss}
T {8 fins: weak inversion, so the pair works at vring up to 0.5 V} 60 420 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 600 400 0 0 {name=M13 l=100n nfin=8}
C {lab_pin.sym} 620 370 0 0 {name=l63 sig_type=std_logic lab=gate}
C {lab_pin.sym} 580 400 2 0 {name=l64 sig_type=std_logic lab=vring}
C {lab_pin.sym} 620 430 0 0 {name=l65 sig_type=std_logic lab=atail}
C {lab_pin.sym} 620 400 0 0 {name=l66 sig_type=std_logic lab=vss}
T {pair with M12} 660 420 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 1200 400 0 0 {name=M14 l=100n nfin=8}
C {lab_pin.sym} 1220 430 0 0 {name=l67 sig_type=std_logic lab=ad}
C {lab_pin.sym} 1180 400 2 0 {name=l68 sig_type=std_logic lab=ad}
C {lab_pin.sym} 1220 370 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 400 0 0 {name=l70 sig_type=std_logic lab=vdd}
T {8 fins: low Vsg keeps the pair's drains up} 1260 420 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 1800 400 0 0 {name=M15 l=100n nfin=8}
C {lab_pin.sym} 1820 430 0 0 {name=l71 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1780 400 2 0 {name=l72 sig_type=std_logic lab=ad}
C {lab_pin.sym} 1820 370 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 400 0 0 {name=l74 sig_type=std_logic lab=vdd}
T {mirror load, output on the gate line} 1860 420 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 0 700 0 0 {name=M16[1:2] l=200n nfin=1}
C {lab_pin.sym} 20 670 0 0 {name=l75 sig_type=std_logic lab=atail}
C {lab_pin.sym} -20 700 2 0 {name=l76 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 730 0 0 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 700 0 0 {name=l78 sig_type=std_logic lab=vss}
T {2 uA tail} 60 720 0 0 0.2 0.2 {}
C {cap.sym} 600 700 0 0 {name=C1 value=4p}
C {lab_pin.sym} 600 670 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 730 0 0 {name=l80 sig_type=std_logic lab=gate}
T {dominant pole of the replica loop} 660 720 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 1200 700 0 0 {name=M17 l=40n nfin=1}
C {lab_pin.sym} 1220 730 0 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 700 2 0 {name=l82 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1220 670 0 0 {name=l83 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1220 700 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {start-up: pulls the gate line down while rep is low, off once running} 1260 720 0 0 0.2 0.2 {}
C {res.sym} 1800 700 0 0 {name=R2 value=10meg}
C {lab_pin.sym} 1800 670 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 730 0 0 {name=l86 sig_type=std_logic lab=gate}
T {holds the source off while the bias is off; 20 nA against the amplifier} 1860 720 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 0 1000 0 0 {name=M18[1:4] l=200n nfin=1}
C {lab_pin.sym} 20 1030 0 0 {name=l87 sig_type=std_logic lab=nb}
C {lab_pin.sym} -20 1000 2 0 {name=l88 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 20 970 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1000 0 0 {name=l90 sig_type=std_logic lab=vdd}
T {amplifier bias, 4.5 uA} 60 1020 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 600 1000 0 0 {name=M19[1:4] l=200n nfin=1}
C {lab_pin.sym} 620 970 0 0 {name=l91 sig_type=std_logic lab=nb}
C {lab_pin.sym} 580 1000 2 0 {name=l92 sig_type=std_logic lab=nb}
C {lab_pin.sym} 620 1030 0 0 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1000 0 0 {name=l94 sig_type=std_logic lab=vss}
T {amplifier bias diode} 660 1020 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 0 1400 0 0 {name=M20[1:5] l=40n nfin=4}
C {lab_pin.sym} 20 1430 0 0 {name=l95 sig_type=std_logic lab=dump}
C {lab_pin.sym} -20 1400 2 0 {name=l96 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 20 1370 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1400 0 0 {name=l98 sig_type=std_logic lab=vdd}
T {95 uA through the follower: its gm holds dump within 30 uV on a carry} 60 1420 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 600 1400 0 0 {name=M21 l=20n nfin=64}
C {lab_pin.sym} 620 1430 0 0 {name=l99 sig_type=std_logic lab=dump}
C {lab_pin.sym} 580 1400 2 0 {name=l100 sig_type=std_logic lab=hold}
C {lab_pin.sym} 620 1370 0 0 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1400 0 0 {name=l102 sig_type=std_logic lab=vdd}
T {follower: low impedance on dump, 64 fins for ff and c0} 660 1420 0 0 0.2 0.2 {}
C {cap.sym} 1200 1400 0 0 {name=C2 value=10p}
C {lab_pin.sym} 1200 1370 0 0 {name=l103 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1200 1430 0 0 {name=l104 sig_type=std_logic lab=vss}
T {takes the switching charge of a carry: 45 uV at 4p} 1260 1420 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 1800 1400 0 0 {name=M22 l=40n nfin=1}
C {lab_pin.sym} 1820 1430 0 0 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 1400 2 0 {name=l106 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1820 1370 0 0 {name=l107 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1820 1400 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {start-up: turns the follower on while rep is low} 1860 1420 0 0 0.2 0.2 {}
C {res.sym} 2400 1400 0 0 {name=R3 value=10meg}
C {lab_pin.sym} 2400 1370 0 0 {name=l109 sig_type=std_logic lab=dump}
C {lab_pin.sym} 2400 1430 0 0 {name=l110 sig_type=std_logic lab=vring}
T {dump at vring while the bias is off; without R2 and R3 the operating point failed at ff} 2460 1420 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 0 1700 0 0 {name=M23 l=100n nfin=4}
C {lab_pin.sym} 20 1670 0 0 {name=l111 sig_type=std_logic lab=hd}
C {lab_pin.sym} -20 1700 2 0 {name=l112 sig_type=std_logic lab=dump}
C {lab_pin.sym} 20 1730 0 0 {name=l113 sig_type=std_logic lab=htail}
C {lab_pin.sym} 20 1700 0 0 {name=l114 sig_type=std_logic lab=vss}
T {hold amplifier input pair} 60 1720 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 600 1700 0 0 {name=M24 l=100n nfin=4}
C {lab_pin.sym} 620 1670 0 0 {name=l115 sig_type=std_logic lab=ho}
C {lab_pin.sym} 580 1700 2 0 {name=l116 sig_type=std_logic lab=vring}
C {lab_pin.sym} 620 1730 0 0 {name=l117 sig_type=std_logic lab=htail}
C {lab_pin.sym} 620 1700 0 0 {name=l118 sig_type=std_logic lab=vss}
T {pair with M23} 660 1720 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 1200 1700 0 0 {name=M25 l=100n nfin=4}
C {lab_pin.sym} 1220 1730 0 0 {name=l119 sig_type=std_logic lab=hd}
C {lab_pin.sym} 1180 1700 2 0 {name=l120 sig_type=std_logic lab=hd}
C {lab_pin.sym} 1220 1670 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1700 0 0 {name=l122 sig_type=std_logic lab=vdd}
T {mirror load} 1260 1720 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 1800 1700 0 0 {name=M26 l=100n nfin=4}
C {lab_pin.sym} 1820 1730 0 0 {name=l123 sig_type=std_logic lab=ho}
C {lab_pin.sym} 1780 1700 2 0 {name=l124 sig_type=std_logic lab=hd}
C {lab_pin.sym} 1820 1670 0 0 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 1700 0 0 {name=l126 sig_type=std_logic lab=vdd}
T {mirror load} 1860 1720 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 0 2000 0 0 {name=M27[1:2] l=200n nfin=1}
C {lab_pin.sym} 20 1970 0 0 {name=l127 sig_type=std_logic lab=htail}
C {lab_pin.sym} -20 2000 2 0 {name=l128 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 2030 0 0 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2000 0 0 {name=l130 sig_type=std_logic lab=vss}
T {2 uA tail} 60 2020 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 600 2000 0 0 {name=M28 l=100n nfin=8}
C {lab_pin.sym} 620 2030 0 0 {name=l131 sig_type=std_logic lab=hold}
C {lab_pin.sym} 580 2000 2 0 {name=l132 sig_type=std_logic lab=ho}
C {lab_pin.sym} 620 1970 0 0 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 2000 0 0 {name=l134 sig_type=std_logic lab=vdd}
T {second stage, twice M26 for its 2 uA} 660 2020 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 1200 2000 0 0 {name=M29[1:2] l=200n nfin=1}
C {lab_pin.sym} 1220 1970 0 0 {name=l135 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1180 2000 2 0 {name=l136 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1220 2030 0 0 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 2000 0 0 {name=l138 sig_type=std_logic lab=vss}
T {second stage load, 2 uA} 1260 2020 0 0 0.2 0.2 {}
C {cap.sym} 0 2300 0 0 {name=C3 value=0.15p}
C {lab_pin.sym} 0 2270 0 0 {name=l139 sig_type=std_logic lab=hold}
C {lab_pin.sym} 0 2330 0 0 {name=l140 sig_type=std_logic lab=hz}
T {Miller compensation, the hold loop near 30 MHz} 60 2320 0 0 0.2 0.2 {}
C {res.sym} 600 2300 0 0 {name=R1 value=15k}
C {lab_pin.sym} 600 2270 0 0 {name=l141 sig_type=std_logic lab=hz}
C {lab_pin.sym} 600 2330 0 0 {name=l142 sig_type=std_logic lab=ho}
T {near 1/gm of M28, cancels the Miller zero} 660 2320 0 0 0.2 0.2 {}
C {idac_unit.sym} 0 2700 0 0 {name=xunit[1:63] r=84k}
C {lab_pin.sym} 0 2640 0 0 {name=l143 sig_type=std_logic lab=top}
C {lab_pin.sym} 80 2700 0 0 {name=l144 sig_type=std_logic lab=vring}
C {lab_pin.sym} 80 2740 0 0 {name=l145 sig_type=std_logic lab=dump}
C {lab_pin.sym} -80 2700 2 0 {name=l146 sig_type=std_logic lab=t1,t2,t3,t4,t5,t6,t7,t8,t9,t10,t11,t12,t13,t14,t15,t16,t17,t18,t19,t20,t21,t22,t23,t24,t25,t26,t27,t28,t29,t30,t31,t32,t33,t34,t35,t36,t37,t38,t39,t40,t41,t42,t43,t44,t45,t46,t47,t48,t49,t50,t51,t52,t53,t54,t55,t56,t57,t58,t59,t60,t61,t62,t63}
C {lab_pin.sym} -40 2640 0 0 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -40 2800 0 0 {name=l148 sig_type=std_logic lab=vss}
T {63 unary units of 16 LSB} 140 2720 0 0 0.2 0.2 {}
C {idac_unit.sym} 0 3000 0 0 {name=xbin0 r=1389k}
C {lab_pin.sym} 0 2940 0 0 {name=l149 sig_type=std_logic lab=top}
C {lab_pin.sym} 80 3000 0 0 {name=l150 sig_type=std_logic lab=vring}
C {lab_pin.sym} 80 3040 0 0 {name=l151 sig_type=std_logic lab=dump}
C {lab_pin.sym} -80 3000 2 0 {name=l152 sig_type=std_logic lab=b0}
C {lab_pin.sym} -40 2940 0 0 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -40 3100 0 0 {name=l154 sig_type=std_logic lab=vss}
T {1 LSB: 16/1 of a unit's 87k, less the 3k of its switch} 140 3020 0 0 0.2 0.2 {}
C {idac_unit.sym} 600 3000 0 0 {name=xbin1 r=693k}
C {lab_pin.sym} 600 2940 0 0 {name=l155 sig_type=std_logic lab=top}
C {lab_pin.sym} 680 3000 0 0 {name=l156 sig_type=std_logic lab=vring}
C {lab_pin.sym} 680 3040 0 0 {name=l157 sig_type=std_logic lab=dump}
C {lab_pin.sym} 520 3000 2 0 {name=l158 sig_type=std_logic lab=b1}
C {lab_pin.sym} 560 2940 0 0 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 3100 0 0 {name=l160 sig_type=std_logic lab=vss}
T {2 LSB: 16/2 of a unit's 87k, less the 3k of its switch} 740 3020 0 0 0.2 0.2 {}
C {idac_unit.sym} 1200 3000 0 0 {name=xbin2 r=345k}
C {lab_pin.sym} 1200 2940 0 0 {name=l161 sig_type=std_logic lab=top}
C {lab_pin.sym} 1280 3000 0 0 {name=l162 sig_type=std_logic lab=vring}
C {lab_pin.sym} 1280 3040 0 0 {name=l163 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1120 3000 2 0 {name=l164 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1160 2940 0 0 {name=l165 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 3100 0 0 {name=l166 sig_type=std_logic lab=vss}
T {4 LSB: 16/4 of a unit's 87k, less the 3k of its switch} 1340 3020 0 0 0.2 0.2 {}
C {idac_unit.sym} 1800 3000 0 0 {name=xbin3 r=171k}
C {lab_pin.sym} 1800 2940 0 0 {name=l167 sig_type=std_logic lab=top}
C {lab_pin.sym} 1880 3000 0 0 {name=l168 sig_type=std_logic lab=vring}
C {lab_pin.sym} 1880 3040 0 0 {name=l169 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1720 3000 2 0 {name=l170 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1760 2940 0 0 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 3100 0 0 {name=l172 sig_type=std_logic lab=vss}
T {8 LSB: 16/8 of a unit's 87k, less the 3k of its switch} 1940 3020 0 0 0.2 0.2 {}
