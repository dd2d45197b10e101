# No gating check on the gated clock

The AND gate that makes ck had no timing check at all. OpenSTA infers a clock-gating check only where the gated clock reaches a register, and ck leaves the block for the clock generator. The check that matters is a hold one, because gate_open must not change while CLK is high, or ck gets a runt pulse.

Fix: the SDC finds the gate from the net gate_open and sets the check by hand with set_data_check (setup against the rising CLK edge, hold against the falling one). OpenSTA paired the edges of that check one period apart in both directions (setup slack -5051 ns, hold slack 10000 ns at the fast corner), so a setup multicycle of 1 and a hold multicycle of -1 on the gate's enable pin bring them back to the next rising edge and the same falling edge. The routed block then gives 4949 ns of setup and 0.18 ns of hold slack on that pin at ff_n40C_1v95, the hold being the latch's own delay against the skew of the two clock branches.

Each stage of the flow warns that the enable pin is not a valid endpoint (STA-1551) when the multicycles are read. The warning is harmless: the checks are timed, as the reports of `flow/sta.tcl` show.
