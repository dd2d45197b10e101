# ratchop

ratchop is a chopper-stabilized capacitively coupled instrumentation amplifier for a bridge sensor at a microcontroller's input, built as a hard macro on SKY130 with one supply of 1.62 to 1.98 V. Its gain of 40 dB is set by a MIM capacitor ratio of 100. The bridge is chopped ahead of the input capacitors, the folded-cascode OTA demodulates at its folding nodes, and the output is chopped again ahead of the feedback capacitors. The OTA offset is cancelled by a static 5-bit current DAC set from pins, in place of a ripple-reduction loop, so the trim holds from the first clock edge after enable. The macro is meant to be duty-cycled, and it settles from enable in under 100 us.

```
 CLK ──► ratchop_ctrl ──► clkgen ──► q (CHin), p (CHfb, CMFB), f (CHf, overlapping)
  EN ──►   ▲   │ pd, rst
        rdy│   ▼
 INP ──┐   bias       ┌────┐      ┌─────┐ vgp/vgn ┌──────────────────────────────┐ OUTP
 INN ──┴──────────────┤CHin├─────►│ Cin ├────────►│ LVT pair ─ CHf ─ folded       ├──┬──►
                      └────┘      └─────┘    ▲    │ cascode (regulated) ─ CHf     │  │ OUTN
                                   vgbias: Rb,    └───────▲─────────────▲────────┘  │
                                   reset, vgcm         trimdac         cmfb         │
                                             ▲                                      │
                                             └──── Cfb ◄── CHfb ◄───────────────────┘
```

## Results

The input pair and the three choppers are drawn as one common-centroid block, `core` (`layout/core.py`), which is clean in DRC, matched in LVS and simulated as extracted with capacitance (`signoff run signoff/core.toml`, SIGNOFF PASS, 104 x 49 um). Every transistor figure below comes from the whole circuit with that extracted core and the other blocks as schematics with estimated wire loads. Every row of the specification is built. One run of the offset row at the fast corner is still lost to a solver flip of the logic's release flip-flop (design review, T2a), and that row stands on `signoff/pending` with its reason; every other figure meets its limit. A datasheet with the operating conditions and curves is in `doc/datasheet.md`.

