# The routed logic was not the simulated logic

The transistor runs simulated the ten cells of Yosys's gate netlist, while the stock flow shipped 24: a clock tree of seven clkbuf_8 cells and two clkbuf_1 dummy loads, delay buffers (clkdlybuf4s15_1) on en, rdy and ck, and buf_2 cells on pd and rst. The skew between ck and rst, on which the clock generator's reset hold rests, was never simulated as routed, and an LVS of the macro against the top netlist would have failed.

Fix:

- `make build` runs the flow runner (`ratchop/flow_bench.py`, as `make flow` does) in `build/ctrl/flow`, and `scripts/ctrl_spice.py` turns the routed netlist into the subcircuit `ratchop_ctrl` of kit cells. Tap, fill and decap cells are left out. Every net gets its ground capacitance and its coupling to other nets from the flow's extraction (SPEF), with the nodes of a net lumped into one. The cell name and its ports are those of the RTL, so the top netlist and the benches are unchanged.
- The clock tree was rebuilt with clkbuf_2 cells and no dummy loads (`flow/config.mk`), since four clock sinks need no balanced tree of clkbuf_8 cells. The tree of clkbuf_8 cells had raised the CPU time of one whole-circuit run by 60% (amp deck at ff_n40C_1v62 with a 200 ns step bound: 21.3 CPU minutes against 13.4 with the Yosys netlist). The routed block now holds 22 cells with 186 transistors, against 10 cells with 108 transistors before, and still routes with no violation (setup slack 2.570 ns, hold slack 0.196 ns).

Figures with the routed logic (small clock tree), the core extracted and the other blocks as schematics:

| Run | Corner | Yosys netlist | Routed netlist |
|---|---|---|---|
| powerdown current (`signoff sim signoff/ratchop.toml powerdown`, limit 1 uA) | ff_85C_1v98 | 0.185 uA (sign-off run) | 0.203 uA |
| ck after EN falls with CLK stopped high (`ctrl` bench, limit 0.18 V) | tt_27C_1v80, ss_n40C_1v62, ff_85C_1v98 | 13 to 106 nV (sign-off run) | 7.9, 5.2 and 158 nV |
| rst against ck on the release edge (`ctrl` bench, release_skew_ns) | the same | not measured | 0.063, 0.12 and 0.020 ns |
| CPU time of the `amp` deck with a 200 ns step bound (`upset_amp` record) | ff_n40C_1v62 | 13.4 min | 15.8 min |

rst falls at most 0.12 ns after ck rises, far inside the two delay stages that the clock generator's reset hold allows. The `clkgen` bench, whose ck and rst come from separate sources, now delays rst by rst_skew. With the skew of the routed logic at each corner the input chopper gates stayed within 0.32 mV of their on level in reset (row clk_reset) and dipped by at most 13.2 mV at the release (schematic):

| Corner | rst_skew | reset droop | dip at release | release delay of q1, q2 |
|---|---|---|---|---|
| tt_27C_1v80 | 0.063 ns | 0.30 mV | 12.4 mV | 25.3 ns |
| ss_n40C_1v62 | 0.12 ns | 0.29 mV | 11.6 mV | 35.3 ns |
| ff_85C_1v98 | 0.020 ns | 0.32 mV | 13.2 mV | 20.6 ns |

At the bound that the SDC sets on ck and rst (5 ns either way) the dip stayed at 13.2 mV at ff_85C_1v98 and 11.6 mV at ss_n40C_1v62 (`--at rst_skew=-5n` and `5n`).

## Hold delays and extracted cells

Two later changes to the logic's netlist, both for the flip-flops' states in ngspice (note on the logic and the time step):

- The SDC holds every path from captured for at least 2 ns, and the flow inserts six dlygate4sd3 cells on it, so the routed block holds 28 cells.
- Each cell is now the kit's layout as Magic extracts it, with its own wiring capacitance, in place of the kit's cell netlist with junctions added. `make build` runs that extraction in `build/ctrl/cells` under a time limit.

The ck and rst skew in the `ctrl` bench is then 0.28, 0.26 and 0.12 ns at tt_27C_1v80, ss_n40C_1v62 and ff_85C_1v98 (`signoff sim signoff/ratchop.toml ctrl`, schematic), against 0.063, 0.12 and 0.020 ns in the table above, and is kept as the own row ctrl_release_skew.
