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

First cut, schematic with estimated wire loads, no layout yet. Rows still unmet, and every part not built yet, are listed in `signoff/pending`. A datasheet with the operating conditions and curves is in `doc/datasheet.md`.

| Row | Limit | tt_27C_1v80 | ss_n40C_1v62 | ff_85C_1v98 |
|---|---|---|---|---|
| function_typical: output, 4 mV 1 kHz from enable | 377.6 to 423.7 mV | 388.7 mV | | |
| function: the same at every corner | 377.6 to 423.7 mV | 388.7 mV | 383.5 mV | 390.4 mV |
| gain at 1 kHz, 2 mV | 39.5 to 40.5 dB | 39.75 dB | 39.64 dB | 39.79 dB |
| noise, 10 Hz to 1 kHz (estimate from .noise) | at most 40 nV/rtHz | 23.5 | 22.4 | 26.3 |
| offset, untrimmed, 10 samples | at most 50 uV | 0.2 to 2.2 uV | 0.2 to 2.4 uV | 0.4 to 3.2 uV |
| ripple_pretrim, 10 samples (stretch, no limit) | | 17 to 125 mV | 23 to 106 mV | 21 to 149 mV |
| ripple after trim, 10 samples | at most 50 mV | 1.8 to 11.9 mV | 5.6 to 29.0 mV | 2.5 to 26.0 mV |
| startup, enable to 0.1% | at most 100 us | 57.5 to 61.5 us | 57.5 to 61.5 us | 47.5 to 51.5 us |
| supply current | at most 200 uA | 89.1 uA | | |
| powerdown current | at most 1 uA | | | 0.163 uA |
| phase_margin, held phase | at least 55 deg | 73.9 deg | 76.4 deg | 70.1 deg |
| bias_startup, EN step and supply ramp | at most 10 us | 4.5 us | 5.5 us | 4.0 us |
| startup_ripple, 100 us after enable (own row) | at most 50 mV | 11.3 mV | 15.3 mV | 11.1 mV |
| clk_dead_q, clk_dead_p (own rows) | 10 to 30 ns | 16.1, 16.1 ns | 22.9, 23.0 ns | 12.9, 12.9 ns |
| clk_overlap_f, clk_overlap_f_max (own rows) | 1 to 3 ns | 1.65 ns | 2.27 to 2.28 ns | 1.33 to 1.34 ns |
| clk_reset, CHin gate droop in reset (own row) | at most 0.18 V | 57 uV | 57 uV | 66 uV |
| offset_duty, CLK duty 49.5% and 50.5%, 2 samples (own row) | at most 50 uV | 4.7 to 11.0 uV | | |
| offset_hot, 3 samples (own row) | at most 50 uV | | | 0.8 to 1.5 uV |
| model, cmrr, logic_bench, logic_reset, flow rows | | not built, see `signoff/pending` | | |

All figures are from the schematic, in the run `signoff run signoff/ratchop.toml` of this commit on this machine (SIGNOFF OPEN, 16.5 minutes on 8 cores). Both planted faults were caught in that run: `clkgen_no_reset_hold` by clk_reset and `ota_boost_behind_chopper` by offset_hot.

## Use

```
make          # build the logic netlist, then run the whole circuit at tt_27C_1v80 and print gain and output amplitude
make test     # the test command: build, then the unit tests
```

The project needs the sign-off tool `signoff`, which is installed on the machine and not part of this repository. `signoff run signoff/ratchop.toml` runs every bench at every corner and judges the figures against the specification. Its last line is its verdict, and only SIGNOFF PASS means signed off. SIGNOFF OPEN means that all that failed is on the pending list. `.ci/run` installs what the tests use, runs `make test`, runs `signoff run` on each configuration in `signoff/`, and prints the pending list.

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

rdy is the bias block's ready flag. The capture flip-flop and the release flip-flop are cleared asynchronously while EN or rdy is low, so a short EN pulse, a stopped clock during disable, or power-up with EN tied high all give a full reset. ck stays low until EN and rdy are captured, and the CMFB capacitors take their working charge from static switches under rst, with p1/p2 not toggling.

While rst is high, all four input-chopper gates are on, the virtual grounds sit at vgcm, the outputs are shorted to VDD/2, and the CMFB holds its charge. At release the virtual-ground reset opens first and the input chopper resumes one dead time later, so the input enters as an ordinary closed-loop step.

Two requirements on the user follow from the design:

- CLK must run while EN is high. With the choppers frozen, an input of 1 mV integrates to the rails within about 1 ms (an estimate from the design review's hand analysis, not simulated).
- The CLK duty must be 50 ±0.5%. An OTA offset ahead of the folding-node chopper leaves (2D-1) of itself at the output. For the budget's 3-sigma OTA offset of 0.96 mV, each 1% of duty error costs about 23 uV at the input (hand analysis). On the schematic, the row offset_duty gives 4.7 to 11.0 uV at 49.5% and 50.5% duty for two samples at tt_27C_1v80 (sign-off run of the results table).

## Trim

The production trim shorts the inputs, takes the output ripple at the chopping frequency for each code on a ripple model, and sets the code that minimises it (`ratchop/trim.py`). The `trim` bench runs that procedure for each mismatch sample. It measures the OTA offset current and the DAC step on transistors at tt_27C_1v80 with the kit's typical mismatch section and the sample's seed, chooses the code, and confirms it with one whole-circuit run at the corner.

## Records

Runs too long or too rare for CI are configured in `records/ratchop_records.toml` and recorded here, failures too.

| Run | Corner | Result |
|---|---|---|
| `signoff sim records/ratchop_records.toml ramp` (whole circuit, supply ramp 0 to 1.62 V in 100 us, EN tied high, clock from 112.5 us, 4 mV DC input), schematic, netlists of this commit | ss_n40C_1v62 | rst still high at the end of the ramp, rdy at 50 us, rst released at 122.5 us on the first rising CLK edge after capture, output 383.6 mV (average over 400 to 450 us), chopping-period averages within 0.1% of final from the period ending at 172.5 us |

## Run time

Measured on this machine (8 cores), with every run using Gear integration and trtol=3:

| Run | Wall time |
|---|---|
| one whole-circuit run of 1.2 ms (`signoff sim signoff/ratchop.toml fullscale --corner tt_27C_1v80`, one thread) | 2 min 52 s |
| `signoff run signoff/ratchop.toml`, all benches, corners, samples and faults | 16 min 30 s |
| `.ci/run` on a clean clone with an empty HOME | 16 min 22 s |

## Repository

| Path | Contents |
|---|---|
| `netlist/` | one hand-written subcircuit a block, and the top `ratchop.sp`; `caps.sp` is written by `scripts/caps_netlist.py` |
| `rtl/` | the sequencing logic in SystemVerilog, synthesised to sky130_fd_sc_hd by `scripts/synth_ctrl.tcl` and turned into a transistor netlist by `scripts/ctrl_spice.py` |
| `bench/` | ngspice decks; `harness.sp` is the shared fixture (bridge 500 Ohm a side, clock through 100 Ohm with 2 ns edges, 5 pF loads) |
| `ratchop/` | measurement, trim and post-processing code |
| `signoff/` | the sign-off configuration, the copied limits and the pending list |
| `records/` | a configuration for runs recorded outside CI |
| `tests/` | unit tests, test cases and planted faults |
| `doc/` | the design review table and notes on design failures |
