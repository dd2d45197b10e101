# ratchop datasheet

ratchop amplifies a resistive bridge by 40 dB for a microcontroller's ADC. The bridge is chopped at 100 kHz ahead of the 10 pF input capacitors, the folded-cascode OTA demodulates at its folding nodes, and the output is chopped again ahead of the 100 fF feedback capacitors, so the gain is the MIM ratio of 100. A static 5-bit current DAC at the folding nodes cancels the OTA offset current, so the trim holds from the first clock edge after enable and the macro can be duty-cycled.

The input pair and the three choppers form one drawn block, the core, laid out in a common-centroid pattern (`layout/core.py`). Every transistor figure below is from the whole circuit with that core extracted from its layout (capacitance only) and the other blocks as schematics with estimated wire loads. The model figures come from the Python model of the amplifier, whose parameters are taken from block runs of the same netlists at the same corner. Each figure names the run that made it and its source.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | analog input | bridge, ±4 mV differential, common mode near VDD/2 |
| OUTP, OUTN | analog output | ±400 mV differential at full scale, common mode VDD/2 |
| CLK | digital input | 100 kHz chopping clock |
| EN | digital input | high to amplify, low for power-down |
| TRIM0..TRIM4 | digital input | trim code, sign-magnitude, TRIM4 the sign |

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
| Load, each output to VSS | 5 | 5 | | pF |

The output common-mode loop is compensated by this load, so neither output may be loaded with less than 5 pF, and every figure in this datasheet is for 5 pF. An input beyond full scale that drives the outputs to their limits can leave them held there at ss_n40C_1v62 after the input returns, until EN is taken low.

CLK must run while EN is high. With the choppers frozen, a 1 mV input drives the outputs to the rails within about 1 ms (hand analysis, not simulated).

## Sequencing

| EN | rdy | pd | rst | ck | State |
|---|---|---|---|---|---|
| low | any | 1 | 1, asynchronous | low | off, leakage only |
| high | low | 0 | 1 | low | bias starting, nodes held |
| high | high | 0 | falls on the first rising CLK edge after EN and rdy are captured on a falling edge | running | amplifying |

rdy is the bias block's ready flag. The two synchroniser flip-flops and the clock-gate latch are cleared asynchronously while EN or rdy is low, so a short EN pulse, a clock stopped during disable and power-up with EN tied high all end in a full reset. ck passes whole CLK pulses only.

While rst is high the virtual grounds sit at vgcm, the CMFB capacitors keep their working charge, and all four gates of both the input chopper and the feedback chopper are on. The outputs and both feedback plates are then one node near VDD/2, so neither Cin nor Cfb holds a differential charge. At release the virtual-ground reset opens first and both choppers start one dead time later. The input then enters as a closed-loop step, and the output is within 0.1% of final 48 to 72 us after EN (start-up row below).

## Characteristics

Figures from the clean-clone CI run on this machine named in the README's results, at the three corners of the specification. One run of the offset row at ff_85C_1v98 is lost to a solver flip of the logic and stands on the pending list. "Transistors" is the whole circuit with the core extracted and the other blocks as schematics, "model" the Python model built from block runs of the same netlists at that corner. Mismatch rows give the range over the fixed-seed samples.

