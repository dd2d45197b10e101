# ratchop datasheet

ratchop amplifies a resistive bridge by 40 dB for a microcontroller's ADC. The bridge is chopped at 100 kHz ahead of the 10 pF input capacitors, the folded-cascode OTA demodulates at its folding nodes, and the output is chopped again ahead of the 100 fF feedback capacitors, so the gain is the MIM ratio of 100. A static 5-bit current DAC at the folding nodes cancels the OTA offset current, so the trim holds from the first clock edge after enable and the macro can be duty-cycled.

All figures below are from the schematic with estimated wire loads. No layout has been extracted yet. Each figure names the run that made it.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.62 | 1.80 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| CLK frequency | | 100 | | kHz |
| CLK duty | 49.5 | 50 | 50.5 | % |
| Differential input | -4 | | 4 | mV |
| Input common mode | | VDD/2 | | V |
| Bridge resistance, each arm | 0 | 500 | 5000 | Ohm |
| Load, each output to VSS | | 5 | | pF |

CLK must run while EN is high. With the choppers frozen, a 1 mV input drives the outputs to the rails within about 1 ms (hand analysis, not simulated).

## Characteristics

Schematic figures from `signoff run signoff/ratchop.toml` on this machine, at the three corners of the specification. The rows of output amplitude, gain, noise, phase margin and supply current, and the start-up at ss_n40C_1v62, come from `signoff sim` runs of those benches after the feedback resistors went into `caps`. Mismatch rows give the range over the fixed-seed samples.

| Parameter | Conditions | tt_27C_1v80 | ss_n40C_1v62 | ff_85C_1v98 | Limit |
|---|---|---|---|---|---|
| Output amplitude | 4 mV, 1 kHz, from enable | 397.6 mV | 394.3 mV | 397.4 mV | 377.6 to 423.7 mV |
| Gain | 2 mV, 1 kHz, 500 Ohm arms | 39.95 dB | 39.88 dB | 39.94 dB | 39.5 to 40.5 dB |
| Input noise | 10 Hz to 1 kHz, estimate from .noise | 23.5 nV/rtHz | 22.4 nV/rtHz | 26.4 nV/rtHz | 40 nV/rtHz max |
| Offset, untrimmed | 10 samples | 0.2 to 2.2 uV | 0.2 to 2.4 uV | 0.4 to 3.2 uV | 50 uV max |
| Offset, untrimmed | CLK duty 49.5% and 50.5%, 2 samples | 4.7 to 11.0 uV | | | 50 uV max |
| Output ripple before trim | 10 samples, peak-to-peak differential | 17 to 125 mV | 23 to 106 mV | 21 to 149 mV | |
| Output ripple after trim | 10 samples, code chosen at tt_27C_1v80 | 1.8 to 11.9 mV | 5.6 to 29.0 mV | 2.5 to 26.0 mV | 50 mV max |
| Start-up | enable to 0.1% of final, ±4 mV DC | 57.5 to 61.5 us | 67.5 to 71.5 us | 47.5 to 51.5 us | 100 us max |
| Ripple 100 us after enable | 4 mV DC | 11.3 mV | 4.2 mV | 11.1 mV | |
| Supply current | enabled | 89.1 uA | | | 200 uA max |
| Power-down current | EN low, clock running | | | 0.163 uA | 1 uA max |
| Phase margin | held phase, worst of differential and common mode | 74.1 deg | 76.5 deg | 70.4 deg | 55 deg min |
| Bias start-up | EN step and supply ramp | 4.5 us | 5.5 us | 4.0 us | 10 us max |

## Gain against bridge resistance

At every edge of the input chopper the charge of Cin flows through the bridge arms, so the gain depends on the source resistance. Each feedback capacitor is fed through 550 kOhm, which gives its charge the time constant of the input charge with arms of about 3 kOhm at ss_n40C_1v62. The gain falls by about 0.04 dB for each kOhm of arm. The arms were swept at ss_n40C_1v62 only, where the gain is lowest and the slope (4·fch·Cin, with the high capacitance corner) is largest.

| Arm resistance | 500 Ohm | 1 kOhm | 2 kOhm | 5 kOhm | 10 kOhm |
|---|---|---|---|---|---|
| Gain at ss_n40C_1v62 | 39.88 dB | 39.86 dB | 39.82 dB | 39.69 dB | 39.49 dB |

