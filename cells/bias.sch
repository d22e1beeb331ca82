v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {beta multiplier with start-up, filtered and precharged vbpf and vbn, and enable} 0 -200 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 320 30 0 0 {name=l5 sig_type=std_logic lab=vbn_core}
C {lab_pin.sym} 280 0 2 0 {name=l6 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {unit pmos mirror into the vbn diode} 360 20 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 300 200 0 0 {name=M3 l=40n nfin=2}
C {lab_pin.sym} 320 170 0 0 {name=l9 sig_type=std_logic lab=vbn_core}
C {lab_pin.sym} 280 200 2 0 {name=l10 sig_type=std_logic lab=vbn_core}
C {lab_pin.sym} 320 230 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=l12 sig_type=std_logic lab=vss}
T {unit nmos at 10 uA defines vbn} 360 220 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 0 200 0 0 {name=M4 l=40n nfin=2}
C {lab_pin.sym} 20 170 0 0 {name=l13 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 200 2 0 {name=l14 sig_type=std_logic lab=vbn_core}
C {lab_pin.sym} 20 230 0 0 {name=l15 sig_type=std_logic lab=rsrc}
C {lab_pin.sym} 20 200 0 0 {name=l16 sig_type=std_logic lab=vss}
T {4 units in parallel: density ratio 4} 60 220 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 0 320 0 0 {name=M5 l=40n nfin=2}
C {lab_pin.sym} 20 290 0 0 {name=l17 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 320 2 0 {name=l18 sig_type=std_logic lab=vbn_core}
C {lab_pin.sym} 20 350 0 0 {name=l19 sig_type=std_logic lab=rsrc}
C {lab_pin.sym} 20 320 0 0 {name=l20 sig_type=std_logic lab=vss}
T {4 units in parallel: density ratio 4} 60 340 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 0 440 0 0 {name=M6 l=40n nfin=2}
C {lab_pin.sym} 20 410 0 0 {name=l21 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 440 2 0 {name=l22 sig_type=std_logic lab=vbn_core}
C {lab_pin.sym} 20 470 0 0 {name=l23 sig_type=std_logic lab=rsrc}
C {lab_pin.sym} 20 440 0 0 {name=l24 sig_type=std_logic lab=vss}
T {4 units in parallel: density ratio 4} 60 460 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 0 560 0 0 {name=M7 l=40n nfin=2}
C {lab_pin.sym} 20 530 0 0 {name=l25 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 560 2 0 {name=l26 sig_type=std_logic lab=vbn_core}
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
C {lab_pin.sym} 680 200 2 0 {name=l36 sig_type=std_logic lab=vbn_core}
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
C {pfet_lvt.sym} 1400 0 0 0 {name=M12 l=20n nfin=2}
C {lab_pin.sym} 1420 30 0 0 {name=l47 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1380 0 2 0 {name=l48 sig_type=std_logic lab=en}
C {lab_pin.sym} 1420 -30 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l50 sig_type=std_logic lab=vdd}
T {disable: vbp to vdd, 2 fins to lift vbpf in time} 1460 20 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 1700 0 0 0 {name=M13 l=20n nfin=4}
C {lab_pin.sym} 1720 30 0 0 {name=l51 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 1680 0 2 0 {name=l52 sig_type=std_logic lab=en}
C {lab_pin.sym} 1720 -30 0 0 {name=l53 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1720 0 0 0 {name=l54 sig_type=std_logic lab=vdd}
T {disable: vbpf to vbp, which M12 pulls to vdd. From vdd it leaked 10 nA into vbpf at ss while off. 4 fins for the 7 pF of C1.} 1760 20 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 1400 200 0 0 {name=M14 l=20n nfin=1}
C {lab_pin.sym} 1420 170 0 0 {name=l55 sig_type=std_logic lab=vbn_core}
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
T {vbpf filter and its precharge} 2800 -120 0 0 0.3 0.3 {}
T {vbpf filter and its precharge} 2800 -120 0 0 0.3 0.3 {}
C {res.sym} 2800 0 0 0 {name=R2 value=400k}
C {lab_pin.sym} 2800 -30 0 0 {name=l201 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2800 30 0 0 {name=l202 sig_type=std_logic lab=vbpf}
T {with C1: pole near 60 kHz, resistor noise on the ring under 0.3 ps at every corner} 2860 20 0 0 0.2 0.2 {}
C {cap.sym} 2800 200 0 0 {name=C1 value=7p}
C {lab_pin.sym} 2800 170 0 0 {name=l203 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2800 230 0 0 {name=l204 sig_type=std_logic lab=vbpf}
T {to vdd so vbpf follows the pmos sources; noise falls as 1/(C sqrt R)} 2860 220 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 3100 0 0 0 {name=M25 l=40n nfin=48}
C {lab_pin.sym} 3120 -30 0 0 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3080 0 2 0 {name=l206 sig_type=std_logic lab=vbp_copy}
C {lab_pin.sym} 3120 30 0 0 {name=l207 sig_type=std_logic lab=vbp_copy}
C {lab_pin.sym} 3120 0 0 0 {name=l208 sig_type=std_logic lab=vdd}
T {copy of M1 at 24 times its current, precharges C1} 3160 20 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 3100 200 0 0 {name=M26 l=40n nfin=192}
C {lab_pin.sym} 3120 170 0 0 {name=l209 sig_type=std_logic lab=vbp_copy}
C {lab_pin.sym} 3080 200 2 0 {name=l210 sig_type=std_logic lab=gate_copy}
C {lab_pin.sym} 3120 230 0 0 {name=l211 sig_type=std_logic lab=src_copy}
C {lab_pin.sym} 3120 200 0 0 {name=l212 sig_type=std_logic lab=vss}
T {copy of M4 to M7 at 24 times, same density as the core} 3160 220 0 0 0.2 0.2 {}
C {res.sym} 3100 400 0 0 {name=R4 value=312.5}
C {lab_pin.sym} 3100 370 0 0 {name=l213 sig_type=std_logic lab=src_copy}
C {lab_pin.sym} 3100 430 0 0 {name=l214 sig_type=std_logic lab=vss}
T {R1 over 24} 3160 420 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 3400 0 0 0 {name=M27 l=20n nfin=1}
C {lab_pin.sym} 3420 -30 0 0 {name=l215 sig_type=std_logic lab=vbn_core}
C {lab_pin.sym} 3380 0 2 0 {name=l216 sig_type=std_logic lab=settle}
C {lab_pin.sym} 3420 30 0 0 {name=l217 sig_type=std_logic lab=gate_copy}
C {lab_pin.sym} 3420 0 0 0 {name=l218 sig_type=std_logic lab=vss}
T {copy runs only while settle is high} 3460 20 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 3400 200 0 0 {name=M28 l=20n nfin=1}
C {lab_pin.sym} 3420 170 0 0 {name=l219 sig_type=std_logic lab=gate_copy}
C {lab_pin.sym} 3380 200 2 0 {name=l220 sig_type=std_logic lab=settleb}
C {lab_pin.sym} 3420 230 0 0 {name=l221 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3420 200 0 0 {name=l222 sig_type=std_logic lab=vss}
T {copy off after the settle} 3460 220 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 3700 0 0 0 {name=M19 l=20n nfin=24}
C {lab_pin.sym} 3720 -30 0 0 {name=l223 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 3680 0 2 0 {name=l224 sig_type=std_logic lab=settle}
C {lab_pin.sym} 3720 30 0 0 {name=l225 sig_type=std_logic lab=mid_f}
C {lab_pin.sym} 3720 0 0 0 {name=l226 sig_type=std_logic lab=vss}
T {24 fins: C1 follows the copy within a few ns} 3760 20 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 3700 200 0 0 {name=M20 l=20n nfin=24}
C {lab_pin.sym} 3720 170 0 0 {name=l227 sig_type=std_logic lab=mid_f}
C {lab_pin.sym} 3680 200 2 0 {name=l228 sig_type=std_logic lab=settleb}
C {lab_pin.sym} 3720 230 0 0 {name=l229 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 3720 200 0 0 {name=l230 sig_type=std_logic lab=vdd}
T {24 fins: conducts while vbpf is high} 3760 220 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 4000 0 0 0 {name=M21 l=20n nfin=32}
C {lab_pin.sym} 4020 -30 0 0 {name=l231 sig_type=std_logic lab=mid_f}
C {lab_pin.sym} 3980 0 2 0 {name=l232 sig_type=std_logic lab=settle}
C {lab_pin.sym} 4020 30 0 0 {name=l233 sig_type=std_logic lab=vbp_copy}
C {lab_pin.sym} 4020 0 0 0 {name=l234 sig_type=std_logic lab=vss}
T {second switch of the tee, nmos alone: off with its gate below its source, so it leaks nothing from the idle copy near vdd into the core} 4060 20 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 4300 0 0 0 {name=M23 l=20n nfin=1}
C {lab_pin.sym} 4320 -30 0 0 {name=l235 sig_type=std_logic lab=mid_f}
C {lab_pin.sym} 4280 0 2 0 {name=l236 sig_type=std_logic lab=settleb}
C {lab_pin.sym} 4320 30 0 0 {name=l237 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 4320 0 0 0 {name=l238 sig_type=std_logic lab=vss}
T {holds the tee at vbp after the settle, so M19 and M20 see only the filter drop} 4360 20 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 4300 200 0 0 {name=M24 l=20n nfin=1}
C {lab_pin.sym} 4320 170 0 0 {name=l239 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 4280 200 2 0 {name=l240 sig_type=std_logic lab=settle}
C {lab_pin.sym} 4320 230 0 0 {name=l241 sig_type=std_logic lab=mid_f}
C {lab_pin.sym} 4320 200 0 0 {name=l242 sig_type=std_logic lab=vdd}
T {holds the tee at vbp after the settle} 4360 220 0 0 0.2 0.2 {}
T {vbn filter and its precharge, for the pump and its reference} 2800 680 0 0 0.3 0.3 {}
C {res.sym} 2800 800 0 0 {name=R3 value=400k}
C {lab_pin.sym} 2800 770 0 0 {name=l243 sig_type=std_logic lab=vbn_core}
C {lab_pin.sym} 2800 830 0 0 {name=l244 sig_type=std_logic lab=vbn}
T {with C2: pole near 130 kHz} 2860 820 0 0 0.2 0.2 {}
C {cap.sym} 2800 1000 0 0 {name=C2 value=3p}
C {lab_pin.sym} 2800 970 0 0 {name=l245 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2800 1030 0 0 {name=l246 sig_type=std_logic lab=vss}
T {to vss so vbn follows the nmos sinks} 2860 1020 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 3100 800 0 0 {name=M30 l=40n nfin=32}
C {lab_pin.sym} 3120 770 0 0 {name=l247 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3080 800 2 0 {name=l248 sig_type=std_logic lab=gate_copy_p}
C {lab_pin.sym} 3120 830 0 0 {name=l249 sig_type=std_logic lab=vbn_copy}
C {lab_pin.sym} 3120 800 0 0 {name=l250 sig_type=std_logic lab=vdd}
T {copy of M2 at 16 times its current, precharges C2} 3160 820 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 3100 1000 0 0 {name=M31 l=40n nfin=32}
C {lab_pin.sym} 3120 970 0 0 {name=l251 sig_type=std_logic lab=vbn_copy}
C {lab_pin.sym} 3080 1000 2 0 {name=l252 sig_type=std_logic lab=vbn_copy}
C {lab_pin.sym} 3120 1030 0 0 {name=l253 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3120 1000 0 0 {name=l254 sig_type=std_logic lab=vss}
T {copy of M3 at 16 times} 3160 1020 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 3400 800 0 0 {name=M32 l=20n nfin=1}
C {lab_pin.sym} 3420 770 0 0 {name=l255 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 3380 800 2 0 {name=l256 sig_type=std_logic lab=settle}
C {lab_pin.sym} 3420 830 0 0 {name=l257 sig_type=std_logic lab=gate_copy_p}
C {lab_pin.sym} 3420 800 0 0 {name=l258 sig_type=std_logic lab=vss}
T {copy runs only while settle is high} 3460 820 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 3400 1000 0 0 {name=M33 l=20n nfin=1}
C {lab_pin.sym} 3420 970 0 0 {name=l259 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3380 1000 2 0 {name=l260 sig_type=std_logic lab=settle}
C {lab_pin.sym} 3420 1030 0 0 {name=l261 sig_type=std_logic lab=gate_copy_p}
C {lab_pin.sym} 3420 1000 0 0 {name=l262 sig_type=std_logic lab=vdd}
T {copy off after the settle} 3460 1020 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 3700 800 0 0 {name=M34 l=20n nfin=24}
C {lab_pin.sym} 3720 770 0 0 {name=l263 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3680 800 2 0 {name=l264 sig_type=std_logic lab=settle}
C {lab_pin.sym} 3720 830 0 0 {name=l265 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 3720 800 0 0 {name=l266 sig_type=std_logic lab=vss}
T {24 fins: C2 follows the copy within a few ns} 3760 820 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 3700 1000 0 0 {name=M35 l=20n nfin=24}
C {lab_pin.sym} 3720 970 0 0 {name=l267 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 3680 1000 2 0 {name=l268 sig_type=std_logic lab=settleb}
C {lab_pin.sym} 3720 1030 0 0 {name=l269 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3720 1000 0 0 {name=l270 sig_type=std_logic lab=vdd}
T {24 fins, with M34} 3760 1020 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 4000 1000 0 0 {name=M37 l=20n nfin=32}
C {lab_pin.sym} 4020 970 0 0 {name=l271 sig_type=std_logic lab=vbn_copy}
C {lab_pin.sym} 3980 1000 2 0 {name=l272 sig_type=std_logic lab=settleb}
C {lab_pin.sym} 4020 1030 0 0 {name=l273 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 4020 1000 0 0 {name=l274 sig_type=std_logic lab=vdd}
T {second switch of the tee, pmos alone: off with its gate above its source, so it leaks nothing from the core into the idle copy near vss} 4060 1020 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 4300 800 0 0 {name=M38 l=20n nfin=1}
C {lab_pin.sym} 4320 770 0 0 {name=l275 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 4280 800 2 0 {name=l276 sig_type=std_logic lab=settleb}
C {lab_pin.sym} 4320 830 0 0 {name=l277 sig_type=std_logic lab=vbn_core}
C {lab_pin.sym} 4320 800 0 0 {name=l278 sig_type=std_logic lab=vss}
T {holds the tee at vbn_core after the settle} 4360 820 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 4300 1000 0 0 {name=M39 l=20n nfin=1}
C {lab_pin.sym} 4320 970 0 0 {name=l279 sig_type=std_logic lab=vbn_core}
C {lab_pin.sym} 4280 1000 2 0 {name=l280 sig_type=std_logic lab=settle}
C {lab_pin.sym} 4320 1030 0 0 {name=l281 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 4320 1000 0 0 {name=l282 sig_type=std_logic lab=vdd}
T {holds the tee at vbn_core after the settle} 4360 1020 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 4600 800 0 0 {name=M29 l=20n nfin=2}
C {lab_pin.sym} 4620 770 0 0 {name=l283 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 4580 800 2 0 {name=l284 sig_type=std_logic lab=enb}
C {lab_pin.sym} 4620 830 0 0 {name=l285 sig_type=std_logic lab=vbn_core}
C {lab_pin.sym} 4620 800 0 0 {name=l286 sig_type=std_logic lab=vss}
T {disable: vbn to vbn_core, which M14 pulls to vss} 4660 820 0 0 0.2 0.2 {}