| Parameter | Conditions | Source | tt_27C_1v80 | ss_n40C_1v62 | ff_85C_1v98 | Limit |
|---|---|---|---|---|---|---|
| Output amplitude | 4 mV, 1 kHz, from enable | transistors | 397.4 mV | 394.1 mV | 397.2 mV | 377.6 to 423.7 mV |
| Gain | 2 mV, 1 kHz, 500 Ohm arms | transistors | 39.94 dB | 39.87 dB | 39.94 dB | 39.5 to 40.5 dB |
| Gain | the same, 3 samples | transistors | | 39.87 dB | | 39.7 to 40.3 dB (own row) |
| Gain | 1 kHz | model | 39.96 dB | 39.90 dB | 39.95 dB | 39.5 to 40.5 dB (own row) |
| Model against transistors | output amplitude, 2 mV, 1 kHz | model and transistors | 0.23% | 0.36% | 0.20% | 2% max |
| Bandwidth | -3 dB | model | 28.3 kHz | 23.7 kHz | 33.9 kHz | |
| Input noise | 10 Hz to 1 kHz, estimate from .noise | transistors | 23.9 nV/rtHz | 22.8 nV/rtHz | 26.8 nV/rtHz | 40 nV/rtHz max |
| Input noise | 10 Hz to 1 kHz | model | 23.8 nV/rtHz | 22.9 nV/rtHz | 26.7 nV/rtHz | |
| Offset, untrimmed | 10 samples | transistors | 0.33 to 2.11 uV | 0.36 to 2.40 uV | 0.55 to 2.41 uV (9 samples, one run lost to the solver, README) | 50 uV max |
| Offset, untrimmed | CLK duty 49.5% and 50.5%, 2 samples | transistors | 0.33 to 2.13 uV | | | 50 uV max |
| Output ripple before trim | 10 samples, peak-to-peak differential | transistors | 1.6 to 155 mV | 0.9 to 126 mV | 3.6 to 190 mV | |
| Output ripple after trim | 10 samples, code chosen on the model at tt_27C_1v80 | transistors | 1.6 to 10.7 mV | 0.8 to 8.4 mV | 3.6 to 14.6 mV | 50 mV max |
| CMRR | 50 Hz, 10 samples, CLK duty 50.5%, 5 kOhm arms | model | 123.7 to 143.6 dB | | | 110 dB min (stretch) |
| Start-up | enable to 0.1% of final, ±4 mV DC | transistors | 57.5 to 61.5 us | 67.5 to 71.5 us | 47.5 to 51.5 us | 100 us max |
| Ripple 100 us after enable | 4 mV DC | transistors | 5.9 mV | 4.5 mV | 6.7 mV | 50 mV max |
| Supply current | enabled | transistors | 91.8 uA | | | 200 uA max |
| Power-down current | EN low, clock running | transistors | | | 0.216 uA | 1 uA max |
| Phase margin | held phase, worst of differential and common mode | transistors | 73.6 deg | 74.3 deg | 73.4 deg | 55 deg min |
| Bias start-up | EN step and supply ramp | transistors | 4.5 us | 5.5 us | 4.0 us | 10 us max |

The offset at the CLK duty limits over ten samples at every corner, the trim at the crossings of the passives, and every other crossing of the ranges are in the README's records. The ripple after trim follows the model built at each corner within 3 mV plus 20% in every sample (own row ripple_model), and the trim on 100 samples at the slow and fast corners is in the README's records.

## Gain against bridge resistance

At every edge of the input chopper the charge of Cin flows through the bridge arms, so the gain depends on the source resistance. Each feedback capacitor is fed through 550 kOhm, which gives its charge the time constant of the input charge with arms of about 3 kOhm at ss_n40C_1v62. The gain falls by about 0.04 dB for each kOhm of arm. The arms were swept at ss_n40C_1v62 only, where the gain is lowest and the slope (4·fch·Cin, with the high capacitance corner) is largest.

| Arm resistance | 500 Ohm | 1 kOhm | 2 kOhm | 5 kOhm | 10 kOhm |
|---|---|---|---|---|---|
| Gain at ss_n40C_1v62 | 39.88 dB | 39.86 dB | 39.82 dB | 39.69 dB | 39.49 dB |

The gain row (39.5 to 40.5 dB) holds for arms up to 5 kOhm, and 10 kOhm misses it by 0.01 dB. By the same slope, a lower arm raises the gain by at most 0.02 dB above the 500 Ohm figures. The figures are from the `amp` bench with `--at rarm`, with the core as schematic, one run each (its extraction adds no coupling across Cfb). The 1 kOhm run lost one clock period to the logic upset described in the design notes, so its gain is a sine fit to the period averages from 0.4 to 1.2 ms. With the core extracted, the own row gain_bridge gives 39.69 dB at 5 kOhm (`signoff sim signoff/ratchop.toml amp --corner ss_n40C_1v62 --at rarm=5000`).

The supported arm range is therefore 0 to 5 kOhm.

## Typical curves

The gain, noise and ripple curves are drawn from the model of the amplifier, which is built at each corner from held-phase block runs of the whole circuit (operating point, terminal .ac sweeps and .noise, core extracted). They come from the `model_curves` bench of `records/ratchop_records.toml` at tt_27C_1v80, ss_n40C_1v62 and ff_85C_1v98, run by `make records-model`. The transient curves are from the sign-off run. Every plot is drawn by `scripts/plots.py`, except the layout.

| Model figure | tt_27C_1v80 | ss_n40C_1v62 | ff_85C_1v98 |
|---|---|---|---|
| Gain at 1 kHz | 39.98 dB | 39.93 dB | 39.97 dB |
| Bandwidth, -3 dB | 28.3 kHz | 23.7 kHz | 33.9 kHz |
| Loop gain, lowest over ±400 mV output | 64.4 | 51.7 | 79.3 |
| Linearity error over ±4 mV, of 400 mV full scale | 1.4 ppm | 134 ppm | 3.7 ppm |
| Input noise, 10 Hz to 1 kHz | 23.8 nV/rtHz | 22.9 nV/rtHz | 26.7 nV/rtHz |

