v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -560 0 0 {name=p2 lab=inn}
C {opin.sym} -600 -520 0 0 {name=p3 lab=outp}
C {opin.sym} -600 -480 0 0 {name=p4 lab=outn}
C {iopin.sym} -600 -440 0 0 {name=p5 lab=vring}
C {iopin.sym} -600 -400 0 0 {name=p6 lab=vss}
C {ipin.sym} -600 -360 0 0 {name=p7 lab=band0}
C {ipin.sym} -600 -320 0 0 {name=p8 lab=band1}
C {ipin.sym} -600 -280 0 0 {name=p9 lab=band2}
C {ipin.sym} -600 -240 0 0 {name=p10 lab=band3}
C {ipin.sym} -600 -200 0 0 {name=p11 lab=band4}
C {ipin.sym} -600 -160 0 0 {name=p12 lab=kick}
C {pfet_lvt.sym} 0 -200 0 0 {name=M1[1:24] l=40n nfin=1}
C {lab_pin.sym} 20 -230 0 0 {name=l1 sig_type=std_logic lab=vring}
C {lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 -170 0 0 {name=l3 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 -200 0 0 {name=l4 sig_type=std_logic lab=vring}
T {24 x 1 fin: sets the ring current density, vring near 0.45 V at 3.2 GHz; one instance a fin, so the stage delay carries a 24th of one device's threshold variance} 30 -160 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 0 0 0 0 {name=M2[1:24] l=40n nfin=1}
C {lab_pin.sym} 20 -30 0 0 {name=l5 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {24 x 1 fin: matched to the pmos for a centred trip point, split as the pmos} 30 40 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 400 -200 0 0 {name=M3[1:24] l=40n nfin=1}
C {lab_pin.sym} 420 -230 0 0 {name=l9 sig_type=std_logic lab=vring}
C {lab_pin.sym} 380 -200 0 0 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 420 -170 0 0 {name=l11 sig_type=std_logic lab=outn}
C {lab_pin.sym} 420 -200 0 0 {name=l12 sig_type=std_logic lab=vring}
T {24 x 1 fin: as M1} 430 -160 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 400 0 0 0 {name=M4[1:24] l=40n nfin=1}
C {lab_pin.sym} 420 -30 0 0 {name=l13 sig_type=std_logic lab=outn}
C {lab_pin.sym} 380 0 0 0 {name=l14 sig_type=std_logic lab=inn}
C {lab_pin.sym} 420 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {24 x 1 fin: as M2} 430 40 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 800 -200 0 0 {name=M5[1:6] l=40n nfin=1}
C {lab_pin.sym} 820 -230 0 0 {name=l17 sig_type=std_logic lab=vring}
C {lab_pin.sym} 780 -200 0 0 {name=l18 sig_type=std_logic lab=outn}
C {lab_pin.sym} 820 -170 0 0 {name=l19 sig_type=std_logic lab=outp}
C {lab_pin.sym} 820 -200 0 0 {name=l20 sig_type=std_logic lab=vring}
T {6 x 1 fin: keeper ratio 1/4, strong enough to stay differential, weak enough to start; split for matching} 830 -160 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 800 0 0 0 {name=M6[1:6] l=40n nfin=1}
C {lab_pin.sym} 820 -30 0 0 {name=l21 sig_type=std_logic lab=outp}
C {lab_pin.sym} 780 0 0 0 {name=l22 sig_type=std_logic lab=outn}
C {lab_pin.sym} 820 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {6 x 1 fin: keeper ratio 1/4, split for matching} 830 40 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 1200 -200 0 0 {name=M7[1:6] l=40n nfin=1}
C {lab_pin.sym} 1220 -230 0 0 {name=l25 sig_type=std_logic lab=vring}
C {lab_pin.sym} 1180 -200 0 0 {name=l26 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1220 -170 0 0 {name=l27 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1220 -200 0 0 {name=l28 sig_type=std_logic lab=vring}
T {6 x 1 fin: as M5} 1230 -160 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 1200 0 0 0 {name=M8[1:6] l=40n nfin=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l29 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1180 0 0 0 {name=l30 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1220 30 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l32 sig_type=std_logic lab=vss}
T {6 x 1 fin: as M6} 1230 40 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 1600 0 0 0 {name=M9 l=20n nfin=32}
C {lab_pin.sym} 1620 -30 0 0 {name=l33 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1580 0 0 0 {name=l34 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1620 30 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l36 sig_type=std_logic lab=vss}
T {32 fins: overpowers the stage pmos while the ring current piles up} 1630 40 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 1600 -200 0 0 {name=M10 l=20n nfin=32}
C {lab_pin.sym} 1620 -230 0 0 {name=l37 sig_type=std_logic lab=vring}
C {lab_pin.sym} 1580 -200 0 0 {name=l38 sig_type=std_logic lab=kickb}
C {lab_pin.sym} 1620 -170 0 0 {name=l39 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1620 -200 0 0 {name=l40 sig_type=std_logic lab=vring}
T {32 fins: mirror of the kick nmos on outn} 1630 -160 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 2000 -200 0 0 {name=M11 l=20n nfin=1}
C {lab_pin.sym} 2020 -230 0 0 {name=l41 sig_type=std_logic lab=vring}
C {lab_pin.sym} 1980 -200 0 0 {name=l42 sig_type=std_logic lab=kick}
C {lab_pin.sym} 2020 -170 0 0 {name=l43 sig_type=std_logic lab=kickb}
C {lab_pin.sym} 2020 -200 0 0 {name=l44 sig_type=std_logic lab=vring}
T {1 fin: static gate driver from vring, so the kick pmos is off at vgs = 0} 2030 -160 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 2000 0 0 0 {name=M12 l=20n nfin=1}
C {lab_pin.sym} 2020 -30 0 0 {name=l45 sig_type=std_logic lab=kickb}
C {lab_pin.sym} 1980 0 0 0 {name=l46 sig_type=std_logic lab=kick}
C {lab_pin.sym} 2020 30 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l48 sig_type=std_logic lab=vss}
T {1 fin: static gate driver} 2030 40 0 0 0.2 0.2 {}
C {cap.sym} 0 400 0 0 {name=C1 value=5f}
C {lab_pin.sym} 0 370 0 0 {name=l49 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 430 0 0 {name=l50 sig_type=std_logic lab=vss}
T {base load: puts band 16 near 3.2 GHz at coarse 1} 20 440 0 0 0.2 0.2 {}
C {cap.sym} 400 400 0 0 {name=C2 value=5f}
C {lab_pin.sym} 400 370 0 0 {name=l51 sig_type=std_logic lab=outn}
C {lab_pin.sym} 400 430 0 0 {name=l52 sig_type=std_logic lab=vss}
T {base load on outn, equal to outp} 420 440 0 0 0.2 0.2 {}
C {cap.sym} 800 400 0 0 {name=C3 value=0.27f}
C {lab_pin.sym} 800 370 0 0 {name=l53 sig_type=std_logic lab=outp}
C {lab_pin.sym} 800 430 0 0 {name=l54 sig_type=std_logic lab=p0}
T {1 unit capacitors of 0.27f, band0} 820 440 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 1000 460 0 0 {name=M13 l=20n nfin=1}
C {lab_pin.sym} 1020 430 0 0 {name=l55 sig_type=std_logic lab=p0}
C {lab_pin.sym} 980 460 0 0 {name=l56 sig_type=std_logic lab=band0}
C {lab_pin.sym} 1020 490 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 460 0 0 {name=l58 sig_type=std_logic lab=vss}
T {1 fins: on resistance scales with its 1 units, RC under 3 ps} 1030 500 0 0 0.2 0.2 {}
C {cap.sym} 800 800 0 0 {name=C4 value=0.27f}
C {lab_pin.sym} 800 770 0 0 {name=l59 sig_type=std_logic lab=outn}
C {lab_pin.sym} 800 830 0 0 {name=l60 sig_type=std_logic lab=n0}
T {1 unit capacitors of 0.27f, band0} 820 840 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 1000 860 0 0 {name=M14 l=20n nfin=1}
C {lab_pin.sym} 1020 830 0 0 {name=l61 sig_type=std_logic lab=n0}
C {lab_pin.sym} 980 860 0 0 {name=l62 sig_type=std_logic lab=band0}
C {lab_pin.sym} 1020 890 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 860 0 0 {name=l64 sig_type=std_logic lab=vss}
T {1 fins: on resistance scales with its 1 units, RC under 3 ps} 1030 900 0 0 0.2 0.2 {}
C {cap.sym} 1200 400 0 0 {name=C5 value=0.54f}
C {lab_pin.sym} 1200 370 0 0 {name=l65 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1200 430 0 0 {name=l66 sig_type=std_logic lab=p1}
T {2 unit capacitors of 0.27f, band1} 1220 440 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 1400 460 0 0 {name=M15 l=20n nfin=2}
C {lab_pin.sym} 1420 430 0 0 {name=l67 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1380 460 0 0 {name=l68 sig_type=std_logic lab=band1}
C {lab_pin.sym} 1420 490 0 0 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 460 0 0 {name=l70 sig_type=std_logic lab=vss}
T {2 fins: on resistance scales with its 2 units, RC under 3 ps} 1430 500 0 0 0.2 0.2 {}
C {cap.sym} 1200 800 0 0 {name=C6 value=0.54f}
C {lab_pin.sym} 1200 770 0 0 {name=l71 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1200 830 0 0 {name=l72 sig_type=std_logic lab=n1}
T {2 unit capacitors of 0.27f, band1} 1220 840 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 1400 860 0 0 {name=M16 l=20n nfin=2}
C {lab_pin.sym} 1420 830 0 0 {name=l73 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1380 860 0 0 {name=l74 sig_type=std_logic lab=band1}
C {lab_pin.sym} 1420 890 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 860 0 0 {name=l76 sig_type=std_logic lab=vss}
T {2 fins: on resistance scales with its 2 units, RC under 3 ps} 1430 900 0 0 0.2 0.2 {}
C {cap.sym} 1600 400 0 0 {name=C7 value=1.08f}
C {lab_pin.sym} 1600 370 0 0 {name=l77 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1600 430 0 0 {name=l78 sig_type=std_logic lab=p2}
T {4 unit capacitors of 0.27f, band2} 1620 440 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 1800 460 0 0 {name=M17 l=20n nfin=4}
C {lab_pin.sym} 1820 430 0 0 {name=l79 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1780 460 0 0 {name=l80 sig_type=std_logic lab=band2}
C {lab_pin.sym} 1820 490 0 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 460 0 0 {name=l82 sig_type=std_logic lab=vss}
T {4 fins: on resistance scales with its 4 units, RC under 3 ps} 1830 500 0 0 0.2 0.2 {}
C {cap.sym} 1600 800 0 0 {name=C8 value=1.08f}
C {lab_pin.sym} 1600 770 0 0 {name=l83 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1600 830 0 0 {name=l84 sig_type=std_logic lab=n2}
T {4 unit capacitors of 0.27f, band2} 1620 840 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 1800 860 0 0 {name=M18 l=20n nfin=4}
C {lab_pin.sym} 1820 830 0 0 {name=l85 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1780 860 0 0 {name=l86 sig_type=std_logic lab=band2}
C {lab_pin.sym} 1820 890 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 860 0 0 {name=l88 sig_type=std_logic lab=vss}
T {4 fins: on resistance scales with its 4 units, RC under 3 ps} 1830 900 0 0 0.2 0.2 {}
C {cap.sym} 2000 400 0 0 {name=C9 value=2.16f}
C {lab_pin.sym} 2000 370 0 0 {name=l89 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2000 430 0 0 {name=l90 sig_type=std_logic lab=p3}
T {8 unit capacitors of 0.27f, band3} 2020 440 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 2200 460 0 0 {name=M19 l=20n nfin=8}
C {lab_pin.sym} 2220 430 0 0 {name=l91 sig_type=std_logic lab=p3}
C {lab_pin.sym} 2180 460 0 0 {name=l92 sig_type=std_logic lab=band3}
C {lab_pin.sym} 2220 490 0 0 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 460 0 0 {name=l94 sig_type=std_logic lab=vss}
T {8 fins: on resistance scales with its 8 units, RC under 3 ps} 2230 500 0 0 0.2 0.2 {}
C {cap.sym} 2000 800 0 0 {name=C10 value=2.16f}
C {lab_pin.sym} 2000 770 0 0 {name=l95 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2000 830 0 0 {name=l96 sig_type=std_logic lab=n3}
T {8 unit capacitors of 0.27f, band3} 2020 840 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 2200 860 0 0 {name=M20 l=20n nfin=8}
C {lab_pin.sym} 2220 830 0 0 {name=l97 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2180 860 0 0 {name=l98 sig_type=std_logic lab=band3}
C {lab_pin.sym} 2220 890 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 860 0 0 {name=l100 sig_type=std_logic lab=vss}
T {8 fins: on resistance scales with its 8 units, RC under 3 ps} 2230 900 0 0 0.2 0.2 {}
C {cap.sym} 2400 400 0 0 {name=C11 value=4.32f}
C {lab_pin.sym} 2400 370 0 0 {name=l101 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2400 430 0 0 {name=l102 sig_type=std_logic lab=p4}
T {16 unit capacitors of 0.27f, band4} 2420 440 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 2600 460 0 0 {name=M21 l=20n nfin=16}
C {lab_pin.sym} 2620 430 0 0 {name=l103 sig_type=std_logic lab=p4}
C {lab_pin.sym} 2580 460 0 0 {name=l104 sig_type=std_logic lab=band4}
C {lab_pin.sym} 2620 490 0 0 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 460 0 0 {name=l106 sig_type=std_logic lab=vss}
T {16 fins: on resistance scales with its 16 units, RC under 3 ps} 2630 500 0 0 0.2 0.2 {}
C {cap.sym} 2400 800 0 0 {name=C12 value=4.32f}
C {lab_pin.sym} 2400 770 0 0 {name=l107 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2400 830 0 0 {name=l108 sig_type=std_logic lab=n4}
T {16 unit capacitors of 0.27f, band4} 2420 840 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 2600 860 0 0 {name=M22 l=20n nfin=16}
C {lab_pin.sym} 2620 830 0 0 {name=l109 sig_type=std_logic lab=n4}
C {lab_pin.sym} 2580 860 0 0 {name=l110 sig_type=std_logic lab=band4}
C {lab_pin.sym} 2620 890 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 860 0 0 {name=l112 sig_type=std_logic lab=vss}
T {16 fins: on resistance scales with its 16 units, RC under 3 ps} 2630 900 0 0 0.2 0.2 {}
