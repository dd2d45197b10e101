# The stock flow wrote outside its run folder

A first run of the stock flow with every ORFS folder under the run's own WORK_HOME still wrote into the home folder. KLayout created `~/.klayout` during the GDS merge, Yosys wrote `~/.local/state/yosys`, and the final report's image step used `/tmp/runtime-root` because XDG_RUNTIME_DIR was unset. The final report also deletes a `ratchop_ctrl.totCap` file in its working folder.

Fix: the runner (`ratchop/flow_bench.py`) sets HOME, the XDG folders and TMPDIR to folders inside the run folder, and starts make from there. A run of `make flow` with an empty environment and HOME set to a folder that does not exist then left nothing outside build/flow.