The linearity comes from block runs with the outputs held 0, ±200 and ±400 mV apart. The gain at each level is taken as the slope of the transfer curve there, and the curve is integrated over the input and compared with its best straight line. At ss_n40C_1v62 the feedback chopper's time constant falls from 77.9 ns at zero output to 76.3 ns at ±400 mV, so the gain drops by 0.08% towards full scale, while the loop gain changes by only 0.2%.

### Gain against frequency

![Gain against frequency, model](plots/gain_frequency.png)

Model gain at the three corners from the `model_curves` runs, core extracted. The curve is the model's baseband response, one pole at the closed-loop bandwidth. Above a few tens of kHz the chopped circuit folds the signal about the clock, so an input tone there does not give this gain.

### Output from enable

![Full-scale output from enable](plots/fullscale.png)

![Start-up from enable](plots/startup.png)

Both curves are from the tt_27C_1v80 runs of the `fullscale` and `startup` benches in the sign-off run of the characteristics table, whole circuit with the core extracted.

### Noise density

![Input noise density, model](plots/noise_density.png)

Chopped input-referred density at the three corners from the `model_curves` runs, core extracted. The devices ahead of the folding chopper (input pair, tail, sinks, sources, trim DAC, bias resistors and input switches) are folded from the odd harmonics of the clock and give the flat part. The devices behind it (cascodes, boosters, CMFB and bias) are added at each frequency, and their flicker noise gives the rise at low frequency, largest at ff_85C_1v98. The band averages are those of the table above.

### Ripple against trim code

![Ripple against trim code, model](plots/ripple_code.png)

Peak-to-peak differential ripple at the chopping frequency for each code on the model, from the `model_curves` runs, core extracted. The corner runs have no mismatch, so the offset current is nearly zero and code 0 gives the least ripple (about 12 uV) at every corner. The dashed curves are the first two mismatch samples at tt_27C_1v80 (`--samples 2`), whose least ripple is 3.9 mV at code 1 and 10.4 mV at code -2. Each code moves the ripple by one DAC step through the closed-loop output capacitance, about 21 mV at tt_27C_1v80.

### Layout of the core

![Layout of the core](plots/core_layout.png)

The core is 104 x 49 um. The input pair is the row of 50 fingers at the top, a dummy at each end and the two devices in an ABBA pattern, in its own n-well tied to the tail. The switch row below holds the input, folding-node and feedback choppers, each quad drawn as two equal segments. The picture is drawn from the GDS of `make layout` by `scripts/plot_layout.py`, with the drawn layers only.

## Blocks

| Block | Ports | Content |
|---|---|---|
| core | inp inn ap an vgp vgn tail jp jn sp sn tp tn up un ga gb gp gn outp outn bp bn q1 q1b q2 q2b p1 p1b p2 p2b f1 f1b f2 f2b vdd vss | drawn block holding chop_in, inpair, chop_fold and chop_fb |
| chop_in | inp inn ap an q1 q1b q2 q2b vdd vss | input chopper, four LVT transmission gates |
| caps | ap an bp bn vgp vgn outp outn vss | Cin (100 MIM units), Cfb (1 unit) fed through 550 kOhm, output MIM load |
| vgbias | vgp vgn rst pd vbp vdd vss | Rb of 12.5 MOhm per side to vgcm, reset switches, vgcm follower |
| inpair | vgp vgn tail jp jn vdd | LVT PMOS pair, 30 uA a side, with dummies |
| ota | tail jp jn sp sn tp tn up un ga gb gp gn outp outn cmc vbp vcp vdd vss | tail, NMOS sinks, regulated NMOS cascodes with their boosters, PMOS sources and cascodes |
| chop_fold | jp jn sp sn tp tn up un ga gb gp gn f1 f1b f2 f2b vdd vss | folding-node chopper: bottom quad (folding nodes to NMOS cascodes), top quad (PMOS sources to PMOS cascodes), gate quad (boosters to NMOS cascode gates) |
| chop_fb | outp outn bp bn p1 p1b p2 p2b vdd vss | feedback chopper ahead of Cfb |
| cmfb | outp outn cmc p1 p1b p2 p2b rst pd vbn vdd vss | switched-capacitor common-mode feedback to VDD/2 |
| trimdac | t0 t1 t2 t3 t4 jp jn pd vbp vdd vss | 5-bit sign-magnitude current DAC at the folding nodes, LSB about 100 nA, reference I_U/5 + (4/5)·Vgs/R |
| bias | pd rdy vbp vbn vcp vcn vdd vss | self-biased beta multiplier with start-up and ready flag |
| clkgen | ck rst q1 q1b q2 q2b p1 p1b p2 p2b f1 f1b f2 f2b vdd vss | break-before-make q and p sets, overlapping f set, reset hold |
| ratchop_ctrl | clk en rdy ck pd rst | sequencing logic, synthesised to sky130_fd_sc_hd |

