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

The input pair and the three choppers are drawn as one common-centroid block, `core` (`layout/core.py`), which is clean in DRC, matched in LVS and simulated as extracted with capacitance (`signoff run signoff/core.toml`, SIGNOFF PASS, 104 x 49 um). Every transistor figure below comes from the whole circuit with that extracted core and the other blocks as schematics with estimated wire loads. Every row of the specification is built and met, so `signoff/pending` is empty. A datasheet with the operating conditions and curves is in `doc/datasheet.md`.

| Row | Limit | tt_27C_1v80 | ss_n40C_1v62 | ff_85C_1v98 |
|---|---|---|---|---|
| function_typical: output, 4 mV 1 kHz from enable | 377.6 to 423.7 mV | 397.4 mV | | |
| function: the same at every corner | 377.6 to 423.7 mV | 397.4 mV | 394.1 mV | 397.2 mV |
| gain at 1 kHz, 2 mV | 39.5 to 40.5 dB | 39.94 dB | 39.87 dB | 39.94 dB |
| gain_margin (own row) | 39.7 to 40.3 dB | 39.94 dB | 39.87 dB | 39.94 dB |
| gain_mismatch, 3 samples (own row) | 39.7 to 40.3 dB | | 39.87 dB (39.869 to 39.873) | |
| gain_bridge, 5 kOhm arms (own row) | 39.5 to 40.5 dB | | 39.69 dB | |
| noise, 10 Hz to 1 kHz (estimate from .noise) | at most 40 nV/rtHz | 23.9 | 22.8 | 26.8 |
| offset, untrimmed, 10 samples | at most 50 uV | 0.40 to 2.33 uV | 0.38 to 2.04 uV | 0.004 to 2.74 uV |
| ripple_pretrim, 10 samples (stretch, no limit) | | 4.9 to 129 mV | 4.4 to 112 mV | 4.9 to 152 mV |
| ripple after trim, 10 samples, code chosen on the model at tt_27C_1v80 | at most 50 mV | 0.97 to 10.5 mV | 1.2 to 29.6 mV | 2.8 to 14.9 mV |
| startup, enable to 0.1% | at most 100 us | 57.5 to 61.5 us | 67.5 to 71.5 us | 47.5 to 51.5 us |
| supply current | at most 200 uA | 91.8 uA | | |
| powerdown current | at most 1 uA | | | 0.185 uA |
| phase_margin, held phase | at least 55 deg | 73.6 deg | 76.0 deg | 70.2 deg |
| bias_startup, EN step and supply ramp | at most 10 us | 4.5 us | 5.5 us | 4.0 us |
| startup_ripple, 100 us after enable (own row) | at most 50 mV | 5.9 mV | 4.5 mV | 6.7 mV |
| clk_dead_q, clk_dead_p (own rows) | 10 to 30 ns | 16.0, 16.0 ns | 22.7, 22.7 ns | 12.8, 12.8 ns |
| clk_overlap_f, clk_overlap_f_max (own rows) | 1 to 3 ns | 1.77 ns | 2.34 ns | 1.47 ns |
| clk_reset, CHin gate droop in reset (own row) | at most 0.18 V | 0.30 mV | 0.29 mV | 0.32 mV |
| offset_duty, CLK duty 49.5% and 50.5%, 2 samples (own row) | at most 50 uV | 1.7 to 8.2 uV | | |
| offset_hot, 3 samples (own row) | at most 50 uV | | | 0.86 to 2.40 uV |
| ctrl_ck_stopped_high, ck after EN falls with CLK high (own row) | at most 0.18 V | 13 nV | 15 nV | 106 nV |
| cfb_coupling, core alone (`signoff/core.toml`) | at most 0.3 fF | 0 fF | 0 fF | 0 fF |
| startup_rchigh, ff_85C_1v98 with high passives (`signoff/crossings.toml`) | at most 100 us | 71.5 us (at that crossing) | | |
| model: model against transistors, output amplitude, 2 mV 1 kHz | at most 2% | 0.45% (199.6 against 198.7 mV) | 0.64% (198.3 against 197.0 mV) | 0.36% (199.3 against 198.6 mV) |
| model_gain, model from block runs alone (own row) | 39.5 to 40.5 dB | 39.98 dB | 39.93 dB | 39.97 dB |
| cmrr at 50 Hz, model with mismatch, 10 samples (stretch) | at least 110 dB | 127.2 to 145.1 dB | | |
| logic_bench, failed checks of the Icarus testbench | 0 | 0 (4246 checks) | | |
| logic_reset, unknown outputs after reset | 0 | 0 (54 checks) | | |

