# Cfb left reset holding the output difference

In reset the virtual grounds are held at vgcm, all four gates of the input chopper are on, and the CMFB's reset switches tie each output to vref. At release the virtual-ground reset opens with rst, and the choppers resume one dead time later, when the clock generator's `hold` falls. The virtual grounds should then start with no differential charge, so that the trimmed ripple is there from the first period.

## What was seen

The trim bench's confirmation of sample 2 at ss_n40C_1v62 (code -2, chosen on the model at tt_27C_1v80) gave 29.6 mV of ripple in the row's window (102.5 to 202.5 us), against 10.4 mV on the model built at that corner for the same sample and code. A trace of the same run over 500 us showed a differential step at the virtual grounds that decayed with Rb·Ctot (near 190 us at this corner), and the ripple fell with it. The step was there with the code at zero, so the DAC was not its source, and the period averages of the virtual grounds' common mode stayed within 1.1 mV of vgcm.

## Cause

While rst is high, ck is low, so the feedback chopper sits in phase 2 alone (p2 on, p1 off) and bp and bn follow outp and outn. The OTA runs in its frozen chopper phase and drives its offset current into the outputs, which only the CMFB's reset transmission gates hold to vref. Those gates are weak at mid-rail at -40 C and 1.62 V, so the outputs drift apart: 46.8 mV with code -2 and 64.9 mV with code 0 just before release, still rising. Cfb, whose other plate sits at vgcm, leaves reset holding that difference, about 4.7 fC with code -2. After release the loop brings the outputs back together, and the charge moves onto the virtual grounds as a difference of about 400 uV (4.7 fC over some 12 pF). That DC difference sits ahead of the folding-node chopper, so it shows as ripple, and only Rb removes it. Its sign and size follow each sample's offset current, which is why sample 80 (code 10) had it with the other sign and a ripple below the model's.

## Fix

The clock generator gates the p set with `hold`, as it already did the q set (`netlist/clkgen.sp`, P SET). Both p phases are on while rst is high, so outp, outn, bp and bn are joined through the feedback chopper's four switches. bp and bn each sit at the midpoint of the two outputs, so Cfb carries no differential charge even while the OTA's current leaves a few mV across the switches. The change is outside the drawn core.

The CMFB shares p1 and p2. With both on in reset, each refresh capacitor is joined at once to vref and an output on one plate and to vbn and cmc on the other. These are the nodes that the CMFB's reset switches already join, so the sense and refresh capacitors take the same working charge as before. The extra paths to vref hold the outputs a little closer to it: in the trace of sample 2 below, the output common mode at release is 929 mV against 966 mV before, and both are within 5 mV of their values at 492.5 us (817 and 819 mV) by 102.5 us. The `startup` bench at ss_n40C_1v62 gives 67.5 to 71.5 us, as before.

The release order is kept. The virtual-ground reset opens with rst, and both sets follow `hold` six delay stages later. The extra gate load on `hold` and on a1 and a2 moves the release and the dead times a little (`clkgen` bench, schematic):

| Corner | rst to q released, before / after | rst to p released, after | dead time q, before / after | dead time p, before / after |
|---|---|---|---|---|
| tt_27C_1v80 | 25.3 / 26.8 ns | 26.6 ns | 15.96 / 16.04 ns | 15.96 / 16.07 ns |
| ss_n40C_1v62 | 35.3 / 37.2 ns | 37.0 ns | 22.70 / 22.79 ns | 22.72 / 22.80 ns |
| ff_85C_1v98 | 20.6 / 21.9 ns | 21.7 ns | 12.84 / 12.90 ns | 12.84 / 12.94 ns |

The row clk_reset now takes the worst droop of all eight q and p gates in reset (0.79 to 1.12 mV over the three corners, limit 0.18 V). The planted fault `clkgen_p_hold_one_phase` takes the hold off the p1 gates and gives 1.81 V at tt_27C_1v80, and `clkgen_no_reset_hold` still gives 1.82 V there.

## Results

The netlist change adds eight transistors ahead of the OTA, so every seed draws another part in the new netlist. To compare the same parts, the runs below marked "after" use a scratch netlist in which the same gating sits in a separate subcircuit expanded after every other device. The seeds then draw the same mismatch as before the change, which the PMOS sources' threshold difference (equal to the last digit) and the offset current at the trim condition (within 0.2 nA) confirm. The committed netlist has the gating inside the clock generator.

Virtual-ground difference by chopping period, sample 2 at ss_n40C_1v62, inputs shorted (whole circuit, core extracted, other blocks schematic, 500 us scratch runs of the confirmation deck):

