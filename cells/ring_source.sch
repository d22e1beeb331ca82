v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -560 0 0 {name=p2 lab=vring}
C {ipin.sym} -600 -520 0 0 {name=p3 lab=vbpf}
C {ipin.sym} -600 -480 0 0 {name=p4 lab=vp}
C {ipin.sym} -600 -440 0 0 {name=p5 lab=coarse0}
C {ipin.sym} -600 -400 0 0 {name=p6 lab=coarse1}
C {pfet_lvt.sym} 0 -200 0 0 {name=M1 l=40n nfin=2}
C {lab_pin.sym} 20 -230 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 20 -170 0 0 {name=l3 sig_type=std_logic lab=vring}
C {lab_pin.sym} 20 -200 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {10 uA unit mirrored from vbpf, always on: x0.67 of nominal} 30 -160 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 300 -200 0 0 {name=M2 l=40n nfin=2}
C {lab_pin.sym} 320 -230 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -200 0 0 {name=l6 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 320 -170 0 0 {name=l7 sig_type=std_logic lab=vring}
C {lab_pin.sym} 320 -200 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {10 uA unit mirrored from vbpf, always on: x0.67 of nominal} 330 -160 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 600 -200 0 0 {name=M3 l=40n nfin=2}
C {lab_pin.sym} 620 -230 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -200 0 0 {name=l10 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 620 -170 0 0 {name=l11 sig_type=std_logic lab=vring}
C {lab_pin.sym} 620 -200 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {10 uA unit mirrored from vbpf, always on: x0.67 of nominal} 630 -160 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 900 -200 0 0 {name=M4 l=40n nfin=2}
C {lab_pin.sym} 920 -230 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 -200 0 0 {name=l14 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 920 -170 0 0 {name=l15 sig_type=std_logic lab=vring}
C {lab_pin.sym} 920 -200 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {10 uA unit mirrored from vbpf, always on: x0.67 of nominal} 930 -160 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 1200 -200 0 0 {name=M5 l=40n nfin=2}
C {lab_pin.sym} 1220 -230 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -200 0 0 {name=l18 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 1220 -170 0 0 {name=l19 sig_type=std_logic lab=vring}
C {lab_pin.sym} 1220 -200 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {10 uA unit mirrored from vbpf, always on: x0.67 of nominal} 1230 -160 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 1500 -200 0 0 {name=M6 l=40n nfin=2}
C {lab_pin.sym} 1520 -230 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 -200 0 0 {name=l22 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 1520 -170 0 0 {name=l23 sig_type=std_logic lab=vring}
C {lab_pin.sym} 1520 -200 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {10 uA unit mirrored from vbpf, always on: x0.67 of nominal} 1530 -160 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 1800 -200 0 0 {name=M7 l=40n nfin=2}
C {lab_pin.sym} 1820 -230 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 -200 0 0 {name=l26 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 1820 -170 0 0 {name=l27 sig_type=std_logic lab=vring}
C {lab_pin.sym} 1820 -200 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {10 uA unit mirrored from vbpf, always on: x0.67 of nominal} 1830 -160 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 2100 -200 0 0 {name=M8 l=40n nfin=2}
C {lab_pin.sym} 2120 -230 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 -200 0 0 {name=l30 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 2120 -170 0 0 {name=l31 sig_type=std_logic lab=vring}
C {lab_pin.sym} 2120 -200 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {10 uA unit mirrored from vbpf, always on: x0.67 of nominal} 2130 -160 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 2400 -200 0 0 {name=M9 l=40n nfin=2}
C {lab_pin.sym} 2420 -230 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 -200 0 0 {name=l34 sig_type=std_logic lab=gf0}
C {lab_pin.sym} 2420 -170 0 0 {name=l35 sig_type=std_logic lab=vring}
C {lab_pin.sym} 2420 -200 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {10 uA unit mirrored from vbpf, coarse0 group: +x0.33} 2430 -160 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 2700 -200 0 0 {name=M10 l=40n nfin=2}
C {lab_pin.sym} 2720 -230 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 -200 0 0 {name=l38 sig_type=std_logic lab=gf0}
C {lab_pin.sym} 2720 -170 0 0 {name=l39 sig_type=std_logic lab=vring}
C {lab_pin.sym} 2720 -200 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {10 uA unit mirrored from vbpf, coarse0 group: +x0.33} 2730 -160 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 3000 -200 0 0 {name=M11 l=40n nfin=2}
C {lab_pin.sym} 3020 -230 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 -200 0 0 {name=l42 sig_type=std_logic lab=gf0}
C {lab_pin.sym} 3020 -170 0 0 {name=l43 sig_type=std_logic lab=vring}
C {lab_pin.sym} 3020 -200 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {10 uA unit mirrored from vbpf, coarse0 group: +x0.33} 3030 -160 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 3300 -200 0 0 {name=M12 l=40n nfin=2}
C {lab_pin.sym} 3320 -230 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3280 -200 0 0 {name=l46 sig_type=std_logic lab=gf0}
C {lab_pin.sym} 3320 -170 0 0 {name=l47 sig_type=std_logic lab=vring}
C {lab_pin.sym} 3320 -200 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {10 uA unit mirrored from vbpf, coarse0 group: +x0.33} 3330 -160 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 3600 -200 0 0 {name=M13 l=40n nfin=2}
C {lab_pin.sym} 3620 -230 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3580 -200 0 0 {name=l50 sig_type=std_logic lab=gf1}
C {lab_pin.sym} 3620 -170 0 0 {name=l51 sig_type=std_logic lab=vring}
C {lab_pin.sym} 3620 -200 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {10 uA unit mirrored from vbpf, coarse1 group: +x0.67} 3630 -160 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 3900 -200 0 0 {name=M14 l=40n nfin=2}
C {lab_pin.sym} 3920 -230 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3880 -200 0 0 {name=l54 sig_type=std_logic lab=gf1}
C {lab_pin.sym} 3920 -170 0 0 {name=l55 sig_type=std_logic lab=vring}
C {lab_pin.sym} 3920 -200 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {10 uA unit mirrored from vbpf, coarse1 group: +x0.67} 3930 -160 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 4200 -200 0 0 {name=M15 l=40n nfin=2}
C {lab_pin.sym} 4220 -230 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4180 -200 0 0 {name=l58 sig_type=std_logic lab=gf1}
C {lab_pin.sym} 4220 -170 0 0 {name=l59 sig_type=std_logic lab=vring}
C {lab_pin.sym} 4220 -200 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {10 uA unit mirrored from vbpf, coarse1 group: +x0.67} 4230 -160 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 4500 -200 0 0 {name=M16 l=40n nfin=2}
C {lab_pin.sym} 4520 -230 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4480 -200 0 0 {name=l62 sig_type=std_logic lab=gf1}
C {lab_pin.sym} 4520 -170 0 0 {name=l63 sig_type=std_logic lab=vring}
C {lab_pin.sym} 4520 -200 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {10 uA unit mirrored from vbpf, coarse1 group: +x0.67} 4530 -160 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 4800 -200 0 0 {name=M17 l=40n nfin=2}
C {lab_pin.sym} 4820 -230 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4780 -200 0 0 {name=l66 sig_type=std_logic lab=gf1}
C {lab_pin.sym} 4820 -170 0 0 {name=l67 sig_type=std_logic lab=vring}
C {lab_pin.sym} 4820 -200 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {10 uA unit mirrored from vbpf, coarse1 group: +x0.67} 4830 -160 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 5100 -200 0 0 {name=M18 l=40n nfin=2}
C {lab_pin.sym} 5120 -230 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5080 -200 0 0 {name=l70 sig_type=std_logic lab=gf1}
C {lab_pin.sym} 5120 -170 0 0 {name=l71 sig_type=std_logic lab=vring}
C {lab_pin.sym} 5120 -200 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {10 uA unit mirrored from vbpf, coarse1 group: +x0.67} 5130 -160 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 5400 -200 0 0 {name=M19 l=40n nfin=2}
C {lab_pin.sym} 5420 -230 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5380 -200 0 0 {name=l74 sig_type=std_logic lab=gf1}
C {lab_pin.sym} 5420 -170 0 0 {name=l75 sig_type=std_logic lab=vring}
C {lab_pin.sym} 5420 -200 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {10 uA unit mirrored from vbpf, coarse1 group: +x0.67} 5430 -160 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 5700 -200 0 0 {name=M20 l=40n nfin=2}
C {lab_pin.sym} 5720 -230 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5680 -200 0 0 {name=l78 sig_type=std_logic lab=gf1}
C {lab_pin.sym} 5720 -170 0 0 {name=l79 sig_type=std_logic lab=vring}
C {lab_pin.sym} 5720 -200 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {10 uA unit mirrored from vbpf, coarse1 group: +x0.67} 5730 -160 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 6000 -200 0 0 {name=M21 l=40n nfin=6}
C {lab_pin.sym} 6020 -230 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5980 -200 0 0 {name=l82 sig_type=std_logic lab=vp}
C {lab_pin.sym} 6020 -170 0 0 {name=l83 sig_type=std_logic lab=vring}
C {lab_pin.sym} 6020 -200 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {proportional unit at vref's density of 1 uA a fin, always on: saturated with 0.21 V at ss} 6030 -160 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 6300 -200 0 0 {name=M22 l=40n nfin=6}
C {lab_pin.sym} 6320 -230 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6280 -200 0 0 {name=l86 sig_type=std_logic lab=vp}
C {lab_pin.sym} 6320 -170 0 0 {name=l87 sig_type=std_logic lab=vring}
C {lab_pin.sym} 6320 -200 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {proportional unit at vref's density of 1 uA a fin, always on: saturated with 0.21 V at ss} 6330 -160 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 6600 -200 0 0 {name=M23 l=40n nfin=6}
C {lab_pin.sym} 6620 -230 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6580 -200 0 0 {name=l90 sig_type=std_logic lab=vp}
C {lab_pin.sym} 6620 -170 0 0 {name=l91 sig_type=std_logic lab=vring}
C {lab_pin.sym} 6620 -200 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {proportional unit at vref's density of 1 uA a fin, always on: saturated with 0.21 V at ss} 6630 -160 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 6900 -200 0 0 {name=M24 l=40n nfin=6}
C {lab_pin.sym} 6920 -230 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6880 -200 0 0 {name=l94 sig_type=std_logic lab=vp}
C {lab_pin.sym} 6920 -170 0 0 {name=l95 sig_type=std_logic lab=vring}
C {lab_pin.sym} 6920 -200 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {proportional unit at vref's density of 1 uA a fin, always on: saturated with 0.21 V at ss} 6930 -160 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 7200 -200 0 0 {name=M25 l=40n nfin=6}
C {lab_pin.sym} 7220 -230 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7180 -200 0 0 {name=l98 sig_type=std_logic lab=gp0}
C {lab_pin.sym} 7220 -170 0 0 {name=l99 sig_type=std_logic lab=vring}
C {lab_pin.sym} 7220 -200 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {proportional unit, coarse0 group: +x0.33 as the fixed slice} 7230 -160 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 7500 -200 0 0 {name=M26 l=40n nfin=6}
C {lab_pin.sym} 7520 -230 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7480 -200 0 0 {name=l102 sig_type=std_logic lab=gp0}
C {lab_pin.sym} 7520 -170 0 0 {name=l103 sig_type=std_logic lab=vring}
C {lab_pin.sym} 7520 -200 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {proportional unit, coarse0 group: +x0.33 as the fixed slice} 7530 -160 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 7800 -200 0 0 {name=M27 l=40n nfin=6}
C {lab_pin.sym} 7820 -230 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7780 -200 0 0 {name=l106 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 7820 -170 0 0 {name=l107 sig_type=std_logic lab=vring}
C {lab_pin.sym} 7820 -200 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {proportional unit, coarse1 group: +x0.67 as the fixed slice} 7830 -160 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 8100 -200 0 0 {name=M28 l=40n nfin=6}
C {lab_pin.sym} 8120 -230 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 8080 -200 0 0 {name=l110 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 8120 -170 0 0 {name=l111 sig_type=std_logic lab=vring}
C {lab_pin.sym} 8120 -200 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {proportional unit, coarse1 group: +x0.67 as the fixed slice} 8130 -160 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 8400 -200 0 0 {name=M29 l=40n nfin=6}
C {lab_pin.sym} 8420 -230 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 8380 -200 0 0 {name=l114 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 8420 -170 0 0 {name=l115 sig_type=std_logic lab=vring}
C {lab_pin.sym} 8420 -200 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {proportional unit, coarse1 group: +x0.67 as the fixed slice} 8430 -160 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 8700 -200 0 0 {name=M30 l=40n nfin=6}
C {lab_pin.sym} 8720 -230 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 8680 -200 0 0 {name=l118 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 8720 -170 0 0 {name=l119 sig_type=std_logic lab=vring}
C {lab_pin.sym} 8720 -200 0 0 {name=l120 sig_type=std_logic lab=vdd}
T {proportional unit, coarse1 group: +x0.67 as the fixed slice} 8730 -160 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 0 300 0 0 {name=M31 l=20n nfin=1}
C {lab_pin.sym} 20 270 0 0 {name=l121 sig_type=std_logic lab=gf0}
C {lab_pin.sym} -20 300 0 0 {name=l122 sig_type=std_logic lab=coarse0}
C {lab_pin.sym} 20 330 0 0 {name=l123 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 20 300 0 0 {name=l124 sig_type=std_logic lab=vbpf}
T {1 fin: passes vbpf to the group gates while coarse0 is high, no dc current} 30 340 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 300 300 0 0 {name=M32 l=1u nfin=1}
C {lab_pin.sym} 320 270 0 0 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 300 0 0 {name=l126 sig_type=std_logic lab=coarse0}
C {lab_pin.sym} 320 330 0 0 {name=l127 sig_type=std_logic lab=gf0}
C {lab_pin.sym} 320 300 0 0 {name=l128 sig_type=std_logic lab=vdd}
T {1 fin, 1 um long: parks the group gates at vdd while coarse0 is low, and leaks 0.1 nA into vbpf at ss while high (5 nA at 20 nm)} 330 340 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 700 300 0 0 {name=M33 l=20n nfin=1}
C {lab_pin.sym} 720 270 0 0 {name=l129 sig_type=std_logic lab=gf1}
C {lab_pin.sym} 680 300 0 0 {name=l130 sig_type=std_logic lab=coarse1}
C {lab_pin.sym} 720 330 0 0 {name=l131 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 720 300 0 0 {name=l132 sig_type=std_logic lab=vbpf}
T {1 fin: passes vbpf to the group gates while coarse1 is high, no dc current} 730 340 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 1000 300 0 0 {name=M34 l=1u nfin=1}
C {lab_pin.sym} 1020 270 0 0 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 300 0 0 {name=l134 sig_type=std_logic lab=coarse1}
C {lab_pin.sym} 1020 330 0 0 {name=l135 sig_type=std_logic lab=gf1}
C {lab_pin.sym} 1020 300 0 0 {name=l136 sig_type=std_logic lab=vdd}
T {1 fin, 1 um long: parks the group gates at vdd while coarse1 is low, and leaks 0.1 nA into vbpf at ss while high (5 nA at 20 nm)} 1030 340 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 1400 300 0 0 {name=M35 l=20n nfin=1}
C {lab_pin.sym} 1420 270 0 0 {name=l137 sig_type=std_logic lab=gp0}
C {lab_pin.sym} 1380 300 0 0 {name=l138 sig_type=std_logic lab=coarse0}
C {lab_pin.sym} 1420 330 0 0 {name=l139 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1420 300 0 0 {name=l140 sig_type=std_logic lab=vp}
T {1 fin: passes vp to the group gates while coarse0 is high, no dc current} 1430 340 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 1700 300 0 0 {name=M36 l=20n nfin=1}
C {lab_pin.sym} 1720 270 0 0 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 300 0 0 {name=l142 sig_type=std_logic lab=coarse0}
C {lab_pin.sym} 1720 330 0 0 {name=l143 sig_type=std_logic lab=gp0}
C {lab_pin.sym} 1720 300 0 0 {name=l144 sig_type=std_logic lab=vdd}
T {1 fin: parks the group gates at vdd while coarse0 is low} 1730 340 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 2100 300 0 0 {name=M37 l=20n nfin=1}
C {lab_pin.sym} 2120 270 0 0 {name=l145 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 2080 300 0 0 {name=l146 sig_type=std_logic lab=coarse1}
C {lab_pin.sym} 2120 330 0 0 {name=l147 sig_type=std_logic lab=vp}
C {lab_pin.sym} 2120 300 0 0 {name=l148 sig_type=std_logic lab=vp}
T {1 fin: passes vp to the group gates while coarse1 is high, no dc current} 2130 340 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 2400 300 0 0 {name=M38 l=20n nfin=1}
C {lab_pin.sym} 2420 270 0 0 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 300 0 0 {name=l150 sig_type=std_logic lab=coarse1}
C {lab_pin.sym} 2420 330 0 0 {name=l151 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 2420 300 0 0 {name=l152 sig_type=std_logic lab=vdd}
T {1 fin: parks the group gates at vdd while coarse1 is low} 2430 340 0 0 0.2 0.2 {}
