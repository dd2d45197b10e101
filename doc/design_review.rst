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
     - The RTL clears on ``en & rdy`` asynchronously. Its self-checking bench is not built yet (row logic_bench, pending).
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
     - The datasheet requires a CLK duty of 50 ±0.5% at the pin, and the offset budget carries the 12 uV that this allows. The offset bench takes the duty as a parameter. Two mismatch samples at tt_27C_1v80 gave 52 to 138 uV at 45% and 55% duty, against 7 to 39 uV at 50%, which confirms the case (first-cut OTA, with its boosters still behind the folding-node chopper). With the present OTA the same samples give 0.6 to 11.0 uV at 49.5% and 50.5% (core extracted).
     - Own row offset_duty (offset bench at 49.5% and 50.5%, two samples at typical). The ten-sample run at every corner is recorded in the README (0.43 to 20.2 uV, core extracted).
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
     - Every transient bounds its step to 50 ns with Gear, every node has a 100 GOhm shunt so that the flip-flops' undriven inner nodes are defined in Newton's method, and the whole-circuit posts fail on a second reset pulse, so an upset can never pass as a figure (note on the logic and the time step). The logic netlist carries junction areas and wire loads. The upset itself is not removed: one record run still met it, and it stays on the pending list (logic_upset).
     - ``startup`` bench at ff_n40C_1v62 and at every crossing (README, Records); every whole-circuit bench in sign-off.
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
     - ``trim`` bench with 10 samples at ss_n40C_1v62_rclow and ff_85C_1v98_rchigh (README, Records): at most 21.0 and 10.1 mV, with one sample at the first lost to the solver upset of F4.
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
