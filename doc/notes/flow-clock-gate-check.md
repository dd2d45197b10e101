# No gating check on the gated clock

The AND gate that makes ck had no timing check at all. OpenSTA infers a clock-gating check only where the gated clock reaches a register, and ck leaves the block for the clock generator. The check that matters is a hold one, because gate_open must not change while CLK is high, or ck gets a runt pulse.

Fix: the SDC finds the gate from the net gate_open and sets the check by hand with set_data_check (setup against the rising CLK edge, hold against the falling one). OpenSTA paired the edges of that check one period apart in both directions (setup slack -5051 ns, hold slack 10000 ns at the fast corner), so a setup multicycle of 1 and a hold multicycle of -1 on the gate's enable pin bring them back to the next rising edge and the same falling edge. The routed block then gives 4949 ns of setup and 0.18 ns of hold slack on that pin at ff_n40C_1v95, the hold being the latch's own delay against the skew of the two clock branches.

Each stage of the flow warns that the enable pin is not a valid endpoint (STA-1551) when the multicycles are read. The warning is harmless: the checks are timed, as the reports of `flow/sta.tcl` show.

## Checks that could not fail

Three slips passed the timing of the flow unseen:

- A clock-gate latch of the wrong polarity (transparent while CLK is high) passed the logic bench, the reset test and the gating check. Its enable then changes on the rising CLK edge, during the pulse that it gates.
- When the net gate_open was not found (a renamed latch output, or a buffer on the net), the SDC set no check and only warned. The enable pin was then timed by no check at all and the worst hold slack read 5050 ns.
- ck was unconstrained, while the clock generator's reset hold needs it within about two delay stages (5 ns at the fast corner) of rst.

Fix:

- The self-checking bench fails whenever the gate's enable changes while CLK, EN and rdy are high. The planted fault `ratchop_ctrl_gate_polarity` (the latch transparent while CLK is high) gives 53 failed checks in the bench, and the flow bench on the same patch stops in its timing because 2 of 2 setup paths to the enable are not launched by a falling CLK edge.
- The SDC stops with an error unless exactly one enable pin is on gate_open. With the latch's output renamed, the flow stopped at its first stage within 7 s. `flow/sta.tcl` checks it again, requires that every path to it ends in the data check, at setup and at hold, and fails when one of them is not launched by a falling CLK edge.
- ck is bounded to 5 ns from the CLK port, as rst is, which bounds their skew. The path from the latch to ck is not timed as data (ck changes only with CLK). pd is bounded to 50 ns as an end of its own, since OpenSTA counts an end as constrained only by an exception that names it.
- `flow/sta.tcl` fails on any unconstrained end.