All figures of `signoff/ratchop.toml` are from the run `signoff run signoff/ratchop.toml` of this commit on this machine (SIGNOFF PASS), and startup_rchigh from `signoff run signoff/crossings.toml` (SIGNOFF PASS) beside it. signoff labels the rows "met on the schematic" because the blocks other than the core have no layout. The model rows come from the model built from block runs at each corner, core extracted, and the model row also from one whole-circuit run. The flow rows are in the next section. The five planted faults were caught in those runs: `clkgen_no_reset_hold` by clk_reset (1.64 to 2.00 V), `ota_boost_behind_chopper` by offset_hot (up to 120.6 uV), `caps_two_feedback_units` by model_gain (34.17 to 34.25 dB), `ratchop_ctrl_sync_clear` by logic_bench (167 failed checks), and `core_cross_swapped` by LVS in `signoff/core.toml`.

The ripple after trim at ss_n40C_1v62 reaches 29.6 mV in sample 2, whose offset current at the trim condition lies half a step from two codes (residual 48.8 nA with code -2, the one chosen, and -48.8 nA with code -3). At tt_27C_1v80 the model's ripple for the chosen code and the confirmed ripple on transistors agree within 1.5 mV in every sample (0.76 against 0.97 mV to 10.4 against 10.5 mV).

### Logic through the stock flow

The sequencing logic is placed and routed by the kit's stock OpenROAD flow (OpenROAD-flow-scripts, sky130hd) from `flow/config.mk` and `flow/ratchop_ctrl.sdc`, starting from the gate netlist of `make build` that the transistor runs simulate (the flow's own synthesis hung once, see the design notes), with a 10 us clock, 5% early and late derates, and repair at the slow and fast corners. The routed block is then timed with one corner loaded for each OpenSTA session, on the flow's extracted parasitics. The violations count the detailed router's DRC errors, antenna violations, and slew, capacitance and fanout violations at the worse corner.

| Row | Limit | ss_n40C_1v60 | ff_n40C_1v95 | Figure |
|---|---|---|---|---|
| flow_violations | at most 0 | 0 | 0 | 0 |
| flow_setup | at least 0 ns | 2.478 ns | 4.160 ns | 2.478 ns |
| flow_hold | at least 0 ns | 0.604 ns | 0.192 ns | 0.192 ns |

The corners are the kit's Liberty files, the nearest to the slow and fast corners of the specification. The figures are from `make flow`, and the `flow` bench of the clean-clone CI run gave the same. The worst setup slack is the reset release, which must reach rst within 5 ns of the CLK edge. The worst hold slack is the clock-gate check on the AND gate that makes ck. The latch and that check are described in the design notes on the latch's borrowed time and on the gating check.

## Use

```
make            # build the logic netlist and the core's GDS, then run the whole circuit at tt_27C_1v80 and print gain and output amplitude
make test       # the test command: build, then the unit tests
make layout     # draw the core, build/layout/core.gds
make crossings  # the block benches and the start-up at every crossing of the ranges (records, about 90 CPU minutes)
make flow       # the logic through the stock OpenROAD flow and its timing at two corners, build/flow (about a minute)
make records-model  # the model curves at three corners and two samples, then the datasheet plots (records, about 11 minutes)
```

