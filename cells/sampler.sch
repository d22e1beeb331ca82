v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=inp}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=inn}
C {opin.sym} -400 -200 0 0 {name=p6 lab=q}
C {opin.sym} -400 -160 0 0 {name=p7 lab=qb}
T {PMOS input pair: ring nodes sit near 0.25 V} -400 -480 0 0 0.3 0.3 {}
T {clk low evaluates: the tail gate is the clock pin, so no inverter delay sits before the decision} -400 -520 0 0 0.3 0.3 {}
T {inputs load the ring more while evaluating, so each ring node pair also carries one clocked in antiphase} -400 -560 0 0 0.3 0.3 {}
C {pfet_lvt.sym} 0 -400 0 0 {name=M1 l=20n nfin=36}
C {lab_pin.sym} 20 -370 0 0 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 -400 0 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 -430 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -400 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {36 fins: the tail must reach the inputs plus a threshold before the pair conducts, which sets the decision delay (6 fins gave 4.2 ps at tt)} 30 -360 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 0 -200 0 0 {name=M10 l=20n nfin=1}
C {lab_pin.sym} 20 -170 0 0 {name=l9 sig_type=std_logic lab=dinp}
C {lab_pin.sym} -20 -200 0 0 {name=l10 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 -230 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 -200 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {8 x 1 fin: matching by count, light ring load} 30 -160 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 0 0 0 0 {name=M20 l=20n nfin=1}
C {lab_pin.sym} 20 30 0 0 {name=l13 sig_type=std_logic lab=dinn}
C {lab_pin.sym} -20 0 0 0 {name=l14 sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 -30 0 0 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {8 x 1 fin: matching by count, light ring load} 30 40 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 200 -200 0 0 {name=M11 l=20n nfin=1}
C {lab_pin.sym} 220 -170 0 0 {name=l17 sig_type=std_logic lab=dinp}
C {lab_pin.sym} 180 -200 0 0 {name=l18 sig_type=std_logic lab=inp}
C {lab_pin.sym} 220 -230 0 0 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 -200 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {input p, one of 8} 230 -160 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 200 0 0 0 {name=M21 l=20n nfin=1}
C {lab_pin.sym} 220 30 0 0 {name=l21 sig_type=std_logic lab=dinn}
C {lab_pin.sym} 180 0 0 0 {name=l22 sig_type=std_logic lab=inn}
C {lab_pin.sym} 220 -30 0 0 {name=l23 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {input n, one of 8} 230 40 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 400 -200 0 0 {name=M12 l=20n nfin=1}
C {lab_pin.sym} 420 -170 0 0 {name=l25 sig_type=std_logic lab=dinp}
C {lab_pin.sym} 380 -200 0 0 {name=l26 sig_type=std_logic lab=inp}
C {lab_pin.sym} 420 -230 0 0 {name=l27 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 -200 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {input p, one of 8} 430 -160 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 400 0 0 0 {name=M22 l=20n nfin=1}
C {lab_pin.sym} 420 30 0 0 {name=l29 sig_type=std_logic lab=dinn}
C {lab_pin.sym} 380 0 0 0 {name=l30 sig_type=std_logic lab=inn}
C {lab_pin.sym} 420 -30 0 0 {name=l31 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 0 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {input n, one of 8} 430 40 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 600 -200 0 0 {name=M13 l=20n nfin=1}
C {lab_pin.sym} 620 -170 0 0 {name=l33 sig_type=std_logic lab=dinp}
C {lab_pin.sym} 580 -200 0 0 {name=l34 sig_type=std_logic lab=inp}
C {lab_pin.sym} 620 -230 0 0 {name=l35 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 -200 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {input p, one of 8} 630 -160 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 600 0 0 0 {name=M23 l=20n nfin=1}
C {lab_pin.sym} 620 30 0 0 {name=l37 sig_type=std_logic lab=dinn}
C {lab_pin.sym} 580 0 0 0 {name=l38 sig_type=std_logic lab=inn}
C {lab_pin.sym} 620 -30 0 0 {name=l39 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 0 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {input n, one of 8} 630 40 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 800 -200 0 0 {name=M14 l=20n nfin=1}
C {lab_pin.sym} 820 -170 0 0 {name=l41 sig_type=std_logic lab=dinp}
C {lab_pin.sym} 780 -200 0 0 {name=l42 sig_type=std_logic lab=inp}
C {lab_pin.sym} 820 -230 0 0 {name=l43 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 -200 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {input p, one of 8} 830 -160 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 800 0 0 0 {name=M24 l=20n nfin=1}
C {lab_pin.sym} 820 30 0 0 {name=l45 sig_type=std_logic lab=dinn}
C {lab_pin.sym} 780 0 0 0 {name=l46 sig_type=std_logic lab=inn}
C {lab_pin.sym} 820 -30 0 0 {name=l47 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 0 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {input n, one of 8} 830 40 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 1000 -200 0 0 {name=M15 l=20n nfin=1}
C {lab_pin.sym} 1020 -170 0 0 {name=l49 sig_type=std_logic lab=dinp}
C {lab_pin.sym} 980 -200 0 0 {name=l50 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1020 -230 0 0 {name=l51 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1020 -200 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {input p, one of 8} 1030 -160 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 1000 0 0 0 {name=M25 l=20n nfin=1}
C {lab_pin.sym} 1020 30 0 0 {name=l53 sig_type=std_logic lab=dinn}
C {lab_pin.sym} 980 0 0 0 {name=l54 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1020 -30 0 0 {name=l55 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1020 0 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {input n, one of 8} 1030 40 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 1200 -200 0 0 {name=M16 l=20n nfin=1}
C {lab_pin.sym} 1220 -170 0 0 {name=l57 sig_type=std_logic lab=dinp}
C {lab_pin.sym} 1180 -200 0 0 {name=l58 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1220 -230 0 0 {name=l59 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1220 -200 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {input p, one of 8} 1230 -160 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 1200 0 0 0 {name=M26 l=20n nfin=1}
C {lab_pin.sym} 1220 30 0 0 {name=l61 sig_type=std_logic lab=dinn}
C {lab_pin.sym} 1180 0 0 0 {name=l62 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1220 -30 0 0 {name=l63 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1220 0 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {input n, one of 8} 1230 40 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 1400 -200 0 0 {name=M17 l=20n nfin=1}
C {lab_pin.sym} 1420 -170 0 0 {name=l65 sig_type=std_logic lab=dinp}
C {lab_pin.sym} 1380 -200 0 0 {name=l66 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1420 -230 0 0 {name=l67 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1420 -200 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {input p, one of 8} 1430 -160 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 1400 0 0 0 {name=M27 l=20n nfin=1}
C {lab_pin.sym} 1420 30 0 0 {name=l69 sig_type=std_logic lab=dinn}
C {lab_pin.sym} 1380 0 0 0 {name=l70 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1420 -30 0 0 {name=l71 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1420 0 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {input n, one of 8} 1430 40 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 0 200 0 0 {name=M30 l=20n nfin=1}
C {lab_pin.sym} 20 230 0 0 {name=l73 sig_type=std_logic lab=outm}
C {lab_pin.sym} -20 200 0 0 {name=l74 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 170 0 0 {name=l75 sig_type=std_logic lab=dinp}
C {lab_pin.sym} 20 200 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {4 x 1 fin: latch offset by count, light dinp load} 30 240 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 0 400 0 0 {name=M40 l=20n nfin=1}
C {lab_pin.sym} 20 430 0 0 {name=l77 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 400 0 0 {name=l78 sig_type=std_logic lab=outm}
C {lab_pin.sym} 20 370 0 0 {name=l79 sig_type=std_logic lab=dinn}
C {lab_pin.sym} 20 400 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {4 x 1 fin: latch offset by count, light dinp load} 30 440 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 200 200 0 0 {name=M31 l=20n nfin=1}
C {lab_pin.sym} 220 230 0 0 {name=l81 sig_type=std_logic lab=outm}
C {lab_pin.sym} 180 200 0 0 {name=l82 sig_type=std_logic lab=outp}
C {lab_pin.sym} 220 170 0 0 {name=l83 sig_type=std_logic lab=dinp}
C {lab_pin.sym} 220 200 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {latch p, one of 4} 230 240 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 200 400 0 0 {name=M41 l=20n nfin=1}
C {lab_pin.sym} 220 430 0 0 {name=l85 sig_type=std_logic lab=outp}
C {lab_pin.sym} 180 400 0 0 {name=l86 sig_type=std_logic lab=outm}
C {lab_pin.sym} 220 370 0 0 {name=l87 sig_type=std_logic lab=dinn}
C {lab_pin.sym} 220 400 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {latch p, one of 4} 230 440 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 400 200 0 0 {name=M32 l=20n nfin=1}
C {lab_pin.sym} 420 230 0 0 {name=l89 sig_type=std_logic lab=outm}
C {lab_pin.sym} 380 200 0 0 {name=l90 sig_type=std_logic lab=outp}
C {lab_pin.sym} 420 170 0 0 {name=l91 sig_type=std_logic lab=dinp}
C {lab_pin.sym} 420 200 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {latch p, one of 4} 430 240 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 400 400 0 0 {name=M42 l=20n nfin=1}
C {lab_pin.sym} 420 430 0 0 {name=l93 sig_type=std_logic lab=outp}
C {lab_pin.sym} 380 400 0 0 {name=l94 sig_type=std_logic lab=outm}
C {lab_pin.sym} 420 370 0 0 {name=l95 sig_type=std_logic lab=dinn}
C {lab_pin.sym} 420 400 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {latch p, one of 4} 430 440 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 600 200 0 0 {name=M33 l=20n nfin=1}
C {lab_pin.sym} 620 230 0 0 {name=l97 sig_type=std_logic lab=outm}
C {lab_pin.sym} 580 200 0 0 {name=l98 sig_type=std_logic lab=outp}
C {lab_pin.sym} 620 170 0 0 {name=l99 sig_type=std_logic lab=dinp}
C {lab_pin.sym} 620 200 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {latch p, one of 4} 630 240 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 600 400 0 0 {name=M43 l=20n nfin=1}
C {lab_pin.sym} 620 430 0 0 {name=l101 sig_type=std_logic lab=outp}
C {lab_pin.sym} 580 400 0 0 {name=l102 sig_type=std_logic lab=outm}
C {lab_pin.sym} 620 370 0 0 {name=l103 sig_type=std_logic lab=dinn}
C {lab_pin.sym} 620 400 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {latch p, one of 4} 630 440 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 0 600 0 0 {name=M50 l=20n nfin=1}
C {lab_pin.sym} 20 570 0 0 {name=l121 sig_type=std_logic lab=outm}
C {lab_pin.sym} -20 600 0 0 {name=l122 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 630 0 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l124 sig_type=std_logic lab=vss}
T {4 x 1 fin: regeneration, offset by count} 30 640 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 0 800 0 0 {name=M60 l=20n nfin=1}
C {lab_pin.sym} 20 770 0 0 {name=l125 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 800 0 0 {name=l126 sig_type=std_logic lab=outm}
C {lab_pin.sym} 20 830 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l128 sig_type=std_logic lab=vss}
T {4 x 1 fin: regeneration, offset by count} 30 840 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 200 600 0 0 {name=M51 l=20n nfin=1}
C {lab_pin.sym} 220 570 0 0 {name=l129 sig_type=std_logic lab=outm}
C {lab_pin.sym} 180 600 0 0 {name=l130 sig_type=std_logic lab=outp}
C {lab_pin.sym} 220 630 0 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=l132 sig_type=std_logic lab=vss}
T {latch n, one of 4} 230 640 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 200 800 0 0 {name=M61 l=20n nfin=1}
C {lab_pin.sym} 220 770 0 0 {name=l133 sig_type=std_logic lab=outp}
C {lab_pin.sym} 180 800 0 0 {name=l134 sig_type=std_logic lab=outm}
C {lab_pin.sym} 220 830 0 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 800 0 0 {name=l136 sig_type=std_logic lab=vss}
T {latch n, one of 4} 230 840 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 400 600 0 0 {name=M52 l=20n nfin=1}
C {lab_pin.sym} 420 570 0 0 {name=l137 sig_type=std_logic lab=outm}
C {lab_pin.sym} 380 600 0 0 {name=l138 sig_type=std_logic lab=outp}
C {lab_pin.sym} 420 630 0 0 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l140 sig_type=std_logic lab=vss}
T {latch n, one of 4} 430 640 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 400 800 0 0 {name=M62 l=20n nfin=1}
C {lab_pin.sym} 420 770 0 0 {name=l141 sig_type=std_logic lab=outp}
C {lab_pin.sym} 380 800 0 0 {name=l142 sig_type=std_logic lab=outm}
C {lab_pin.sym} 420 830 0 0 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 800 0 0 {name=l144 sig_type=std_logic lab=vss}
T {latch n, one of 4} 430 840 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 600 600 0 0 {name=M53 l=20n nfin=1}
C {lab_pin.sym} 620 570 0 0 {name=l145 sig_type=std_logic lab=outm}
C {lab_pin.sym} 580 600 0 0 {name=l146 sig_type=std_logic lab=outp}
C {lab_pin.sym} 620 630 0 0 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l148 sig_type=std_logic lab=vss}
T {latch n, one of 4} 630 640 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 600 800 0 0 {name=M63 l=20n nfin=1}
C {lab_pin.sym} 620 770 0 0 {name=l149 sig_type=std_logic lab=outp}
C {lab_pin.sym} 580 800 0 0 {name=l150 sig_type=std_logic lab=outm}
C {lab_pin.sym} 620 830 0 0 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 800 0 0 {name=l152 sig_type=std_logic lab=vss}
T {latch n, one of 4} 630 840 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 0 1000 0 0 {name=M70 l=20n nfin=1}
C {lab_pin.sym} 20 970 0 0 {name=l153 sig_type=std_logic lab=outm}
C {lab_pin.sym} -20 1000 0 0 {name=l154 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 1030 0 0 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l156 sig_type=std_logic lab=vss}
T {1 fin: reset within half a cycle, light clock load} 30 1040 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 200 1000 0 0 {name=M71 l=20n nfin=1}
C {lab_pin.sym} 220 970 0 0 {name=l157 sig_type=std_logic lab=outp}
C {lab_pin.sym} 180 1000 0 0 {name=l158 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 1030 0 0 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1000 0 0 {name=l160 sig_type=std_logic lab=vss}
T {1 fin: reset within half a cycle, light clock load} 230 1040 0 0 0.2 0.2 {}
C {NOR2xp33.sym} -200 600 0 0 {name=x2}
C {lab_pin.sym} -200 700 0 0 {name=l169 sig_type=std_logic lab=vss}
C {lab_pin.sym} -200 560 0 0 {name=l170 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -260 620 0 0 {name=l171 sig_type=std_logic lab=outm}
C {lab_pin.sym} -260 640 0 0 {name=l172 sig_type=std_logic lab=qb}
C {lab_pin.sym} -140 620 0 0 {name=l173 sig_type=std_logic lab=q}
T {SR latch holds q for the cycle} -170 640 0 0 0.2 0.2 {}
C {NOR2xp33.sym} -200 800 0 0 {name=x3}
C {lab_pin.sym} -200 900 0 0 {name=l174 sig_type=std_logic lab=vss}
C {lab_pin.sym} -200 760 0 0 {name=l175 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -260 820 0 0 {name=l176 sig_type=std_logic lab=outp}
C {lab_pin.sym} -260 840 0 0 {name=l177 sig_type=std_logic lab=q}
C {lab_pin.sym} -140 820 0 0 {name=l178 sig_type=std_logic lab=qb}
T {SR latch holds qb for the cycle} -170 840 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 400 1000 0 0 {name=M72 l=20n nfin=1}
C {lab_pin.sym} 420 970 0 0 {name=l161 sig_type=std_logic lab=dinp}
C {lab_pin.sym} 380 1000 0 0 {name=l162 sig_type=std_logic lab=clk}
C {lab_pin.sym} 420 1030 0 0 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1000 0 0 {name=l164 sig_type=std_logic lab=vss}
T {1 fin: reset within half a cycle, light clock load} 430 1040 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 600 1000 0 0 {name=M73 l=20n nfin=1}
C {lab_pin.sym} 620 970 0 0 {name=l165 sig_type=std_logic lab=dinn}
C {lab_pin.sym} 580 1000 0 0 {name=l166 sig_type=std_logic lab=clk}
C {lab_pin.sym} 620 1030 0 0 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1000 0 0 {name=l168 sig_type=std_logic lab=vss}
T {1 fin: reset within half a cycle, light clock load} 630 1040 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 800 1000 0 0 {name=M74 l=20n nfin=2}
C {lab_pin.sym} 820 970 0 0 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 1000 0 0 {name=l180 sig_type=std_logic lab=clk}
C {lab_pin.sym} 820 1030 0 0 {name=l181 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 1000 0 0 {name=l182 sig_type=std_logic lab=vss}
T {2 fins, follower from vdd: holds the tail near clk less a threshold in reset, where it sank to 0.1 V, so the pair conducts as soon as clk falls (decision 0.9 ps sooner at tt and 1.4 ps at ss, doubled wire)} 830 1040 0 0 0.2 0.2 {}
