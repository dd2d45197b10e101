# vgcm buffer margin, in operation and in reset

The vgcm buffer is a flipped voltage follower. Four follower branches of I_U/2 pull on fx, which carries the compensation capacitor xccomp, and the shunt NMOS on vgcm takes its gate from fx. fx is the high-impedance node and vgcm the low-impedance one. Its load is the Rb strings' capacitance (about 0.6 pF) while the amplifier runs, and in reset also both virtual grounds, which the reset switches hang on vgcm with the input capacitors behind them.

The stability bench breaks the loop at the shunt's gate (vgbuf port sg) with voltage and current injection, held in either chopper phase and held in reset. With 50 fF on fx it gave:

| Figure | tt_27C_1v80 | ss_n40C_1v62 | ff_85C_1v98 |
|---|---|---|---|
| margin in operation | 28.7 deg at 35 MHz | 25.8 deg at 26 MHz | 31.6 deg at 46 MHz |
| margin in reset | 51.5 deg | 57.4 deg | 51.3 deg |

(`signoff sim signoff/ratchop.toml stability --corner C`, commit fe403f0, core extracted, other blocks schematic.)

## Causes

- In operation the crossover, near gm of the shunt over the capacitance on fx, lay above the pole of vgcm, gm of the followers over the Rb capacitance (near 13 MHz at typical by hand).
- In reset the virtual grounds put a pole near 400 kHz and a zero near 10 MHz (by hand) (the switches' on-resistance with the input capacitors) on vgcm, and the loop fell at 40 dB a decade between them. A larger xccomp alone moved the crossover into that region: with 0.4 pF on fx the margin in operation rose to about 64 deg at tt_27C_1v80, and the margin in reset fell to about 29 deg.

## Fix

- xccomp is 0.8 pF (20 x 20 um MIM).
- A high_po resistor of about 10 kOhm sits between vgcm and the reset switches, shared by both. Above about 1 MHz the buffer sees the resistor and not the input capacitors. Because it is shared, the switches still join vgp and vgn directly, so the differential settling in reset is unchanged. The common mode of the virtual grounds follows vgcm with a time constant near 0.3 us.

Trials on a scratch copy of the held deck at tt_27C_1v80 (settled fixture values, no settling transient, margin read at the last sweep point above unity gain) with 0.8 pF on fx gave about 28 deg in reset without the resistor and 72 deg with 10 kOhm. The stability bench with 20 kOhm gave 76.6 deg. We took 10 kOhm for the shorter settling in reset.

## Result

| Figure | tt_27C_1v80 | ss_n40C_1v62 | ff_85C_1v98 |
|---|---|---|---|
| margin in operation (row vgcm_phase_margin) | 77.5 deg at 6.2 MHz | 76.2 deg at 4.9 MHz | 78.6 deg at 7.9 MHz |
| margin in reset (row vgcm_reset_phase_margin) | 72.0 deg at 2.3 MHz | 71.8 deg at 1.8 MHz | 72.2 deg |

(`signoff sim signoff/ratchop.toml stability --corner C`, commit 696f2b3, core extracted, other blocks schematic.)

The buffer still brings the virtual grounds to vgcm before release. In a scratch start-up run at ff_85C_1v98_rchigh (+4 mV, EN at 5 us, release at 12.5 us, core extracted) both virtual grounds were 0.11 mV below vgcm just before release and 0.01 mV below without the fix, with no difference between them. While the buffer slews in reset the resistor carries its bias current, so the virtual grounds trail vgcm by up to about 40 mV and catch up once it stops.
