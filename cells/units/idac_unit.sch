v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=top}
C {iopin.sym} -200 40 0 0 {name=p2 lab=out}
C {iopin.sym} -200 80 0 0 {name=p3 lab=dump}
C {ipin.sym} -200 120 0 0 {name=p4 lab=code}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vss}
C {res.sym} 0 0 0 0 {name=R1 value=r}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=mid}
T {r sets the cell's share of the divided current} 60 20 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 0 300 0 0 {name=M1 l=20n nfin=4}
C {lab_pin.sym} 20 330 0 0 {name=l3 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 300 2 0 {name=l4 sig_type=std_logic lab=codeb}
C {lab_pin.sym} 20 270 0 0 {name=l5 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 300 0 0 {name=l6 sig_type=std_logic lab=vdd}
T {4 fins: about 3k on, a few % of a unit's 87k} 60 320 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 600 300 0 0 {name=M2 l=20n nfin=4}
C {lab_pin.sym} 620 330 0 0 {name=l7 sig_type=std_logic lab=dump}
C {lab_pin.sym} 580 300 2 0 {name=l8 sig_type=std_logic lab=code}
C {lab_pin.sym} 620 270 0 0 {name=l9 sig_type=std_logic lab=mid}
C {lab_pin.sym} 620 300 0 0 {name=l10 sig_type=std_logic lab=vdd}
T {as M1, so both paths load mid alike} 660 320 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 0 600 0 0 {name=M3 l=20n nfin=1}
C {lab_pin.sym} 20 630 0 0 {name=l11 sig_type=std_logic lab=codeb}
C {lab_pin.sym} -20 600 2 0 {name=l12 sig_type=std_logic lab=code}
C {lab_pin.sym} 20 570 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l14 sig_type=std_logic lab=vdd}
T {minimum inverter for M1} 60 620 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 600 600 0 0 {name=M4 l=20n nfin=1}
C {lab_pin.sym} 620 570 0 0 {name=l15 sig_type=std_logic lab=codeb}
C {lab_pin.sym} 580 600 2 0 {name=l16 sig_type=std_logic lab=code}
C {lab_pin.sym} 620 630 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l18 sig_type=std_logic lab=vss}
T {minimum inverter for M1} 660 620 0 0 0.2 0.2 {}
