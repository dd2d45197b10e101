# The flow's synthesis hung in CI

In a clean-clone CI run the `flow` bench stopped in the stock flow's synthesis step for over 12 minutes at 0% CPU: Yosys was blocked reading the pipe of its ABC process, and ABC was blocked waiting for its next command on the other pipe. The same bench had finished in about a minute in two sign-off runs, and again right after under an emptied environment, so the hang does not follow from the design or the environment. It matches the pipe deadlock between Yosys and a reused ABC process reported against the flow scripts ("yosys-abc deadlocks ... when invoked via pipe", OpenROAD-flow-scripts issue 4267) and against Yosys (pull request "Only reuse ABC processes if we're using yosys-abc and it was built with ENABLE_READLINE").

Fix: the flow takes a gate netlist through `SYNTH_NETLIST_FILES` and runs no Yosys of its own. Its runner (`ratchop/flow_bench.py`) synthesises that netlist from the RTL in the run's own folder with `scripts/synth_ctrl.tcl`, so a flow never routes a netlist left over in build/. Every tool of the runner is killed with its process group when it outlives its limit (Yosys 300 s, the stock flow 1800 s, each timing session 300 s, against about 2 s, 80 s and 3 s on two cores), and runs with HOME and the XDG folders inside the run folder. A hang then fails in bounded time. The `flow` bench gave 0 violations, 2.478 ns of setup slack and 0.192 ns of hold slack this way with the former clock tree of clkbuf_8 cells, the same as from the netlist of `make build`, against 2.454 and 0.181 ns with the flow's own synthesis.

`make build` runs the same runner in `build/ctrl/flow` and converts the routed netlist with its extracted wiring into the transistor netlist of the logic (note on the routed logic in simulation), so the Yosys run of the build is bounded in the same way.
