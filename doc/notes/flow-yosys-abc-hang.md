# The flow's synthesis hung in CI

In a clean-clone CI run the `flow` bench stopped in the stock flow's synthesis step for over 12 minutes at 0% CPU: Yosys was blocked reading the pipe of its ABC process, and ABC was blocked waiting for its next command on the other pipe. The same bench had finished in about a minute in two sign-off runs, and again right after under an emptied environment, so the hang does not follow from the design or the environment. It matches the pipe deadlock between Yosys and a reused ABC process reported against the flow scripts ("yosys-abc deadlocks ... when invoked via pipe", OpenROAD-flow-scripts issue 4267) and against Yosys (pull request "Only reuse ABC processes if we're using yosys-abc and it was built with ENABLE_READLINE").

Fix: the flow takes the gate netlist of `make build` through `SYNTH_NETLIST_FILES` and runs no Yosys of its own. That netlist is the one that the transistor runs simulate, so the routed block and the simulated logic are now the same gates. The `flow` bench then gave 0 violations, 2.478 ns of setup slack and 0.192 ns of hold slack (`python3 -m ratchop.flow_bench`, scratch folder, timed on the routed block with the flow's extracted parasitics), against 2.454 and 0.181 ns with the flow's own synthesis.

`make build` still runs Yosys with ABC (`scripts/synth_ctrl.tcl`), before any simulation starts. It has not hung there, but nothing rules it out.