| Row | Limit | tt_27C_1v80 | ss_n40C_1v62 | ff_85C_1v98 |
|---|---|---|---|---|
| function_typical: output, 4 mV 1 kHz from enable | 377.6 to 423.7 mV | 397.3 mV |  |  |
| function: the same at every corner | 377.6 to 423.7 mV | 397.3 mV | 394.0 mV | 397.1 mV |
| gain at 1 kHz, 2 mV | 39.5 to 40.5 dB | 39.94 dB | 39.87 dB | 39.94 dB |
| gain_margin (own row) | 39.7 to 40.3 dB | 39.94 dB | 39.87 dB | 39.94 dB |
| gain_mismatch, 3 samples (own row) | 39.7 to 40.3 dB |  | 39.86 to 39.87 dB |  |
| gain_bridge, 5 kOhm arms (own row) | 39.5 to 40.5 dB |  | 39.69 dB |  |
| noise, 10 Hz to 1 kHz (estimate from .noise) | at most 40 nV/rtHz | 23.9 | 22.8 | 26.8 |
| offset, untrimmed, 10 samples | at most 50 uV | 0.33 to 2.11 uV | 0.36 to 2.40 uV | 0.55 to 2.41 uV in 9 samples; sample 7 failed (pending, T2a) |
| ripple_pretrim, 10 samples (stretch, no limit) | | 1.6 to 155 mV | 0.9 to 126 mV | 3.6 to 190 mV (9 samples) |
| ripple after trim, 10 samples, code chosen on the model at tt_27C_1v80 | at most 50 mV | 1.62 to 10.70 mV | 0.82 to 8.38 mV | 3.58 to 14.64 mV |
| ripple_model, transistors against the model at the corner, 10 samples (own row) | at most 1 (3 mV plus 20%) | 0.008 to 0.412 | 0.001 to 0.431 | 0.028 to 0.349 |
| startup, enable to 0.1% | at most 100 us | 57.5 to 61.5 us | 67.5 to 71.5 us | 47.5 to 51.5 us |
| supply current | at most 200 uA | 91.9 uA |  |  |
| powerdown current | at most 1 uA |  |  | 0.216 uA |
| phase_margin, held phase | at least 55 deg | 73.6 deg | 74.3 deg | 73.4 deg |
| cmfb_phase_margin, CMFB loop (own row) | at least 55 deg | 73.6 deg | 74.3 deg | 73.4 deg |
| boost_phase_margin, booster loops (own row) | at least 55 deg | 72.5 deg | 73.0 deg | 74.0 deg |
| vgcm_phase_margin, vgcm buffer running (own row) | at least 55 deg | 77.5 deg | 76.2 deg | 78.6 deg |
| vgcm_reset_phase_margin, vgcm buffer in reset (own row) | at least 55 deg | 72.0 deg | 71.8 deg | 72.2 deg |
| bias_startup, EN step and supply ramp | at most 10 us | 2.3 to 4.5 us | 2.9 to 5.5 us | 1.9 to 4.0 us |
| startup_ripple, 100 us after enable (own row) | at most 50 mV | 5.8 to 5.9 mV | 4.5 mV | 6.4 to 6.6 mV |
| clk_dead_q (own row) | 10 to 30 ns | 16.0 ns | 22.8 ns | 12.9 ns |
| clk_dead_p (own row) | 10 to 30 ns | 16.1 ns | 22.8 ns | 12.9 ns |
| clk_overlap_f, clk_overlap_f_max (own rows) | 1 to 3 ns | 1.77 ns | 2.34 ns | 1.48 ns |
| clk_reset, CHin and CHfb gate droop in reset (own row) | at most 0.18 V | 0.97 mV | 0.79 mV | 1.12 mV |
| offset_hot, 3 samples (own row) | at most 50 uV |  |  | 0.64 to 0.83 uV |
| ctrl_ck_stopped_high, ck after EN falls with CLK high (own row) | at most 0.18 V | 8 nV | 5 nV | 158 nV |
| ctrl_release_skew, rst against the first ck edge, logic alone (own row) | -5 to 5 ns | 0.28 ns | 0.26 ns | 0.12 ns |
| model: model against transistors, output amplitude, 2 mV 1 kHz | at most 2% | 0.23% | 0.36% | 0.20% |
| model_bridge, the same with 5 kOhm arms (own row) | at most 2% |  | 0.35% |  |
| model_gain, model from block runs alone (own row) | 39.5 to 40.5 dB | 39.96 dB | 39.90 dB | 39.95 dB |
| cmrr at 50 Hz, model with mismatch, 5 kOhm arms, 10 samples (stretch) | at least 110 dB | 123.7 to 143.6 dB (124.6 to 151.1 dB at 500 Ohm) | | |
| offset_duty, CLK duty 49.5% and 50.5%, 2 samples (own row) | at most 50 uV | 0.3 to 2.1 uV | | |
| logic_bench, failed checks of the Icarus testbench | 0 | 0 | | |
| logic_reset, unknown outputs after reset | 0 | 0 | | |

All figures of `signoff/ratchop.toml` are from the clean-clone `.ci/run` of commit a941000 on this machine, and startup_rchigh from its run of `signoff/crossings.toml` beside it. That run's spec check failed on the offset run of sample 7 at ff_85C_1v98 and on the flow bench, whose Yosys run did not end within its 300 s limit (the flow rows below are from `make build`); both stand on the pending list with their reasons. The clean-clone run of 5080b20 gave the same worst figure for every row and failed the same offset run, and its flow bench ended with the figures of `make build`. Its six planted faults were all caught. signoff labels the rows "met on the schematic" because the blocks other than the core have no layout. The model rows come from the model built from block runs at each corner, core extracted, and the model rows also from one whole-circuit run each. The flow rows are in the next section. The planted faults were caught in that run: `clkgen_no_reset_hold` and `clkgen_p_hold_one_phase` by clk_reset, `ota_boost_behind_chopper` by offset_hot, `caps_two_feedback_units` by model_gain, `ratchop_ctrl_sync_clear` and `ratchop_ctrl_gate_polarity` by logic_bench (in the run of the commit before, b75d61f: clk_reset 1.64 to 2.00 V, offset_hot up to 103.8 uV, model_gain 34.16 to 34.24 dB, logic_bench 53 and 167 failed checks), and `core_cross_swapped` by LVS in `signoff/core.toml`.

The ripple after trim at ss_n40C_1v62 reached 29.6 mV in sample 2 in the run before this one, against 10.4 mV on the model at that corner. That was not the trim: Cfb left reset holding the output difference, whose charge only Rb removed (section Trim, and the note on Cfb left holding the output difference). The row ripple_model now holds every sample of the ripple row within 3 mV plus 20% of the model built at the corner being judged.

