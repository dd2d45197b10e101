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
     - The datasheet requires a CLK duty of 50 ±0.5% at the pin, and the offset budget carries the 12 uV that this allows. The offset bench takes the duty as a parameter. Two mismatch samples at tt_27C_1v80 gave 52 to 138 uV at 45% and 55% duty, against 7 to 39 uV at 50%, which confirms the case (first-cut OTA, with its boosters still behind the folding-node chopper). With the present OTA the same samples give 4.7 to 11.0 uV at 49.5% and 50.5%.
     - Own row offset_duty (offset bench at 49.5% and 50.5%, two samples at typical). The ten-sample run at every corner is on the pending list.
   * - D2
     - The sequencing table let ck run during reset with rdy low, while the text cleared the synchroniser. A CMFB that relied on p1/p2 toggling under rst would start with the wrong charge.
     - Minor
     - ck stays low until EN and rdy are captured. rst alone charges the CMFB capacitors through static switches, with p1/p2 not toggling.
     - ``startup`` bench (output common mode and settling from enable).
