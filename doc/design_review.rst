Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who saw only the specification and the plan. Each finding below comes with the concrete case that broke the plan. A second reading of the revised plan found two more cases (D1 and D2). The table gives each case, how serious it is, what was changed, and which bench or run now covers it. Figures named in the last column are those of the bench rows in ``signoff/ratchop.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - On release of the reset, Cin still holds 0.9 of the DC input at the virtual grounds, which only Rb removes, over hundreds of microseconds.
     - Serious
     - While rst is high, CHin has all four gates on, the virtual grounds sit at vgcm, the outputs are shorted to VDD/2 and the CMFB holds its charge. The virtual-ground reset opens first and CHin resumes one dead time later.
     - ``startup`` bench (row startup, ±4 mV DC, enable in either clock phase); ``clkgen`` bench (reset_droop_v, rst_release_ns, row clk_reset); planted fault ``clkgen_no_reset_hold``.
   * - R2
     - With the clock held, the outputs and the CMFB node have no DC path, so the .ac and .noise decks start from an operating point at a rail.
     - Serious
     - The held-phase decks settle the circuit with the clock running, then pin the outputs and cmc through inductors at their settled voltages (1 uH in the transient, 1 TH in the held runs) and hold one phase.
     - ``stability`` and ``noise`` benches (rows phase_margin and noise).
   * - R3
     - The gain budget left out the finite loop gain and the switching loads of Cfb and the CMFB.
     - Serious
     - The loop gain budget counts Rout, the Cfb switching load 1/(4·fch·Cfb) and the CMFB load. Gain is measured by transient. The transient runs then showed a further 1.5% at ss_n40C_1v62 from the feedback charge reaching the virtual grounds before the input charge, so each Cfb is fed through 550 kOhm.
     - ``amp`` and ``fullscale`` benches (rows gain, function, function_typical).
   * - R4
     - A short EN pulse that the clock never samples low left the amplifier running without a reset.
     - Serious
     - The synchroniser is cleared asynchronously by EN and rdy, so any low level on either forces a full reset.
     - The RTL clears on ``en & rdy`` asynchronously. Self-checking Icarus bench and reset test (rows logic_bench and logic_reset); whole-circuit supply ramp with EN tied high at ss_n40C_1v62 (README, Records).
   * - R5
     - Ripple after trim closed only to 3.3 sigma at the fast corner.
     - Serious
     - The residual budget was recomputed with the closed-loop bandwidth of the fast corner, and the code is chosen for each mismatch sample.
     - ``trim`` bench (row ripple, 10 samples at each corner).
   * - R6
     - Break-before-make at CHf leaves the folding nodes open for 10 to 30 ns at every edge, which draws about 60 fC from the outputs.
     - Minor
     - CHf runs from its own overlapping phase set with 1 to 3 ns of overlap. CHin, CHfb and the CMFB keep break-before-make.
     - ``clkgen`` bench (rows clk_overlap_f and clk_overlap_f_max); ``offset`` bench.
   * - R7
     - The trim code was chosen at each corner's own process, not at typical.
     - Minor
     - The code is chosen at tt_27C_1v80 with the kit's typical mismatch section and the sample's seed, then held at every corner.
     - ``trim`` bench.
   * - R8
     - Cp at each virtual ground is near 2 pF, not 1 pF, because of the pair's gate area.
     - Minor
     - Cp budgeted at 2 pF, feedback factor 1/122, noise gain 1.22.
     - ``amp`` and ``noise`` benches.
   * - R9
     - Rb was taken at its nominal value, but varies ±15% with the resistor corner and drifts with temperature.
     - Minor
     - Rb is sized to stay at or above 10 MOhm at the low resistor corner and at both temperature ends, and its noise is budgeted there.
     - ``noise`` bench at ff_85C_1v98 (low resistor corner).
   * - R10
     - The common-mode loop was held to 45 degrees and overshoots by about 23% during start-up.
     - Minor
     - The common-mode loop is held to 55 degrees in each held phase.
     - ``stability`` bench (row phase_margin is the worst of both loops in both phases).
   * - R11
     - With the clock stopped while EN is high, a 1 mV input integrates to the rails within 1 ms.
     - Minor
     - The datasheet requires CLK to run while EN is high. A clock-loss detector is later work.
     - Not covered by a bench. The requirement is in the README.
   * - R12
     - The run time of the whole-circuit bench was assumed.
     - Minor
     - One 1.2 ms whole-circuit run was timed and the CPU budget checked against it.
     - README, section Run time.
   * - D1
     - The untrimmed offset depends on the CLK duty D. An OTA offset Vos ahead of CHf leaves (2D-1)·Vos at the output, so a 45% duty with a 3-sigma offset of 0.96 mV gives about 117 uV at the input.
     - Serious
     - The datasheet requires a CLK duty of 50 ±0.5% at the pin, and the offset budget carries the 12 uV that this allows. The offset bench takes the duty as a parameter. Two mismatch samples at tt_27C_1v80 gave 52 to 138 uV at 45% and 55% duty, against 7 to 39 uV at 50%, which confirms the case (first-cut OTA, with its boosters still behind the folding-node chopper). With the present OTA the figures at 49.5% and 50.5% are those of the row offset_duty in the README's results (core extracted).
     - Own row offset_duty (offset bench at 49.5% and 50.5%, two samples at typical). The ten-sample run at every corner is a record in the README (0.13 to 17.3 uV on the netlists before the third review, core extracted).
   * - D2
     - The sequencing table let ck run during reset with rdy low, while the text cleared the synchroniser. A CMFB that relied on p1/p2 toggling under rst would start with the wrong charge.
     - Minor
     - ck stays low until EN and rdy are captured. rst alone charges the CMFB capacitors through static switches, with p1/p2 not toggling.
     - ``startup`` bench (output common mode and settling from enable).

