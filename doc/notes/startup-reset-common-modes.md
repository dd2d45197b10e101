# Slow start-up tail from the common modes left at release

The `startup` bench gave 97.5 us at ff_85C_1v98_rchigh (records/crossings.toml, core extracted, other blocks schematic), against the limit of 100 us. After the closed-loop step, the period averages crept in by a factor of about 0.7 a period, a time constant near 27 us.

A scratch copy of the deck, one case (+4 mV, EN at 1 us), saved the bias and common-mode nodes. Only the output common mode moved with that time constant: the sum v(outp)+v(outn) fell by a factor of 0.64 a period, which is the refresh of the switched-capacitor CMFB (two refreshes of 100 fF against 400 fF of sense capacitance, 0.8 each). vbp, vcp, the trim DAC reference and the folding nodes were within 0.3 mV of their final values by the fourth period, and vbn, kicked by the refresh at release, was within 2.5 mV and fell by 0.55 a period.

## Causes

**Output common mode lifted in reset.** In reset cmc is held at vbn, which at this corner is 7 mV below the gate voltage that the sinks need in operation. The OTA then drives about 8 uA of common-mode current into the outputs, and the only thing that resists it is the VDD/2 divider of the CMFB, 90 kOhm seen from vref. The outputs and vref sat 0.69 V above VDD/2 when reset fell, the sense capacitors kept that charge, and the refresh took it out at 0.64 a period. A least-squares fit of periods 8 to 25 gives the gain a dependence on the output common mode of about -2.7% per volt with the 550 kOhm feedback resistors (gain-feedback-spike.md), against +1% per volt with the resistors shorted, which is why the tail grew after that change. We did not trace the mechanism further.

**Virtual grounds released below vgcm.** The vgcm buffer is a flipped voltage follower that sources only its bias current, I_U/2, into the 20 pF of input capacitors that the reset switches hang on it. vgcm rose at about 20 mV/us, and reset fell 7.5 to 11.5 us after enable, so the virtual grounds were let go 60 to 250 mV low. They then crept back through Rb (12.5 MOhm against about 10 pF) and had not arrived at 320 us. The pair's operating point moved with them, about 0.003 per mille of gain per mV.

| Run, +4 mV | Output CM at release, against final | Virtual grounds at release, against vgcm |
|---|---|---|
| as it was, EN at 1 us | +685 mV | -60 mV |
| reset divider only, EN at 1 us | +41 mV | -169 mV |
| reset divider only, EN at 5 us | +52 mV | -247 mV |
| both changes, EN at 5 us | +50 mV | 0 mV |

(Probe deck, ff_85C_1v98_rchigh, core extracted, one case each.)

## Fix

- `cmfb`: a second VDD/2 divider of two 20 kOhm high_po halves, switched on in reset only (rst and not pd, about 50 uA while it lasts), holds vref and the outputs within about 50 mV of VDD/2 in reset. It is off after release and in power-down.
- `vgbias`: the buffer has four I_U/2 branches in place of one, with a follower device for each so that each still matches xnref. It now brings the virtual grounds to vgcm before release. It costs 1.5 I_U of supply current.

Other candidates were tested by one change each at ff_85C_1v98_rchigh, case +4 mV with EN at 1 us (as it was: 91.5 us):

| Change | settle_us | Note |
|---|---|---|
| feedback resistors shorted | 61.5 | tail of the other sign, +0.47 per mille, inside the band; loses the gain of gain-feedback-spike.md |
| two sense units a side in place of four | 71.5 | refresh 0.44 a period; the initial error stays |
| refresh units doubled | 81.5 | the same, and adds switching load to the outputs |
| reset divider | 71.5 | 87.5 us with EN at 5 us, from the virtual grounds |
| reset divider and two sense units | 71.5 | no gain over the divider alone |

## Result

`startup` bench, four cases, settle_us, core extracted, other blocks schematic. "Before" at ff_85C_1v98_rchigh is commit c990539 rerun here; the other "before" figures are the earlier runs of that commit.

| Corner | Before | After |
|---|---|---|
| tt_27C_1v80 | 57.5 to 61.5 | 57.5 to 61.5 |
| ss_n40C_1v62 | 67.5 to 81.5 | 57.5 to 61.5 |
| ff_85C_1v98 | 67.5 to 77.5 | 57.5 to 61.5 |
| ff_85C_1v98_rchigh | 87.5 to 97.5 | 67.5 to 71.5 |

Neither change acts on the signal path in operation: the divider is off after release, and the buffer sets only the virtual grounds' DC level through Rb. The `amp` bench at ss_n40C_1v62 gave 39.867 dB both before and after (output 196.96 mV). After the change, the `supply` bench gives 91.8 uA at tt_27C_1v80 and the `powerdown` bench 0.164 uA at ff_85C_1v98 (core extracted). The `stability` bench at ss_n40C_1v62 (core extracted) gives a phase margin of 79.0 degrees and a common-mode drift of 0.23 mV between its windows.

At ff_85C_1v98_rchigh the figure is now set by the closed-loop step itself: the averages fall by about 0.25 a period from release, so the sixth period after the clock start is still 2 per mille out. A faster step needs a wider closed-loop bandwidth, not a change to the start-up.
