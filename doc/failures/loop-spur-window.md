# Spur figure asked for more cycles than the transistor run holds

In CI's clean-clone run at ss_0p665v_125c, the loop bench stopped after its transistor run with "spur needs 10 periods of 4e+08 Hz, the record holds 8", so it gave no figure at all.

Cause: the spur window began at the ninth reference edge from the end, which leaves eight periods, while the spur measurement needs ten whole periods for its resolution.

Fix: the window now starts at the first reference edge of the transistor run, which leaves ten periods.
