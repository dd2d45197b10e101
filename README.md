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

First cut, schematic with estimated wire loads, no layout yet. Each figure comes from a `signoff sim` run of the named bench at the named corner on this machine (8 cores), on the netlists of this commit unless the run is marked otherwise. Rows still unmet, and every part not built yet, are listed in `signoff/pending`.

RESULTS_TABLE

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

- CLK must run while EN is high. With the choppers frozen, an input of 1 mV integrates to the rails within about 1 ms.
- The CLK duty must be 50 ±0.5%. An OTA offset ahead of the folding-node chopper leaves (2D-1) of itself at the output, so at the worst untrimmed sample each 1% of duty error costs about 24 uV at the input.

## Trim

The production trim shorts the inputs, takes the output ripple at the chopping frequency for each code on a ripple model, and sets the code that minimises it (`ratchop/trim.py`). The `trim` bench runs that procedure for each mismatch sample. It measures the OTA offset current and the DAC step on transistors at tt_27C_1v80 with the kit's typical mismatch section and the sample's seed, chooses the code, and confirms it with one whole-circuit run at the corner.

## Records

Runs too long or too rare for CI are configured in `records/ratchop_records.toml` and recorded here, failures too.

| Run | Corner | Result |
|---|---|---|
| `signoff sim records/ratchop_records.toml ramp` (whole circuit, supply ramp 0 to 1.62 V in 100 us, EN tied high, clock from 112.5 us, 4 mV DC input) | ss_n40C_1v62 | rst still high at the end of the ramp, rdy at 50 us, rst released at 122.5 us on the first rising CLK edge after capture, output 383.6 mV (average over 400 to 450 us), 10 us averages within 0.2% of final from 160 us on |

## Run time

RUN_TIME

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
