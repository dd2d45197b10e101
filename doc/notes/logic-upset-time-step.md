# A logic flip-flop lost its state in the whole-circuit run

In a 1.2 ms whole-circuit run at tt_27C_1v80 the output fell to zero for one clock period at 272 us and then settled again. rst had risen for one period with EN and rdy steady. Saving the logic's nets (scratch run of 280 us) showed that the capture flip-flop, a kit dfrtn_1 whose D is tied high, went to 0 on a rising CLK edge. ngspice had crossed the 2 ns clock edge in two steps of about 1 ns, and Newton's method converged to the latch's other stable state. A flip-flop with its data and reset steady cannot do this in silicon.

Fix: every run uses Gear integration (`method=gear` in the sign-off configuration). The same 280 us run then keeps rst low, at 1.5 times the run time. A tighter truncation tolerance (trtol=1) also cured it, at twice the run time.

The same upset came back at 272.5 us at tt_27C_1v80 after the cascode boosters were moved ahead of the folding-node chopper, with Gear alone. A 320 us start-up probe kept rst low with reltol=1e-4, trtol=1 or trtol=3 added to Gear, and the start-up bench then ran clean at all three corners with reltol=1e-4 and with trtol=3. A whole sign-off run with reltol=1e-4 took 43 minutes on 8 cores, and one 1.2 ms run at tt_27C_1v80 took 440 s against 294 s with trtol=3, so every run now uses Gear with trtol=3. The two settings gave the same full-scale output within 0.01 mV, but the start-up time at ss_n40C_1v62 came out one chopping period shorter with trtol=3 (61.5 against 71.5 us), because the period averages there lie close to the 0.1% band.

The upset is still reachable with Gear and trtol=3, always at a rising CLK edge, and small changes elsewhere in the netlist move it in and out. At ss_n40C_1v62 in the `amp` deck:

- With the 0.5 fF across each feedback capacitor removed (scratch), rst stayed high for one period from 282.5 us, and the 1 kHz amplitude came out 2.5% low.
- With the tail at 90 P units (scratch), rst rose to 1.4 V for about 1 ns at 1092.5 us and left a 0.55 mV step in one period average of the output.
- With 500 kOhm feedback resistors, a step on the way to the present 550 kOhm, the same edge at 1092.5 us dropped the output for one period. The bench printed 39.77 dB, against 39.85 dB from a sine fit to the period averages before that edge.

## The same upset at a crossing, and what removed the dependence on the step setting

A start-up run at ff_n40C_1v62 (the crossings configuration, four cases of the `startup` bench, schematic) reset itself at 272.5 us in three of four cases with Gear and trtol=3. Junction areas and 2 fF wire loads on every net of the logic netlist (now written by `scripts/ctrl_spice.py`, since the kit's cell netlists carry no diffusion) did not remove it: one case of four still failed with Gear alone and one with trtol=3 as well.

Saving the release flip-flop's inner nodes in the failing case showed the cause. The solver had stepped at the 200 ns step bound up to the breakpoint of the clock edge, and the first step after it (0.53 ns, CLK at 0.43 V, the cell's inner clock not yet switched) put the slave latch of the dfrtp cell in its other state. Over a step hundreds of times longer than the latch's own time constant both states solve the integration formula, and Newton's method landed in the wrong one. Raising the iteration limit (itl4 from 10 to 100) gave the same result, so no failed iteration was involved.

Fix, in two parts:

- Every transient bounds its step to 50 ns, 1/200 of the chopping period, so the solver never reaches a clock edge from a step of 200 ns. The failing case and all four start-up cases at ff_n40C_1v62 then ran clean with Gear alone, which is also faster than Gear with trtol=3 (5.7 against 6.8 minutes for the four cases), so trtol=3 was dropped.
- Because a bound on the step cannot prove that the solver never picks the other state, the reset line is written with every whole-circuit waveform, and the posts of the amp, fullscale, offset and startup benches and the trim confirmation fail when rst rises again after its release. An upset can no longer pass as a figure.