| Period ending | code -2, before | code -2, after | code 0, before | code 0, after |
|---|---|---|---|---|
| output difference at release | 46.8 mV | 2.8 mV | 64.9 mV | 3.8 mV |
| 22.5 us (first after release) | -405 uV | 10.2 uV | -525 uV | 51.1 uV |
| 102.5 us | -241 uV | 4.7 uV | -324 uV | 15.9 uV |
| 202.5 us | -143 uV | 2.7 uV | -193 uV | 9.3 uV |
| 492.5 us | -32 uV | 0.5 uV | -43 uV | 1.8 uV |
| ripple, 102.5 to 202.5 us | 29.6 mV | 9.55 mV | 71.1 mV | 43.5 mV |
| ripple, 391 to 491 us | 14.2 mV | 9.75 mV | 50.3 mV | 44.2 mV |

What is left after the fix grows with the current that the code leaves: 15.9 uV at 102.5 us with code 0 (226 nA on the model at the corner) against 4.7 uV with code -2 (53 nA). We take it to come from the start of the chopped triangle, which begins at zero in place of centred on it, and did not trace it further. With the trimmed code it is 50 times smaller than before, and the ripple stays within 0.2 mV from the row's window to 491 us.

Ripple after trim at ss_n40C_1v62 in the row's window, code chosen on the model at tt_27C_1v80, against the ripple's part of the model built at the corner for the same sample (trim bench run by hand for each seed, whole circuit, core extracted, other blocks schematic; model from block runs, core extracted):

| Sample | Code | Model at tt_27C_1v80 | Model at the corner | Before | After |
|---|---|---|---|---|---|
| 2 | -2 | 10.42 mV | 10.34 mV | 29.63 mV | 9.55 mV |
| 80 | 10 | 6.16 mV | 9.88 mV | 4.36 mV | 8.81 mV |
| 97 | -4 | 10.75 mV | 7.94 mV | 45.66 mV | 7.20 mV |
| 98 | 1 | 4.16 mV | 2.55 mV | 36.44 mV | 2.64 mV |
| 74 | -1 | 5.99 mV | 6.40 mV | 30.84 mV | 6.50 mV |

After the fix each sample lies within 1.1 mV of the model at the corner. The model at tt_27C_1v80 is off by up to 3.7 mV at the corner, because the offset current and the DAC step of each part drift apart over temperature (note on the trim range and tracking).

## Checks on the committed netlist

The trim bench now also builds the ripple's part of the model at the corner being judged, from block runs there with the sample's seed (`bench/model_ripple.sp`: the DC cases for the offset current and the DAC step, and the virtual grounds and outputs driven apart in each phase for Ctot, Cout and Cfb). It prints that model's ripple for the chosen code as model_ripple_corner_mv, and the own row ripple_model holds the transistors to it within 3 mV plus 20% of the model's figure. Ten samples at each corner (`signoff sim signoff/ratchop.toml trim --corner C --samples 10`, whole circuit with the core extracted, model from block runs with the core extracted):

| Corner | ripple after trim | largest \|ripple - model\| | ripple_model (limit 1) |
|---|---|---|---|
| tt_27C_1v80 | 0.23 to 10.87 mV | 2.12 mV (sample 9) | 0.009 to 0.57 |
| ss_n40C_1v62 | 0.89 to 10.99 mV | 2.22 mV (sample 9) | 0.002 to 0.56 |
| ff_85C_1v98 | 0.26 to 13.43 mV | 2.41 mV (sample 9) | 0.013 to 0.72 |

At tt_27C_1v80 the corner is the trim condition, so the model that chose the code is used again and no block run is added.

The other rows that the reset reaches were run at one corner each on the committed netlist (`signoff sim`, whole circuit with the core extracted): the `startup` bench at ss_n40C_1v62 gives 67.5 to 71.5 us and 4.44 mV of ripple 100 us after enable, the `amp` bench at ss_n40C_1v62 gives 39.87 dB (39.865 to 39.876 dB over the three samples of gain_mismatch, 39.69 dB with 5 kOhm arms), and the `offset` bench at tt_27C_1v80 gives 0.13 and 0.88 uV for samples 1 and 2. The clock generator's own bench at the twelve crossings of `records/crossings.toml` gives dead times of 10.61 to 23.51 ns (q) and 10.63 to 23.56 ns (p), overlaps of 1.13 to 2.73 ns and a reset droop of at most 1.28 mV.
