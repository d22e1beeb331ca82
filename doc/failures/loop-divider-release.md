# Early divider edge at release from reset

In the transistor run the divider gave an output edge 193 ps after its release from reset, before the ring's first edge. With no reference edge yet, the PFD held DN on, the pump drove vp up to 0.5 V and the ring slowed to 2.4 GHz before the first comparison.

Cause: the divider is released while its restored clock can be high, so the first count cycle is short, as the divider's own note says.

Fix: the transistor run gives the PFD one reference edge 0.3 ns after the start, which clears the held DN pulse, and aligns the following reference edges with the divider's first full terminal count.