## A third form: the release flip-flop flipping between clock edges

With the start-up fix in place (a different netlist, so every seed draws another part), the `offset` bench at ss_n40C_1v62, mismatch sample 8, failed in sign-off and in the duty record: its post found rst high again at 12.78 us, 0.28 us after the release and 4.7 us before the next clock edge. The reset line jumped from 0 to 1.6 V within one 14 ns step while the clock was steady, so no edge was involved. The kit's flip-flops have inner nodes between series devices that no device drives while the cell holds (in the dfrtp cell these sat at 1.25 V and 0.63 V). Their only conductance to the rest of the circuit is leakage, so a small residual in Newton's method moves them by volts, and the storage node next to them follows.

Fix: every run ties every node to ground through 100 GOhm (`rshunt=1e11` in the sign-off configurations). The failing run, repeated alone over its first 40 us, kept rst low with it and also with gmin at 1e-11, and relapsed at 12.78 us without either. The shunts add under 20 pA a node, well below every bias current and below the power-down limit, and their current noise is about 90 times below that of the 12.5 MOhm bias resistors on the virtual grounds. The posts still fail on a second reset, so a further form of the upset would show as a failed run and not as a figure.

## The same upset with every input steady, and the Newton tolerances

After the shunts, the trim confirmation of sample 8 at the crossing ss_n40C_1v62_rclow (records) stopped with rst high again at 12.70 us, 200 ns after the release. A rerun of that deck over its first 14 us (scratch, with the run folder's start-up file) saved the logic's nets: between two points 16.6 ns apart both flip-flops, the capture and the release one, went from 1.62 V to 0, while go, rdy, EN and CLK stayed at 1.62 V at both ends of the step and dly moved by 2 mV. Nothing at the cells' pins asked for the change, so Newton's method had accepted the other state of the latches.

Variants of the whole 203 us confirmation deck at that sample (scratch, one run each, whole circuit with the core extracted and the other blocks as schematics, wall time on a quiet machine):

| Options added | Result | Time |
|---|---|---|
| none | rst high again at 12.70 us | 41 s |
| gmin=1e-11 | rst high again at 12.74 us | 39 s |
| vntol=1e-7 | rst high again at 12.70 us (a 14 us run of it was clean) | 41 s |
| vntol=1e-7 abstol=1e-13 | clean, 11.67 mV of ripple | 41 s |
| step bound 25 ns | clean, 11.66 mV | 51 s |
| trtol=1 | clean, 11.64 mV | 75 s |
| reltol=1e-4 | clean, 11.66 mV | 84 s |

Fix: every configuration adds vntol=1e-7 and abstol=1e-13, which cost no time here. The record of the trim at that crossing then ran clean in all ten samples (sample 8: code -6, 11.67 mV), and the sign-off run in the README passed with the same options. This does not prove that the solver can never pick the other state, so the posts still fail on a second reset.

## The cause: clock edges that the solver crossed in one step

The step bound and the Newton tolerances did not remove the upset. With the step bounded at 200 ns, the `amp` deck at ff_n40C_1v62 (schematic, core extracted, `signoff sim records/ratchop_records.toml upset_amp --corner ff_n40C_1v62 --at tmax=200n`) still failed on a second reset at 1092.5 us. Its time points show the cause: the solver reached the start of that CLK edge with a step of 163 ns, then took one step of 2.5 ns, past the end of the 2 ns edge, with no time point on the edge itself. At every other one of the 240 edges of the run it stopped at the start of the edge, took a first step of 0.2 ns and stopped again at its end.

ngspice places the time points of an edge by breakpoints. The first step after a breakpoint is limited to a tenth of the distance to the next one, 0.2 ns for a 2 ns edge. The pulse source asks for its next breakpoint from the time point that it has just accepted, in floating point, and with decimal edge times the rounding goes wrong at some edges: either the start of the edge is not taken as a breakpoint, or the end of the edge is not asked for. The first step after the start is then left to the truncation error estimate. After a long quiet step that estimate accepts any change within a step of about 1.6% of the previous one (its divided differences are diluted by the long step), here 2 to 2.5 ns, and this does not depend on the capacitance of the node. The flip-flops' latches open and close inside that step, and over a step so much longer than their own time constants both of their states satisfy the integration formula, so Newton's method can settle in the wrong one. The 50 ns bound only made this first step too short (under 0.8 ns) to cross a whole edge.

A deck of the logic alone with the same clock (scratch, ff_n40C_1v62, 200 ns bound, 1.2 ms) reset itself at 272.5, 312.5 and 1092.5 us, the three edges with no time points on them. The same happened with the routed netlist built from the kit cells as Magic extracts them from the kit's layouts (their junctions and inner wiring capacitance) and with the flow's extraction of the routing. With the end of every edge carried by the start alone (a clock without end breakpoints), the Yosys netlist reset itself 15 times in 30 edges and the extracted cells with the routed wiring 9 times. The inner capacitance of the cells therefore does not remove the cause.

Fix: the fixture rounds every edge time of the clock and of EN to a whole number of 2^-40 s (0.91 ps), so that the breakpoint arithmetic is exact. The period then differs from 10 us by 26 parts per billion. The deck of the logic alone resolved every one of its 240 edges (a time point on the start and the end, a first step of 0.2 ns) at step bounds of 50 ns, 200 ns, 400 ns and 1 us, and did not reset itself, while the decimal clock failed at 200 ns and at 1 us on the same three edges. The posts of the whole-circuit benches now fail when any CLK edge of the run is not resolved in this way, besides a second reset and a missed ck pulse.

With the fix, the two cases of the design review ran clean with the step bounded at 200 ns and the project's options (records `upset_amp` and `enable_pulse`, routed logic, core extracted, other blocks schematic): at ff_n40C_1v62 the 2 mV input gave 39.924 dB with one release at 12.5 us, and at ss_n40C_1v62 the amplifier restarted after the 200 ns EN pulse with one release at 112.5 us, ck running through every period to the end, and its output within 0.1% of final 71.3 us after EN returned (394.48 mV). Before the fix the first case read 39.64 dB in the design review. The second case did not fail before the fix in our runs, with the EN pulse at 101, 103.5, 111, 131 and 151 us. Repeated on the final logic netlist (hold delays, cells as extracted), the two records gave 39.922 dB with one release at 12.5 us, and a restart with one release at 112.5 us and the output within 0.1% of final 71.3 us after EN returned (394.31 mV).

## Two forms inside a resolved edge

The truncation error estimate also passes over the flip-flops inside a resolved edge. Each capacitance in a cell holds far less than ngspice's charge floor (chgtol, 1e-14 C, about 6 fF at 1.8 V), so the estimate never asks for steps short enough to follow a latch, and the steps through the edge stay near 0.05 to 0.4 ns, several time constants of the latches. The CI run of the commit that added the release-edge check to the posts failed on this at ff_85C_1v98: the offset and trim benches of mismatch sample 4 released rst at 2.501 us with EN and rdy high at 2.486 us, and the start-up bench released it at 7.501 us with EN and rdy high at 2.552 us, each a half or a whole period early. The logic alone in the `ctrl` bench did the same at tt_27C_1v80 and ff_85C_1v98, where ck also started a period before the release (release_skew_ns 10000). The same decks with a 10 ps bound (scratch, the first 2.6 us) kept both flip-flops at 0 through that edge, so the circuit was right and the solver was not. Two causes were found, and each has its fix in the logic's netlist.

A race inside the edge. captured changes on the falling CLK edge, on which the release flip-flop's master opens and its slave closes, and on the rising edge the clock-gate latch closes. Each cell orders its own two latches within tens of picoseconds, and a step over those picoseconds let captured through on the edge that launched it, or on the edge that closed its reader. Fix: the SDC gives every path from captured at least 2 ns (set_min_delay through that net), the length of the CLK edge at whose end the solver always stops, so each reader has closed before captured reaches it. The flow inserts six dlygate4sd3 cells on that path, and the routed block holds 28 cells. Setup slack stays 2.571 ns and hold slack 0.197 ns (`make build`). In the `ctrl` bench ck and rst then both leave on the edge at 12.5 us, 0.11 to 0.28 ns apart at tt_27C_1v80, ss_n40C_1v62 and ff_85C_1v98, and the own row ctrl_release_skew holds that skew within the 5 ns that the SDC bounds.

A latch flipping with its inputs steady. With the hold delays in place, sample 4 at ff_85C_1v98 still released rst at 7.501 us in the offset and trim benches (EN and rdy high at 2.59 us), and sample 10 did in the trim bench. The offset deck of sample 4 was rerun with the run folder's start-up file and the logic's nets saved (scratch, 205 us, one thread). At 7.50077 us, 0.77 ns into the falling CLK edge, the clock tree's first buffer was at its threshold while the release flip-flop's own clock pin still sat at 1.98 V. In one step of 0.17 ns the flip-flop's master latch, closed, with its data at 0 and its clear high, went from 1.98 V to 0.48 V, the transparent slave passed it, and rst fell at 7.5009 us. Nothing at the cell's pins asked for it: with the kit's cell netlists the latch nodes carry under a femtofarad each, so over a step of 0.17 ns the integration formula keeps almost no memory of the latch's state, and Newton's method, swinging the clock tree's nodes while that buffer is at its threshold, walked the latch into its other state and settled there.

Fix: `scripts/ctrl_spice.py` takes every cell of the routed block as Magic extracts it from the kit's layout with every capacitance (ext2spice cthresh 0), the lead of the design review, in place of the kit's cell netlists with added junctions. The cell's own wiring then loads each latch node with its coupling to the neighbouring nodes, as the routed block's extraction would. The same deck of sample 4 released rst at 12.5016 us, and the trim and offset benches at ff_85C_1v98 ran clean in all ten samples (`signoff sim signoff/ratchop.toml trim --corner ff_85C_1v98 --samples 10`: ripple 0.17 to 13.2 mV, ripple_model_fraction at most 0.29; `offset` with its duty cases, 30 runs: 0.06 to 1.92 uV at 50% duty, 0.69 to 19.2 uV at 49.5% and 50.5%). This does not prove that ngspice can never pick the other state of a latch, so the posts still fail on an unresolved CLK edge, a second reset, a missed ck pulse or a release on any other edge, and the records of 100 samples (README, Records) say how often that still happens.

## The step bound after the fix

With every CLK edge resolved by breakpoints, the step bound only sets how far the solver may step where nothing happens, so the whole-circuit decks are back at 200 ns (1/50 of the chopping period), set once in the bench fixture (tmax). The figures at tt_27C_1v80 (scratch configuration with the benches of sign-off, routed logic, core extracted, other blocks schematic, no mismatch) did not move by more than their last digit:

| Bench | 50 ns bound | 200 ns bound | CPU time, 50 ns against 200 ns |
|---|---|---|---|
| amp | 198.69 mV, 39.943 dB | 198.69 mV, 39.943 dB | 787 s, 764 s |
| fullscale | 397.39 mV | 397.39 mV | 810 s, 771 s |
| startup, four cases | 57.5 to 61.5 us, ripple 5.803 to 5.895 mV | 57.5 to 61.5 us, ripple 5.804 to 5.896 mV | 618 s, 564 s |
| offset | 0.151 uV, ripple 18.0 uV | 0.151 uV, ripple 18.3 uV | 172 s, 152 s |
| trim confirmation, code 0 | ripple 16.4 uV | ripple 16.7 uV | 210 s, 187 s |
| supply | 91.84 uA | 91.84 uA | 95 s, 74 s |

The powerdown current at ff_85C_1v98 read 0.2032 uA with either bound. The wider bound saves only 3 to 5% of a 1.2 ms run (23 to 39 s of 13 minutes), because the steps are mostly set by the truncation error estimate and the breakpoints.
