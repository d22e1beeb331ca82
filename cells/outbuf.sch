v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vring}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=vss}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=in}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=inb}
C {opin.sym} -400 -200 0 0 {name=p6 lab=out}
T {vring is an interface port only, the cell runs from vdd} -400 -480 0 0 0.3 0.3 {}
T {in and inb see identical gates, dummy carries the same 20 fF as out} -400 -520 0 0 0.3 0.3 {}
C {pfet_lvt.sym} 0 -200 0 0 {name=M1[1:2] l=20n nfin=1}
C {lab_pin.sym} 20 -170 0 0 {name=l1 sig_type=std_logic lab=mid}
C {lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -230 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -200 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {2 x 1 fin: drives the output pair; one instance a fin for matching, since this edge sets the duty} 30 -160 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 0 0 0 0 {name=M2[1:2] l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 0 {name=l5 sig_type=std_logic lab=mid}
C {lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {2 x 1 fin: in swings only to vring; split as M1} 30 40 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 400 -200 0 0 {name=M3[1:2] l=20n nfin=1}
C {lab_pin.sym} 420 -170 0 0 {name=l9 sig_type=std_logic lab=midb}
C {lab_pin.sym} 380 -200 0 0 {name=l10 sig_type=std_logic lab=inb}
C {lab_pin.sym} 420 -230 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -200 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {copy of M1, equal load on inb, split alike} 430 -160 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 400 0 0 0 {name=M4[1:2] l=20n nfin=1}
C {lab_pin.sym} 420 -30 0 0 {name=l13 sig_type=std_logic lab=midb}
C {lab_pin.sym} 380 0 0 0 {name=l14 sig_type=std_logic lab=inb}
C {lab_pin.sym} 420 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {copy of M2, equal load on inb, split alike} 430 40 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 800 -200 0 0 {name=M5 l=40n nfin=1}
C {lab_pin.sym} 820 -170 0 0 {name=l17 sig_type=std_logic lab=mid}
C {lab_pin.sym} 780 -200 0 0 {name=l18 sig_type=std_logic lab=midb}
C {lab_pin.sym} 820 -230 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -200 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {40n keeper, one fin: pulls mid toward not midb, weak so in still wins; two in parallel or none widened the duty spread} 830 -160 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 800 0 0 0 {name=M6 l=40n nfin=1}
C {lab_pin.sym} 820 -30 0 0 {name=l21 sig_type=std_logic lab=mid}
C {lab_pin.sym} 780 0 0 0 {name=l22 sig_type=std_logic lab=midb}
C {lab_pin.sym} 820 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {40n keeper: pulls mid toward not midb, weak so in still wins} 830 40 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 1200 -200 0 0 {name=M7 l=40n nfin=1}
C {lab_pin.sym} 1220 -170 0 0 {name=l25 sig_type=std_logic lab=midb}
C {lab_pin.sym} 1180 -200 0 0 {name=l26 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1220 -230 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -200 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {40n keeper: pulls midb toward not mid, weak so inb still wins} 1230 -160 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 1200 0 0 0 {name=M8 l=40n nfin=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l29 sig_type=std_logic lab=midb}
C {lab_pin.sym} 1180 0 0 0 {name=l30 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1220 30 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l32 sig_type=std_logic lab=vss}
T {40n keeper: pulls midb toward not mid, weak so inb still wins} 1230 40 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 0 300 0 0 {name=M9[1:6] l=20n nfin=1}
C {lab_pin.sym} 20 330 0 0 {name=l33 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 300 0 0 {name=l34 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 270 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {6 x 1 fin: drives 20 fF, rise equal to fall; split for matching} 30 340 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 0 500 0 0 {name=M10[1:4] l=20n nfin=1}
C {lab_pin.sym} 20 470 0 0 {name=l37 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 500 0 0 {name=l38 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 530 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 500 0 0 {name=l40 sig_type=std_logic lab=vss}
T {4 x 1 fin: drives 20 fF, rise equal to fall; split for matching} 30 540 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 400 300 0 0 {name=M11[1:6] l=20n nfin=1}
C {lab_pin.sym} 420 330 0 0 {name=l41 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 380 300 0 0 {name=l42 sig_type=std_logic lab=midb}
C {lab_pin.sym} 420 270 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 300 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {copy of M9: equal load on midb, split alike} 430 340 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 400 500 0 0 {name=M12[1:4] l=20n nfin=1}
C {lab_pin.sym} 420 470 0 0 {name=l45 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 380 500 0 0 {name=l46 sig_type=std_logic lab=midb}
C {lab_pin.sym} 420 530 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 500 0 0 {name=l48 sig_type=std_logic lab=vss}
T {copy of M10: equal load on midb, split alike} 430 540 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 800 300 0 0 {name=M13[1:2] l=20n nfin=1}
C {lab_pin.sym} 820 330 0 0 {name=l49 sig_type=std_logic lab=out}
C {lab_pin.sym} 780 300 0 0 {name=l50 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 820 270 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 300 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {2 x 1 fin: averages the out and dummy edges, split for matching} 830 340 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 800 500 0 0 {name=M14[1:2] l=20n nfin=1}
C {lab_pin.sym} 820 470 0 0 {name=l53 sig_type=std_logic lab=out}
C {lab_pin.sym} 780 500 0 0 {name=l54 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 820 530 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 500 0 0 {name=l56 sig_type=std_logic lab=vss}
T {2 x 1 fin: as M13} 830 540 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 1200 300 0 0 {name=M15[1:2] l=20n nfin=1}
C {lab_pin.sym} 1220 330 0 0 {name=l57 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 1180 300 0 0 {name=l58 sig_type=std_logic lab=out}
C {lab_pin.sym} 1220 270 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 300 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {2 x 1 fin: as M13} 1230 340 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 1200 500 0 0 {name=M16[1:2] l=20n nfin=1}
C {lab_pin.sym} 1220 470 0 0 {name=l61 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 1180 500 0 0 {name=l62 sig_type=std_logic lab=out}
C {lab_pin.sym} 1220 530 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 500 0 0 {name=l64 sig_type=std_logic lab=vss}
T {2 x 1 fin: as M13} 1230 540 0 0 0.2 0.2 {}
C {cap.sym} 400 700 0 0 {name=C1 value=20f}
C {lab_pin.sym} 400 670 0 0 {name=l65 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 400 730 0 0 {name=l66 sig_type=std_logic lab=vss}
T {20f: dummy matches the load on out} 430 740 0 0 0.2 0.2 {}