Review of the first cut and of the plan for the drawn core
----------------------------------------------------------

After the first cut had landed, its netlists, full-scale waveforms at the three corners and trim records of all thirty samples were read against the specification (F1 to F6), and the plan for the drawn core and the model was read by one reviewer who saw the specification, the plan and the landed netlists (S1 to S9, nothing simulated). Running the crossings found one more case (X1). The new DAC reference and the resistors ahead of the feedback capacitors changed the architecture, so that change was read once more by one reviewer who saw only the specification and the changed plan (C rows). Figures in the last column are from the runs named there; "extracted" means with the drawn core extracted from its layout.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The offset current at the trim condition had a sigma of 335 nA over 100 samples, and the ±15 codes of 51 nA covered only 2.3 sigma. A 3-sigma part kept about 0.23 uA untrimmed, 50 to 70 mV of ripple.
     - Serious
     - The LSB is about 100 nA (seven LSB diodes on a new reference), so ±15 codes span 4.5 sigma. The pair carries about 80% of the variance and is fixed by the drawn core; twice the length in the sinks and sources would cut the sigma by only 10%.
     - Record of 100 samples of the block-level offset current at tt_27C_1v80, extracted (README, Records); ``trim`` bench, row ripple.
   * - F2
     - The DAC step followed the near-PTAT unit current while the offset current follows the pair's gm, so about a fifth of the trimmed current came back at each temperature end. A 3.5-sigma part would keep about 58 mV of ripple.
     - Serious
     - The DAC reference is I_U/5 + (4/5)·Vgs/R with a high_po resistor of the beta multiplier's type, so the step goes as 1/R like the pair's gm. The expected drift of a 3.5-sigma part is under 2% at both temperature ends, which leaves it 19 to 24 mV of ripple on the ripple model, and 5.8% (34 mV) at the crossing of fast devices with high resistors (note on the trim range and tracking).
     - ``trim`` bench, row ripple at the three corners; drift runs of the trim block deck at both temperature ends (note).
   * - F3
     - The gain was 39.64 dB at ss_n40C_1v62, 0.14 dB inside the limit before the drawn core and the Cfb unit's mismatch.
     - Serious
     - A spike at the virtual grounds, from the feedback charge arriving before the input charge, cost 1.5% (note on the gain at the slow corner). Each Cfb is now fed through 550 kOhm, so both charges arrive with the same time constant. The gain is held to 40 ±0.3 dB by own rows, and the datasheet gives it against the bridge arm resistance.
     - ``amp`` bench, rows gain, gain_margin and gain_mismatch (three samples at ss_n40C_1v62), extracted.
   * - F4
     - A start-up run at ff, -40 C, 1.62 V reset itself at 272.5 us with EN and rdy steady: a flip-flop of the logic took its other state in the solver.
     - Serious
     - Every node has a 100 GOhm shunt so that the flip-flops' undriven inner nodes are defined in Newton's method, and the whole-circuit posts fail on a second reset pulse, so an upset can never pass as a figure. The step bound of 50 ns and the tighter Newton tolerances that followed did not remove the cause, which T2 below found in the bench's clock edges (note on the logic and the time step).
     - As T2: records ``upset_amp`` and ``enable_pulse`` with a 200 ns step bound, and the posts of every whole-circuit bench.
   * - F5
     - The clock-gate latch had no reset, so ck stayed high in power-down when CLK stopped high after EN fell.
     - Serious
     - The latch clears with the flip-flops while EN or rdy is low.
     - Own row ctrl_ck_stopped_high (``ctrl`` bench); the first-cut logic gave 1.8 V there.
   * - F6
     - The chopped noise estimate stopped at the 9th harmonic, where the weights 8/(π²k²) add up to 0.960, so the white part read 4% low in power.
     - Minor
     - The rest of the sum is carried at the density of the last harmonic.
     - ``noise`` bench; unit tests of the noise estimate.
   * - S1
     - The held-phase benches read the pair's saturation and grouped the noise by instance paths, which do not exist in the flat, renumbered extracted core.
     - Serious
     - The pair's saturation is read from its node voltages, and the core's devices are grouped front or back by the nets of their channels, from the run's netlist.
     - ``stability`` and ``noise`` benches, extracted; unit tests with a flat core.
   * - S2
     - A run on the largest of 100 seeds does not show a 3.5-sigma part.
     - Serious
     - The tracking is judged by the measured drift applied to a 3.5-sigma part (F2), and the 100-sample record is taken on the final netlists with the core extracted.
     - Note on the trim range and tracking; README, Records.
   * - S3
     - CI would pass 30 minutes once the core and the model land.
     - Serious
     - Crossings are runs recorded outside CI, faults aim at short benches, and the core's own configuration takes seconds.
     - README, Run time.
   * - S4
     - The clock-gate latch had no reset (F5).
     - Serious
     - As F5.
     - As F5.
   * - S5
     - Each femtofarad between bp and vgp on the same side costs 1% of gain.
     - Minor
     - The feedback chopper sits in the switch row, more than 25 um from the virtual-ground lines.
     - Row cfb_coupling in ``signoff/core.toml``, extracted.
   * - S6
     - Uneven coupling from the phase lines to vgp and vgn gives offset.
     - Minor
     - Each chopper quad is drawn as two equal segments. The extraction gives 1 to 4 aF from each phase line to vgp or vgn, with differences under 1.5 aF.
     - ``offset`` bench, extracted.
   * - S7
     - A dummy's gate on the wrong net is no layout fault that any check catches.
     - Minor
     - The planted layout fault swaps the channel wires of the feedback chopper's quad.
     - Fault ``core_cross_swapped``, caught by LVS in ``signoff/core.toml``.
   * - S8
     - The clock generator's bench loaded its phases with fixed capacitors, and the overlap had 0.33 ns of margin at ff_85C_1v98.
     - Minor
     - The bench loads the phases with the core and 20 fF of routing each, and the overlap delay inverters are 1.5 um long. The overlap is 1.13 to 2.73 ns over the crossings.
     - ``clkgen`` bench, extracted, rows clk_overlap_f and clk_overlap_f_max; crossings (README).
   * - S9
     - The model's source-resistance term is not a gain loss by itself.
     - Minor
     - The gain against bridge arm resistance is taken from transistor runs (datasheet). The model is later work.
     - ``amp`` bench with the arm swept at ss_n40C_1v62.
   * - X1
     - At the crossing of fast devices with high passives, 85 C and 1.98 V, the start-up took 97.5 us of the 100 us allowed. The output common mode was left 0.69 V high at release and the virtual grounds up to 250 mV below vgcm, and both crept back over tens of microseconds.
     - Serious
     - A second VDD/2 divider in the CMFB, on in reset only, holds the outputs near VDD/2, and the vgcm buffer has four branches, so both common modes are in place at release (note on the slow start-up tail).
     - Own row startup_rchigh in ``signoff/crossings.toml``; ``startup`` bench at every crossing (README, Records).
   * - C1
     - The pair sits in moderate inversion, so its gm goes about as R^-0.7 while the new step goes as 1/R. Estimated by hand: 5.8% of drift at fast devices with high resistors (measured 5.8%), and 8 to 9.5% at slow devices with low resistors, -40 C and 1.62 V, which would leave a 3.5-sigma part about 50 mV.
     - Serious
     - That crossing was measured rather than changed: the drift there is 2.8% over 10 seeds, about 28 mV for the 3.5-sigma part (note on the trim range and tracking), and the trim bench was run there.
     - ``trim`` bench with 10 samples at ss_n40C_1v62_rclow and ff_85C_1v98_rchigh (README, Records): at most 21.1 and 7.0 mV on the netlists before the third review.
   * - C2
     - The plan's text had the reference current leave through the PMOS LSB diodes, which can only source current.
     - Minor
     - None needed. The netlist sinks the reference in an NMOS diode and mirrors it into the LSB diodes, and that mirror's mismatch is inside the measured step spread (84.0 to 119.0 nA over 100 samples).
     - Record of 100 samples at tt_27C_1v80 (README, Records).
   * - C3
     - The gain now depends on the bridge arm resistance, about 0.04 dB per kOhm.
     - Minor
     - The datasheet supports arms of 0 to 5 kOhm, and an own row holds the gain with 5 kOhm arms at the slow corner.
     - Row gain_bridge, ``amp`` bench at ss_n40C_1v62 with 5 kOhm arms (39.69 dB, extracted).
   * - C4
     - The feedback resistor's own capacitance lengthens R·Cfb from 55 to about 60 ns at 0.35 um width, and to about 105 ns at 1 um.
     - Minor
     - None needed. The kit's high_po model carries that capacitance in every run, and the width is fixed at 0.35 um in ``scripts/caps_netlist.py``.
     - Rows gain, gain_margin and gain_mismatch.
   * - C5
     - Coupling from the feedback chopper's outputs into the virtual grounds bypasses the new resistor, 1% of gain per fF.
     - Minor
     - The core's own row measures exactly that coupling (bp to vgp, bn to vgn), now held to 0.3 fF. The estimated 0.5 fF of routing outside the core stays in every simulation.
     - Row cfb_coupling in ``signoff/core.toml`` (0 fF, extracted).

