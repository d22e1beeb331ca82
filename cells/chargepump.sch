v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {current-steering charge pump with proportional reference} 0 -200 0 0 0.2 0.2 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 80 0 0 {name=p3 lab=up}
C {ipin.sym} -200 120 0 0 {name=p4 lab=upb}
C {ipin.sym} -200 160 0 0 {name=p5 lab=dn}
C {ipin.sym} -200 200 0 0 {name=p6 lab=dnb}
C {ipin.sym} -200 240 0 0 {name=p7 lab=en}
C {ipin.sym} -200 280 0 0 {name=p8 lab=vbn}
C {opin.sym} -200 320 0 0 {name=p9 lab=vp}
C {nfet_lvt.sym} 0 0 0 0 {name=M1 l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -20 0 2 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {gate-only pass, 2 fins} 60 20 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 0 200 0 0 {name=M2 l=500n nfin=1}
C {lab_pin.sym} 20 170 0 0 {name=l5 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -20 200 2 0 {name=l6 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 230 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l8 sig_type=std_logic lab=vss}
T {off: tail gates to vss. 500 nm long, since at 20 nm its leakage through M1 held the filtered vbn 0.9 mV low at ss} 60 220 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 300 0 0 0 {name=M3 l=20n nfin=1}
C {lab_pin.sym} 320 30 0 0 {name=l9 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 280 0 2 0 {name=l10 sig_type=std_logic lab=en}
C {lab_pin.sym} 320 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {off: source gates to vdd} 360 20 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 600 0 0 0 {name=M4 l=20n nfin=1}
C {lab_pin.sym} 620 30 0 0 {name=l13 sig_type=std_logic lab=enb}
C {lab_pin.sym} 580 0 2 0 {name=l14 sig_type=std_logic lab=en}
C {lab_pin.sym} 620 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {minimum inverter} 660 20 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 600 200 0 0 {name=M5 l=20n nfin=1}
C {lab_pin.sym} 620 170 0 0 {name=l17 sig_type=std_logic lab=enb}
C {lab_pin.sym} 580 200 2 0 {name=l18 sig_type=std_logic lab=en}
C {lab_pin.sym} 620 230 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l20 sig_type=std_logic lab=vss}
T {minimum inverter} 660 220 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 900 200 0 0 {name=M6 l=40n nfin=2}
C {lab_pin.sym} 920 170 0 0 {name=l21 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 880 200 2 0 {name=l22 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 920 230 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 200 0 0 {name=l24 sig_type=std_logic lab=vss}
T {unit: 10 uA into the pmos diode} 960 220 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 900 0 0 0 {name=M7 l=60n nfin=12}
C {lab_pin.sym} 920 30 0 0 {name=l25 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 880 0 2 0 {name=l26 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 920 -30 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {source unit as diode: ratio kept} 960 20 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 1200 -300 0 0 {name=M8 l=60n nfin=12}
C {lab_pin.sym} 1220 -270 0 0 {name=l29 sig_type=std_logic lab=nlong}
C {lab_pin.sym} 1180 -300 2 0 {name=l30 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1220 -330 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -300 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {copies the unit current down} 1260 -280 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 1200 200 0 0 {name=M9 l=60n nfin=13}
C {lab_pin.sym} 1220 170 0 0 {name=l33 sig_type=std_logic lab=nlong}
C {lab_pin.sym} 1180 200 2 0 {name=l34 sig_type=std_logic lab=nlong}
C {lab_pin.sym} 1220 230 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l36 sig_type=std_logic lab=vss}
T {13 fins: sinks carry 12/13 of the unit, as the sources lose about that with vref near 0.4 V} 1260 220 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 1500 400 0 0 {name=M10 l=60n nfin=12}
C {lab_pin.sym} 1520 370 0 0 {name=l37 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 1480 400 2 0 {name=l38 sig_type=std_logic lab=nlong}
C {lab_pin.sym} 1520 430 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 400 0 0 {name=l40 sig_type=std_logic lab=vss}
T {5 units of 10 uA: low density for headroom} 1560 420 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 1800 400 0 0 {name=M11 l=60n nfin=12}
C {lab_pin.sym} 1820 370 0 0 {name=l41 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 1780 400 2 0 {name=l42 sig_type=std_logic lab=nlong}
C {lab_pin.sym} 1820 430 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 400 0 0 {name=l44 sig_type=std_logic lab=vss}
T {5 units of 10 uA: low density for headroom} 1860 420 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 2100 400 0 0 {name=M12 l=60n nfin=12}
C {lab_pin.sym} 2120 370 0 0 {name=l45 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 2080 400 2 0 {name=l46 sig_type=std_logic lab=nlong}
C {lab_pin.sym} 2120 430 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 400 0 0 {name=l48 sig_type=std_logic lab=vss}
T {5 units of 10 uA: low density for headroom} 2160 420 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 2400 400 0 0 {name=M13 l=60n nfin=12}
C {lab_pin.sym} 2420 370 0 0 {name=l49 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 2380 400 2 0 {name=l50 sig_type=std_logic lab=nlong}
C {lab_pin.sym} 2420 430 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 400 0 0 {name=l52 sig_type=std_logic lab=vss}
T {5 units of 10 uA: low density for headroom} 2460 420 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 2700 400 0 0 {name=M14 l=60n nfin=12}
C {lab_pin.sym} 2720 370 0 0 {name=l53 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 2680 400 2 0 {name=l54 sig_type=std_logic lab=nlong}
C {lab_pin.sym} 2720 430 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 400 0 0 {name=l56 sig_type=std_logic lab=vss}
T {5 units of 10 uA: low density for headroom} 2760 420 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 1500 0 0 0 {name=M15 l=60n nfin=12}
C {lab_pin.sym} 1520 30 0 0 {name=l57 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 1480 0 2 0 {name=l58 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1520 -30 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 0 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {5 units of 10 uA: low density for headroom} 1560 20 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 1800 0 0 0 {name=M16 l=60n nfin=12}
C {lab_pin.sym} 1820 30 0 0 {name=l61 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 1780 0 2 0 {name=l62 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1820 -30 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {5 units of 10 uA: low density for headroom} 1860 20 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 2100 0 0 0 {name=M17 l=60n nfin=12}
C {lab_pin.sym} 2120 30 0 0 {name=l65 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 2080 0 2 0 {name=l66 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2120 -30 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 0 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {5 units of 10 uA: low density for headroom} 2160 20 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 2400 0 0 0 {name=M18 l=60n nfin=12}
C {lab_pin.sym} 2420 30 0 0 {name=l69 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 2380 0 2 0 {name=l70 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2420 -30 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 0 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {5 units of 10 uA: low density for headroom} 2460 20 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 2700 0 0 0 {name=M19 l=60n nfin=12}
C {lab_pin.sym} 2720 30 0 0 {name=l73 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 2680 0 2 0 {name=l74 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2720 -30 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 0 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {5 units of 10 uA: low density for headroom} 2760 20 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 3000 400 0 0 {name=M20 l=20n nfin=8}
C {lab_pin.sym} 3020 370 0 0 {name=l77 sig_type=std_logic lab=vp}
C {lab_pin.sym} 2980 400 2 0 {name=l78 sig_type=std_logic lab=up}
C {lab_pin.sym} 3020 430 0 0 {name=l79 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 3020 400 0 0 {name=l80 sig_type=std_logic lab=vss}
T {8 fins: keeps the tail out of triode} 3060 420 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 3300 400 0 0 {name=M21 l=20n nfin=8}
C {lab_pin.sym} 3320 370 0 0 {name=l81 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 3280 400 2 0 {name=l82 sig_type=std_logic lab=upb}
C {lab_pin.sym} 3320 430 0 0 {name=l83 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 3320 400 0 0 {name=l84 sig_type=std_logic lab=vss}
T {matches the up switch} 3360 420 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 3000 0 0 0 {name=M22 l=20n nfin=16}
C {lab_pin.sym} 3020 30 0 0 {name=l85 sig_type=std_logic lab=vp}
C {lab_pin.sym} 2980 0 2 0 {name=l86 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 3020 -30 0 0 {name=l87 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 3020 0 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {16 fins: halves the drop, so the source tail keeps its headroom with vref near 0.4 V} 3060 20 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 3300 0 0 0 {name=M23 l=20n nfin=16}
C {lab_pin.sym} 3320 30 0 0 {name=l89 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 3280 0 2 0 {name=l90 sig_type=std_logic lab=dn}
C {lab_pin.sym} 3320 -30 0 0 {name=l91 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 3320 0 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {matches the dn switch} 3360 20 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 3700 400 0 0 {name=M24 l=40n nfin=2}
C {lab_pin.sym} 3720 370 0 0 {name=l93 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 3680 400 2 0 {name=l94 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3720 430 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3720 400 0 0 {name=l96 sig_type=std_logic lab=vss}
T {2 units: 20 uA into the dummy diodes} 3760 420 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 3700 0 0 0 {name=M25 l=40n nfin=10}
C {lab_pin.sym} 3720 30 0 0 {name=l97 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 3680 0 2 0 {name=l98 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 3720 -30 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3720 0 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {10 fins: 1 uA a fin holds dummy within a few mV of vref} 3760 20 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 4000 400 0 0 {name=M26 l=40n nfin=2}
C {lab_pin.sym} 4020 370 0 0 {name=l101 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 3980 400 2 0 {name=l102 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 4020 430 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4020 400 0 0 {name=l104 sig_type=std_logic lab=vss}
T {2 units: 20 uA into the dummy diodes} 4060 420 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 4000 0 0 0 {name=M27 l=40n nfin=10}
C {lab_pin.sym} 4020 30 0 0 {name=l105 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 3980 0 2 0 {name=l106 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 4020 -30 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4020 0 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {10 fins: 1 uA a fin holds dummy within a few mV of vref} 4060 20 0 0 0.2 0.2 {}
C {cap.sym} 4400 200 0 0 {name=C1 value=100f}
C {lab_pin.sym} 4400 170 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4400 230 0 0 {name=l110 sig_type=std_logic lab=dummy}
T {holds dummy during pulses} 4460 220 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 4700 400 0 0 {name=M28 l=40n nfin=1}
C {lab_pin.sym} 4720 370 0 0 {name=l111 sig_type=std_logic lab=vref}
C {lab_pin.sym} 4680 400 2 0 {name=l112 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 4720 430 0 0 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4720 400 0 0 {name=l114 sig_type=std_logic lab=vss}
T {1 fin: 5 uA, five make the 25 uA reference} 4760 420 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 4700 0 0 0 {name=M29 l=40n nfin=6}
C {lab_pin.sym} 4720 30 0 0 {name=l115 sig_type=std_logic lab=vref}
C {lab_pin.sym} 4680 0 2 0 {name=l116 sig_type=std_logic lab=vref}
C {lab_pin.sym} 4720 -30 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4720 0 0 0 {name=l118 sig_type=std_logic lab=vdd}
T {slice unit, 4 of them at 25 uA: 1 uA a fin keeps the slice saturated at ss} 4760 20 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 5000 400 0 0 {name=M30 l=40n nfin=1}
C {lab_pin.sym} 5020 370 0 0 {name=l119 sig_type=std_logic lab=vref}
C {lab_pin.sym} 4980 400 2 0 {name=l120 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 5020 430 0 0 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5020 400 0 0 {name=l122 sig_type=std_logic lab=vss}
T {1 fin: 5 uA, five make the 25 uA reference} 5060 420 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 5000 0 0 0 {name=M31 l=40n nfin=6}
C {lab_pin.sym} 5020 30 0 0 {name=l123 sig_type=std_logic lab=vref}
C {lab_pin.sym} 4980 0 2 0 {name=l124 sig_type=std_logic lab=vref}
C {lab_pin.sym} 5020 -30 0 0 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5020 0 0 0 {name=l126 sig_type=std_logic lab=vdd}
T {slice unit, 4 of them at 25 uA: 1 uA a fin keeps the slice saturated at ss} 5060 20 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 5300 400 0 0 {name=M32 l=40n nfin=1}
C {lab_pin.sym} 5320 370 0 0 {name=l127 sig_type=std_logic lab=vref}
C {lab_pin.sym} 5280 400 2 0 {name=l128 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 5320 430 0 0 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5320 400 0 0 {name=l130 sig_type=std_logic lab=vss}
T {1 fin: 5 uA, five make the 25 uA reference} 5360 420 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 5300 0 0 0 {name=M33 l=40n nfin=6}
C {lab_pin.sym} 5320 30 0 0 {name=l131 sig_type=std_logic lab=vref}
C {lab_pin.sym} 5280 0 2 0 {name=l132 sig_type=std_logic lab=vref}
C {lab_pin.sym} 5320 -30 0 0 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5320 0 0 0 {name=l134 sig_type=std_logic lab=vdd}
T {slice unit, 4 of them at 25 uA: 1 uA a fin keeps the slice saturated at ss} 5360 20 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 5600 400 0 0 {name=M34 l=40n nfin=1}
C {lab_pin.sym} 5620 370 0 0 {name=l135 sig_type=std_logic lab=vref}
C {lab_pin.sym} 5580 400 2 0 {name=l136 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 5620 430 0 0 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5620 400 0 0 {name=l138 sig_type=std_logic lab=vss}
T {1 fin: 5 uA, five make the 25 uA reference} 5660 420 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 5600 0 0 0 {name=M35 l=40n nfin=6}
C {lab_pin.sym} 5620 30 0 0 {name=l139 sig_type=std_logic lab=vref}
C {lab_pin.sym} 5580 0 2 0 {name=l140 sig_type=std_logic lab=vref}
C {lab_pin.sym} 5620 -30 0 0 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5620 0 0 0 {name=l142 sig_type=std_logic lab=vdd}
T {slice unit, 4 of them at 25 uA: 1 uA a fin keeps the slice saturated at ss} 5660 20 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 5900 400 0 0 {name=M36 l=40n nfin=1}
C {lab_pin.sym} 5920 370 0 0 {name=l147 sig_type=std_logic lab=vref}
C {lab_pin.sym} 5880 400 2 0 {name=l148 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 5920 430 0 0 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5920 400 0 0 {name=l150 sig_type=std_logic lab=vss}
T {1 fin: 5 uA, five make the 25 uA reference} 5960 420 0 0 0.2 0.2 {}
C {res.sym} 6000 200 0 0 {name=R1 value=180}
C {lab_pin.sym} 6000 170 0 0 {name=l143 sig_type=std_logic lab=vp}
C {lab_pin.sym} 6000 230 0 0 {name=l144 sig_type=std_logic lab=vref}
T {small: gm_ref R spreads 1.3:1 over corners, while 1/gm_ref cancels the slice's gm} 6060 220 0 0 0.2 0.2 {}
C {cap.sym} 6300 200 0 0 {name=C2 value=150f}
C {lab_pin.sym} 6300 170 0 0 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6300 230 0 0 {name=l146 sig_type=std_logic lab=vp}
T {pole near 300 MHz at ss, over 6 times the loop bandwidth} 6360 220 0 0 0.2 0.2 {}