The gain row (39.5 to 40.5 dB) holds for arms up to 5 kOhm, and 10 kOhm misses it by 0.01 dB. By the same slope, a lower arm raises the gain by at most 0.02 dB above the 500 Ohm figures. The figures are from the `amp` bench with `--at rarm`, schematic, one run each. The 1 kOhm run lost one clock period to the logic upset described in the design notes, so its gain is a sine fit to the period averages from 0.4 to 1.2 ms. The bench printed 39.64 dB for it.

## Curves

![Full-scale output from enable](plots/fullscale.png)

![Start-up from enable](plots/startup.png)

Both curves are from the tt_27C_1v80 runs of the `fullscale` and `startup` benches in the same sign-off run, drawn by `scripts/plots.py`.

## Blocks

| Block | Ports | Content |
|---|---|---|
| chop_in | inp inn ap an q1 q1b q2 q2b vdd vss | input chopper, four LVT transmission gates |
| caps | ap an bp bn vgp vgn outp outn vss | Cin (100 MIM units), Cfb (1 unit) fed through 550 kOhm, output MIM load |
| vgbias | vgp vgn rst pd vbp vdd vss | Rb of 12.5 MOhm per side to vgcm, reset switches, vgcm follower |
| inpair | vgp vgn tail jp jn vdd | LVT PMOS pair, 30 uA a side, with dummies |
| ota | tail jp jn sp sn tp tn up un ga gb gp gn outp outn cmc vbp vcp vdd vss | tail, NMOS sinks, regulated NMOS cascodes with their boosters, PMOS sources and cascodes |
| chop_fold | jp jn sp sn tp tn up un ga gb gp gn f1 f1b f2 f2b vdd vss | folding-node chopper: bottom quad (folding nodes to NMOS cascodes), top quad (PMOS sources to PMOS cascodes), gate quad (boosters to NMOS cascode gates) |
| chop_fb | outp outn bp bn p1 p1b p2 p2b vdd vss | feedback chopper ahead of Cfb |
| cmfb | outp outn cmc p1 p1b p2 p2b rst pd vbn vdd vss | switched-capacitor common-mode feedback to VDD/2 |
| trimdac | t0 t1 t2 t3 t4 jp jn pd vbp vdd vss | 5-bit sign-magnitude current DAC at the folding nodes |
| bias | pd rdy vbp vbn vcp vcn vdd vss | self-biased beta multiplier with start-up and ready flag |
| clkgen | ck rst q1 q1b q2 q2b p1 p1b p2 p2b f1 f1b f2 f2b vdd vss | break-before-make q and p sets, overlapping f set, reset hold |
| ratchop_ctrl | clk en rdy ck pd rst | sequencing logic, synthesised to sky130_fd_sc_hd |

Every current source of the OTA sits ahead of a chopper quad. The cascode boosters sense the folding nodes ahead of the chopper too, and the gate quad hands each booster's output to the cascode that is connected to its node. With the boosters behind the chopper, their offsets left up to 92 uV of untrimmed input offset (offset row of an earlier sign-off run, schematic, 10 samples at ff_85C_1v98; see the design notes).

## Trim

The code is chosen once in production with the inputs shorted. For each of the 31 codes the output ripple at the chopping frequency is taken from the ripple model, and the code of least ripple is set on TRIM0..TRIM4 (sign-magnitude, TRIM4 the sign). The `trim` bench runs this procedure for each mismatch sample at tt_27C_1v80, with the OTA offset current and the DAC step measured on transistors, and confirms the code with a whole-circuit run at each corner.

## Known limits

- The NMOS sinks keep only about 45 mV above saturation at ff_85C_1v98 in the held phase, against 155 mV at tt_27C_1v80 (`stability` bench, sat_margin_mv, schematic, in the sign-off run above).
- The offset at the CLK duty limits runs in CI with two samples at tt_27C_1v80 only. The ten-sample run at every corner is on the pending list.
- The noise figure is an estimate from .noise in a held phase, folded over the odd harmonics of the chopping frequency, because ngspice has no periodic noise analysis.
- The phase margin is not yet shown on an extracted layout, because the core is not drawn yet.
- In the whole-circuit runs the transistor model of the sequencing logic can lose its state at a clock edge, an effect of the simulator's time steps (design notes). The output then drops for one clock period and the gain figure of that run reads low. No bench checks rst after release yet.
