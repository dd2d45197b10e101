# Bias start-up stuck at the slow corner

The beta multiplier stayed in its zero-current state at ss_n40C_1v62 after pd fell, so rdy never rose. The start-up device only released vbn, and with the PMOS gate floating near VDD the loop had no path out of zero current.

Fix: while the reference is starting, the start-up device also pulls vbp towards VSS, so both halves of the loop conduct at once. The bias bench (enable step and supply ramp) starts at every corner since then.

Seen in the `bias` bench at ss_n40C_1v62, schematic.