The project needs the sign-off tool `signoff`, which is installed on the machine and not part of this repository. `signoff run signoff/ratchop.toml` runs every bench at every corner and judges the figures against the specification, `signoff run signoff/core.toml` checks the drawn core (DRC, LVS, extraction and its own row), and `signoff run signoff/crossings.toml` holds the crossing of the ranges that is kept as a row. The last line of each is the verdict, and only SIGNOFF PASS means signed off. SIGNOFF OPEN means that all that failed is on the pending list. `.ci/run` installs what the tests use, runs `make test`, runs `signoff run` on each configuration in `signoff/` side by side, and prints the pending list.

`make flow` and the `flow` bench need OpenROAD-flow-scripts in `$FLOW_HOME` (by default `/opt/orfs/flow`), with its own OpenROAD, Yosys and KLayout. Every file of a flow run, the tools' home and scratch folders among them, stays in the folder that the run is given.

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

While rst is high, all four input-chopper gates are on, the virtual grounds sit at vgcm, the outputs are shorted to VDD/2, and the CMFB holds its charge. At release the virtual-ground reset opens first and the input chopper resumes one dead time later, so the input enters as an ordinary closed-loop step.

Two requirements on the user follow from the design:

- CLK must run while EN is high. With the choppers frozen, an input of 1 mV integrates to the rails within about 1 ms (an estimate from the design review's hand analysis, not simulated).
- The CLK duty must be 50 ±0.5%. An OTA offset ahead of the folding-node chopper leaves (2D-1) of itself at the output. For the budget's 3-sigma OTA offset of 0.96 mV, each 1% of duty error costs about 23 uV at the input (hand analysis). The row offset_duty gives 1.7 to 8.2 uV at 49.5% and 50.5% duty for two samples at tt_27C_1v80 (sign-off run of the results table), and the ten-sample record at every corner is below.

## Model

`ratchop/ratchop_model.py` describes the amplifier as a differential half-circuit, one equation a quantity. Its parameters come from block runs at the corner being judged (`ratchop/model_bench.py`), made through the netlists that signoff supplies, so the core is simulated as extracted. The extracted core is flat, so nothing is read from device parameters inside it.

- `bench/model_block.sp` (fixture `bench/model_fixture.sp`) holds the virtual grounds at vgcm and the outputs at mid-rail through sources, holds every chopper in one phase and then the other, and sweeps .ac with one drive at a time: the inputs apart and together, the virtual grounds apart and together, and the outputs apart. The terminal currents and node voltages give gm, the output conductance, Cin, Cfb with the coupling that is chopped with it, the total capacitance at the virtual grounds and at the outputs, Rb, the input switch's resistance, the time constants of the input and feedback plates, each side's Cin, capacitance and Rb for the common mode, and the OTA's common-mode conversion. The same deck gives the offset current and the DAC step in DC (codes 0 and +15).
- `bench/model_noise.sp` runs the one-phase .noise of the OTA and core in each phase, as a differential output current, for the `model` bench only.
- `bench/model_cmfb.sp` runs the CMFB with its clock and the outputs 50 mV apart in either sign, for the refresh load.

| Quantity | Equation (per side, differential mode) |
|---|---|
| feedback factor | β = Cfb / Ctot |
| load conductance | g = gout + 4·fch·Cfb + gCMFB (Cfb reversed twice a period, CMFB refresh) |
| loop gain | T = gm·β / g |
| gain at low frequency | G0 = (Cin/Cfb)·(1 − 4·fch·(τin − τfb)) / (1 + 1/T) |
| closed-loop bandwidth | f_cl = (gm·β + g) / (2π·(Cout − β·Cfb)) |
| gain | G(f) = G0 / (1 + j·f/f_cl) |
| ripple after trim | \|Ioff + code·step\| / (2·fch·(Cout − β·Cfb)), peak-to-peak differential |
| noise | (Ctot/Cin)² times the OTA's one-phase density, plus Rb's current noise through Cin and the input switches' thermal noise, folded from the odd harmonics up to the ninth (the cascodes behind the chopper at baseband) |
| CMRR at 50 Hz | the virtual grounds follow the input common mode through Cin against Rb. The OTA's conversion that no chopper reverses goes to the output directly, and a differential virtual-ground voltage from the sides' mismatch (Cin, Ctot, Rb) only through the duty error 2D − 1 of the folding chopper |

τin is the input plate's time constant through the bridge arm and the input switch, and τfb the feedback plate's through the feedback chopper and the 550 kOhm resistor. The delay term carries the bridge's source resistance: with 5 kOhm arms at ss_n40C_1v62 the model gives 39.74 dB (`signoff sim signoff/ratchop.toml model_blocks --corner ss_n40C_1v62 --at rarm=5000`) against 39.69 dB on transistors (row gain_bridge).

The CMRR leaves out the charge that the input chopper's switches inject, whose mismatch could convert common mode at each edge. The model takes the datasheet's duty limit (2D − 1 = 0.01) for the CMRR row, and prints cmrr_ota_db with the duty error at zero.

The `model` bench builds the model at its corner, runs the `amp` deck on transistors (2 mV at 1 kHz from enable), and prints error_pct, the model's output amplitude against the transistors'. The model's amplitude is 0.36 to 0.64% above the transistors' at the three corners (results table), so a loss of that size is not in its equations. The `model_blocks` bench builds the model alone, and its own row model_gain holds the model's gain to the specification's gain limits, so that a slip in a block shows without a whole-circuit run (planted fault `caps_two_feedback_units`). The `cmrr` bench builds the model for each of ten mismatch samples at tt_27C_1v80.

## Trim

The production trim shorts the inputs, takes the output ripple at the chopping frequency for each of the 31 codes on the model, and sets the code that minimises it (`ratchop/trim.py`). The `trim` bench runs that procedure for each mismatch sample: it builds the model from block runs at tt_27C_1v80 with the kit's typical mismatch section and the sample's seed, so the offset current and the DAC step are those of that sample on transistors, chooses the code, and confirms it with one whole-circuit run at the corner.

The DAC step is about 100 nA, so the 15 codes of either sign span ±1.5 uA, 4.5 sigma of the offset current (record below). Its reference is I_U/5 + (4/5)·Vgs/R with a high_po resistor of the beta multiplier's type, so the step goes as 1/R like the input pair's gm and follows the offset current over temperature. The drift of the step against the offset current, and the ripple that it leaves on a 3.5-sigma part, are in the design note on the trim range and tracking.

## Records

Runs too long or too rare for CI are configured in `records/ratchop_records.toml` and `records/crossings.toml` and recorded here, failures too. All were made with the core extracted and the other blocks as schematics, on the netlists of this commit. Except the trim at the passives crossings, which was run with both, they were made before every configuration got the Newton tolerances vntol=1e-7 and abstol=1e-13 (note on the logic and the time step).

| Run | Corner | Result |
|---|---|---|
| `signoff sim records/ratchop_records.toml ramp` (whole circuit, supply ramp 0 to 1.62 V in 100 us, EN tied high, clock from 112.5 us, 4 mV DC input) | ss_n40C_1v62 | rst still high at the end of the ramp, rdy at 50 us, rst released at 122.5 us on the first rising CLK edge after capture, output 394.5 mV (average over 400 to 450 us), chopping-period averages within 0.1% of final from the period ending at 182.5 us |
| `signoff sim records/ratchop_records.toml trim_block --samples 100` (offset current and DAC step at the trim condition, from the model's block runs) | tt_27C_1v80 | offset current sigma 340.1 nA, mean 4.8 nA, largest 1140.9 nA (sample 80, 3.4 sigma, code 10); step 101.2 nA on average (84.0 to 119.0 nA), so ±15 codes cover 4.5 sigma (3.7 at the smallest step) |
| `signoff sim records/ratchop_records.toml offset --samples 10 --at duty=0.495,0.505` | tt_27C_1v80 | untrimmed offset 0.27 to 17.1 uV over 20 runs (limit 50 uV) |
| the same | ss_n40C_1v62 | 0.39 to 17.3 uV |
| the same | ff_85C_1v98 | 0.13 to 17.2 uV |
| `signoff sim records/crossings.toml trim --samples 10` (code chosen on the model at tt_27C_1v80, ripple after trim at the crossing) | ss_n40C_1v62_rclow | 0.82 to 21.1 mV of ripple after trim (limit 50 mV), codes -6 to 1. With the earlier Newton tolerances sample 8 stopped with rst high again at 12.70 us, the solver upset of the note on the logic and the time step, and the other nine gave the same figures |
| the same | ff_85C_1v98_rchigh | 0.33 to 7.0 mV, codes -6 to 1 |

### Model curves

`make records-model` runs `signoff sim records/ratchop_records.toml model_curves --corner C --out build/records/model_C` at tt_27C_1v80, ss_n40C_1v62 and ff_85C_1v98 side by side, then the same bench at tt_27C_1v80 with `--samples 2`, and draws the datasheet's curves. The bench (`ratchop/model_records.py`) builds the model from the block runs of `bench/model_block.sp`, with the core extracted, at the run's corner. It builds it once with the outputs at mid-rail and once for each held output difference of ±200 and ±400 mV, for the linearity. Every figure below comes from the model. The run of `make records-model` on this commit passed at every corner and sample.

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

Every crossing meets every limit. The start-up at fast devices with high passives, 85 C and 1.98 V, was 97.5 us before the CMFB got its reset divider and the vgcm buffer its four branches (note on the slow start-up tail), and is now 71.5 us; that crossing is kept as the row startup_rchigh in `signoff/crossings.toml`. The thinnest margin left is the dead time at fast devices, -40 C and 1.98 V (10.6 ns against 10 ns).

## Run time

Measured on this machine (8 cores). Every run uses Gear integration with a 50 ns step bound, and the sign-off and CI runs also shunt every node with 100 GOhm and hold Newton's method to vntol=1e-7 and abstol=1e-13 (the single-run times below were taken before the shunts):

| Run | Wall time |
|---|---|
| one whole-circuit run of 1.2 ms (`signoff sim` of the `fullscale` deck at tt_27C_1v80, one thread, with other runs on the machine) | 4 min 36 s, against 3 min 53 s with the former 200 ns bound in the same conditions |
| `signoff run signoff/core.toml` | 8 s |
| `signoff sim signoff/ratchop.toml flow` (stock flow on two cores and the timing at two corners) | 1 min 3 s |
| one model build at a corner (`signoff sim signoff/ratchop.toml model_blocks --corner tt_27C_1v80`: held-phase block deck and CMFB transient) | 36 s |
| `signoff run signoff/ratchop.toml`, all benches, corners, samples and faults, with `signoff/crossings.toml`, `signoff/core.toml` and a record of 10 samples on two cores running beside it | 25 min 31 s (164 CPU minutes) |
| `.ci/run` on a clean clone with an empty HOME, the three configurations side by side | 22 min 13 s (163 CPU minutes) |

## Repository

| Path | Contents |
|---|---|
| `netlist/` | one hand-written subcircuit a block, the drawn core's schematic `core.sp`, and the top `ratchop.sp`; `caps.sp` is written by `scripts/caps_netlist.py` |
| `layout/` | `core.py`, the klayout.db script that draws the core (`make layout`) |
| `flow/` | the stock flow's design configuration, the SDC of the logic and its timing script |
| `rtl/` | the sequencing logic in SystemVerilog, synthesised to sky130_fd_sc_hd by `scripts/synth_ctrl.tcl` and turned into a transistor netlist by `scripts/ctrl_spice.py` |
| `bench/` | ngspice decks; `harness.sp` is the shared fixture (bridge arms of 500 Ohm unless `rarm` is set, clock through 100 Ohm with 2 ns edges, 5 pF loads); the Icarus testbenches of the sequencing logic, run by the `logic` bench (`ratchop/logic_bench.py`) |
| `ratchop/` | measurement, trim and post-processing code |
| `signoff/` | the sign-off configurations of the macro and of the drawn core, the copied limits, the pending list, and `common/netlists.toml`, the netlists and simulator settings that the sign-off and records configurations include |
| `records/` | configurations for runs recorded outside CI, the crossings among them |
| `scripts/` | netlist writers, the crossings runner and the plot scripts |
| `tests/` | unit tests, test cases and planted faults |
| `doc/` | the datasheet, the design review table and notes on design failures |