### Logic through the stock flow

The sequencing logic is synthesised by `scripts/synth_ctrl.tcl` (the flow's own synthesis hung once, see the design notes) and placed and routed by the kit's stock OpenROAD flow (OpenROAD-flow-scripts, sky130hd) from `flow/config.mk` and `flow/ratchop_ctrl.sdc`, with a 10 us clock, 5% early and late derates, and repair at the slow and fast corners. `make build` runs it, so the routed block is what every transistor run simulates: 28 cells, with the clock tree, the input and output buffers, and the six delay cells that hold every path from the capture flip-flop for 2 ns. The routed block is then timed with one corner loaded for each OpenSTA session, on the flow's extracted parasitics. The violations count the detailed router's DRC errors, antenna violations, and slew, capacitance and fanout violations at the worse corner. The timing fails on any unconstrained end, and unless exactly one clock-gate enable is timed and launched by a falling CLK edge.

| Row | Limit | ss_n40C_1v60 | ff_n40C_1v95 | Figure |
|---|---|---|---|---|
| flow_violations | at most 0 | 0 | 0 | 0 |
| flow_setup | at least 0 ns | 2.571 ns | 4.199 ns | 2.571 ns |
| flow_hold | at least 0 ns | 0.616 ns | 0.197 ns | 0.197 ns |

The corners are the kit's Liberty files, the nearest to the slow and fast corners of the specification. The figures are from `make build` of this commit (its flow run, timed at both corners). The worst setup slack is the reset release, which must reach rst within 5 ns of the CLK edge. The worst hold slack is the clock-gate check on the AND gate that makes ck, and the 2 ns holds from the capture flip-flop are met with 0.27 ns (release flip-flop) and 0.35 ns (clock-gate latch) to spare at the fast corner (`make build`). The latch and that check are described in the design notes on the latch's borrowed time and on the gating check.

## Use

```
make            # build, then run the whole circuit at tt_27C_1v80 and print gain and output amplitude
make build      # the logic through the stock flow, its routed netlist as SPICE of extracted kit cells, the MIM arrays' netlist, the core's GDS
make test       # the test command: build, then the unit tests
make layout     # draw the core, build/layout/core.gds
make crossings  # the block benches and the start-up at every crossing of the ranges (records)
make flow       # the logic through the stock OpenROAD flow and its timing at two corners, build/flow
make records-model  # the model curves at three corners and two samples, then the datasheet plots (records)
make records-trim   # the trim bench on 100 samples at ss_n40C_1v62 and ff_85C_1v98, and the largest ripple of each (records)
```

The project needs the sign-off tool `signoff`, which is installed on the machine and not part of this repository. `signoff run signoff/ratchop.toml` runs every bench at every corner and judges the figures against the specification, `signoff run signoff/core.toml` checks the drawn core (DRC, LVS, extraction and its own row), and `signoff run signoff/crossings.toml` holds the crossing of the ranges that is kept as a row. The last line of each is the verdict, and only SIGNOFF PASS means signed off. SIGNOFF OPEN means that all that failed is on the pending list. `.ci/run` installs what the tests use, runs `make test`, runs `signoff run` on each configuration in `signoff/` side by side, and prints the pending list.

`make build`, `make flow` and the `flow` bench need OpenROAD-flow-scripts in `$FLOW_HOME` (by default `/opt/orfs/flow`), with its own OpenROAD, Yosys and KLayout. Every file of a flow run, the tools' home and scratch folders among them, stays in the folder that the run is given, and each tool runs under a time limit (Yosys 5 minutes, the flow 30 minutes, each timing session 5 minutes), so a hang fails the build.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | analog in | bridge, ±4 mV differential, common mode near VDD/2 |
| OUTP, OUTN | analog out | ±400 mV differential at full scale, common mode VDD/2, 5 pF load each |
| CLK | digital in | 100 kHz chopping clock, duty 50 ±0.5% |
| EN | digital in | high to amplify, low for power-down |
| TRIM0..TRIM4 | digital in | trim code, sign-magnitude; TRIM4 is the sign |

## Sequencing

| EN | rdy | pd | rst | ck | State |
|---|---|---|---|---|---|
| low | low | 1 | 1 (asynchronous) | low | off, leakage only |
| high | low | 0 | 1 | low | bias starting, nodes held |
| high | high | 0 | falls on the first rising CLK edge after EN and rdy are captured on a falling edge | running | amplifying |

rdy is the bias block's ready flag. The capture flip-flop, the release flip-flop and the clock-gate latch are cleared asynchronously while EN or rdy is low, so a short EN pulse, a stopped clock during disable, or power-up with EN tied high all give a full reset. ck stays low until EN and rdy are captured, and the CMFB capacitors take their working charge from static switches under rst, with p1/p2 not toggling.

While rst is high, all four input-chopper gates and all four feedback-chopper gates are on, the virtual grounds sit at vgcm, and the outputs are shorted to VDD/2 and to both feedback plates, so neither Cin nor Cfb holds a differential charge, and the CMFB holds its working charge. At release the virtual-ground reset opens first and both choppers resume one dead time later, so the input enters as an ordinary closed-loop step and the trimmed ripple is there from the first chopping period.

Two requirements on the user follow from the design:

- CLK must run while EN is high. With the choppers frozen, an input of 1 mV integrates to the rails within about 1 ms (an estimate from the design review's hand analysis, not simulated).
- The CLK duty must be 50 ±0.5%. An OTA offset ahead of the folding-node chopper leaves (2D-1) of itself at the output. For the budget's 3-sigma OTA offset of 0.96 mV, each 1% of duty error costs about 23 uV at the input (hand analysis). The row offset_duty gives 1.7 to 8.2 uV at 49.5% and 50.5% duty for two samples at tt_27C_1v80 (sign-off run of the results table), and the ten-sample record at every corner is below.

## Model

`ratchop/ratchop_model.py` describes the amplifier as a differential half-circuit, one equation a quantity. Its parameters come from block runs at the corner being judged (`ratchop/model_bench.py`), made through the netlists that signoff supplies, so the core is simulated as extracted. The extracted core is flat, so nothing is read from device parameters inside it.

- `bench/model_block.sp` (fixtures `bench/model_fixture.sp` and `bench/model_held.sp`) holds the virtual grounds at vgcm and the outputs at mid-rail through sources, holds every chopper in one phase and then the other, and sweeps .ac with one drive at a time: the inputs apart and together, the virtual grounds apart and together, and the outputs apart. The terminal currents and node voltages give gm, the output conductance, Cin, Cfb with the coupling that is chopped with it, the total capacitance at the virtual grounds and at the outputs, Rb, the input switch's resistance, the time constants of the input and feedback plates, each side's Cin, capacitance and Rb for the common mode, and the OTA's common-mode conversion. In one more case the input and feedback choppers are open and a current drives the chopper side of the feedback plates, which gives the plates' own capacitance. The same deck gives the offset current and the DAC steps in DC (codes 0, +15 and -15, the last with TRIM4 set).
- `bench/model_noise.sp` runs the one-phase .noise of the OTA and core in each phase, as a differential output current, and one more .noise with the virtual-ground currents as output, for the noise current of the Rb strings. The `model` bench alone runs it.
- `bench/model_cmfb.sp` runs the CMFB with its clock and the outputs 50 mV apart in either sign, for the refresh load.
- `bench/model_inject.sp` runs the macro with the virtual grounds and outputs held and the clock generator driving every chopper, and reads the DC currents that the input chopper draws from INP and INN at the input common mode 0.2 V below and above mid-rail. The `cmrr` bench alone runs it.
- `bench/model_ripple.sp` is the block deck cut to what the ripple needs (the DC cases and the virtual grounds and outputs apart in each phase), for the trim.

| Quantity | Equation (per side, differential mode) |
|---|---|
| feedback factor | β = Cfb / Ctot |
| load conductance | g = gout + 4·fch·(Cfb + Cplate) + gCMFB (Cfb and its switched plate reversed twice a period, CMFB refresh) |
| loop gain | T = gm·β / g |
| gain at low frequency | G0 = (Cin/Cfb)·(1 − 4·fch·(τin − τfb)) / (1 + 1/T) |
| closed-loop bandwidth | f_cl = (gm·β + g) / (2π·(Cout − β·Cfb)) |
| gain | G(f) = G0 / (1 + j·f/f_cl) |
| ripple after trim | \|Ioff + code·step\| / (2·fch·(Cout − β·Cfb)), peak-to-peak differential, with the step of the code's sign |
| noise | (Ctot/Cin)² times the OTA's one-phase density, plus the Rb strings' noise current through Cin (taken from .noise at each frequency) and the input switches' thermal noise, folded from the odd harmonics up to the ninth (the cascodes behind the chopper at baseband) |
| CMRR at 50 Hz | the virtual grounds follow the input common mode through Cin against Rb. The OTA's conversion that no chopper reverses goes to the output directly, and a differential virtual-ground voltage from the sides' mismatch (Cin, Ctot, Rb) only through the duty error 2D − 1 of the folding chopper. The change with common mode of the difference of the input chopper's DC input currents flows through the bridge arm and the input switch, ahead of every chopper |

τin is the input plate's time constant through the bridge arm and the input switch, and τfb the feedback plate's through the feedback chopper and the 550 kOhm resistor. Cplate is the capacitance to ground of the feedback chopper's side of the plates (switch junctions, the resistor and its own capacitance, wiring), about 24 fF a side. The Rb strings carry about 1.7 pF of distributed capacitance each, so their noise current near the chopping harmonics is 1.2 to 2.7 times 4kT/Rb.

The folding chopper reverses the pair's part of the common-mode conversion with the phase, so the two held phases give it with opposite signs, and the model takes their mean. The CMRR row takes the datasheet's duty limit (2D − 1 = 0.01) and bridge arms of 5 kOhm, the datasheet's largest. The `cmrr` bench prints the figure at 500 Ohm arms as cmrr_500_db and the OTA's part alone, with the duty error at zero, as cmrr_ota_db.

The `model` bench builds the model at its corner, runs the `amp` deck on transistors (2 mV at 1 kHz from enable), and prints error_pct, the model's output amplitude against the transistors'. At 500 Ohm arms the loop-gain and delay terms of the gain nearly cancel, so the own row model_bridge repeats the comparison with 5 kOhm arms at ss_n40C_1v62, where the delay term is ten times larger. The `model_blocks` bench builds the model alone, and its own row model_gain holds the model's gain to the specification's gain limits, so that a slip in a block shows without a whole-circuit run (planted fault `caps_two_feedback_units`). The `cmrr` bench builds the model for each of ten mismatch samples at tt_27C_1v80.

## Trim

The production trim shorts the inputs, takes the output ripple at the chopping frequency for each of the 31 codes on the model, and sets the code that minimises it (`ratchop/trim.py`). The `trim` bench runs that procedure for each mismatch sample: it builds the model's ripple part from block runs at tt_27C_1v80 with the kit's typical mismatch section and the sample's seed, so the offset current and the DAC steps are those of that sample on transistors, chooses the code, and confirms it with one whole-circuit run at the corner. It also builds the ripple part at the corner being judged, from the sample's block runs there, and prints its ripple for the chosen code (model_ripple_corner_mv) beside the transistors'. The own row ripple_model holds the transistors within 3 mV plus 20% of that figure (ripple_model_fraction at most 1).

The DAC step is about 100 nA, so the 15 codes of either sign span ±1.5 uA, 4.5 sigma of the offset current (record below). Its reference is I_U/5 + (4/5)·Vgs/R with a high_po resistor of the beta multiplier's type, so the step goes as 1/R like the input pair's gm and follows the offset current over temperature. The drift of the step against the offset current, and the ripple that it leaves on a 3.5-sigma part, are in the design note on the trim range and tracking.

Before the clock generator held both feedback-chopper phases on in reset, the ripple after trim at ss_n40C_1v62 reached 29.6 mV in sample 2 (code -2), against 10.4 mV on the model at that corner. Cfb left reset holding the output difference that the OTA's offset current builds across the CMFB's reset switches (46.8 mV, about 4.7 fC), and the virtual grounds kept about 400 uV of it, which only Rb removes. With both phases held the same part gives 9.55 mV (note on Cfb left holding the output difference).

## Records

Runs too long or too rare for CI are configured in `records/ratchop_records.toml` and `records/crossings.toml` and recorded here, failures too. All were made with the core extracted and the other blocks as schematics. The rows marked 'this commit' were made on the netlists of this commit. The rows marked 'earlier netlists' were made before the changes of the third review (design review, cases T1 to T8: the reset hold of the feedback chopper, the split vgcm buffer and its compensation, the booster capacitors, the output common-mode fix, and the routed logic of extracted cells), and were not repeated.

| Run | Corner | Result |
|---|---|---|
| `signoff sim records/ratchop_records.toml ramp` (whole circuit, supply ramp 0 to 1.62 V in 100 us, EN tied high, clock from 112.5 us, 4 mV DC input) | ss_n40C_1v62 | earlier netlists: rst still high at the end of the ramp, rdy at 50 us, rst released at 122.5 us on the first rising CLK edge after capture, output 394.5 mV (average over 400 to 450 us), chopping-period averages within 0.1% of final from the period ending at 182.5 us |
| `signoff sim records/ratchop_records.toml trim_block --samples 100` (offset current and DAC step at the trim condition, from the model's block runs) | tt_27C_1v80 | earlier netlists: offset current sigma 340.1 nA, mean 4.8 nA, largest 1140.9 nA (sample 80, 3.4 sigma, code 10); step 101.2 nA on average (84.0 to 119.0 nA), so ±15 codes cover 4.5 sigma (3.7 at the smallest step) |
| `signoff sim records/ratchop_records.toml offset --samples 10 --at duty=0.495,0.505` | tt_27C_1v80 | earlier netlists: untrimmed offset 0.27 to 17.1 uV over 20 runs (limit 50 uV) |
| the same | ss_n40C_1v62 | 0.39 to 17.3 uV |
| the same | ff_85C_1v98 | 0.13 to 17.2 uV |
| `signoff sim records/crossings.toml trim --samples 10` (code chosen on the model at tt_27C_1v80, ripple after trim at the crossing) | ss_n40C_1v62_rclow | earlier netlists: 0.82 to 21.1 mV of ripple after trim (limit 50 mV), codes -6 to 1. With the earlier Newton tolerances sample 8 stopped with rst high again at 12.70 us, the solver upset of the note on the logic and the time step, and the other nine gave the same figures |
| the same | ff_85C_1v98_rchigh | 0.33 to 7.0 mV, codes -6 to 1 |
| `make records-trim`: `signoff sim records/ratchop_records.toml trim --corner C --samples 100`, code chosen on the model at tt_27C_1v80, the model's ripple part also built at the corner, then `python -m ratchop.trim_records` | ss_n40C_1v62 | netlists of the commit before the ready-flag fix (extracted logic cells), stopped after 63 of 100 samples to free the machine for that fix: no sample failed, ripple after trim 0.28 to 10.56 mV (limit 50 mV), codes -10 to 7; largest in sample 59 (code -4), against 10.99 mV on the model at the corner and 11.19 mV on the model at the trim condition; ripple_model_fraction at most 0.42 (limit 1). The other 37 samples were not run |
| the same | ff_85C_1v98 | the same netlists, stopped after 57 samples: 52 gave a figure, ripple after trim 0.17 to 17.78 mV, codes -10 to 7; largest in sample 50 (code 3), against 19.37 mV on the model at the corner and 11.26 mV at the trim condition; ripple_model_fraction at most 0.39. Samples 37 and 47 failed: rst released at 7.501 us, one half period early, the latch flip of the note on the logic and the time step. Samples 55 to 57 were stopped while running, and 58 to 100 were not run |
| `signoff sim records/ratchop_records.toml upset_amp --corner ff_n40C_1v62 --at tmax=200n` (the `amp` deck, 2 mV at 1 kHz from enable, step bounded at 200 ns, the design review's case T2) | ff_n40C_1v62 | this commit: gain 39.922 dB (198.21 mV), rst released once at 12.5 us, every CLK edge resolved, no second reset and no missed ck pulse. In the design review the same case reset itself at 272.5 and 1092.5 us and read 39.64 dB |
| `signoff sim records/ratchop_records.toml enable_pulse --corner ss_n40C_1v62 --at tmax=200n` (a 200 ns low pulse on EN at 101 us, the design review's case T2) | ss_n40C_1v62 | this commit: rst released at 12.5 us, high again from 101.0 us with EN, released at 112.5 us on the first rising CLK edge after capture, ck running through every period to the end, output within 0.1% of final 71.3 us after EN returned (394.31 mV) |
| `signoff sim records/ratchop_records.toml offset --corner tt_27C_1v80 --samples 2 --at rarm=5000 --at dcm=-0.2,0.2` (offset at two input common modes, 5 kOhm arms) | tt_27C_1v80 | this commit: the untrimmed offset moved by +0.087 uV (sample 1) and -0.096 uV (sample 2) from 0.7 to 1.1 V of input common mode, which is 133.2 and 132.4 dB of CMRR at DC (0.049 to 0.946 uV in all four runs). On the earlier netlists the same runs gave +0.037 and -0.097 uV. Shifts of a tenth of a microvolt are near what the offset bench resolves, so the record bounds the injection term rather than checks its sign (note on the model's switched plates and Rb noise) |

### Model curves

`make records-model` runs `signoff sim records/ratchop_records.toml model_curves --corner C --out build/records/model_C` at tt_27C_1v80, ss_n40C_1v62 and ff_85C_1v98 side by side, then the same bench at tt_27C_1v80 with `--samples 2`, and draws the datasheet's curves. The bench (`ratchop/model_records.py`) builds the model from the block runs of `bench/model_block.sp`, with the core extracted, at the run's corner. It builds it once with the outputs at mid-rail and once for each held output difference of ±200 and ±400 mV, for the linearity. Every figure below comes from the model. The run of `make records-model` that made them was on the earlier netlists (see Records) and passed at every corner and sample; it was not repeated on this commit.

| Figure (model) | tt_27C_1v80 | ss_n40C_1v62 | ff_85C_1v98 | tt_27C_1v80, samples 1 and 2 |
|---|---|---|---|---|
| model_gain_db, 1 kHz | 39.982 | 39.926 | 39.970 | 39.975 to 39.985 |
| model_bandwidth_khz | 28.32 | 23.70 | 33.89 | 27.56 to 28.23 |
| model_loop_gain_min, over ±400 mV | 64.37 | 51.73 | 79.26 | 62.84 to 64.41 |
| linearity_error_ppm, ±4 mV, of 400 mV | 1.39 | 133.7 | 3.75 | 1.88 to 2.83 |
| model_noise_nv, 10 Hz to 1 kHz | 23.80 | 22.91 | 26.66 | 24.06 to 24.37 |
| ripple_code, ripple_min_mv | 0, 0.012 | 0, 0.014 | 0, 0.012 | 1, 3.87 and -2, 10.4 |

The whole target took 7 min 7 s of wall time (15.3 CPU minutes) with other runs on the machine. The largest linearity error, at ss_n40C_1v62, follows the feedback chopper's time constant, which falls from 77.9 ns at zero output to 76.3 ns at ±400 mV. The loop gain changes by only 0.2% over the same range.

### Crossings

`make crossings` runs the clock generator's and the bias's own benches, the held-phase stability bench (OTA, CMFB and feedback network) and the whole circuit's start-up bench at every crossing of the ranges that `records/crossings.toml` defines: slow and fast devices each at -40 and 85 C and at 1.62 and 1.98 V, the skewed sf and fs corners at 27 C and 1.8 V, and the passives against the transistors (slow devices with resistors and capacitors low at -40 C and 1.62 V, fast devices with them high at 85 C and 1.98 V). The limits are those of the rows of the same figures.

| Crossing | start-up (us) | ripple 100 us after EN (mV) | phase margin (deg) | dead time q (ns) | overlap f (ns) | bias start-up (us) |
|---|---|---|---|---|---|---|
| limit | at most 100 | at most 50 | at least 55 | 10 to 30 | 1 to 3 | at most 10 |
| ss_n40C_1v62 | 61.5 | 5.48 | 79 | 22.7 | 2.33 to 2.34 | 5.55 |
| ss_n40C_1v98 | 61.5 | 6.13 | 74.8 | 12.7 | 1.45 | 5.41 |
| ss_85C_1v62 | 61.5 | 5.94 | 68.7 | 23.4 | 2.72 to 2.73 | 3.9 |
| ss_85C_1v98 | 61.5 | 6.32 | 71.8 | 15.6 | 1.93 | 3.78 |
| ff_n40C_1v62 | 61.5 | 5.72 | 71.7 | 18.6 | 1.8 to 1.81 | 5.62 |
| ff_n40C_1v98 | 61.5 | 6 | 74.3 | 10.6 | 1.13 | 5.49 |
| ff_85C_1v62 | 61.5 | 5.72 | 66.7 | 19.1 | 2.07 | 4 |
| ff_85C_1v98 | 61.5 | 6.3 | 67.6 | 12.8 | 1.46 to 1.47 | 3.91 |
| sf_27C_1v80 | 51.5 | 5.92 | 73.3 | 16.8 | 1.77 | 4.69 |
| fs_27C_1v80 | 61.5 | 5.8 | 74 | 15.3 | 1.79 | 4.39 |
| ss_n40C_1v62_rclow | 51.5 | 7.18 | 81.3 | 22.7 | 2.33 to 2.34 | 5.65 |
| ff_85C_1v98_rchigh | 71.5 | 6.23 | 64.9 | 12.8 | 1.46 to 1.47 | 3.85 |

The table is from `make crossings` on the earlier netlists (see Records) and was not repeated on this commit. Of its columns the `clkgen` bench alone was rerun at every crossing after the clock generator's p set got its reset hold (scratch, schematic): the dead time of q and p spans 10.61 to 23.56 ns. Every crossing met every limit. The start-up at fast devices with high passives, 85 C and 1.98 V, was 97.5 us before the CMFB got its reset divider and the vgcm buffer its four branches (note on the slow start-up tail), and is now 71.5 us; that crossing is kept as the row startup_rchigh in `signoff/crossings.toml`. The thinnest margin left is the dead time at fast devices, -40 C and 1.98 V (10.6 ns against 10 ns).

## Run time

Every run uses Gear integration with the step bounded at 200 ns (the bench fixture's tmax), shunts every node with 100 GOhm and holds Newton's method to vntol=1e-7 and abstol=1e-13. Measured on this machine (8 cores), which runs the same whole-circuit deck about 1.8 times slower than the machine of the earlier figures (the `fullscale` deck at tt_27C_1v80: 501 s against 276 s, on the netlists before the third review):

| Run | Wall time |
|---|---|
| one trim confirmation at ff_85C_1v98, with the model builds at tt_27C_1v80 and at the corner (`signoff sim signoff/ratchop.toml trim --corner ff_85C_1v98 --samples 10 -j 4`) | 209 to 273 s a sample with the logic's cells as extracted, against 132 to 241 s with the kit's cell netlists, four samples at a time |
| one offset run of 205 us at ff_85C_1v98 (`offset`, the same way) | 96 to 146 s, against 76 to 134 s |
| `make build` (the flow with Yosys, the timing at two corners, the cell extraction, the MIM netlist and the core's GDS) | about 1 min |
| `.ci/run` on a clean clone with an empty HOME, the three configurations side by side | commit b75d61f: 2 h 22 min, 530 CPU minutes (user and system time of all its processes), with the trim records on six cores beside it; SIGNOFF FAIL on the ready-flag case (T9) and on three time-outs (a 1.2 ms run at ff_85C_1v98, the model bench, Yosys in the flow bench) that the load caused. Commit a941000 on a quiet machine: 1 h 13 min, 431 CPU minutes; SIGNOFF FAIL on the offset run of sample 7 at ff_85C_1v98 and the flow bench's Yosys time-out, both now on the pending list |
| `.ci/run` on a clean clone of 5080b20 with an empty HOME and no standard input, alone on the machine, under `/usr/bin/time -v` | 1 h 06 min 28 s, 436 CPU minutes (25982 s user and 205 s system time); exit 0, SIGNOFF PASS for core and crossings, SIGNOFF OPEN for ratchop on the pending offset run of sample 7 at ff_85C_1v98 alone |

The cells as Magic extracts them cost a whole-circuit run 20 to 30% more time than the kit's cell netlists did. CI is therefore over its budget of 30 minutes and 200 CPU minutes on this machine and nothing has been cut yet: the whole-circuit runs of the model bench repeat the `amp` runs of the gain rows, and the trim bench builds each sample's model at tt_27C_1v80 once for each corner, which are the first places to share.

## Repository

| Path | Contents |
|---|---|
| `netlist/` | one hand-written subcircuit a block, the drawn core's schematic `core.sp`, and the top `ratchop.sp`; `caps.sp` is written by `scripts/caps_netlist.py` |
| `layout/` | `core.py`, the klayout.db script that draws the core (`make layout`) |
| `flow/` | the stock flow's design configuration, the SDC of the logic and its timing script |
| `rtl/` | the sequencing logic in SystemVerilog, synthesised to sky130_fd_sc_hd by `scripts/synth_ctrl.tcl`, placed and routed by the stock flow, and turned by `scripts/ctrl_spice.py` into a transistor netlist of the kit's cells as Magic extracts them, with the routed wiring's capacitance |
| `bench/` | ngspice decks; `harness.sp` is the shared fixture (bridge arms of 500 Ohm unless `rarm` is set, clock through 100 Ohm with 2 ns edges, every CLK and EN edge on a 2^-40 s grid, 5 pF loads, the transient step bounded at 200 ns); the Icarus testbenches of the sequencing logic, run by the `logic` bench (`ratchop/logic_bench.py`) |
| `ratchop/` | measurement, trim and post-processing code |
| `signoff/` | the sign-off configurations of the macro and of the drawn core, the copied limits, the pending list, and `common/netlists.toml`, the netlists and simulator settings that the sign-off and records configurations include |
| `records/` | configurations for runs recorded outside CI, the crossings among them |
| `scripts/` | netlist writers, the crossings runner and the plot scripts |
| `tests/` | unit tests, test cases and planted faults |
| `doc/` | the datasheet, the design review table and notes on design failures |
