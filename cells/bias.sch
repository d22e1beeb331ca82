v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {beta multiplier with start-up, filtered vbp and enable} 0 -200 0 0 0.2 0.2 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 80 0 0 {name=p3 lab=en}
C {ipin.sym} -200 120 0 0 {name=p4 lab=settle}
C {opin.sym} -200 160 0 0 {name=p5 lab=vbp}
C {opin.sym} -200 200 0 0 {name=p6 lab=vbpf}
C {opin.sym} -200 240 0 0 {name=p7 lab=vbn}
C {pfet_lvt.sym} 0 0 0 0 {name=M1 l=40n nfin=2}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 0 2 0 {name=l2 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {unit pmos at 10 uA defines vbp} 60 20 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 300 0 0 0 {name=M2 l=40n nfin=2}
C {lab_pin.sym} 320 30 0 0 {name=l5 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 280 0 2 0 {name=l6 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {unit pmos mirror into the vbn diode} 360 20 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 300 200 0 0 {name=M3 l=40n nfin=2}
C {lab_pin.sym} 320 170 0 0 {name=l9 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 280 200 2 0 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 320 230 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=l12 sig_type=std_logic lab=vss}
T {unit nmos at 10 uA defines vbn} 360 220 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 0 200 0 0 {name=M4 l=40n nfin=2}
C {lab_pin.sym} 20 170 0 0 {name=l13 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 200 2 0 {name=l14 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 230 0 0 {name=l15 sig_type=std_logic lab=rsrc}
C {lab_pin.sym} 20 200 0 0 {name=l16 sig_type=std_logic lab=vss}
T {4 units in parallel: density ratio 4} 60 220 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 0 320 0 0 {name=M5 l=40n nfin=2}
C {lab_pin.sym} 20 290 0 0 {name=l17 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 320 2 0 {name=l18 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 350 0 0 {name=l19 sig_type=std_logic lab=rsrc}
C {lab_pin.sym} 20 320 0 0 {name=l20 sig_type=std_logic lab=vss}
T {4 units in parallel: density ratio 4} 60 340 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 0 440 0 0 {name=M6 l=40n nfin=2}
C {lab_pin.sym} 20 410 0 0 {name=l21 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 440 2 0 {name=l22 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 470 0 0 {name=l23 sig_type=std_logic lab=rsrc}
C {lab_pin.sym} 20 440 0 0 {name=l24 sig_type=std_logic lab=vss}
T {4 units in parallel: density ratio 4} 60 460 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 0 560 0 0 {name=M7 l=40n nfin=2}
C {lab_pin.sym} 20 530 0 0 {name=l25 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 560 2 0 {name=l26 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 590 0 0 {name=l27 sig_type=std_logic lab=rsrc}
C {lab_pin.sym} 20 560 0 0 {name=l28 sig_type=std_logic lab=vss}
T {4 units in parallel: density ratio 4} 60 580 0 0 0.2 0.2 {}
C {res.sym} 0 740 0 0 {name=R1 value=7.5k}
C {lab_pin.sym} 0 710 0 0 {name=l29 sig_type=std_logic lab=rsrc}
C {lab_pin.sym} 0 770 0 0 {name=l30 sig_type=std_logic lab=vss}
T {sets the core near 10 uA at tt} 60 760 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 700 0 0 0 {name=M8 l=500n nfin=1}
C {lab_pin.sym} 720 30 0 0 {name=l31 sig_type=std_logic lab=xs}
C {lab_pin.sym} 680 0 2 0 {name=l32 sig_type=std_logic lab=enb}
C {lab_pin.sym} 720 -30 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 0 0 0 {name=l34 sig_type=std_logic lab=vdd}
T {few uA: start-up held on to near final vbn} 760 20 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 700 200 0 0 {name=M9 l=40n nfin=2}
C {lab_pin.sym} 720 170 0 0 {name=l35 sig_type=std_logic lab=xs}
C {lab_pin.sym} 680 200 2 0 {name=l36 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 720 230 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 200 0 0 {name=l38 sig_type=std_logic lab=vss}
T {unit at vbn outpulls the pull-up once running} 760 220 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 700 350 0 0 {name=M10 l=20n nfin=1}
C {lab_pin.sym} 720 320 0 0 {name=l39 sig_type=std_logic lab=xs}
C {lab_pin.sym} 680 350 2 0 {name=l40 sig_type=std_logic lab=enb}
C {lab_pin.sym} 720 380 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 350 0 0 {name=l42 sig_type=std_logic lab=vss}
T {holds start-up off while disabled} 760 370 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 1000 200 0 0 {name=M11 l=40n nfin=1}
C {lab_pin.sym} 1020 170 0 0 {name=l43 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 980 200 2 0 {name=l44 sig_type=std_logic lab=xs}
C {lab_pin.sym} 1020 230 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 200 0 0 {name=l46 sig_type=std_logic lab=vss}
T {pulls vbp down until vbn rises} 1060 220 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 1400 0 0 0 {name=M12 l=20n nfin=1}
C {lab_pin.sym} 1420 30 0 0 {name=l47 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1380 0 2 0 {name=l48 sig_type=std_logic lab=en}
C {lab_pin.sym} 1420 -30 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l50 sig_type=std_logic lab=vdd}
T {disable: vbp to vdd} 1460 20 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 1700 0 0 0 {name=M13 l=20n nfin=2}
C {lab_pin.sym} 1720 30 0 0 {name=l51 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 1680 0 2 0 {name=l52 sig_type=std_logic lab=en}
C {lab_pin.sym} 1720 -30 0 0 {name=l53 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1720 0 0 0 {name=l54 sig_type=std_logic lab=vdd}
T {disable: vbpf to vbp, which M12 pulls to vdd. From vdd it leaked 10 nA into vbpf at ss while off.} 1760 20 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 1400 200 0 0 {name=M14 l=20n nfin=1}
C {lab_pin.sym} 1420 170 0 0 {name=l55 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1380 200 2 0 {name=l56 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1420 230 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 200 0 0 {name=l58 sig_type=std_logic lab=vss}
T {disable: vbn to vss} 1460 220 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 2100 0 0 0 {name=M15 l=20n nfin=1}
C {lab_pin.sym} 2120 30 0 0 {name=l59 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2080 0 2 0 {name=l60 sig_type=std_logic lab=en}
C {lab_pin.sym} 2120 -30 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 0 0 0 {name=l62 sig_type=std_logic lab=vdd}
T {minimum inverter} 2160 20 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 2100 200 0 0 {name=M16 l=20n nfin=1}
C {lab_pin.sym} 2120 170 0 0 {name=l63 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2080 200 2 0 {name=l64 sig_type=std_logic lab=en}
C {lab_pin.sym} 2120 230 0 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 200 0 0 {name=l66 sig_type=std_logic lab=vss}
T {minimum inverter} 2160 220 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 2400 0 0 0 {name=M17 l=20n nfin=1}
C {lab_pin.sym} 2420 30 0 0 {name=l67 sig_type=std_logic lab=settleb}
C {lab_pin.sym} 2380 0 2 0 {name=l68 sig_type=std_logic lab=settle}
C {lab_pin.sym} 2420 -30 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 0 0 0 {name=l70 sig_type=std_logic lab=vdd}
T {minimum inverter} 2460 20 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 2400 200 0 0 {name=M18 l=20n nfin=1}
C {lab_pin.sym} 2420 170 0 0 {name=l71 sig_type=std_logic lab=settleb}
C {lab_pin.sym} 2380 200 2 0 {name=l72 sig_type=std_logic lab=settle}
C {lab_pin.sym} 2420 230 0 0 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 200 0 0 {name=l74 sig_type=std_logic lab=vss}
T {minimum inverter} 2460 220 0 0 0.2 0.2 {}
C {res.sym} 2800 0 0 0 {name=R2 value=500k}
C {lab_pin.sym} 2800 -30 0 0 {name=l75 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2800 30 0 0 {name=l76 sig_type=std_logic lab=vbpf}
T {with CF: pole under 1 MHz at every corner} 2860 20 0 0 0.2 0.2 {}
C {cap.sym} 2800 200 0 0 {name=C1 value=500f}
C {lab_pin.sym} 2800 170 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2800 230 0 0 {name=l78 sig_type=std_logic lab=vbpf}
T {to vdd so vbpf follows the pmos sources} 2860 220 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 3100 0 0 0 {name=M19 l=20n nfin=4}
C {lab_pin.sym} 3120 -30 0 0 {name=l79 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 3080 0 2 0 {name=l80 sig_type=std_logic lab=settle}
C {lab_pin.sym} 3120 30 0 0 {name=l81 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 3120 0 0 0 {name=l82 sig_type=std_logic lab=vss}
T {4 fins: bypass well under 10 kohm} 3160 20 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 3100 200 0 0 {name=M20 l=20n nfin=4}
C {lab_pin.sym} 3120 230 0 0 {name=l83 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 3080 200 2 0 {name=l84 sig_type=std_logic lab=settleb}
C {lab_pin.sym} 3120 170 0 0 {name=l85 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 3120 200 0 0 {name=l86 sig_type=std_logic lab=vdd}
T {4 fins: bypass near vbp} 3160 220 0 0 0.2 0.2 {}
