v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -520 0 0 {name=p3 lab=ref_d}
C {ipin.sym} -600 -480 0 0 {name=p4 lab=div}
C {opin.sym} -600 -440 0 0 {name=p5 lab=up}
C {opin.sym} -600 -400 0 0 {name=p6 lab=upb}
C {opin.sym} -600 -360 0 0 {name=p7 lab=dn}
C {opin.sym} -600 -320 0 0 {name=p8 lab=dnb}
C {opin.sym} -600 -280 0 0 {name=p9 lab=early}
T {Tri-state PFD: flops idle set (QN low), an edge loads D low and raises QN, set ends the pulse} -600 -700 0 0 0.4 0.4 {}
T {The set path of the kit flop is about 20 ps faster than its reset path, which keeps the reset pulse short} -600 -660 0 0 0.3 0.3 {}
T {phase detector} 0 -30 0 0 0.3 0.3 {}
C {TIEHIx1.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} 60 20 0 0 {name=l1 sig_type=std_logic lab=hi}
C {lab_pin.sym} 0 -40 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 80 0 0 {name=l3 sig_type=std_logic lab=vss}
T {RESETN high} -35 105 0 0 0.2 0.2 {}
C {TIELOx1.sym} 260 0 0 0 {name=x2}
C {lab_pin.sym} 320 20 0 0 {name=l4 sig_type=std_logic lab=lo}
C {lab_pin.sym} 260 -40 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 80 0 0 {name=l6 sig_type=std_logic lab=vss}
T {D low} 225 105 0 0 0.2 0.2 {}
C {DFFASRHQNx1.sym} 520 0 0 0 {name=x3}
C {lab_pin.sym} 460 20 0 0 {name=l7 sig_type=std_logic lab=ref_d}
C {lab_pin.sym} 460 40 0 0 {name=l8 sig_type=std_logic lab=lo}
C {lab_pin.sym} 460 60 0 0 {name=l9 sig_type=std_logic lab=hi}
C {lab_pin.sym} 460 80 0 0 {name=l10 sig_type=std_logic lab=rstn}
C {lab_pin.sym} 580 20 0 0 {name=l11 sig_type=std_logic lab=qnu}
C {lab_pin.sym} 520 -40 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 140 0 0 {name=l13 sig_type=std_logic lab=vss}
T {up flop} 485 150 0 0 0.2 0.2 {}
C {DFFASRHQNx1.sym} 780 0 0 0 {name=x4}
C {lab_pin.sym} 720 20 0 0 {name=l14 sig_type=std_logic lab=div}
C {lab_pin.sym} 720 40 0 0 {name=l15 sig_type=std_logic lab=lo}
C {lab_pin.sym} 720 60 0 0 {name=l16 sig_type=std_logic lab=hi}
C {lab_pin.sym} 720 80 0 0 {name=l17 sig_type=std_logic lab=rstn}
C {lab_pin.sym} 840 20 0 0 {name=l18 sig_type=std_logic lab=qnd}
C {lab_pin.sym} 780 -40 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 140 0 0 {name=l20 sig_type=std_logic lab=vss}
T {dn flop} 745 150 0 0 0.2 0.2 {}
C {INVx1.sym} 1040 0 0 0 {name=x5}
C {lab_pin.sym} 980 20 0 0 {name=l21 sig_type=std_logic lab=qnu}
C {lab_pin.sym} 1100 20 0 0 {name=l22 sig_type=std_logic lab=upi}
C {lab_pin.sym} 1040 -40 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 80 0 0 {name=l24 sig_type=std_logic lab=vss}
T {x1: light load on qnu} 1005 105 0 0 0.2 0.2 {}
C {INVx2.sym} 1300 0 0 0 {name=x6}
C {lab_pin.sym} 1240 20 0 0 {name=l25 sig_type=std_logic lab=upi}
C {lab_pin.sym} 1360 20 0 0 {name=l26 sig_type=std_logic lab=up}
C {lab_pin.sym} 1300 -40 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 80 0 0 {name=l28 sig_type=std_logic lab=vss}
T {x2: pump switch} 1265 105 0 0 0.2 0.2 {}
C {INVx2.sym} 0 220 0 0 {name=x7}
C {lab_pin.sym} -60 240 0 0 {name=l29 sig_type=std_logic lab=qnu}
C {lab_pin.sym} 60 240 0 0 {name=l30 sig_type=std_logic lab=upb}
C {lab_pin.sym} 0 180 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 300 0 0 {name=l32 sig_type=std_logic lab=vss}
T {x2: pump switch} -35 325 0 0 0.2 0.2 {}
C {INVx1.sym} 260 220 0 0 {name=x8}
C {lab_pin.sym} 200 240 0 0 {name=l33 sig_type=std_logic lab=qnd}
C {lab_pin.sym} 320 240 0 0 {name=l34 sig_type=std_logic lab=dni}
C {lab_pin.sym} 260 180 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 300 0 0 {name=l36 sig_type=std_logic lab=vss}
T {x1: light load on qnd} 225 325 0 0 0.2 0.2 {}
C {INVx2.sym} 520 220 0 0 {name=x9}
C {lab_pin.sym} 460 240 0 0 {name=l37 sig_type=std_logic lab=dni}
C {lab_pin.sym} 580 240 0 0 {name=l38 sig_type=std_logic lab=dn}
C {lab_pin.sym} 520 180 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 300 0 0 {name=l40 sig_type=std_logic lab=vss}
T {x2: pump switch} 485 325 0 0 0.2 0.2 {}
C {INVx2.sym} 780 220 0 0 {name=x10}
C {lab_pin.sym} 720 240 0 0 {name=l41 sig_type=std_logic lab=qnd}
C {lab_pin.sym} 840 240 0 0 {name=l42 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 780 180 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 300 0 0 {name=l44 sig_type=std_logic lab=vss}
T {x2: pump switch} 745 325 0 0 0.2 0.2 {}
T {reset: and of both pulses, straight into the set pins} 0 410 0 0 0.3 0.3 {}
C {NAND2x1.sym} 0 440 0 0 {name=x11}
C {lab_pin.sym} -60 460 0 0 {name=l45 sig_type=std_logic lab=qnu}
C {lab_pin.sym} -60 480 0 0 {name=l46 sig_type=std_logic lab=qnd}
C {lab_pin.sym} 60 460 0 0 {name=l47 sig_type=std_logic lab=rstn}
C {lab_pin.sym} 0 400 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 540 0 0 {name=l49 sig_type=std_logic lab=vss}
T {x1: drives both set pins} -35 545 0 0 0.2 0.2 {}
T {early/late flop, clocked by up, reads dn through a hold buffer} 0 630 0 0 0.3 0.3 {}
C {DFFHQNx1.sym} 0 660 0 0 {name=x12}
C {lab_pin.sym} -60 680 0 0 {name=l50 sig_type=std_logic lab=up}
C {lab_pin.sym} -60 700 0 0 {name=l51 sig_type=std_logic lab=dnd}
C {lab_pin.sym} 60 680 0 0 {name=l52 sig_type=std_logic lab=earlyn}
C {lab_pin.sym} 0 620 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 760 0 0 {name=l54 sig_type=std_logic lab=vss}
T {early: dn high at least the offset before up} -35 810 0 0 0.2 0.2 {}
C {INVx1.sym} 260 660 0 0 {name=x13}
C {lab_pin.sym} 200 680 0 0 {name=l55 sig_type=std_logic lab=earlyn}
C {lab_pin.sym} 320 680 0 0 {name=l56 sig_type=std_logic lab=early}
C {lab_pin.sym} 260 620 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 740 0 0 {name=l58 sig_type=std_logic lab=vss}
T {early driver} 225 765 0 0 0.2 0.2 {}
C {DFFHQNx1.sym} 520 660 0 0 {name=x14}
C {lab_pin.sym} 460 680 0 0 {name=l59 sig_type=std_logic lab=dn}
C {lab_pin.sym} 460 700 0 0 {name=l60 sig_type=std_logic lab=upd}
C {lab_pin.sym} 580 680 0 0 {name=l61 sig_type=std_logic lab=dummyn}
C {lab_pin.sym} 520 620 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 760 0 0 {name=l63 sig_type=std_logic lab=vss}
T {dummy: same load on up and dn} 485 810 0 0 0.2 0.2 {}
T {data delay: in lock up and dn rise together, so the flop must never sample dn at its own clock edge} 0 870 0 0 0.3 0.3 {}
C {HB1xp67.sym} 0 900 0 0 {name=x15}
C {lab_pin.sym} -60 920 0 0 {name=l64 sig_type=std_logic lab=dn}
C {lab_pin.sym} 60 920 0 0 {name=l65 sig_type=std_logic lab=dnd}
C {lab_pin.sym} 0 860 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 980 0 0 {name=l67 sig_type=std_logic lab=vss}
T {HB1xp67 with an INVxp67 load: offset 17.0 ps at ff to 32.7 ps at ss (34.2 with doubled wire), inside 15 to 35 ps. Corners spread it 1.9:1} -35 1005 0 0 0.2 0.2 {}
C {HB1xp67.sym} 520 900 0 0 {name=x16}
C {lab_pin.sym} 460 920 0 0 {name=l68 sig_type=std_logic lab=up}
C {lab_pin.sym} 580 920 0 0 {name=l69 sig_type=std_logic lab=upd}
C {lab_pin.sym} 520 860 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 980 0 0 {name=l71 sig_type=std_logic lab=vss}
T {same delay cell and load on up, so both lines carry the same load} 485 1005 0 0 0.2 0.2 {}
C {INVxp67.sym} 260 900 0 0 {name=x17}
C {lab_pin.sym} 200 920 0 0 {name=l72 sig_type=std_logic lab=dnd}
C {lab_pin.sym} 320 920 0 0 {name=l73 sig_type=std_logic lab=dnd_load}
C {lab_pin.sym} 260 860 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 980 0 0 {name=l75 sig_type=std_logic lab=vss}
T {xp67: sized load. Without it ff sits 0.3 ps above 15 ps, and xp33 leaves 1.4 ps. The low end gets the larger margin because a standing PFD error is a lead toward the offset} 225 1005 0 0 0.2 0.2 {}
C {INVxp67.sym} 780 900 0 0 {name=x18}
C {lab_pin.sym} 720 920 0 0 {name=l76 sig_type=std_logic lab=upd}
C {lab_pin.sym} 840 920 0 0 {name=l77 sig_type=std_logic lab=upd_load}
C {lab_pin.sym} 780 860 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 980 0 0 {name=l79 sig_type=std_logic lab=vss}
T {xp67: as on dnd} 745 1005 0 0 0.2 0.2 {}
