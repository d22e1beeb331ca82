* behavioural oscillator and divider
* Stand-in for the ring with its sources, integral DAC and the divider, used only by the
* settling run of the loop bench and by the first closure. Its parameters are fitted to the
* transistor benches at the run's corner:
*   f = f0 * (1 + kdac * (code - code0) + kvp * (v(vp) - vp0))
* The ring is a quadrature state (x, y) turning at 2 pi f; the eight phases are tanh-shaped
* copies at the ring's swing, and the divider counts the 0 degree edges with XSPICE.

.subckt osc_behavioural vdd vss vp code ph0 ph45 ph90 ph135 ph180 ph225 ph270 ph315 div_out win winb
+ f0=3.2e9 code0=512 kdac=2e-4 kvp=-1 vp0=0.3 swing=0.5 steep=3 ratio=8 tdiv=30e-12 twin=30e-12

* quadrature state, amplitude held at 1 by the (1 - r^2) term
.param scale=1e-12
cx x vss {scale}
cy y vss {scale}
bx vss x I={scale * (-2 * pi * v(freq) * v(y) + 2e9 * (1 - v(x) ^ 2 - v(y) ^ 2) * v(x))}
by vss y I={scale * (2 * pi * v(freq) * v(x) + 2e9 * (1 - v(x) ^ 2 - v(y) ^ 2) * v(y))}

* frequency from the DAC code and the proportional gate
bfreq freq vss V={f0 * (1 + kdac * (v(code) - code0) + kvp * (v(vp) - vp0))}

* eight phases, 45 degrees apart, lagging ph0
.func phase(k) {swing / 2 * (1 + tanh(steep * (v(y) * cos(k * pi / 4) - v(x) * sin(k * pi / 4))
+ / sqrt(v(x) ^ 2 + v(y) ^ 2 + 1e-6)))}
bph0 ph0 vss V={phase(0)}
bph45 ph45 vss V={phase(1)}
bph90 ph90 vss V={phase(2)}
bph135 ph135 vss V={phase(3)}
bph180 ph180 vss V={phase(4)}
bph225 ph225 vss V={phase(5)}
bph270 ph270 vss V={phase(6)}
bph315 ph315 vss V={phase(7)}

* divider: div_out rises tdiv after the aligned 0 degree edge, and the window spans one
* ring period around it, from the 180 degree edge before to the one after, twin late.
* The loop decks start with uic, where every phase reads 0 at the first point, so the
* 180 degree counter sees one extra rising edge at time zero; its i_count of 0 allows for it.
abridge [ph0 ph180] [dck0 dck180] osc_adc
.model osc_adc adc_bridge(in_low={0.4 * swing} in_high={0.6 * swing} rise_delay=1e-13 fall_delay=1e-13)
adiv dck0 ddiv osc_div
.model osc_div d_fdiv(div_factor={ratio} high_cycles={floor(ratio / 2)} i_count=0
+ rise_delay={tdiv} fall_delay={tdiv})
awin dck180 dwin osc_win
.model osc_win d_fdiv(div_factor={ratio} high_cycles=1 i_count=0 rise_delay={twin} fall_delay={twin})
ainv dwin dwinb osc_inv
.model osc_inv d_inverter(rise_delay=1e-13 fall_delay=1e-13)
aout [ddiv dwin dwinb] [div_out win winb] osc_dac
.model osc_dac dac_bridge(out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12)
.ends osc_behavioural
