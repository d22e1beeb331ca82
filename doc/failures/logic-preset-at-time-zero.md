# Co-simulated outputs read zero until the first clock edge

The accumulator self-check in Verilator showed that a preset build of `qclk_cosim` drove every output low before the first reference edge (DAC code 0, band 0, kick low, pump off). The transistor loop would then have spent its first reference cycles at the wrong codes.

Verilator starts every flop at zero and the reset synchroniser was already low, so no reset edge reached the flops. The wrapper now starts the synchroniser released and drops its power-on reset in an `initial` block, which gives every flop a reset edge at time zero. The reset values of the outputs in `qclk_logic` follow the preset parameters, and a preset start resets straight into acquisition, so the outputs hold the preset codes from time zero with no glitch when the reset is released.

The smoke run at tt_0p70v_25c now shows DAC code 512 on the lines 5 ps into the transient. Note that `d_cosim` does not evaluate the model at the operating point, so every line still reads 0 there, and a deck that needs the preset codes in its operating point must set them as initial conditions.
