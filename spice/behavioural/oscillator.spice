* behavioural oscillator and divider
* Stand-in for the ring with its sources, integral DAC and the divider, used only by the
* settling run of the loop bench. Its parameters are fitted to the transistor benches at the
* run's corner:
*   f = f0 * (1 + kdac * (code - code0) + kvp * (v(vp) - vp0))
* The ring's phase is f0 * time plus the integral of f - f0, so the integrated node stays of
* order one and no state has to follow the ring's waveform. The eight phases are tanh-shaped
* copies at the ring's swing, each behind the ring stage's own output impedance (its
* small-signal resistance across the node's capacitance), so the samplers' kickback moves them
* as it moves a ring node. The divider's outputs are derived from the same phase.

.subckt osc_behavioural vdd vss vp code ph0 ph45 ph90 ph135 ph180 ph225 ph270 ph315 div_out win winb
+ f0=3.2e9 code0=512 kdac=2e-4 kvp=-1 vp0=0.3 swing=0.5 steep=3 rsource=8e3 csource=10f ratio=8
+ tdiv=30e-12 twin=30e-12 edge=10e-12 release=0

* frequency relative to f0
brate rate vss V={1 + kdac * (v(code) - code0) + kvp * (v(vp) - vp0)}

* phase lead over f0 * time, in ring cycles
cphase phase vss 1p
bphase vss phase I={1e-12 * f0 * (v(rate) - 1)}

* ring cycles since time zero, at this instant and as the divider's outputs see them
.func cycles(delay) {f0 * time + v(phase) - f0 * v(rate) * delay}

* eight phases, 45 degrees apart, lagging ph0
.func ring(k) {swing / 2 * (1 + tanh(steep * sin(2 * pi * (cycles(0) - k / 8))))}
bph0 ideal0 vss V={ring(0)}
bph45 ideal45 vss V={ring(1)}
bph90 ideal90 vss V={ring(2)}
bph135 ideal135 vss V={ring(3)}
bph180 ideal180 vss V={ring(4)}
bph225 ideal225 vss V={ring(5)}
bph270 ideal270 vss V={ring(6)}
bph315 ideal315 vss V={ring(7)}
rph0 ideal0 ph0 {rsource}
rph45 ideal45 ph45 {rsource}
rph90 ideal90 ph90 {rsource}
rph135 ideal135 ph135 {rsource}
rph180 ideal180 ph180 {rsource}
rph225 ideal225 ph225 {rsource}
rph270 ideal270 ph270 {rsource}
rph315 ideal315 ph315 {rsource}
cph0 ideal0 ph0 {csource}
cph45 ideal45 ph45 {csource}
cph90 ideal90 ph90 {csource}
cph135 ideal135 ph135 {csource}
cph180 ideal180 ph180 {csource}
cph225 ideal225 ph225 {csource}
cph270 ideal270 ph270 {csource}
cph315 ideal315 ph315 {csource}

* Divider: the aligned 0 degree edges are those at whole multiples of ratio cycles. div_out
* rises tdiv after each and stays high for half the divided cycle. The window spans one ring
* period around the aligned edge, from the 180 degree edge before to the one after, twin late.
* Both have 10-90% edges of about the given time, and both are held low until the ring has
* run release cycles, as a divider held in reset until its first count would be.
.param divslope={2.2 * ratio / (6.2831853 * f0 * edge)}
.param winslope={2.2 * ratio / (6.2831853 * sin(3.1415927 / ratio) * f0 * edge)}
.func running() {(1 + tanh(20 * (cycles(0) - release))) / 2}
.func window() {running() * (1 + tanh(winslope * (cos(2 * pi * cycles(twin) / ratio) - cos(pi / ratio)))) / 2}
bdiv div_out vss V={v(vdd) * running() * (1 + tanh(divslope * sin(2 * pi * cycles(tdiv) / ratio))) / 2}
bwin win vss V={v(vdd) * window()}
bwinb winb vss V={v(vdd) * (1 - window())}
.ends osc_behavioural