Third review: the signed-off design
-----------------------------------

The signed-off design was read block by block with its model, trim, logic and flow, and run on chosen cases: the trim bench on single mismatch samples at ss_n40C_1v62 over 600 us, a trace of the virtual grounds across release, whole-circuit runs with the step bounded at 200 ns, and held-phase and block runs. The cases below are those findings and what was done about them. Figures in the last column are from the runs named there, with the core extracted and the other blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Sample 2 at ss_n40C_1v62, code -2: vgp - vgn starts at -405 uV after release and decays with Rb·Ctot (about 190 us), so the ripple after trim is 29.6 mV in the row's window against 10.4 mV on the model at that corner. Samples 97, 98 and 74 of 100 gave 45.7, 36.4 and 30.8 mV. Cfb left reset holding the output difference (47 to 65 mV) that the OTA's offset current builds across the CMFB's reset switches.
     - Serious
     - The clock generator holds both feedback-chopper phases on through the reset hold, as it holds the input chopper's, so the outputs and both feedback plates are one node in reset and Cfb leaves it with no differential charge. The same part then gives 9.55 mV, and the five named samples lie within 1.1 mV of the model at the corner (note on Cfb left holding the output difference). The trim bench builds the model's ripple part at the corner being judged and prints it beside the transistors'.
     - Rows clk_reset (q and p gates) and ripple_model (ten samples at every corner); faults ``clkgen_no_reset_hold`` and ``clkgen_p_hold_one_phase``; ``make records-trim`` at ss_n40C_1v62 and ff_85C_1v98, stopped after 63 and 57 of its 100 samples: at most 10.56 and 17.78 mV, within 3 mV plus 20% of the model at the corner in every sample that gave a figure (README, Records).
   * - T2
     - A whole-circuit run at ff_n40C_1v62 with the step bounded at 200 ns reset itself at 272.5 and 1092.5 us (39.64 dB), and the benches passed only at a 50 ns bound.
     - Serious
     - The bench's clock edges were the cause. With decimal edge times ngspice loses a breakpoint at some edges and crosses the whole 2 ns edge in one step, over which the flip-flops settle in either state. Cells extracted from the kit's layouts did not remove it. The fixture puts every CLK and EN edge on a 2^-40 s grid, the decks are back at 200 ns, and the posts fail on an unresolved CLK edge, a second reset, a missed ck pulse or a release on the wrong edge (note on the logic and the time step).
     - Records ``upset_amp`` (ff_n40C_1v62) and ``enable_pulse`` (ss_n40C_1v62) at a 200 ns bound (README); the posts of every whole-circuit bench.
   * - T2a
     - Found while fixing T2: with every edge resolved, the CI run of the posts' new release-edge check failed at ff_85C_1v98. Sample 4 (offset and trim benches) released rst at 2.501 us with EN and rdy high at 2.486 us, the start-up bench at 7.501 us, and the ``ctrl`` bench (logic alone) started ck a period before rst at tt_27C_1v80 and ff_85C_1v98. With hold delays in place, samples 4 and 10 of the trim bench at ff_85C_1v98 still released rst at 7.501 us: the release flip-flop's master latch, closed, with data 0 and clear high, flipped in one 0.17 ns step while the clock tree's first buffer crossed its threshold.
     - Serious
     - Two causes, each fixed in the logic's netlist (note on the logic and the time step). The readers of captured could take it on the edge that launched it, within the tens of picoseconds by which each cell orders its latches: the SDC now holds every path from captured for 2 ns, and the flow inserts six delay cells. The kit's cell netlists leave each latch node under a femtofarad, so over a step of 0.17 ns both states of a latch solve the integration formula: each cell is now simulated as Magic extracts it from the kit's layout, with its wiring capacitance. The posts still fail on a release on any other edge.
     - Trim and offset benches at ff_85C_1v98, ten samples with their duty cases, all clean; own row ctrl_release_skew (0.12 to 0.28 ns in the ``ctrl`` bench). Not removed in full: the trim record at ff_85C_1v98 lost samples 37 and 47 of the 54 that it ran to the same early release at 7.501 us (README, Records), so a whole-circuit run at the fast corner can still fail this way, about one in 25.
   * - T3
     - Only the OTA with its feedback network was shown stable. The vgcm buffer had 25.8 to 31.6 degrees in operation and 51.3 to 57.4 degrees in reset, and the booster loops 37.0 to 49.5 degrees.
     - Serious
     - The vgcm buffer has 0.8 pF on its fold node and about 10 kOhm between vgcm and the reset switches, each booster output 0.5 pF, and the stability bench breaks each loop at its own point (notes on the vgcm buffer margin and the booster loop margin). The common-mode loop of the bench is the CMFB loop as it runs.
     - Rows cmfb_phase_margin, boost_phase_margin, vgcm_phase_margin and vgcm_reset_phase_margin (``stability`` bench, every corner).
   * - T4
     - The routed logic held 24 cells while the transistor runs simulated Yosys's 10.
     - Serious
     - ``make build`` runs the stock flow and converts the routed netlist, with the extracted capacitance of its wiring, into the logic's subcircuit, so every whole-circuit run simulates the shipped block (28 cells with a clock tree of clkbuf_2 cells and the hold delays of T2a), each cell as Magic extracts it from the kit's layout. The note that said the routed and simulated gates were the same is corrected.
     - Every whole-circuit row; row powerdown; ``ctrl`` and ``clkgen`` benches; note on the routed logic in simulation.
   * - T5
     - The model's loop-gain and delay terms nearly cancel at 500 Ohm arms, so its agreement could not tell it from Cin/Cfb alone. The switching load left out the switched plates, Rb's noise was taken at 10 Hz, and the DAC step was probed above zero only.
     - Minor
     - The block deck gives the switched plate capacitance (24.2 fF a side), the step below zero (TRIM4 set), and a .noise run gives Rb's noise current at each harmonic. The model is compared with the transistors at 5 kOhm arms as well (note on the model's switched plates and Rb noise).
     - Rows model and model_bridge (5 kOhm arms, ss_n40C_1v62); unit tests on a recorded block run.
   * - T6
     - The CMRR carried only the path through the duty error.
     - Minor
     - A clocked block run reads the input chopper's DC input currents at two common modes, and the CMRR refers their difference through the bridge arms and the switches. The figure is given at 500 Ohm and 5 kOhm arms (the stretch row at 5 kOhm).
     - Stretch row cmrr (``cmrr`` bench, ten samples); record of the offset at two input common modes with 5 kOhm arms (README).
   * - T7
     - A clock-gate latch of the wrong polarity passed every check, the gate check vanished when its net was not found, ck was unconstrained, ``make build``'s Yosys had no time-out, and the flow bench routed whatever netlist was in ``build/``.
     - Minor
     - The logic bench checks that the gate's enable never changes while CLK is high, and the timing script fails unless exactly one enable pin is timed and launched by a falling CLK edge. ck and pd are constrained and any unconstrained end fails. Every tool of the build and the flow runs under a time limit with a home of its own, and the flow bench synthesises its netlist from the RTL.
     - Rows logic_bench and the flow rows; faults ``ratchop_ctrl_gate_polarity`` and ``ratchop_ctrl_sync_clear``.
   * - T8
     - This table still called the logic bench unbuilt and the upset pending, and two rows differed from the records. The pair's comment gave 0.2 mV of threshold mismatch against 0.39 mV measured, the clock generator's 13 to 23 ns of dead time against 10.6 ns at a crossing, and the output common mode was 12 mV high at ff_85C_1v98.
     - Minor
     - Rows R4, F4, C1 and D1 and both comments now follow the runs. The output common mode was 7.8 mV off through the bias of the sinks' reference and 1.7 mV through the leak of an off switch into the VDD/2 reference, both mended (note on the output common mode). About 3.4 mV of charge injection by the refresh switches remains.
     - ``stability`` bench's settled outputs; ``clkgen`` bench at the crossings (dead time 10.6 to 23.5 ns).
   * - T9
     - Found in the clean-clone CI run of the extracted cells: in mismatch sample 5 at tt_27C_1v80 rdy never rose, so the offset and trim benches stopped with the reset never released. The ready flag's degenerated source sat at -56 kV from the operating point on, a second solution through the xhigh_po resistor's voltage coefficient against the 100 GOhm node shunt.
     - Serious
     - A PMOS switch ties that source to VDD in power-down, so the operating point has only the right solution (note on the ready flag's operating point).
     - The same deck: rdy high by 3 us; rows bias_startup (1.88 to 5.47 us) and powerdown (0.216 uA) after the fix (``signoff sim``, schematic).
   * - T10
     - Unloaded outputs leave the common-mode loop with little or no margin, and an overload to the rails at ss_n40C_1v62 can hold the outputs there until EN falls.
     - Minor
     - The datasheet states both.
     - Not covered by a bench.