Every current source of the OTA sits ahead of a chopper quad. The cascode boosters sense the folding nodes ahead of the chopper too, and the gate quad hands each booster's output to the cascode that is connected to its node. With the boosters behind the chopper, their offsets left up to 92 uV of untrimmed input offset (offset row of an earlier sign-off run, schematic, 10 samples at ff_85C_1v98; see the design notes).

## Trim

The code is chosen once in production with the inputs shorted. The model is built from block runs of the part at tt_27C_1v80, and for each of the 31 codes it gives the output ripple at the chopping frequency, the residual offset current times half a clock period over the closed-loop output capacitance. The code of least ripple is set on TRIM0..TRIM4 and held at every corner. The `trim` bench runs this procedure for each mismatch sample and confirms the code with a whole-circuit run at each corner (ripple after trim in the table above).

The DAC step is about 100 nA, and its reference goes as 1/R like the input pair's gm, so the step follows the offset current over temperature. Over 100 samples at tt_27C_1v80 the offset current has a sigma of 340.1 nA and the ±15 codes cover 4.5 sigma (record in the README).

## Sequencing logic

The logic (`rtl/ratchop_ctrl.sv`) is synthesised to sky130_fd_sc_hd and placed and routed by the kit's stock OpenROAD flow in `make build`. The routed block holds 28 cells: two flip-flops, the clock-gate latch, six gates and a tie cell, a clock tree of seven clkbuf_2 cells, delay buffers on en, rdy and ck, buffers on pd and rst, and six delay cells that hold every path from the capture flip-flop for at least 2 ns. Its netlist, with the extracted capacitance of its wiring and each cell as extracted from the kit's layout, is simulated as transistors in every whole-circuit run, and the block is checked on its own as RTL and as routed.

| Check | Result |
|---|---|
| self-checking testbench in Icarus: every row of the sequencing table, EN and rdy pulses shorter than a period in either clock phase, rdy falling while running, the clock stopped during disable, whole ck pulses, the gate enable changing only while CLK is low | 0 failures |
| reset test in Icarus from an unknown state, every input driven | 0 unknown outputs |
| stock OpenROAD flow (sky130hd), routed | 0 violations |
| worst setup slack, slow and fast corners, 5% derate | 2.571 ns |
| worst hold slack, the same | 0.197 ns |
| rst release against the first rising ck edge, routed logic as transistors (`ctrl` bench, three corners, within ±5 ns) | 0.28, 0.26 and 0.12 ns at tt_27C_1v80, ss_n40C_1v62 and ff_85C_1v98 |

The timing fails on any unconstrained end, and unless the clock gate's enable is timed by its data check and launched by a falling CLK edge. rst and ck must both leave within 5 ns of the CLK edge that releases the reset, which bounds the skew on which the clock generator's reset hold rests. The logic and ctrl figures are from the clean-clone CI run of the README's results, and the flow figures from `make build` of the same commit.

## Known limits

- The NMOS sinks keep only about 45 mV above saturation at ff_85C_1v98 in the held phase, against 155 mV at tt_27C_1v80 (`stability` bench, sat_margin_mv, in the sign-off run above).
- The noise figure is an estimate from .noise in a held phase, folded over the odd harmonics of the chopping frequency, because ngspice has no periodic noise analysis.
- ngspice can step over the latches of the logic's cells. Where a CLK edge fell between two time points, the flip-flops settled in either state, and inside an edge a latch could flip with its inputs steady. The benches put every CLK and EN edge on a time grid that the simulator's breakpoints hit exactly, the SDC holds every path from the capture flip-flop for 2 ns, and the cells are simulated as extracted from the kit's layouts. Every whole-circuit bench still fails if a CLK edge goes unresolved, if rst rises again, if ck misses a pulse, or if rst is released on any edge other than the one after EN and rdy are captured, so such a run fails instead of printing a figure (design notes).
- Only the core is drawn. The other blocks are simulated as schematics with estimated wire loads.
- The model's CMRR takes the CLK duty at its limit of 50.5% and bridge arms of 5 kOhm. The input chopper's injection against common mode is taken from a clocked block run, and the transistor record at two common modes agrees with it in size within a factor of two (README, Records).
