v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -520 0 0 {name=p3 lab=refs}
C {iopin.sym} -600 -440 0 0 {name=p5 lab=vring}
C {opin.sym} -600 -480 0 0 {name=p4 lab=ref_d}
T {Copy of the divider output path from a ring-level pair: restore, part of the clock load, output flop and driver} -600 -700 0 0 0.4 0.4 {}
T {ring-level pair from refs: rl rises and rlb falls as ck0 and ck180 do} 0 -1570 0 0 0.3 0.3 {}
C {pfet_lvt.sym} 0 -1540 0 0 {name=M75 l=20n nfin=5}
C {lab_pin.sym} 20 -1510 0 0 {name=l2073 sig_type=std_logic lab=refsb}
C {lab_pin.sym} -20 -1540 0 0 {name=l2074 sig_type=std_logic lab=refs}
C {lab_pin.sym} 20 -1570 0 0 {name=l2075 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -1540 0 0 {name=l2076 sig_type=std_logic lab=vdd}
T {5 fins: refsb follows refs closely} 30 -1495 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 260 -1540 0 0 {name=M76 l=20n nfin=5}
C {lab_pin.sym} 280 -1570 0 0 {name=l2077 sig_type=std_logic lab=refsb}
C {lab_pin.sym} 240 -1540 0 0 {name=l2078 sig_type=std_logic lab=refs}
C {lab_pin.sym} 280 -1510 0 0 {name=l2079 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 -1540 0 0 {name=l2080 sig_type=std_logic lab=vss}
T {5 fins: refsb follows refs closely} 290 -1495 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 520 -1540 0 0 {name=M1 l=20n nfin=10}
C {lab_pin.sym} 540 -1510 0 0 {name=l2081 sig_type=std_logic lab=rl}
C {lab_pin.sym} 500 -1540 0 0 {name=l2082 sig_type=std_logic lab=refs}
C {lab_pin.sym} 540 -1570 0 0 {name=l2083 sig_type=std_logic lab=vlocal}
C {lab_pin.sym} 540 -1540 0 0 {name=l2084 sig_type=std_logic lab=vlocal}
T {10 fins on vlocal: rl starts as refs falls, which keeps the pair's delay short} 550 -1495 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 780 -1540 0 0 {name=M2 l=20n nfin=3}
C {lab_pin.sym} 800 -1570 0 0 {name=l2085 sig_type=std_logic lab=rl}
C {lab_pin.sym} 760 -1540 0 0 {name=l2086 sig_type=std_logic lab=refs}
C {lab_pin.sym} 800 -1510 0 0 {name=l2087 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 -1540 0 0 {name=l2088 sig_type=std_logic lab=vss}
T {3 fins: holds rl low while refs is high} 810 -1495 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 1040 -1540 0 0 {name=M77 l=20n nfin=10}
C {lab_pin.sym} 1060 -1510 0 0 {name=l2089 sig_type=std_logic lab=rlb}
C {lab_pin.sym} 1020 -1540 0 0 {name=l2090 sig_type=std_logic lab=refsb}
C {lab_pin.sym} 1060 -1570 0 0 {name=l2091 sig_type=std_logic lab=vlocal}
C {lab_pin.sym} 1060 -1540 0 0 {name=l2092 sig_type=std_logic lab=vlocal}
T {10 fins on vlocal: as rl's pull-up} 1070 -1495 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 1300 -1540 0 0 {name=M78 l=20n nfin=3}
C {lab_pin.sym} 1320 -1570 0 0 {name=l2093 sig_type=std_logic lab=rlb}
C {lab_pin.sym} 1280 -1540 0 0 {name=l2094 sig_type=std_logic lab=refsb}
C {lab_pin.sym} 1320 -1510 0 0 {name=l2095 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 -1540 0 0 {name=l2096 sig_type=std_logic lab=vss}
T {3 fins: rlb falls as rl rises} 1330 -1495 0 0 0.2 0.2 {}
T {local supply of the ring-level pair: held at vring by an amplifier, its charge drawn from vdd} 0 -430 0 0 0.3 0.3 {}
C {nfet_lvt.sym} 0 -400 0 0 {name=M91 l=200n nfin=1}
C {lab_pin.sym} 20 -430 0 0 {name=l2161 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 -400 0 0 {name=l2162 sig_type=std_logic lab=vring}
C {lab_pin.sym} 20 -370 0 0 {name=l2163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -400 0 0 {name=l2164 sig_type=std_logic lab=vss}
T {1 fin of 200n, gate on vring: tail of 1.9 / 2.5 / 3.5 uA at ss / tt / ff (vring 0.43 V), with no bias line} 30 -355 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 260 -400 0 0 {name=M92 l=20n nfin=2}
C {lab_pin.sym} 280 -430 0 0 {name=l2165 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 240 -400 0 0 {name=l2166 sig_type=std_logic lab=vring}
C {lab_pin.sym} 280 -370 0 0 {name=l2167 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 -400 0 0 {name=l2168 sig_type=std_logic lab=vss}
T {2 fins of 20n: low gain, so a 30 mV drop of vring settles on C3 with at most 3.4 mV of undershoot (ff)} 290 -355 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 520 -400 0 0 {name=M93 l=20n nfin=2}
C {lab_pin.sym} 540 -430 0 0 {name=l2169 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 500 -400 0 0 {name=l2170 sig_type=std_logic lab=vlocal}
C {lab_pin.sym} 540 -370 0 0 {name=l2171 sig_type=std_logic lab=tail}
C {lab_pin.sym} 540 -400 0 0 {name=l2172 sig_type=std_logic lab=vss}
T {2 fins: pair with M92} 550 -355 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 780 -400 0 0 {name=M94 l=20n nfin=1}
C {lab_pin.sym} 800 -430 0 0 {name=l2173 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 -400 0 0 {name=l2174 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 800 -370 0 0 {name=l2175 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 800 -400 0 0 {name=l2176 sig_type=std_logic lab=vdd}
T {1 fin: mirror diode at the pass device's current per fin; vlocal sits 0.25 to 0.34 mV below vring at the three corners} 810 -355 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 1040 -400 0 0 {name=M95 l=20n nfin=1}
C {lab_pin.sym} 1060 -430 0 0 {name=l2177 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -400 0 0 {name=l2178 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1060 -370 0 0 {name=l2179 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1060 -400 0 0 {name=l2180 sig_type=std_logic lab=vdd}
T {1 fin: mirror load} 1070 -355 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 0 -180 0 0 {name=M96 l=20n nfin=4}
C {lab_pin.sym} 20 -210 0 0 {name=l2181 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -180 0 0 {name=l2182 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 20 -150 0 0 {name=l2183 sig_type=std_logic lab=vlocal}
C {lab_pin.sym} 20 -180 0 0 {name=l2184 sig_type=std_logic lab=vdd}
T {4 fins: pass device from vdd, sized for the bleed current and the pair's mean current} 30 -135 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 260 -180 0 0 {name=M97 l=200n nfin=2}
C {lab_pin.sym} 280 -210 0 0 {name=l2185 sig_type=std_logic lab=vlocal}
C {lab_pin.sym} 240 -180 0 0 {name=l2186 sig_type=std_logic lab=vring}
C {lab_pin.sym} 280 -150 0 0 {name=l2187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 -180 0 0 {name=l2188 sig_type=std_logic lab=vss}
T {2 fins of 200n, gate on vring: bleed of 4.2 / 5.5 / 7.9 uA at ss / tt / ff, so vlocal comes within 3 mV of a 30 mV drop of vring in 2.0 / 1.4 / 0.9 ns} 290 -135 0 0 0.2 0.2 {}
C {cap.sym} 780 -180 0 0 {name=C3 value=200f}
C {lab_pin.sym} 780 -210 0 0 {name=l2191 sig_type=std_logic lab=vlocal}
C {lab_pin.sym} 780 -150 0 0 {name=l2192 sig_type=std_logic lab=vss}
T {200f: the pair's 0.3 fC an edge dips vlocal by 1.5 mV} 800 -190 0 0 0.2 0.2 {}
T {copy of the divider's restore, o0 rises with rl} 0 -1350 0 0 0.3 0.3 {}
C {pfet_lvt.sym} 0 -1320 0 0 {name=M79 l=20n nfin=4}
C {lab_pin.sym} 20 -1290 0 0 {name=l2097 sig_type=std_logic lab=t0}
C {lab_pin.sym} -20 -1320 0 0 {name=l2098 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -1350 0 0 {name=l2099 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -1320 0 0 {name=l2100 sig_type=std_logic lab=vdd}
T {4 fins, gate on vss: tail current sets the slew of the output} 30 -1275 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 260 -1320 0 0 {name=M80 l=20n nfin=2}
C {lab_pin.sym} 280 -1290 0 0 {name=l2101 sig_type=std_logic lab=n0}
C {lab_pin.sym} 240 -1320 0 0 {name=l2102 sig_type=std_logic lab=rl}
C {lab_pin.sym} 280 -1350 0 0 {name=l2103 sig_type=std_logic lab=t0}
C {lab_pin.sym} 280 -1320 0 0 {name=l2104 sig_type=std_logic lab=vdd}
T {2 fins: PMOS pair suits the ring's low common mode} 290 -1275 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 520 -1320 0 0 {name=M81 l=20n nfin=2}
C {lab_pin.sym} 540 -1290 0 0 {name=l2105 sig_type=std_logic lab=o0}
C {lab_pin.sym} 500 -1320 0 0 {name=l2106 sig_type=std_logic lab=rlb}
C {lab_pin.sym} 540 -1350 0 0 {name=l2107 sig_type=std_logic lab=t0}
C {lab_pin.sym} 540 -1320 0 0 {name=l2108 sig_type=std_logic lab=vdd}
T {2 fins: as the other half, so ck0 and ck180 load alike} 550 -1275 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 780 -1320 0 0 {name=M82 l=20n nfin=1}
C {lab_pin.sym} 800 -1350 0 0 {name=l2109 sig_type=std_logic lab=n0}
C {lab_pin.sym} 760 -1320 0 0 {name=l2110 sig_type=std_logic lab=n0}
C {lab_pin.sym} 800 -1290 0 0 {name=l2111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 -1320 0 0 {name=l2112 sig_type=std_logic lab=vss}
T {1 fin: mirror diode} 810 -1275 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 1040 -1320 0 0 {name=M83 l=20n nfin=1}
C {lab_pin.sym} 1060 -1350 0 0 {name=l2113 sig_type=std_logic lab=o0}
C {lab_pin.sym} 1020 -1320 0 0 {name=l2114 sig_type=std_logic lab=n0}
C {lab_pin.sym} 1060 -1290 0 0 {name=l2115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 -1320 0 0 {name=l2116 sig_type=std_logic lab=vss}
T {1 fin: mirror, output swings near rail to rail} 1070 -1275 0 0 0.2 0.2 {}
T {restore and clock driver, as in the divider} 0 -1130 0 0 0.3 0.3 {}
C {pfet_lvt.sym} 0 -1100 0 0 {name=M5 l=20n nfin=1}
C {lab_pin.sym} 20 -1070 0 0 {name=l2117 sig_type=std_logic lab=r0b}
C {lab_pin.sym} -20 -1100 0 0 {name=l2118 sig_type=std_logic lab=o0}
C {lab_pin.sym} 20 -1130 0 0 {name=l2119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -1100 0 0 {name=l2120 sig_type=std_logic lab=vdd}
T {1 fin: as in the divider} 30 -1055 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 260 -1100 0 0 {name=M6 l=20n nfin=1}
C {lab_pin.sym} 280 -1130 0 0 {name=l2121 sig_type=std_logic lab=r0b}
C {lab_pin.sym} 240 -1100 0 0 {name=l2122 sig_type=std_logic lab=o0}
C {lab_pin.sym} 280 -1070 0 0 {name=l2123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 -1100 0 0 {name=l2124 sig_type=std_logic lab=vss}
T {1 fin: as in the divider} 290 -1055 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 520 -1100 0 0 {name=M7 l=20n nfin=6}
C {lab_pin.sym} 540 -1070 0 0 {name=l2125 sig_type=std_logic lab=clk0}
C {lab_pin.sym} 500 -1100 0 0 {name=l2126 sig_type=std_logic lab=r0b}
C {lab_pin.sym} 540 -1130 0 0 {name=l2127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 -1100 0 0 {name=l2128 sig_type=std_logic lab=vdd}
T {6 fins: as in the divider} 550 -1055 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 780 -1100 0 0 {name=M8 l=20n nfin=6}
C {lab_pin.sym} 800 -1130 0 0 {name=l2129 sig_type=std_logic lab=clk0}
C {lab_pin.sym} 760 -1100 0 0 {name=l2130 sig_type=std_logic lab=r0b}
C {lab_pin.sym} 800 -1070 0 0 {name=l2131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 -1100 0 0 {name=l2132 sig_type=std_logic lab=vss}
T {6 fins: as in the divider} 810 -1055 0 0 0.2 0.2 {}
T {copy of the mirrored restore, so rl and rlb carry the ring nodes' load} 0 -910 0 0 0.3 0.3 {}
C {pfet_lvt.sym} 0 -880 0 0 {name=M84 l=20n nfin=4}
C {lab_pin.sym} 20 -850 0 0 {name=l2133 sig_type=std_logic lab=t180}
C {lab_pin.sym} -20 -880 0 0 {name=l2134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -910 0 0 {name=l2135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -880 0 0 {name=l2136 sig_type=std_logic lab=vdd}
T {4 fins, gate on vss: tail current sets the slew of the output} 30 -835 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 260 -880 0 0 {name=M85 l=20n nfin=2}
C {lab_pin.sym} 280 -850 0 0 {name=l2137 sig_type=std_logic lab=n180}
C {lab_pin.sym} 240 -880 0 0 {name=l2138 sig_type=std_logic lab=rlb}
C {lab_pin.sym} 280 -910 0 0 {name=l2139 sig_type=std_logic lab=t180}
C {lab_pin.sym} 280 -880 0 0 {name=l2140 sig_type=std_logic lab=vdd}
T {2 fins: PMOS pair suits the ring's low common mode} 290 -835 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 520 -880 0 0 {name=M86 l=20n nfin=2}
C {lab_pin.sym} 540 -850 0 0 {name=l2141 sig_type=std_logic lab=o180}
C {lab_pin.sym} 500 -880 0 0 {name=l2142 sig_type=std_logic lab=rl}
C {lab_pin.sym} 540 -910 0 0 {name=l2143 sig_type=std_logic lab=t180}
C {lab_pin.sym} 540 -880 0 0 {name=l2144 sig_type=std_logic lab=vdd}
T {2 fins: as the other half, so ck0 and ck180 load alike} 550 -835 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 780 -880 0 0 {name=M87 l=20n nfin=1}
C {lab_pin.sym} 800 -910 0 0 {name=l2145 sig_type=std_logic lab=n180}
C {lab_pin.sym} 760 -880 0 0 {name=l2146 sig_type=std_logic lab=n180}
C {lab_pin.sym} 800 -850 0 0 {name=l2147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 -880 0 0 {name=l2148 sig_type=std_logic lab=vss}
T {1 fin: mirror diode} 810 -835 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 1040 -880 0 0 {name=M88 l=20n nfin=1}
C {lab_pin.sym} 1060 -910 0 0 {name=l2149 sig_type=std_logic lab=o180}
C {lab_pin.sym} 1020 -880 0 0 {name=l2150 sig_type=std_logic lab=n180}
C {lab_pin.sym} 1060 -850 0 0 {name=l2151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 -880 0 0 {name=l2152 sig_type=std_logic lab=vss}
T {1 fin: mirror, output swings near rail to rail} 1070 -835 0 0 0.2 0.2 {}
T {restore load, as in the divider} 0 -690 0 0 0.3 0.3 {}
C {pfet_lvt.sym} 0 -660 0 0 {name=M89 l=20n nfin=2}
C {lab_pin.sym} 20 -630 0 0 {name=l2153 sig_type=std_logic lab=r180b}
C {lab_pin.sym} -20 -660 0 0 {name=l2154 sig_type=std_logic lab=o180}
C {lab_pin.sym} 20 -690 0 0 {name=l2155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -660 0 0 {name=l2156 sig_type=std_logic lab=vdd}
T {2 fins: as in the divider} 30 -615 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 260 -660 0 0 {name=M90 l=20n nfin=2}
C {lab_pin.sym} 280 -690 0 0 {name=l2157 sig_type=std_logic lab=r180b}
C {lab_pin.sym} 240 -660 0 0 {name=l2158 sig_type=std_logic lab=o180}
C {lab_pin.sym} 280 -630 0 0 {name=l2159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 -660 0 0 {name=l2160 sig_type=std_logic lab=vss}
T {2 fins: as in the divider} 290 -615 0 0 0.2 0.2 {}
T {dummy clock load 1 of 2: two flops in place of the divider's five, so that ref_d rises one divider delay after the sampler's decision} 0 410 0 0 0.3 0.3 {}
C {pfet_lvt.sym} 0 440 0 0 {name=M9 l=20n nfin=1}
C {lab_pin.sym} 20 470 0 0 {name=l33 sig_type=std_logic lab=g1x}
C {lab_pin.sym} -20 440 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 410 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 440 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {1 fin: minimum, stage 1} 30 485 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 260 440 0 0 {name=M10 l=20n nfin=1}
C {lab_pin.sym} 280 470 0 0 {name=l37 sig_type=std_logic lab=g1a}
C {lab_pin.sym} 240 440 0 0 {name=l38 sig_type=std_logic lab=clk0}
C {lab_pin.sym} 280 410 0 0 {name=l39 sig_type=std_logic lab=g1x}
C {lab_pin.sym} 280 440 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {1 fin: minimum, stage 1} 290 485 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 520 440 0 0 {name=M11 l=20n nfin=1}
C {lab_pin.sym} 540 410 0 0 {name=l41 sig_type=std_logic lab=g1a}
C {lab_pin.sym} 500 440 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 470 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 440 0 0 {name=l44 sig_type=std_logic lab=vss}
T {1 fin: minimum, stage 1} 550 485 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 780 440 0 0 {name=M12 l=20n nfin=1}
C {lab_pin.sym} 800 470 0 0 {name=l45 sig_type=std_logic lab=g1b}
C {lab_pin.sym} 760 440 0 0 {name=l46 sig_type=std_logic lab=clk0}
C {lab_pin.sym} 800 410 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 440 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {1 fin: precharge} 810 485 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 1040 440 0 0 {name=M13 l=20n nfin=1}
C {lab_pin.sym} 1060 410 0 0 {name=l49 sig_type=std_logic lab=g1b}
C {lab_pin.sym} 1020 440 0 0 {name=l50 sig_type=std_logic lab=g1a}
C {lab_pin.sym} 1060 470 0 0 {name=l51 sig_type=std_logic lab=g1y}
C {lab_pin.sym} 1060 440 0 0 {name=l52 sig_type=std_logic lab=vss}
T {1 fin: stage 2 stack} 1070 485 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 1300 440 0 0 {name=M14 l=20n nfin=1}
C {lab_pin.sym} 1320 410 0 0 {name=l53 sig_type=std_logic lab=g1y}
C {lab_pin.sym} 1280 440 0 0 {name=l54 sig_type=std_logic lab=clk0}
C {lab_pin.sym} 1320 470 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 440 0 0 {name=l56 sig_type=std_logic lab=vss}
T {1 fin: stage 2 stack} 1330 485 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 0 660 0 0 {name=M15 l=20n nfin=1}
C {lab_pin.sym} 20 690 0 0 {name=l57 sig_type=std_logic lab=gn1}
C {lab_pin.sym} -20 660 0 0 {name=l58 sig_type=std_logic lab=g1b}
C {lab_pin.sym} 20 630 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 660 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {1 fin: output pull-up} 30 705 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 260 660 0 0 {name=M16 l=20n nfin=2}
C {lab_pin.sym} 280 630 0 0 {name=l61 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 240 660 0 0 {name=l62 sig_type=std_logic lab=clk0}
C {lab_pin.sym} 280 690 0 0 {name=l63 sig_type=std_logic lab=g1z}
C {lab_pin.sym} 280 660 0 0 {name=l64 sig_type=std_logic lab=vss}
T {2 fins: 3-high stack sets clk to q} 290 705 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 520 660 0 0 {name=M17 l=20n nfin=2}
C {lab_pin.sym} 540 630 0 0 {name=l65 sig_type=std_logic lab=g1z}
C {lab_pin.sym} 500 660 0 0 {name=l66 sig_type=std_logic lab=g1b}
C {lab_pin.sym} 540 690 0 0 {name=l67 sig_type=std_logic lab=g1w}
C {lab_pin.sym} 540 660 0 0 {name=l68 sig_type=std_logic lab=vss}
T {2 fins: 3-high stack sets clk to q} 550 705 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 780 660 0 0 {name=M18 l=20n nfin=2}
C {lab_pin.sym} 800 630 0 0 {name=l69 sig_type=std_logic lab=g1w}
C {lab_pin.sym} 760 660 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 690 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 660 0 0 {name=l72 sig_type=std_logic lab=vss}
T {2 fins: reset gate in the stack} 810 705 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 1040 660 0 0 {name=M19 l=20n nfin=1}
C {lab_pin.sym} 1060 690 0 0 {name=l73 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 1020 660 0 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 630 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 660 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {1 fin: reset pull-up, off in use} 1070 705 0 0 0.2 0.2 {}
T {dummy clock load 2} 0 850 0 0 0.3 0.3 {}
C {pfet_lvt.sym} 0 880 0 0 {name=M20 l=20n nfin=1}
C {lab_pin.sym} 20 910 0 0 {name=l77 sig_type=std_logic lab=g2x}
C {lab_pin.sym} -20 880 0 0 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 850 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 880 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {1 fin: minimum, stage 1} 30 925 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 260 880 0 0 {name=M21 l=20n nfin=1}
C {lab_pin.sym} 280 910 0 0 {name=l81 sig_type=std_logic lab=g2a}
C {lab_pin.sym} 240 880 0 0 {name=l82 sig_type=std_logic lab=clk0}
C {lab_pin.sym} 280 850 0 0 {name=l83 sig_type=std_logic lab=g2x}
C {lab_pin.sym} 280 880 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {1 fin: minimum, stage 1} 290 925 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 520 880 0 0 {name=M22 l=20n nfin=1}
C {lab_pin.sym} 540 850 0 0 {name=l85 sig_type=std_logic lab=g2a}
C {lab_pin.sym} 500 880 0 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 910 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 880 0 0 {name=l88 sig_type=std_logic lab=vss}
T {1 fin: minimum, stage 1} 550 925 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 780 880 0 0 {name=M23 l=20n nfin=1}
C {lab_pin.sym} 800 910 0 0 {name=l89 sig_type=std_logic lab=g2b}
C {lab_pin.sym} 760 880 0 0 {name=l90 sig_type=std_logic lab=clk0}
C {lab_pin.sym} 800 850 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 880 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {1 fin: precharge} 810 925 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 1040 880 0 0 {name=M24 l=20n nfin=1}
C {lab_pin.sym} 1060 850 0 0 {name=l93 sig_type=std_logic lab=g2b}
C {lab_pin.sym} 1020 880 0 0 {name=l94 sig_type=std_logic lab=g2a}
C {lab_pin.sym} 1060 910 0 0 {name=l95 sig_type=std_logic lab=g2y}
C {lab_pin.sym} 1060 880 0 0 {name=l96 sig_type=std_logic lab=vss}
T {1 fin: stage 2 stack} 1070 925 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 1300 880 0 0 {name=M25 l=20n nfin=1}
C {lab_pin.sym} 1320 850 0 0 {name=l97 sig_type=std_logic lab=g2y}
C {lab_pin.sym} 1280 880 0 0 {name=l98 sig_type=std_logic lab=clk0}
C {lab_pin.sym} 1320 910 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 880 0 0 {name=l100 sig_type=std_logic lab=vss}
T {1 fin: stage 2 stack} 1330 925 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 0 1100 0 0 {name=M26 l=20n nfin=1}
C {lab_pin.sym} 20 1130 0 0 {name=l101 sig_type=std_logic lab=gn2}
C {lab_pin.sym} -20 1100 0 0 {name=l102 sig_type=std_logic lab=g2b}
C {lab_pin.sym} 20 1070 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1100 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {1 fin: output pull-up} 30 1145 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 260 1100 0 0 {name=M27 l=20n nfin=2}
C {lab_pin.sym} 280 1070 0 0 {name=l105 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 240 1100 0 0 {name=l106 sig_type=std_logic lab=clk0}
C {lab_pin.sym} 280 1130 0 0 {name=l107 sig_type=std_logic lab=g2z}
C {lab_pin.sym} 280 1100 0 0 {name=l108 sig_type=std_logic lab=vss}
T {2 fins: 3-high stack sets clk to q} 290 1145 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 520 1100 0 0 {name=M28 l=20n nfin=2}
C {lab_pin.sym} 540 1070 0 0 {name=l109 sig_type=std_logic lab=g2z}
C {lab_pin.sym} 500 1100 0 0 {name=l110 sig_type=std_logic lab=g2b}
C {lab_pin.sym} 540 1130 0 0 {name=l111 sig_type=std_logic lab=g2w}
C {lab_pin.sym} 540 1100 0 0 {name=l112 sig_type=std_logic lab=vss}
T {2 fins: 3-high stack sets clk to q} 550 1145 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 780 1100 0 0 {name=M29 l=20n nfin=2}
C {lab_pin.sym} 800 1070 0 0 {name=l113 sig_type=std_logic lab=g2w}
C {lab_pin.sym} 760 1100 0 0 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 1130 0 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 1100 0 0 {name=l116 sig_type=std_logic lab=vss}
T {2 fins: reset gate in the stack} 810 1145 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 1040 1100 0 0 {name=M30 l=20n nfin=1}
C {lab_pin.sym} 1060 1130 0 0 {name=l117 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 1020 1100 0 0 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1070 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 1100 0 0 {name=l120 sig_type=std_logic lab=vdd}
T {1 fin: reset pull-up, off in use} 1070 1145 0 0 0.2 0.2 {}
T {output flop, D high, reset after ref falls} 0 2610 0 0 0.3 0.3 {}
C {pfet_lvt.sym} 0 2640 0 0 {name=M64 l=20n nfin=1}
C {lab_pin.sym} 20 2670 0 0 {name=l253 sig_type=std_logic lab=fox}
C {lab_pin.sym} -20 2640 0 0 {name=l254 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2610 0 0 {name=l255 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2640 0 0 {name=l256 sig_type=std_logic lab=vdd}
T {1 fin: minimum, stage 1} 30 2685 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 260 2640 0 0 {name=M65 l=20n nfin=1}
C {lab_pin.sym} 280 2670 0 0 {name=l257 sig_type=std_logic lab=foa}
C {lab_pin.sym} 240 2640 0 0 {name=l258 sig_type=std_logic lab=clk0}
C {lab_pin.sym} 280 2610 0 0 {name=l259 sig_type=std_logic lab=fox}
C {lab_pin.sym} 280 2640 0 0 {name=l260 sig_type=std_logic lab=vdd}
T {1 fin: minimum, stage 1} 290 2685 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 520 2640 0 0 {name=M66 l=20n nfin=1}
C {lab_pin.sym} 540 2610 0 0 {name=l261 sig_type=std_logic lab=foa}
C {lab_pin.sym} 500 2640 0 0 {name=l262 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 2670 0 0 {name=l263 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 2640 0 0 {name=l264 sig_type=std_logic lab=vss}
T {1 fin: minimum, stage 1} 550 2685 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 780 2640 0 0 {name=M67 l=20n nfin=1}
C {lab_pin.sym} 800 2670 0 0 {name=l265 sig_type=std_logic lab=fob}
C {lab_pin.sym} 760 2640 0 0 {name=l266 sig_type=std_logic lab=clk0}
C {lab_pin.sym} 800 2610 0 0 {name=l267 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 2640 0 0 {name=l268 sig_type=std_logic lab=vdd}
T {1 fin: precharge} 810 2685 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 1040 2640 0 0 {name=M68 l=20n nfin=1}
C {lab_pin.sym} 1060 2610 0 0 {name=l269 sig_type=std_logic lab=fob}
C {lab_pin.sym} 1020 2640 0 0 {name=l270 sig_type=std_logic lab=foa}
C {lab_pin.sym} 1060 2670 0 0 {name=l271 sig_type=std_logic lab=foy}
C {lab_pin.sym} 1060 2640 0 0 {name=l272 sig_type=std_logic lab=vss}
T {1 fin: stage 2 stack} 1070 2685 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 1300 2640 0 0 {name=M69 l=20n nfin=1}
C {lab_pin.sym} 1320 2610 0 0 {name=l273 sig_type=std_logic lab=foy}
C {lab_pin.sym} 1280 2640 0 0 {name=l274 sig_type=std_logic lab=clk0}
C {lab_pin.sym} 1320 2670 0 0 {name=l275 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 2640 0 0 {name=l276 sig_type=std_logic lab=vss}
T {1 fin: stage 2 stack} 1330 2685 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 0 2860 0 0 {name=M70 l=20n nfin=1}
C {lab_pin.sym} 20 2890 0 0 {name=l277 sig_type=std_logic lab=qno}
C {lab_pin.sym} -20 2860 0 0 {name=l278 sig_type=std_logic lab=fob}
C {lab_pin.sym} 20 2830 0 0 {name=l279 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2860 0 0 {name=l280 sig_type=std_logic lab=vdd}
T {1 fin: output pull-up} 30 2905 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 260 2860 0 0 {name=M71 l=20n nfin=2}
C {lab_pin.sym} 280 2830 0 0 {name=l281 sig_type=std_logic lab=qno}
C {lab_pin.sym} 240 2860 0 0 {name=l282 sig_type=std_logic lab=clk0}
C {lab_pin.sym} 280 2890 0 0 {name=l283 sig_type=std_logic lab=foz}
C {lab_pin.sym} 280 2860 0 0 {name=l284 sig_type=std_logic lab=vss}
T {2 fins: 3-high stack sets clk to q} 290 2905 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 520 2860 0 0 {name=M72 l=20n nfin=2}
C {lab_pin.sym} 540 2830 0 0 {name=l285 sig_type=std_logic lab=foz}
C {lab_pin.sym} 500 2860 0 0 {name=l286 sig_type=std_logic lab=fob}
C {lab_pin.sym} 540 2890 0 0 {name=l287 sig_type=std_logic lab=fow}
C {lab_pin.sym} 540 2860 0 0 {name=l288 sig_type=std_logic lab=vss}
T {2 fins: 3-high stack sets clk to q} 550 2905 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 780 2860 0 0 {name=M73 l=20n nfin=2}
C {lab_pin.sym} 800 2830 0 0 {name=l289 sig_type=std_logic lab=fow}
C {lab_pin.sym} 760 2860 0 0 {name=l290 sig_type=std_logic lab=enr}
C {lab_pin.sym} 800 2890 0 0 {name=l291 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 2860 0 0 {name=l292 sig_type=std_logic lab=vss}
T {2 fins: reset gate in the stack} 810 2905 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 1040 2860 0 0 {name=M74 l=20n nfin=1}
C {lab_pin.sym} 1060 2890 0 0 {name=l293 sig_type=std_logic lab=qno}
C {lab_pin.sym} 1020 2860 0 0 {name=l294 sig_type=std_logic lab=enr}
C {lab_pin.sym} 1060 2830 0 0 {name=l295 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 2860 0 0 {name=l296 sig_type=std_logic lab=vdd}
T {1 fin: reset pull-up, off in use} 1070 2905 0 0 0.2 0.2 {}
C {INVx2.sym} 1300 2860 0 0 {name=x1}
C {lab_pin.sym} 1240 2880 0 0 {name=l297 sig_type=std_logic lab=qno}
C {lab_pin.sym} 1360 2880 0 0 {name=l298 sig_type=std_logic lab=ref_d}
C {lab_pin.sym} 1300 2820 0 0 {name=l299 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 2940 0 0 {name=l300 sig_type=std_logic lab=vss}
T {x2: same driver as div_out} 1265 2965 0 0 0.2 0.2 {}
T {reset pulse after refs rises} 0 3050 0 0 0.3 0.3 {}
C {INVx1.sym} 0 3080 0 0 {name=x2}
C {lab_pin.sym} -60 3100 0 0 {name=l301 sig_type=std_logic lab=refs}
C {lab_pin.sym} 60 3100 0 0 {name=l302 sig_type=std_logic lab=p1}
C {lab_pin.sym} 0 3040 0 0 {name=l303 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 3160 0 0 {name=l304 sig_type=std_logic lab=vss}
T {pulse delay} -35 3185 0 0 0.2 0.2 {}
C {res.sym} 260 3080 0 0 {name=R1 value=20k}
C {lab_pin.sym} 260 3050 0 0 {name=l305 sig_type=std_logic lab=p1}
C {lab_pin.sym} 260 3110 0 0 {name=l306 sig_type=std_logic lab=p1r}
T {20k with 5f: pulse near 100 ps} 280 3070 0 0 0.2 0.2 {}
C {cap.sym} 520 3080 0 0 {name=C2 value=5f}
C {lab_pin.sym} 520 3050 0 0 {name=l307 sig_type=std_logic lab=p1r}
C {lab_pin.sym} 520 3110 0 0 {name=l308 sig_type=std_logic lab=vss}
T {5f: pulse near 100 ps} 540 3070 0 0 0.2 0.2 {}
C {INVx1.sym} 780 3080 0 0 {name=x3}
C {lab_pin.sym} 720 3100 0 0 {name=l309 sig_type=std_logic lab=p1r}
C {lab_pin.sym} 840 3100 0 0 {name=l310 sig_type=std_logic lab=p2}
C {lab_pin.sym} 780 3040 0 0 {name=l311 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 3160 0 0 {name=l312 sig_type=std_logic lab=vss}
T {pulse delay} 745 3185 0 0 0.2 0.2 {}
T {pulse delay} 1005 3185 0 0 0.2 0.2 {}
C {NOR2xp33.sym} 1300 3080 0 0 {name=x5}
C {lab_pin.sym} 1240 3100 0 0 {name=l317 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1240 3120 0 0 {name=l318 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1360 3100 0 0 {name=l319 sig_type=std_logic lab=pulse}
C {lab_pin.sym} 1300 3040 0 0 {name=l320 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 3180 0 0 {name=l321 sig_type=std_logic lab=vss}
T {high while refs is high and p2 still low} 1265 3185 0 0 0.2 0.2 {}
C {INVx1.sym} 0 3300 0 0 {name=x6}
C {lab_pin.sym} -60 3320 0 0 {name=l322 sig_type=std_logic lab=pulse}
C {lab_pin.sym} 60 3320 0 0 {name=l323 sig_type=std_logic lab=enr}
C {lab_pin.sym} 0 3260 0 0 {name=l324 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 3380 0 0 {name=l325 sig_type=std_logic lab=vss}
T {active-low reset} -35 3405 0 0 0.2 0.2 {}
