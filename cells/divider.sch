v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -520 0 0 {name=p3 lab=ck0}
C {ipin.sym} -600 -480 0 0 {name=p4 lab=ck180}
C {ipin.sym} -600 -440 0 0 {name=p5 lab=ratio0}
C {ipin.sym} -600 -400 0 0 {name=p6 lab=ratio1}
C {ipin.sym} -600 -360 0 0 {name=p7 lab=en}
C {opin.sym} -600 -320 0 0 {name=p8 lab=div_out}
C {opin.sym} -600 -280 0 0 {name=p9 lab=win}
C {opin.sym} -600 -240 0 0 {name=p10 lab=winb}
T {TSPC Johnson counter, 5 stages, feedback picked by ratio} -600 -700 0 0 0.4 0.4 {}
T {restore at the crossing of ck0 and ck180: o0 rises with ck0} 0 -1130 0 0 0.3 0.3 {}
C {pfet_lvt.sym} 0 -1100 0 0 {name=M1 l=20n nfin=4}
C {lab_pin.sym} 20 -1070 0 0 {name=l2001 sig_type=std_logic lab=t0}
C {lab_pin.sym} -20 -1100 0 0 {name=l2002 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -1130 0 0 {name=l2003 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -1100 0 0 {name=l2004 sig_type=std_logic lab=vdd}
T {4 fins, gate on vss: tail current sets the slew of the output} 30 -1055 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 260 -1100 0 0 {name=M2 l=20n nfin=2}
C {lab_pin.sym} 280 -1070 0 0 {name=l2005 sig_type=std_logic lab=n0}
C {lab_pin.sym} 240 -1100 0 0 {name=l2006 sig_type=std_logic lab=ck0}
C {lab_pin.sym} 280 -1130 0 0 {name=l2007 sig_type=std_logic lab=t0}
C {lab_pin.sym} 280 -1100 0 0 {name=l2008 sig_type=std_logic lab=vdd}
T {2 fins: PMOS pair suits the ring's low common mode} 290 -1055 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 520 -1100 0 0 {name=M96 l=20n nfin=2}
C {lab_pin.sym} 540 -1070 0 0 {name=l2009 sig_type=std_logic lab=o0}
C {lab_pin.sym} 500 -1100 0 0 {name=l2010 sig_type=std_logic lab=ck180}
C {lab_pin.sym} 540 -1130 0 0 {name=l2011 sig_type=std_logic lab=t0}
C {lab_pin.sym} 540 -1100 0 0 {name=l2012 sig_type=std_logic lab=vdd}
T {2 fins: as the other half, so ck0 and ck180 load alike} 550 -1055 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 780 -1100 0 0 {name=M97 l=20n nfin=1}
C {lab_pin.sym} 800 -1130 0 0 {name=l2013 sig_type=std_logic lab=n0}
C {lab_pin.sym} 760 -1100 0 0 {name=l2014 sig_type=std_logic lab=n0}
C {lab_pin.sym} 800 -1070 0 0 {name=l2015 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 -1100 0 0 {name=l2016 sig_type=std_logic lab=vss}
T {1 fin: mirror diode} 810 -1055 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 1040 -1100 0 0 {name=M98 l=20n nfin=1}
C {lab_pin.sym} 1060 -1130 0 0 {name=l2017 sig_type=std_logic lab=o0}
C {lab_pin.sym} 1020 -1100 0 0 {name=l2018 sig_type=std_logic lab=n0}
C {lab_pin.sym} 1060 -1070 0 0 {name=l2019 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 -1100 0 0 {name=l2020 sig_type=std_logic lab=vss}
T {1 fin: mirror, output swings near rail to rail} 1070 -1055 0 0 0.2 0.2 {}
T {restore and clock driver} 0 -910 0 0 0.3 0.3 {}
C {pfet_lvt.sym} 0 -880 0 0 {name=M3 l=20n nfin=1}
C {lab_pin.sym} 20 -850 0 0 {name=l2021 sig_type=std_logic lab=r0b}
C {lab_pin.sym} -20 -880 0 0 {name=l2022 sig_type=std_logic lab=o0}
C {lab_pin.sym} 20 -910 0 0 {name=l2023 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -880 0 0 {name=l2024 sig_type=std_logic lab=vdd}
T {1 fin: sharpens o0 into the clock driver} 30 -835 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 260 -880 0 0 {name=M4 l=20n nfin=1}
C {lab_pin.sym} 280 -910 0 0 {name=l2025 sig_type=std_logic lab=r0b}
C {lab_pin.sym} 240 -880 0 0 {name=l2026 sig_type=std_logic lab=o0}
C {lab_pin.sym} 280 -850 0 0 {name=l2027 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 -880 0 0 {name=l2028 sig_type=std_logic lab=vss}
T {1 fin: sharpens o0 into the clock driver} 290 -835 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 520 -880 0 0 {name=M99 l=20n nfin=6}
C {lab_pin.sym} 540 -850 0 0 {name=l2029 sig_type=std_logic lab=clk0}
C {lab_pin.sym} 500 -880 0 0 {name=l2030 sig_type=std_logic lab=r0b}
C {lab_pin.sym} 540 -910 0 0 {name=l2031 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 -880 0 0 {name=l2032 sig_type=std_logic lab=vdd}
T {6 fins: clock of the TSPC flops} 550 -835 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 780 -880 0 0 {name=M100 l=20n nfin=6}
C {lab_pin.sym} 800 -910 0 0 {name=l2033 sig_type=std_logic lab=clk0}
C {lab_pin.sym} 760 -880 0 0 {name=l2034 sig_type=std_logic lab=r0b}
C {lab_pin.sym} 800 -850 0 0 {name=l2035 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 -880 0 0 {name=l2036 sig_type=std_logic lab=vss}
T {6 fins: clock of the TSPC flops} 810 -835 0 0 0.2 0.2 {}
T {restore at the crossing, mirrored: o180 rises with ck180} 0 -690 0 0 0.3 0.3 {}
C {pfet_lvt.sym} 0 -660 0 0 {name=M5 l=20n nfin=4}
C {lab_pin.sym} 20 -630 0 0 {name=l2037 sig_type=std_logic lab=t180}
C {lab_pin.sym} -20 -660 0 0 {name=l2038 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -690 0 0 {name=l2039 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -660 0 0 {name=l2040 sig_type=std_logic lab=vdd}
T {4 fins, gate on vss: tail current sets the slew of the output} 30 -615 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 260 -660 0 0 {name=M6 l=20n nfin=2}
C {lab_pin.sym} 280 -630 0 0 {name=l2041 sig_type=std_logic lab=n180}
C {lab_pin.sym} 240 -660 0 0 {name=l2042 sig_type=std_logic lab=ck180}
C {lab_pin.sym} 280 -690 0 0 {name=l2043 sig_type=std_logic lab=t180}
C {lab_pin.sym} 280 -660 0 0 {name=l2044 sig_type=std_logic lab=vdd}
T {2 fins: PMOS pair suits the ring's low common mode} 290 -615 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 520 -660 0 0 {name=M101 l=20n nfin=2}
C {lab_pin.sym} 540 -630 0 0 {name=l2045 sig_type=std_logic lab=o180}
C {lab_pin.sym} 500 -660 0 0 {name=l2046 sig_type=std_logic lab=ck0}
C {lab_pin.sym} 540 -690 0 0 {name=l2047 sig_type=std_logic lab=t180}
C {lab_pin.sym} 540 -660 0 0 {name=l2048 sig_type=std_logic lab=vdd}
T {2 fins: as the other half, so ck0 and ck180 load alike} 550 -615 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 780 -660 0 0 {name=M102 l=20n nfin=1}
C {lab_pin.sym} 800 -690 0 0 {name=l2049 sig_type=std_logic lab=n180}
C {lab_pin.sym} 760 -660 0 0 {name=l2050 sig_type=std_logic lab=n180}
C {lab_pin.sym} 800 -630 0 0 {name=l2051 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 -660 0 0 {name=l2052 sig_type=std_logic lab=vss}
T {1 fin: mirror diode} 810 -615 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 1040 -660 0 0 {name=M103 l=20n nfin=1}
C {lab_pin.sym} 1060 -690 0 0 {name=l2053 sig_type=std_logic lab=o180}
C {lab_pin.sym} 1020 -660 0 0 {name=l2054 sig_type=std_logic lab=n180}
C {lab_pin.sym} 1060 -630 0 0 {name=l2055 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 -660 0 0 {name=l2056 sig_type=std_logic lab=vss}
T {1 fin: mirror, output swings near rail to rail} 1070 -615 0 0 0.2 0.2 {}
T {restore and clock driver} 0 -470 0 0 0.3 0.3 {}
C {pfet_lvt.sym} 0 -440 0 0 {name=M7 l=20n nfin=2}
C {lab_pin.sym} 20 -410 0 0 {name=l2057 sig_type=std_logic lab=r180b}
C {lab_pin.sym} -20 -440 0 0 {name=l2058 sig_type=std_logic lab=o180}
C {lab_pin.sym} 20 -470 0 0 {name=l2059 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -440 0 0 {name=l2060 sig_type=std_logic lab=vdd}
T {2 fins: sharpens o180, 2 ps off the window delay at ss} 30 -395 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 260 -440 0 0 {name=M8 l=20n nfin=2}
C {lab_pin.sym} 280 -470 0 0 {name=l2061 sig_type=std_logic lab=r180b}
C {lab_pin.sym} 240 -440 0 0 {name=l2062 sig_type=std_logic lab=o180}
C {lab_pin.sym} 280 -410 0 0 {name=l2063 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 -440 0 0 {name=l2064 sig_type=std_logic lab=vss}
T {2 fins: sharpens o180, 2 ps off the window delay at ss} 290 -395 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 520 -440 0 0 {name=M104 l=20n nfin=3}
C {lab_pin.sym} 540 -410 0 0 {name=l2065 sig_type=std_logic lab=clk180}
C {lab_pin.sym} 500 -440 0 0 {name=l2066 sig_type=std_logic lab=r180b}
C {lab_pin.sym} 540 -470 0 0 {name=l2067 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 -440 0 0 {name=l2068 sig_type=std_logic lab=vdd}
T {3 fins: only the window flop} 550 -395 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 780 -440 0 0 {name=M105 l=20n nfin=3}
C {lab_pin.sym} 800 -470 0 0 {name=l2069 sig_type=std_logic lab=clk180}
C {lab_pin.sym} 760 -440 0 0 {name=l2070 sig_type=std_logic lab=r180b}
C {lab_pin.sym} 800 -410 0 0 {name=l2071 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 -440 0 0 {name=l2072 sig_type=std_logic lab=vss}
T {3 fins: only the window flop} 810 -395 0 0 0.2 0.2 {}
T {count stage 1} 0 410 0 0 0.3 0.3 {}
C {pfet_lvt.sym} 0 440 0 0 {name=M9 l=20n nfin=1}
C {lab_pin.sym} 20 470 0 0 {name=l33 sig_type=std_logic lab=f1x}
C {lab_pin.sym} -20 440 0 0 {name=l34 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 410 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 440 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {1 fin: minimum, stage 1} 30 485 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 260 440 0 0 {name=M10 l=20n nfin=1}
C {lab_pin.sym} 280 470 0 0 {name=l37 sig_type=std_logic lab=f1a}
C {lab_pin.sym} 240 440 0 0 {name=l38 sig_type=std_logic lab=clk0}
C {lab_pin.sym} 280 410 0 0 {name=l39 sig_type=std_logic lab=f1x}
C {lab_pin.sym} 280 440 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {1 fin: minimum, stage 1} 290 485 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 520 440 0 0 {name=M11 l=20n nfin=1}
C {lab_pin.sym} 540 410 0 0 {name=l41 sig_type=std_logic lab=f1a}
C {lab_pin.sym} 500 440 0 0 {name=l42 sig_type=std_logic lab=d1}
C {lab_pin.sym} 540 470 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 440 0 0 {name=l44 sig_type=std_logic lab=vss}
T {1 fin: minimum, stage 1} 550 485 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 780 440 0 0 {name=M12 l=20n nfin=1}
C {lab_pin.sym} 800 470 0 0 {name=l45 sig_type=std_logic lab=f1b}
C {lab_pin.sym} 760 440 0 0 {name=l46 sig_type=std_logic lab=clk0}
C {lab_pin.sym} 800 410 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 440 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {1 fin: precharge} 810 485 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 1040 440 0 0 {name=M13 l=20n nfin=1}
C {lab_pin.sym} 1060 410 0 0 {name=l49 sig_type=std_logic lab=f1b}
C {lab_pin.sym} 1020 440 0 0 {name=l50 sig_type=std_logic lab=f1a}
C {lab_pin.sym} 1060 470 0 0 {name=l51 sig_type=std_logic lab=f1y}
C {lab_pin.sym} 1060 440 0 0 {name=l52 sig_type=std_logic lab=vss}
T {1 fin: stage 2 stack} 1070 485 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 1300 440 0 0 {name=M14 l=20n nfin=1}
C {lab_pin.sym} 1320 410 0 0 {name=l53 sig_type=std_logic lab=f1y}
C {lab_pin.sym} 1280 440 0 0 {name=l54 sig_type=std_logic lab=clk0}
C {lab_pin.sym} 1320 470 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 440 0 0 {name=l56 sig_type=std_logic lab=vss}
T {1 fin: stage 2 stack} 1330 485 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 0 660 0 0 {name=M15 l=20n nfin=1}
C {lab_pin.sym} 20 690 0 0 {name=l57 sig_type=std_logic lab=qn1}
C {lab_pin.sym} -20 660 0 0 {name=l58 sig_type=std_logic lab=f1b}
C {lab_pin.sym} 20 630 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 660 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {1 fin: output pull-up} 30 705 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 260 660 0 0 {name=M16 l=20n nfin=2}
C {lab_pin.sym} 280 630 0 0 {name=l61 sig_type=std_logic lab=qn1}
C {lab_pin.sym} 240 660 0 0 {name=l62 sig_type=std_logic lab=clk0}
C {lab_pin.sym} 280 690 0 0 {name=l63 sig_type=std_logic lab=f1z}
C {lab_pin.sym} 280 660 0 0 {name=l64 sig_type=std_logic lab=vss}
T {2 fins: 3-high stack sets clk to q} 290 705 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 520 660 0 0 {name=M17 l=20n nfin=2}
C {lab_pin.sym} 540 630 0 0 {name=l65 sig_type=std_logic lab=f1z}
C {lab_pin.sym} 500 660 0 0 {name=l66 sig_type=std_logic lab=f1b}
C {lab_pin.sym} 540 690 0 0 {name=l67 sig_type=std_logic lab=f1w}
C {lab_pin.sym} 540 660 0 0 {name=l68 sig_type=std_logic lab=vss}
T {2 fins: 3-high stack sets clk to q} 550 705 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 780 660 0 0 {name=M18 l=20n nfin=2}
C {lab_pin.sym} 800 630 0 0 {name=l69 sig_type=std_logic lab=f1w}
C {lab_pin.sym} 760 660 0 0 {name=l70 sig_type=std_logic lab=en}
C {lab_pin.sym} 800 690 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 660 0 0 {name=l72 sig_type=std_logic lab=vss}
T {2 fins: reset gate in the stack} 810 705 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 1040 660 0 0 {name=M19 l=20n nfin=1}
C {lab_pin.sym} 1060 690 0 0 {name=l73 sig_type=std_logic lab=qn1}
C {lab_pin.sym} 1020 660 0 0 {name=l74 sig_type=std_logic lab=en}
C {lab_pin.sym} 1060 630 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 660 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {1 fin: reset pull-up, off in use} 1070 705 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 1300 660 0 0 {name=M20 l=20n nfin=1}
C {lab_pin.sym} 1320 690 0 0 {name=l77 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1280 660 0 0 {name=l78 sig_type=std_logic lab=qn1}
C {lab_pin.sym} 1320 630 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 660 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {1 fin: count output} 1330 705 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 0 880 0 0 {name=M21 l=20n nfin=1}
C {lab_pin.sym} 20 850 0 0 {name=l81 sig_type=std_logic lab=q1}
C {lab_pin.sym} -20 880 0 0 {name=l82 sig_type=std_logic lab=qn1}
C {lab_pin.sym} 20 910 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 880 0 0 {name=l84 sig_type=std_logic lab=vss}
T {1 fin: count output} 30 925 0 0 0.2 0.2 {}
T {count stage 2} 0 1070 0 0 0.3 0.3 {}
C {pfet_lvt.sym} 0 1100 0 0 {name=M22 l=20n nfin=1}
C {lab_pin.sym} 20 1130 0 0 {name=l85 sig_type=std_logic lab=f2x}
C {lab_pin.sym} -20 1100 0 0 {name=l86 sig_type=std_logic lab=q1}
C {lab_pin.sym} 20 1070 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1100 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {1 fin: minimum, stage 1} 30 1145 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 260 1100 0 0 {name=M23 l=20n nfin=1}
C {lab_pin.sym} 280 1130 0 0 {name=l89 sig_type=std_logic lab=f2a}
C {lab_pin.sym} 240 1100 0 0 {name=l90 sig_type=std_logic lab=clk0}
C {lab_pin.sym} 280 1070 0 0 {name=l91 sig_type=std_logic lab=f2x}
C {lab_pin.sym} 280 1100 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {1 fin: minimum, stage 1} 290 1145 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 520 1100 0 0 {name=M24 l=20n nfin=1}
C {lab_pin.sym} 540 1070 0 0 {name=l93 sig_type=std_logic lab=f2a}
C {lab_pin.sym} 500 1100 0 0 {name=l94 sig_type=std_logic lab=q1}
C {lab_pin.sym} 540 1130 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1100 0 0 {name=l96 sig_type=std_logic lab=vss}
T {1 fin: minimum, stage 1} 550 1145 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 780 1100 0 0 {name=M25 l=20n nfin=1}
C {lab_pin.sym} 800 1130 0 0 {name=l97 sig_type=std_logic lab=f2b}
C {lab_pin.sym} 760 1100 0 0 {name=l98 sig_type=std_logic lab=clk0}
C {lab_pin.sym} 800 1070 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 1100 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {1 fin: precharge} 810 1145 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 1040 1100 0 0 {name=M26 l=20n nfin=1}
C {lab_pin.sym} 1060 1070 0 0 {name=l101 sig_type=std_logic lab=f2b}
C {lab_pin.sym} 1020 1100 0 0 {name=l102 sig_type=std_logic lab=f2a}
C {lab_pin.sym} 1060 1130 0 0 {name=l103 sig_type=std_logic lab=f2y}
C {lab_pin.sym} 1060 1100 0 0 {name=l104 sig_type=std_logic lab=vss}
T {1 fin: stage 2 stack} 1070 1145 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 1300 1100 0 0 {name=M27 l=20n nfin=1}
C {lab_pin.sym} 1320 1070 0 0 {name=l105 sig_type=std_logic lab=f2y}
C {lab_pin.sym} 1280 1100 0 0 {name=l106 sig_type=std_logic lab=clk0}
C {lab_pin.sym} 1320 1130 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1100 0 0 {name=l108 sig_type=std_logic lab=vss}
T {1 fin: stage 2 stack} 1330 1145 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 0 1320 0 0 {name=M28 l=20n nfin=1}
C {lab_pin.sym} 20 1350 0 0 {name=l109 sig_type=std_logic lab=qn2}
C {lab_pin.sym} -20 1320 0 0 {name=l110 sig_type=std_logic lab=f2b}
C {lab_pin.sym} 20 1290 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1320 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {1 fin: output pull-up} 30 1365 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 260 1320 0 0 {name=M29 l=20n nfin=2}
C {lab_pin.sym} 280 1290 0 0 {name=l113 sig_type=std_logic lab=qn2}
C {lab_pin.sym} 240 1320 0 0 {name=l114 sig_type=std_logic lab=clk0}
C {lab_pin.sym} 280 1350 0 0 {name=l115 sig_type=std_logic lab=f2z}
C {lab_pin.sym} 280 1320 0 0 {name=l116 sig_type=std_logic lab=vss}
T {2 fins: 3-high stack sets clk to q} 290 1365 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 520 1320 0 0 {name=M30 l=20n nfin=2}
C {lab_pin.sym} 540 1290 0 0 {name=l117 sig_type=std_logic lab=f2z}
C {lab_pin.sym} 500 1320 0 0 {name=l118 sig_type=std_logic lab=f2b}
C {lab_pin.sym} 540 1350 0 0 {name=l119 sig_type=std_logic lab=f2w}
C {lab_pin.sym} 540 1320 0 0 {name=l120 sig_type=std_logic lab=vss}
T {2 fins: 3-high stack sets clk to q} 550 1365 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 780 1320 0 0 {name=M31 l=20n nfin=2}
C {lab_pin.sym} 800 1290 0 0 {name=l121 sig_type=std_logic lab=f2w}
C {lab_pin.sym} 760 1320 0 0 {name=l122 sig_type=std_logic lab=en}
C {lab_pin.sym} 800 1350 0 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 1320 0 0 {name=l124 sig_type=std_logic lab=vss}
T {2 fins: reset gate in the stack} 810 1365 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 1040 1320 0 0 {name=M32 l=20n nfin=1}
C {lab_pin.sym} 1060 1350 0 0 {name=l125 sig_type=std_logic lab=qn2}
C {lab_pin.sym} 1020 1320 0 0 {name=l126 sig_type=std_logic lab=en}
C {lab_pin.sym} 1060 1290 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 1320 0 0 {name=l128 sig_type=std_logic lab=vdd}
T {1 fin: reset pull-up, off in use} 1070 1365 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 1300 1320 0 0 {name=M33 l=20n nfin=1}
C {lab_pin.sym} 1320 1350 0 0 {name=l129 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1280 1320 0 0 {name=l130 sig_type=std_logic lab=qn2}
C {lab_pin.sym} 1320 1290 0 0 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 1320 0 0 {name=l132 sig_type=std_logic lab=vdd}
T {1 fin: count output} 1330 1365 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 0 1540 0 0 {name=M34 l=20n nfin=1}
C {lab_pin.sym} 20 1510 0 0 {name=l133 sig_type=std_logic lab=q2}
C {lab_pin.sym} -20 1540 0 0 {name=l134 sig_type=std_logic lab=qn2}
C {lab_pin.sym} 20 1570 0 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1540 0 0 {name=l136 sig_type=std_logic lab=vss}
T {1 fin: count output} 30 1585 0 0 0.2 0.2 {}
T {count stage 3} 0 1730 0 0 0.3 0.3 {}
C {pfet_lvt.sym} 0 1760 0 0 {name=M35 l=20n nfin=1}
C {lab_pin.sym} 20 1790 0 0 {name=l137 sig_type=std_logic lab=f3x}
C {lab_pin.sym} -20 1760 0 0 {name=l138 sig_type=std_logic lab=q2}
C {lab_pin.sym} 20 1730 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1760 0 0 {name=l140 sig_type=std_logic lab=vdd}
T {1 fin: minimum, stage 1} 30 1805 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 260 1760 0 0 {name=M36 l=20n nfin=1}
C {lab_pin.sym} 280 1790 0 0 {name=l141 sig_type=std_logic lab=f3a}
C {lab_pin.sym} 240 1760 0 0 {name=l142 sig_type=std_logic lab=clk0}
C {lab_pin.sym} 280 1730 0 0 {name=l143 sig_type=std_logic lab=f3x}
C {lab_pin.sym} 280 1760 0 0 {name=l144 sig_type=std_logic lab=vdd}
T {1 fin: minimum, stage 1} 290 1805 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 520 1760 0 0 {name=M37 l=20n nfin=1}
C {lab_pin.sym} 540 1730 0 0 {name=l145 sig_type=std_logic lab=f3a}
C {lab_pin.sym} 500 1760 0 0 {name=l146 sig_type=std_logic lab=q2}
C {lab_pin.sym} 540 1790 0 0 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1760 0 0 {name=l148 sig_type=std_logic lab=vss}
T {1 fin: minimum, stage 1} 550 1805 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 780 1760 0 0 {name=M38 l=20n nfin=1}
C {lab_pin.sym} 800 1790 0 0 {name=l149 sig_type=std_logic lab=f3b}
C {lab_pin.sym} 760 1760 0 0 {name=l150 sig_type=std_logic lab=clk0}
C {lab_pin.sym} 800 1730 0 0 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 1760 0 0 {name=l152 sig_type=std_logic lab=vdd}
T {1 fin: precharge} 810 1805 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 1040 1760 0 0 {name=M39 l=20n nfin=1}
C {lab_pin.sym} 1060 1730 0 0 {name=l153 sig_type=std_logic lab=f3b}
C {lab_pin.sym} 1020 1760 0 0 {name=l154 sig_type=std_logic lab=f3a}
C {lab_pin.sym} 1060 1790 0 0 {name=l155 sig_type=std_logic lab=f3y}
C {lab_pin.sym} 1060 1760 0 0 {name=l156 sig_type=std_logic lab=vss}
T {1 fin: stage 2 stack} 1070 1805 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 1300 1760 0 0 {name=M40 l=20n nfin=1}
C {lab_pin.sym} 1320 1730 0 0 {name=l157 sig_type=std_logic lab=f3y}
C {lab_pin.sym} 1280 1760 0 0 {name=l158 sig_type=std_logic lab=clk0}
C {lab_pin.sym} 1320 1790 0 0 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1760 0 0 {name=l160 sig_type=std_logic lab=vss}
T {1 fin: stage 2 stack} 1330 1805 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 0 1980 0 0 {name=M41 l=20n nfin=1}
C {lab_pin.sym} 20 2010 0 0 {name=l161 sig_type=std_logic lab=qn3}
C {lab_pin.sym} -20 1980 0 0 {name=l162 sig_type=std_logic lab=f3b}
C {lab_pin.sym} 20 1950 0 0 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1980 0 0 {name=l164 sig_type=std_logic lab=vdd}
T {1 fin: output pull-up} 30 2025 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 260 1980 0 0 {name=M42 l=20n nfin=2}
C {lab_pin.sym} 280 1950 0 0 {name=l165 sig_type=std_logic lab=qn3}
C {lab_pin.sym} 240 1980 0 0 {name=l166 sig_type=std_logic lab=clk0}
C {lab_pin.sym} 280 2010 0 0 {name=l167 sig_type=std_logic lab=f3z}
C {lab_pin.sym} 280 1980 0 0 {name=l168 sig_type=std_logic lab=vss}
T {2 fins: 3-high stack sets clk to q} 290 2025 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 520 1980 0 0 {name=M43 l=20n nfin=2}
C {lab_pin.sym} 540 1950 0 0 {name=l169 sig_type=std_logic lab=f3z}
C {lab_pin.sym} 500 1980 0 0 {name=l170 sig_type=std_logic lab=f3b}
C {lab_pin.sym} 540 2010 0 0 {name=l171 sig_type=std_logic lab=f3w}
C {lab_pin.sym} 540 1980 0 0 {name=l172 sig_type=std_logic lab=vss}
T {2 fins: 3-high stack sets clk to q} 550 2025 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 780 1980 0 0 {name=M44 l=20n nfin=2}
C {lab_pin.sym} 800 1950 0 0 {name=l173 sig_type=std_logic lab=f3w}
C {lab_pin.sym} 760 1980 0 0 {name=l174 sig_type=std_logic lab=en}
C {lab_pin.sym} 800 2010 0 0 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 1980 0 0 {name=l176 sig_type=std_logic lab=vss}
T {2 fins: reset gate in the stack} 810 2025 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 1040 1980 0 0 {name=M45 l=20n nfin=1}
C {lab_pin.sym} 1060 2010 0 0 {name=l177 sig_type=std_logic lab=qn3}
C {lab_pin.sym} 1020 1980 0 0 {name=l178 sig_type=std_logic lab=en}
C {lab_pin.sym} 1060 1950 0 0 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 1980 0 0 {name=l180 sig_type=std_logic lab=vdd}
T {1 fin: reset pull-up, off in use} 1070 2025 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 1300 1980 0 0 {name=M46 l=20n nfin=1}
C {lab_pin.sym} 1320 2010 0 0 {name=l181 sig_type=std_logic lab=q3}
C {lab_pin.sym} 1280 1980 0 0 {name=l182 sig_type=std_logic lab=qn3}
C {lab_pin.sym} 1320 1950 0 0 {name=l183 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 1980 0 0 {name=l184 sig_type=std_logic lab=vdd}
T {1 fin: count output} 1330 2025 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 0 2200 0 0 {name=M47 l=20n nfin=1}
C {lab_pin.sym} 20 2170 0 0 {name=l185 sig_type=std_logic lab=q3}
C {lab_pin.sym} -20 2200 0 0 {name=l186 sig_type=std_logic lab=qn3}
C {lab_pin.sym} 20 2230 0 0 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2200 0 0 {name=l188 sig_type=std_logic lab=vss}
T {1 fin: count output} 30 2245 0 0 0.2 0.2 {}
T {count stage 4} 0 2390 0 0 0.3 0.3 {}
C {pfet_lvt.sym} 0 2420 0 0 {name=M48 l=20n nfin=1}
C {lab_pin.sym} 20 2450 0 0 {name=l189 sig_type=std_logic lab=f4x}
C {lab_pin.sym} -20 2420 0 0 {name=l190 sig_type=std_logic lab=q3}
C {lab_pin.sym} 20 2390 0 0 {name=l191 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2420 0 0 {name=l192 sig_type=std_logic lab=vdd}
T {1 fin: minimum, stage 1} 30 2465 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 260 2420 0 0 {name=M49 l=20n nfin=1}
C {lab_pin.sym} 280 2450 0 0 {name=l193 sig_type=std_logic lab=f4a}
C {lab_pin.sym} 240 2420 0 0 {name=l194 sig_type=std_logic lab=clk0}
C {lab_pin.sym} 280 2390 0 0 {name=l195 sig_type=std_logic lab=f4x}
C {lab_pin.sym} 280 2420 0 0 {name=l196 sig_type=std_logic lab=vdd}
T {1 fin: minimum, stage 1} 290 2465 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 520 2420 0 0 {name=M50 l=20n nfin=1}
C {lab_pin.sym} 540 2390 0 0 {name=l197 sig_type=std_logic lab=f4a}
C {lab_pin.sym} 500 2420 0 0 {name=l198 sig_type=std_logic lab=q3}
C {lab_pin.sym} 540 2450 0 0 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 2420 0 0 {name=l200 sig_type=std_logic lab=vss}
T {1 fin: minimum, stage 1} 550 2465 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 780 2420 0 0 {name=M51 l=20n nfin=1}
C {lab_pin.sym} 800 2450 0 0 {name=l201 sig_type=std_logic lab=f4b}
C {lab_pin.sym} 760 2420 0 0 {name=l202 sig_type=std_logic lab=clk0}
C {lab_pin.sym} 800 2390 0 0 {name=l203 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 2420 0 0 {name=l204 sig_type=std_logic lab=vdd}
T {1 fin: precharge} 810 2465 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 1040 2420 0 0 {name=M52 l=20n nfin=1}
C {lab_pin.sym} 1060 2390 0 0 {name=l205 sig_type=std_logic lab=f4b}
C {lab_pin.sym} 1020 2420 0 0 {name=l206 sig_type=std_logic lab=f4a}
C {lab_pin.sym} 1060 2450 0 0 {name=l207 sig_type=std_logic lab=f4y}
C {lab_pin.sym} 1060 2420 0 0 {name=l208 sig_type=std_logic lab=vss}
T {1 fin: stage 2 stack} 1070 2465 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 1300 2420 0 0 {name=M53 l=20n nfin=1}
C {lab_pin.sym} 1320 2390 0 0 {name=l209 sig_type=std_logic lab=f4y}
C {lab_pin.sym} 1280 2420 0 0 {name=l210 sig_type=std_logic lab=clk0}
C {lab_pin.sym} 1320 2450 0 0 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 2420 0 0 {name=l212 sig_type=std_logic lab=vss}
T {1 fin: stage 2 stack} 1330 2465 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 0 2640 0 0 {name=M54 l=20n nfin=1}
C {lab_pin.sym} 20 2670 0 0 {name=l213 sig_type=std_logic lab=qn4}
C {lab_pin.sym} -20 2640 0 0 {name=l214 sig_type=std_logic lab=f4b}
C {lab_pin.sym} 20 2610 0 0 {name=l215 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2640 0 0 {name=l216 sig_type=std_logic lab=vdd}
T {1 fin: output pull-up} 30 2685 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 260 2640 0 0 {name=M55 l=20n nfin=2}
C {lab_pin.sym} 280 2610 0 0 {name=l217 sig_type=std_logic lab=qn4}
C {lab_pin.sym} 240 2640 0 0 {name=l218 sig_type=std_logic lab=clk0}
C {lab_pin.sym} 280 2670 0 0 {name=l219 sig_type=std_logic lab=f4z}
C {lab_pin.sym} 280 2640 0 0 {name=l220 sig_type=std_logic lab=vss}
T {2 fins: 3-high stack sets clk to q} 290 2685 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 520 2640 0 0 {name=M56 l=20n nfin=2}
C {lab_pin.sym} 540 2610 0 0 {name=l221 sig_type=std_logic lab=f4z}
C {lab_pin.sym} 500 2640 0 0 {name=l222 sig_type=std_logic lab=f4b}
C {lab_pin.sym} 540 2670 0 0 {name=l223 sig_type=std_logic lab=f4w}
C {lab_pin.sym} 540 2640 0 0 {name=l224 sig_type=std_logic lab=vss}
T {2 fins: 3-high stack sets clk to q} 550 2685 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 780 2640 0 0 {name=M57 l=20n nfin=2}
C {lab_pin.sym} 800 2610 0 0 {name=l225 sig_type=std_logic lab=f4w}
C {lab_pin.sym} 760 2640 0 0 {name=l226 sig_type=std_logic lab=en}
C {lab_pin.sym} 800 2670 0 0 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 2640 0 0 {name=l228 sig_type=std_logic lab=vss}
T {2 fins: reset gate in the stack} 810 2685 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 1040 2640 0 0 {name=M58 l=20n nfin=1}
C {lab_pin.sym} 1060 2670 0 0 {name=l229 sig_type=std_logic lab=qn4}
C {lab_pin.sym} 1020 2640 0 0 {name=l230 sig_type=std_logic lab=en}
C {lab_pin.sym} 1060 2610 0 0 {name=l231 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 2640 0 0 {name=l232 sig_type=std_logic lab=vdd}
T {1 fin: reset pull-up, off in use} 1070 2685 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 1300 2640 0 0 {name=M59 l=20n nfin=1}
C {lab_pin.sym} 1320 2670 0 0 {name=l233 sig_type=std_logic lab=q4}
C {lab_pin.sym} 1280 2640 0 0 {name=l234 sig_type=std_logic lab=qn4}
C {lab_pin.sym} 1320 2610 0 0 {name=l235 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 2640 0 0 {name=l236 sig_type=std_logic lab=vdd}
T {1 fin: count output} 1330 2685 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 0 2860 0 0 {name=M60 l=20n nfin=1}
C {lab_pin.sym} 20 2830 0 0 {name=l237 sig_type=std_logic lab=q4}
C {lab_pin.sym} -20 2860 0 0 {name=l238 sig_type=std_logic lab=qn4}
C {lab_pin.sym} 20 2890 0 0 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2860 0 0 {name=l240 sig_type=std_logic lab=vss}
T {1 fin: count output} 30 2905 0 0 0.2 0.2 {}
T {count stage 5} 0 3050 0 0 0.3 0.3 {}
C {pfet_lvt.sym} 0 3080 0 0 {name=M61 l=20n nfin=1}
C {lab_pin.sym} 20 3110 0 0 {name=l241 sig_type=std_logic lab=f5x}
C {lab_pin.sym} -20 3080 0 0 {name=l242 sig_type=std_logic lab=q4}
C {lab_pin.sym} 20 3050 0 0 {name=l243 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 3080 0 0 {name=l244 sig_type=std_logic lab=vdd}
T {1 fin: minimum, stage 1} 30 3125 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 260 3080 0 0 {name=M62 l=20n nfin=1}
C {lab_pin.sym} 280 3110 0 0 {name=l245 sig_type=std_logic lab=f5a}
C {lab_pin.sym} 240 3080 0 0 {name=l246 sig_type=std_logic lab=clk0}
C {lab_pin.sym} 280 3050 0 0 {name=l247 sig_type=std_logic lab=f5x}
C {lab_pin.sym} 280 3080 0 0 {name=l248 sig_type=std_logic lab=vdd}
T {1 fin: minimum, stage 1} 290 3125 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 520 3080 0 0 {name=M63 l=20n nfin=1}
C {lab_pin.sym} 540 3050 0 0 {name=l249 sig_type=std_logic lab=f5a}
C {lab_pin.sym} 500 3080 0 0 {name=l250 sig_type=std_logic lab=q4}
C {lab_pin.sym} 540 3110 0 0 {name=l251 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 3080 0 0 {name=l252 sig_type=std_logic lab=vss}
T {1 fin: minimum, stage 1} 550 3125 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 780 3080 0 0 {name=M64 l=20n nfin=1}
C {lab_pin.sym} 800 3110 0 0 {name=l253 sig_type=std_logic lab=f5b}
C {lab_pin.sym} 760 3080 0 0 {name=l254 sig_type=std_logic lab=clk0}
C {lab_pin.sym} 800 3050 0 0 {name=l255 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 3080 0 0 {name=l256 sig_type=std_logic lab=vdd}
T {1 fin: precharge} 810 3125 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 1040 3080 0 0 {name=M65 l=20n nfin=1}
C {lab_pin.sym} 1060 3050 0 0 {name=l257 sig_type=std_logic lab=f5b}
C {lab_pin.sym} 1020 3080 0 0 {name=l258 sig_type=std_logic lab=f5a}
C {lab_pin.sym} 1060 3110 0 0 {name=l259 sig_type=std_logic lab=f5y}
C {lab_pin.sym} 1060 3080 0 0 {name=l260 sig_type=std_logic lab=vss}
T {1 fin: stage 2 stack} 1070 3125 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 1300 3080 0 0 {name=M66 l=20n nfin=1}
C {lab_pin.sym} 1320 3050 0 0 {name=l261 sig_type=std_logic lab=f5y}
C {lab_pin.sym} 1280 3080 0 0 {name=l262 sig_type=std_logic lab=clk0}
C {lab_pin.sym} 1320 3110 0 0 {name=l263 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 3080 0 0 {name=l264 sig_type=std_logic lab=vss}
T {1 fin: stage 2 stack} 1330 3125 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 0 3300 0 0 {name=M67 l=20n nfin=1}
C {lab_pin.sym} 20 3330 0 0 {name=l265 sig_type=std_logic lab=qn5}
C {lab_pin.sym} -20 3300 0 0 {name=l266 sig_type=std_logic lab=f5b}
C {lab_pin.sym} 20 3270 0 0 {name=l267 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 3300 0 0 {name=l268 sig_type=std_logic lab=vdd}
T {1 fin: output pull-up} 30 3345 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 260 3300 0 0 {name=M68 l=20n nfin=2}
C {lab_pin.sym} 280 3270 0 0 {name=l269 sig_type=std_logic lab=qn5}
C {lab_pin.sym} 240 3300 0 0 {name=l270 sig_type=std_logic lab=clk0}
C {lab_pin.sym} 280 3330 0 0 {name=l271 sig_type=std_logic lab=f5z}
C {lab_pin.sym} 280 3300 0 0 {name=l272 sig_type=std_logic lab=vss}
T {2 fins: 3-high stack sets clk to q} 290 3345 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 520 3300 0 0 {name=M69 l=20n nfin=2}
C {lab_pin.sym} 540 3270 0 0 {name=l273 sig_type=std_logic lab=f5z}
C {lab_pin.sym} 500 3300 0 0 {name=l274 sig_type=std_logic lab=f5b}
C {lab_pin.sym} 540 3330 0 0 {name=l275 sig_type=std_logic lab=f5w}
C {lab_pin.sym} 540 3300 0 0 {name=l276 sig_type=std_logic lab=vss}
T {2 fins: 3-high stack sets clk to q} 550 3345 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 780 3300 0 0 {name=M70 l=20n nfin=2}
C {lab_pin.sym} 800 3270 0 0 {name=l277 sig_type=std_logic lab=f5w}
C {lab_pin.sym} 760 3300 0 0 {name=l278 sig_type=std_logic lab=en}
C {lab_pin.sym} 800 3330 0 0 {name=l279 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 3300 0 0 {name=l280 sig_type=std_logic lab=vss}
T {2 fins: reset gate in the stack} 810 3345 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 1040 3300 0 0 {name=M71 l=20n nfin=1}
C {lab_pin.sym} 1060 3330 0 0 {name=l281 sig_type=std_logic lab=qn5}
C {lab_pin.sym} 1020 3300 0 0 {name=l282 sig_type=std_logic lab=en}
C {lab_pin.sym} 1060 3270 0 0 {name=l283 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 3300 0 0 {name=l284 sig_type=std_logic lab=vdd}
T {1 fin: reset pull-up, off in use} 1070 3345 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 1300 3300 0 0 {name=M72 l=20n nfin=1}
C {lab_pin.sym} 1320 3330 0 0 {name=l285 sig_type=std_logic lab=q5}
C {lab_pin.sym} 1280 3300 0 0 {name=l286 sig_type=std_logic lab=qn5}
C {lab_pin.sym} 1320 3270 0 0 {name=l287 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 3300 0 0 {name=l288 sig_type=std_logic lab=vdd}
T {1 fin: count output} 1330 3345 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 0 3520 0 0 {name=M73 l=20n nfin=1}
C {lab_pin.sym} 20 3490 0 0 {name=l289 sig_type=std_logic lab=q5}
C {lab_pin.sym} -20 3520 0 0 {name=l290 sig_type=std_logic lab=qn5}
C {lab_pin.sym} 20 3550 0 0 {name=l291 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3520 0 0 {name=l292 sig_type=std_logic lab=vss}
T {1 fin: count output} 30 3565 0 0 0.2 0.2 {}
T {feedback select: d1 = nand(a, c)} 0 3710 0 0 0.3 0.3 {}
C {INVx1.sym} 0 3740 0 0 {name=x1}
C {lab_pin.sym} -60 3760 0 0 {name=l293 sig_type=std_logic lab=ratio1}
C {lab_pin.sym} 60 3760 0 0 {name=l294 sig_type=std_logic lab=ratio1b}
C {lab_pin.sym} 0 3700 0 0 {name=l295 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 3820 0 0 {name=l296 sig_type=std_logic lab=vss}
T {static select} -35 3845 0 0 0.2 0.2 {}
C {NAND2xp5.sym} 260 3740 0 0 {name=x2}
C {lab_pin.sym} 200 3760 0 0 {name=l297 sig_type=std_logic lab=q3}
C {lab_pin.sym} 200 3780 0 0 {name=l298 sig_type=std_logic lab=ratio1b}
C {lab_pin.sym} 320 3760 0 0 {name=l299 sig_type=std_logic lab=s3}
C {lab_pin.sym} 260 3700 0 0 {name=l300 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 3840 0 0 {name=l301 sig_type=std_logic lab=vss}
T {xp5: light load on q3} 225 3845 0 0 0.2 0.2 {}
C {NAND2xp5.sym} 520 3740 0 0 {name=x3}
C {lab_pin.sym} 460 3760 0 0 {name=l302 sig_type=std_logic lab=q4}
C {lab_pin.sym} 460 3780 0 0 {name=l303 sig_type=std_logic lab=ratio1}
C {lab_pin.sym} 580 3760 0 0 {name=l304 sig_type=std_logic lab=s4}
C {lab_pin.sym} 520 3700 0 0 {name=l305 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 3840 0 0 {name=l306 sig_type=std_logic lab=vss}
T {xp5: light load on q4} 485 3845 0 0 0.2 0.2 {}
C {NAND2xp5.sym} 780 3740 0 0 {name=x4}
C {lab_pin.sym} 720 3760 0 0 {name=l307 sig_type=std_logic lab=s3}
C {lab_pin.sym} 720 3780 0 0 {name=l308 sig_type=std_logic lab=s4}
C {lab_pin.sym} 840 3760 0 0 {name=l309 sig_type=std_logic lab=fa}
C {lab_pin.sym} 780 3700 0 0 {name=l310 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 3840 0 0 {name=l311 sig_type=std_logic lab=vss}
T {a: q3 or q4} 745 3845 0 0 0.2 0.2 {}
C {NAND2xp5.sym} 1040 3740 0 0 {name=x5}
C {lab_pin.sym} 980 3760 0 0 {name=l312 sig_type=std_logic lab=q4}
C {lab_pin.sym} 980 3780 0 0 {name=l313 sig_type=std_logic lab=ratio1b}
C {lab_pin.sym} 1100 3760 0 0 {name=l314 sig_type=std_logic lab=t4}
C {lab_pin.sym} 1040 3700 0 0 {name=l315 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 3840 0 0 {name=l316 sig_type=std_logic lab=vss}
T {xp5: light load on q4} 1005 3845 0 0 0.2 0.2 {}
C {NAND2xp5.sym} 1300 3740 0 0 {name=x6}
C {lab_pin.sym} 1240 3760 0 0 {name=l317 sig_type=std_logic lab=q5}
C {lab_pin.sym} 1240 3780 0 0 {name=l318 sig_type=std_logic lab=ratio1}
C {lab_pin.sym} 1360 3760 0 0 {name=l319 sig_type=std_logic lab=t5}
C {lab_pin.sym} 1300 3700 0 0 {name=l320 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 3840 0 0 {name=l321 sig_type=std_logic lab=vss}
T {xp5: light load on q5} 1265 3845 0 0 0.2 0.2 {}
C {AND2x2.sym} 0 3960 0 0 {name=x7}
C {lab_pin.sym} -60 4000 0 0 {name=l322 sig_type=std_logic lab=t4}
C {lab_pin.sym} -60 3980 0 0 {name=l323 sig_type=std_logic lab=t5}
C {lab_pin.sym} 60 3980 0 0 {name=l324 sig_type=std_logic lab=fbn}
C {lab_pin.sym} 0 3920 0 0 {name=l325 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 4060 0 0 {name=l326 sig_type=std_logic lab=vss}
T {not b: q4 or q5} -35 4065 0 0 0.2 0.2 {}
C {NAND2xp5.sym} 260 3960 0 0 {name=x8}
C {lab_pin.sym} 200 3980 0 0 {name=l327 sig_type=std_logic lab=fbn}
C {lab_pin.sym} 200 4000 0 0 {name=l328 sig_type=std_logic lab=ratio0}
C {lab_pin.sym} 320 3980 0 0 {name=l329 sig_type=std_logic lab=fc}
C {lab_pin.sym} 260 3920 0 0 {name=l330 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 4060 0 0 {name=l331 sig_type=std_logic lab=vss}
T {c: b or even ratio} 225 4065 0 0 0.2 0.2 {}
C {NAND2x1.sym} 520 3960 0 0 {name=x9}
C {lab_pin.sym} 460 3980 0 0 {name=l332 sig_type=std_logic lab=fa}
C {lab_pin.sym} 460 4000 0 0 {name=l333 sig_type=std_logic lab=fc}
C {lab_pin.sym} 580 3980 0 0 {name=l334 sig_type=std_logic lab=d1}
C {lab_pin.sym} 520 3920 0 0 {name=l335 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 4060 0 0 {name=l336 sig_type=std_logic lab=vss}
T {x1: drives two flops} 485 4065 0 0 0.2 0.2 {}
T {output flop, copy of stage 1} 0 4150 0 0 0.3 0.3 {}
C {pfet_lvt.sym} 0 4180 0 0 {name=M74 l=20n nfin=1}
C {lab_pin.sym} 20 4210 0 0 {name=l337 sig_type=std_logic lab=fox}
C {lab_pin.sym} -20 4180 0 0 {name=l338 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 4150 0 0 {name=l339 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 4180 0 0 {name=l340 sig_type=std_logic lab=vdd}
T {1 fin: minimum, stage 1} 30 4225 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 260 4180 0 0 {name=M75 l=20n nfin=1}
C {lab_pin.sym} 280 4210 0 0 {name=l341 sig_type=std_logic lab=foa}
C {lab_pin.sym} 240 4180 0 0 {name=l342 sig_type=std_logic lab=clk0}
C {lab_pin.sym} 280 4150 0 0 {name=l343 sig_type=std_logic lab=fox}
C {lab_pin.sym} 280 4180 0 0 {name=l344 sig_type=std_logic lab=vdd}
T {1 fin: minimum, stage 1} 290 4225 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 520 4180 0 0 {name=M76 l=20n nfin=1}
C {lab_pin.sym} 540 4150 0 0 {name=l345 sig_type=std_logic lab=foa}
C {lab_pin.sym} 500 4180 0 0 {name=l346 sig_type=std_logic lab=d1}
C {lab_pin.sym} 540 4210 0 0 {name=l347 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 4180 0 0 {name=l348 sig_type=std_logic lab=vss}
T {1 fin: minimum, stage 1} 550 4225 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 780 4180 0 0 {name=M77 l=20n nfin=1}
C {lab_pin.sym} 800 4210 0 0 {name=l349 sig_type=std_logic lab=fob}
C {lab_pin.sym} 760 4180 0 0 {name=l350 sig_type=std_logic lab=clk0}
C {lab_pin.sym} 800 4150 0 0 {name=l351 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 4180 0 0 {name=l352 sig_type=std_logic lab=vdd}
T {1 fin: precharge} 810 4225 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 1040 4180 0 0 {name=M78 l=20n nfin=1}
C {lab_pin.sym} 1060 4150 0 0 {name=l353 sig_type=std_logic lab=fob}
C {lab_pin.sym} 1020 4180 0 0 {name=l354 sig_type=std_logic lab=foa}
C {lab_pin.sym} 1060 4210 0 0 {name=l355 sig_type=std_logic lab=foy}
C {lab_pin.sym} 1060 4180 0 0 {name=l356 sig_type=std_logic lab=vss}
T {1 fin: stage 2 stack} 1070 4225 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 1300 4180 0 0 {name=M79 l=20n nfin=1}
C {lab_pin.sym} 1320 4150 0 0 {name=l357 sig_type=std_logic lab=foy}
C {lab_pin.sym} 1280 4180 0 0 {name=l358 sig_type=std_logic lab=clk0}
C {lab_pin.sym} 1320 4210 0 0 {name=l359 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 4180 0 0 {name=l360 sig_type=std_logic lab=vss}
T {1 fin: stage 2 stack} 1330 4225 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 0 4400 0 0 {name=M80 l=20n nfin=1}
C {lab_pin.sym} 20 4430 0 0 {name=l361 sig_type=std_logic lab=qno}
C {lab_pin.sym} -20 4400 0 0 {name=l362 sig_type=std_logic lab=fob}
C {lab_pin.sym} 20 4370 0 0 {name=l363 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 4400 0 0 {name=l364 sig_type=std_logic lab=vdd}
T {1 fin: output pull-up} 30 4445 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 260 4400 0 0 {name=M81 l=20n nfin=2}
C {lab_pin.sym} 280 4370 0 0 {name=l365 sig_type=std_logic lab=qno}
C {lab_pin.sym} 240 4400 0 0 {name=l366 sig_type=std_logic lab=clk0}
C {lab_pin.sym} 280 4430 0 0 {name=l367 sig_type=std_logic lab=foz}
C {lab_pin.sym} 280 4400 0 0 {name=l368 sig_type=std_logic lab=vss}
T {2 fins: 3-high stack sets clk to q} 290 4445 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 520 4400 0 0 {name=M82 l=20n nfin=2}
C {lab_pin.sym} 540 4370 0 0 {name=l369 sig_type=std_logic lab=foz}
C {lab_pin.sym} 500 4400 0 0 {name=l370 sig_type=std_logic lab=fob}
C {lab_pin.sym} 540 4430 0 0 {name=l371 sig_type=std_logic lab=fow}
C {lab_pin.sym} 540 4400 0 0 {name=l372 sig_type=std_logic lab=vss}
T {2 fins: 3-high stack sets clk to q} 550 4445 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 780 4400 0 0 {name=M83 l=20n nfin=2}
C {lab_pin.sym} 800 4370 0 0 {name=l373 sig_type=std_logic lab=fow}
C {lab_pin.sym} 760 4400 0 0 {name=l374 sig_type=std_logic lab=en}
C {lab_pin.sym} 800 4430 0 0 {name=l375 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 4400 0 0 {name=l376 sig_type=std_logic lab=vss}
T {2 fins: reset gate in the stack} 810 4445 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 1040 4400 0 0 {name=M84 l=20n nfin=1}
C {lab_pin.sym} 1060 4430 0 0 {name=l377 sig_type=std_logic lab=qno}
C {lab_pin.sym} 1020 4400 0 0 {name=l378 sig_type=std_logic lab=en}
C {lab_pin.sym} 1060 4370 0 0 {name=l379 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 4400 0 0 {name=l380 sig_type=std_logic lab=vdd}
T {1 fin: reset pull-up, off in use} 1070 4445 0 0 0.2 0.2 {}
C {INVx2.sym} 1300 4400 0 0 {name=x10}
C {lab_pin.sym} 1240 4420 0 0 {name=l381 sig_type=std_logic lab=qno}
C {lab_pin.sym} 1360 4420 0 0 {name=l382 sig_type=std_logic lab=div_out}
C {lab_pin.sym} 1300 4360 0 0 {name=l383 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 4480 0 0 {name=l384 sig_type=std_logic lab=vss}
T {x2: drives PFD and counter} 1265 4505 0 0 0.2 0.2 {}
T {window: state before the terminal edge, retimed on ck180} 0 4590 0 0 0.3 0.3 {}
C {INVx1.sym} 0 4620 0 0 {name=x11}
C {lab_pin.sym} -60 4640 0 0 {name=l385 sig_type=std_logic lab=d1}
C {lab_pin.sym} 60 4640 0 0 {name=l386 sig_type=std_logic lab=d1b}
C {lab_pin.sym} 0 4580 0 0 {name=l387 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 4700 0 0 {name=l388 sig_type=std_logic lab=vss}
T {terminal count} -35 4725 0 0 0.2 0.2 {}
C {NOR2xp33.sym} 260 4620 0 0 {name=x12}
C {lab_pin.sym} 200 4640 0 0 {name=l389 sig_type=std_logic lab=q1}
C {lab_pin.sym} 200 4660 0 0 {name=l390 sig_type=std_logic lab=d1b}
C {lab_pin.sym} 320 4640 0 0 {name=l391 sig_type=std_logic lab=tc}
C {lab_pin.sym} 260 4580 0 0 {name=l392 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 4720 0 0 {name=l393 sig_type=std_logic lab=vss}
T {tc = d1 and not q1} 225 4725 0 0 0.2 0.2 {}
T {window flop on ck180, sized for a short delay d} 0 4810 0 0 0.3 0.3 {}
C {pfet_lvt.sym} 0 4840 0 0 {name=M85 l=20n nfin=1}
C {lab_pin.sym} 20 4870 0 0 {name=l394 sig_type=std_logic lab=fwx}
C {lab_pin.sym} -20 4840 0 0 {name=l395 sig_type=std_logic lab=tc}
C {lab_pin.sym} 20 4810 0 0 {name=l396 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 4840 0 0 {name=l397 sig_type=std_logic lab=vdd}
T {1 fin: minimum, stage 1} 30 4885 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 260 4840 0 0 {name=M86 l=20n nfin=1}
C {lab_pin.sym} 280 4870 0 0 {name=l398 sig_type=std_logic lab=fwa}
C {lab_pin.sym} 240 4840 0 0 {name=l399 sig_type=std_logic lab=clk180}
C {lab_pin.sym} 280 4810 0 0 {name=l400 sig_type=std_logic lab=fwx}
C {lab_pin.sym} 280 4840 0 0 {name=l401 sig_type=std_logic lab=vdd}
T {1 fin: minimum, stage 1} 290 4885 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 520 4840 0 0 {name=M87 l=20n nfin=1}
C {lab_pin.sym} 540 4810 0 0 {name=l402 sig_type=std_logic lab=fwa}
C {lab_pin.sym} 500 4840 0 0 {name=l403 sig_type=std_logic lab=tc}
C {lab_pin.sym} 540 4870 0 0 {name=l404 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 4840 0 0 {name=l405 sig_type=std_logic lab=vss}
T {1 fin: minimum, stage 1} 550 4885 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 780 4840 0 0 {name=M88 l=20n nfin=1}
C {lab_pin.sym} 800 4870 0 0 {name=l406 sig_type=std_logic lab=fwb}
C {lab_pin.sym} 760 4840 0 0 {name=l407 sig_type=std_logic lab=clk180}
C {lab_pin.sym} 800 4810 0 0 {name=l408 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 4840 0 0 {name=l409 sig_type=std_logic lab=vdd}
T {1 fin: precharge} 810 4885 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 1040 4840 0 0 {name=M89 l=20n nfin=2}
C {lab_pin.sym} 1060 4810 0 0 {name=l410 sig_type=std_logic lab=fwb}
C {lab_pin.sym} 1020 4840 0 0 {name=l411 sig_type=std_logic lab=fwa}
C {lab_pin.sym} 1060 4870 0 0 {name=l412 sig_type=std_logic lab=fwy}
C {lab_pin.sym} 1060 4840 0 0 {name=l413 sig_type=std_logic lab=vss}
T {2 fins: fast falling edge} 1070 4885 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 1300 4840 0 0 {name=M90 l=20n nfin=2}
C {lab_pin.sym} 1320 4810 0 0 {name=l414 sig_type=std_logic lab=fwy}
C {lab_pin.sym} 1280 4840 0 0 {name=l415 sig_type=std_logic lab=clk180}
C {lab_pin.sym} 1320 4870 0 0 {name=l416 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 4840 0 0 {name=l417 sig_type=std_logic lab=vss}
T {2 fins: fast falling edge} 1330 4885 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 0 5060 0 0 {name=M91 l=20n nfin=2}
C {lab_pin.sym} 20 5090 0 0 {name=l418 sig_type=std_logic lab=qnw}
C {lab_pin.sym} -20 5060 0 0 {name=l419 sig_type=std_logic lab=fwb}
C {lab_pin.sym} 20 5030 0 0 {name=l420 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 5060 0 0 {name=l421 sig_type=std_logic lab=vdd}
T {2 fins: fast falling edge} 30 5105 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 260 5060 0 0 {name=M92 l=20n nfin=4}
C {lab_pin.sym} 280 5030 0 0 {name=l422 sig_type=std_logic lab=qnw}
C {lab_pin.sym} 240 5060 0 0 {name=l423 sig_type=std_logic lab=clk180}
C {lab_pin.sym} 280 5090 0 0 {name=l424 sig_type=std_logic lab=fwz}
C {lab_pin.sym} 280 5060 0 0 {name=l425 sig_type=std_logic lab=vss}
T {4 fins: 3-high stack sets clk to q} 290 5105 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 520 5060 0 0 {name=M93 l=20n nfin=4}
C {lab_pin.sym} 540 5030 0 0 {name=l426 sig_type=std_logic lab=fwz}
C {lab_pin.sym} 500 5060 0 0 {name=l427 sig_type=std_logic lab=fwb}
C {lab_pin.sym} 540 5090 0 0 {name=l428 sig_type=std_logic lab=fww}
C {lab_pin.sym} 540 5060 0 0 {name=l429 sig_type=std_logic lab=vss}
T {4 fins: 3-high stack sets clk to q} 550 5105 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 780 5060 0 0 {name=M94 l=20n nfin=4}
C {lab_pin.sym} 800 5030 0 0 {name=l430 sig_type=std_logic lab=fww}
C {lab_pin.sym} 760 5060 0 0 {name=l431 sig_type=std_logic lab=en}
C {lab_pin.sym} 800 5090 0 0 {name=l432 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 5060 0 0 {name=l433 sig_type=std_logic lab=vss}
T {4 fins: reset gate in the stack} 810 5105 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 1040 5060 0 0 {name=M95 l=20n nfin=1}
C {lab_pin.sym} 1060 5090 0 0 {name=l434 sig_type=std_logic lab=qnw}
C {lab_pin.sym} 1020 5060 0 0 {name=l435 sig_type=std_logic lab=en}
C {lab_pin.sym} 1060 5030 0 0 {name=l436 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 5060 0 0 {name=l437 sig_type=std_logic lab=vdd}
T {1 fin: reset pull-up, off in use} 1070 5105 0 0 0.2 0.2 {}
C {INVx1.sym} 1300 5060 0 0 {name=x13}
C {lab_pin.sym} 1240 5080 0 0 {name=l438 sig_type=std_logic lab=qnw}
C {lab_pin.sym} 1360 5080 0 0 {name=l439 sig_type=std_logic lab=win}
C {lab_pin.sym} 1300 5020 0 0 {name=l440 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 5140 0 0 {name=l441 sig_type=std_logic lab=vss}
T {window driver} 1265 5165 0 0 0.2 0.2 {}
C {INVx1.sym} 0 5280 0 0 {name=x14}
C {lab_pin.sym} -60 5300 0 0 {name=l442 sig_type=std_logic lab=win}
C {lab_pin.sym} 60 5300 0 0 {name=l443 sig_type=std_logic lab=winb}
C {lab_pin.sym} 0 5240 0 0 {name=l444 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 5360 0 0 {name=l445 sig_type=std_logic lab=vss}
T {complement} -35 5385 0 0 0.2 0.2 {}
