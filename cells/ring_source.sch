v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -560 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -520 0 0 {name=p3 lab=vring}
C {ipin.sym} -600 -480 0 0 {name=p4 lab=vbpf}
C {ipin.sym} -600 -440 0 0 {name=p5 lab=vp}
C {ipin.sym} -600 -400 0 0 {name=p6 lab=coarse0}
C {ipin.sym} -600 -360 0 0 {name=p7 lab=coarse1}
C {pfet_lvt.sym} 0 -200 0 0 {name=M1[1:6] l=40n nfin=2}
C {lab_pin.sym} 20 -230 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 20 -170 0 0 {name=l3 sig_type=std_logic lab=vring}
C {lab_pin.sym} 20 -200 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {always on, x0.5 of coarse 2: band 31 at DAC zero reads 2.18 GHz with ff at 125 C and 0.735 V} 30 -160 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 300 -200 0 0 {name=M2[1:2] l=40n nfin=2}
C {lab_pin.sym} 320 -230 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -200 0 0 {name=l6 sig_type=std_logic lab=gfx}
C {lab_pin.sym} 320 -170 0 0 {name=l7 sig_type=std_logic lab=vring}
C {lab_pin.sym} 320 -200 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {coarse0 group, 4 of 5 fins: x0.71 at coarse 1, steps of 1.42 and 1.41 that the searches at band 16 bridge} 330 -160 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 600 -200 0 0 {name=M3 l=40n nfin=1}
C {lab_pin.sym} 620 -230 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -200 0 0 {name=l10 sig_type=std_logic lab=gfx}
C {lab_pin.sym} 620 -170 0 0 {name=l11 sig_type=std_logic lab=vring}
C {lab_pin.sym} 620 -200 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {coarse0 group: the fifth fin} 630 -160 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 900 -200 0 0 {name=M4[1:6] l=40n nfin=2}
C {lab_pin.sym} 920 -230 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 -200 0 0 {name=l14 sig_type=std_logic lab=gfy}
C {lab_pin.sym} 920 -170 0 0 {name=l15 sig_type=std_logic lab=vring}
C {lab_pin.sym} 920 -200 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {coarse1 group, 12 fins: coarse 2 carries the 24 fins that hold 3.2 GHz at tt} 930 -160 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 1200 -200 0 0 {name=M5[1:3] l=40n nfin=2}
C {lab_pin.sym} 1220 -230 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -200 0 0 {name=l18 sig_type=std_logic lab=gfc}
C {lab_pin.sym} 1220 -170 0 0 {name=l19 sig_type=std_logic lab=vring}
C {lab_pin.sym} 1220 -200 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {coarse 3 group, 6 of 7 fins: x1.5 keeps fmax at 3.96 GHz with ss at -40 C} 1230 -160 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 1500 -200 0 0 {name=M6 l=40n nfin=1}
C {lab_pin.sym} 1520 -230 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 -200 0 0 {name=l22 sig_type=std_logic lab=gfc}
C {lab_pin.sym} 1520 -170 0 0 {name=l23 sig_type=std_logic lab=vring}
C {lab_pin.sym} 1520 -200 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {coarse 3 group: the seventh fin} 1530 -160 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 0 100 0 0 {name=M7[1:3] l=40n nfin=6}
C {lab_pin.sym} 20 70 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 100 0 0 {name=l26 sig_type=std_logic lab=vp}
C {lab_pin.sym} 20 130 0 0 {name=l27 sig_type=std_logic lab=vring}
C {lab_pin.sym} 20 100 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {always on at vref's density of 1 uA a fin, 1.5 times the fixed slice at every setting: saturated with 0.21 V at ss} 30 140 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 300 100 0 0 {name=M8 l=40n nfin=6}
C {lab_pin.sym} 320 70 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 100 0 0 {name=l30 sig_type=std_logic lab=gpx}
C {lab_pin.sym} 320 130 0 0 {name=l31 sig_type=std_logic lab=vring}
C {lab_pin.sym} 320 100 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {coarse0 group: 6 of 8 fins} 330 140 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 600 100 0 0 {name=M9 l=40n nfin=2}
C {lab_pin.sym} 620 70 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 100 0 0 {name=l34 sig_type=std_logic lab=gpx}
C {lab_pin.sym} 620 130 0 0 {name=l35 sig_type=std_logic lab=vring}
C {lab_pin.sym} 620 100 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {coarse0 group: 2 of 8 fins} 630 140 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 900 100 0 0 {name=M10[1:3] l=40n nfin=6}
C {lab_pin.sym} 920 70 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 100 0 0 {name=l38 sig_type=std_logic lab=gpy}
C {lab_pin.sym} 920 130 0 0 {name=l39 sig_type=std_logic lab=vring}
C {lab_pin.sym} 920 100 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {coarse1 group: 18 fins} 930 140 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 1200 100 0 0 {name=M11 l=40n nfin=6}
C {lab_pin.sym} 1220 70 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 100 0 0 {name=l42 sig_type=std_logic lab=gpc}
C {lab_pin.sym} 1220 130 0 0 {name=l43 sig_type=std_logic lab=vring}
C {lab_pin.sym} 1220 100 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {coarse 3 group: 6 of 10 fins} 1230 140 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 1500 100 0 0 {name=M12 l=40n nfin=4}
C {lab_pin.sym} 1520 70 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 100 0 0 {name=l46 sig_type=std_logic lab=gpc}
C {lab_pin.sym} 1520 130 0 0 {name=l47 sig_type=std_logic lab=vring}
C {lab_pin.sym} 1520 100 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {coarse 3 group: 4 of 10 fins} 1530 140 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 0 400 0 0 {name=M13 l=20n nfin=1}
C {lab_pin.sym} 20 370 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l50 sig_type=std_logic lab=coarse1}
C {lab_pin.sym} 20 430 0 0 {name=l51 sig_type=std_logic lab=cb1}
C {lab_pin.sym} 20 400 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {inverts coarse1 for the gate below} 30 440 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 300 400 0 0 {name=M14 l=20n nfin=1}
C {lab_pin.sym} 320 370 0 0 {name=l53 sig_type=std_logic lab=cb1}
C {lab_pin.sym} 280 400 0 0 {name=l54 sig_type=std_logic lab=coarse1}
C {lab_pin.sym} 320 430 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 400 0 0 {name=l56 sig_type=std_logic lab=vss}
T {inverts coarse1 for the gate below} 330 440 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 600 400 0 0 {name=M15 l=20n nfin=1}
C {lab_pin.sym} 620 370 0 0 {name=l57 sig_type=std_logic lab=c3}
C {lab_pin.sym} 580 400 0 0 {name=l58 sig_type=std_logic lab=coarse1}
C {lab_pin.sym} 620 430 0 0 {name=l59 sig_type=std_logic lab=coarse0}
C {lab_pin.sym} 620 400 0 0 {name=l60 sig_type=std_logic lab=vss}
T {c3 follows coarse0 with coarse1 high} 630 440 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 900 400 0 0 {name=M16 l=20n nfin=1}
C {lab_pin.sym} 920 370 0 0 {name=l61 sig_type=std_logic lab=coarse0}
C {lab_pin.sym} 880 400 0 0 {name=l62 sig_type=std_logic lab=cb1}
C {lab_pin.sym} 920 430 0 0 {name=l63 sig_type=std_logic lab=c3}
C {lab_pin.sym} 920 400 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {other half of that transmission gate} 930 440 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 1200 400 0 0 {name=M17 l=20n nfin=1}
C {lab_pin.sym} 1220 370 0 0 {name=l65 sig_type=std_logic lab=c3}
C {lab_pin.sym} 1180 400 0 0 {name=l66 sig_type=std_logic lab=cb1}
C {lab_pin.sym} 1220 430 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l68 sig_type=std_logic lab=vss}
T {holds c3 low with coarse1 low; passes or parks in series left nodes that the operating point at -40 C could not solve} 1230 440 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 0 700 0 0 {name=M18 l=20n nfin=1}
C {lab_pin.sym} 20 670 0 0 {name=l69 sig_type=std_logic lab=gfx}
C {lab_pin.sym} -20 700 0 0 {name=l70 sig_type=std_logic lab=coarse0}
C {lab_pin.sym} 20 730 0 0 {name=l71 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 20 700 0 0 {name=l72 sig_type=std_logic lab=vbpf}
T {passes vbpf to the coarse0 group with coarse0 high; 1 fin, since wider passes kicked the group gates past the rails at the coarse switches and the sweep stopped there} 30 740 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 300 700 0 0 {name=M19 l=1u nfin=1}
C {lab_pin.sym} 320 670 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 700 0 0 {name=l74 sig_type=std_logic lab=coarse0}
C {lab_pin.sym} 320 730 0 0 {name=l75 sig_type=std_logic lab=gfx}
C {lab_pin.sym} 320 700 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {1 um long: parks the group at vdd, leaks 0.1 nA into vbpf at ss (5 nA at 20 nm)} 330 740 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 600 700 0 0 {name=M20 l=20n nfin=1}
C {lab_pin.sym} 620 670 0 0 {name=l77 sig_type=std_logic lab=gfy}
C {lab_pin.sym} 580 700 0 0 {name=l78 sig_type=std_logic lab=coarse1}
C {lab_pin.sym} 620 730 0 0 {name=l79 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 620 700 0 0 {name=l80 sig_type=std_logic lab=vbpf}
T {passes vbpf to the coarse1 group with coarse1 high} 630 740 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 900 700 0 0 {name=M21 l=1u nfin=1}
C {lab_pin.sym} 920 670 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 700 0 0 {name=l82 sig_type=std_logic lab=coarse1}
C {lab_pin.sym} 920 730 0 0 {name=l83 sig_type=std_logic lab=gfy}
C {lab_pin.sym} 920 700 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {1 um long: parks the group at vdd} 930 740 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 1200 700 0 0 {name=M22 l=20n nfin=1}
C {lab_pin.sym} 1220 670 0 0 {name=l85 sig_type=std_logic lab=gfc}
C {lab_pin.sym} 1180 700 0 0 {name=l86 sig_type=std_logic lab=c3}
C {lab_pin.sym} 1220 730 0 0 {name=l87 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 1220 700 0 0 {name=l88 sig_type=std_logic lab=vbpf}
T {passes vbpf to the coarse 3 group} 1230 740 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 1500 700 0 0 {name=M23 l=1u nfin=1}
C {lab_pin.sym} 1520 670 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 700 0 0 {name=l90 sig_type=std_logic lab=c3}
C {lab_pin.sym} 1520 730 0 0 {name=l91 sig_type=std_logic lab=gfc}
C {lab_pin.sym} 1520 700 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {1 um long: parks the group at vdd} 1530 740 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 0 1000 0 0 {name=M24 l=20n nfin=1}
C {lab_pin.sym} 20 970 0 0 {name=l93 sig_type=std_logic lab=gpx}
C {lab_pin.sym} -20 1000 0 0 {name=l94 sig_type=std_logic lab=coarse0}
C {lab_pin.sym} 20 1030 0 0 {name=l95 sig_type=std_logic lab=vp}
C {lab_pin.sym} 20 1000 0 0 {name=l96 sig_type=std_logic lab=vp}
T {passes vp to the coarse0 group with coarse0 high} 30 1040 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 300 1000 0 0 {name=M25 l=20n nfin=1}
C {lab_pin.sym} 320 970 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 1000 0 0 {name=l98 sig_type=std_logic lab=coarse0}
C {lab_pin.sym} 320 1030 0 0 {name=l99 sig_type=std_logic lab=gpx}
C {lab_pin.sym} 320 1000 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {parks the group at vdd with coarse0 low} 330 1040 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 600 1000 0 0 {name=M26 l=20n nfin=1}
C {lab_pin.sym} 620 970 0 0 {name=l101 sig_type=std_logic lab=gpy}
C {lab_pin.sym} 580 1000 0 0 {name=l102 sig_type=std_logic lab=coarse1}
C {lab_pin.sym} 620 1030 0 0 {name=l103 sig_type=std_logic lab=vp}
C {lab_pin.sym} 620 1000 0 0 {name=l104 sig_type=std_logic lab=vp}
T {passes vp to the coarse1 group with coarse1 high} 630 1040 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 900 1000 0 0 {name=M27 l=20n nfin=1}
C {lab_pin.sym} 920 970 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1000 0 0 {name=l106 sig_type=std_logic lab=coarse1}
C {lab_pin.sym} 920 1030 0 0 {name=l107 sig_type=std_logic lab=gpy}
C {lab_pin.sym} 920 1000 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {parks the group at vdd with coarse1 low} 930 1040 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 1200 1000 0 0 {name=M28 l=20n nfin=1}
C {lab_pin.sym} 1220 970 0 0 {name=l109 sig_type=std_logic lab=gpc}
C {lab_pin.sym} 1180 1000 0 0 {name=l110 sig_type=std_logic lab=c3}
C {lab_pin.sym} 1220 1030 0 0 {name=l111 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1220 1000 0 0 {name=l112 sig_type=std_logic lab=vp}
T {passes vp to the coarse 3 group} 1230 1040 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 1500 1000 0 0 {name=M29 l=20n nfin=1}
C {lab_pin.sym} 1520 970 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 1000 0 0 {name=l114 sig_type=std_logic lab=c3}
C {lab_pin.sym} 1520 1030 0 0 {name=l115 sig_type=std_logic lab=gpc}
C {lab_pin.sym} 1520 1000 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {parks the group at vdd} 1530 1040 0 0 0.2 0.2 {}
