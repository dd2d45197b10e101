.subckt ota tail jp jn sp sn tp tn up un ga gb gp gn outp outn cmc vbp vcp vdd vss
* TAIL
* 60 P units, 4 um fingers at L = 2 as in the bias reference, since narrow
* fingers carry less current per um.
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=2 nf=60 ad=36.5 as=36.5 pd=270 ps=270 $ 30 uA a side, pair gm near 500 uS

* NMOS SINKS
* 38 uA each, 38 N units (1 um fingers at L = 4). Their gates are the common-mode control, so the
* switched-capacitor loop trims them around the bias voltage.
xsinkp jp cmc vss vss sky130_fd_pr__nfet_01v8 w=38 l=4 nf=38 ad=5.9 as=5.9 pd=52.5 ps=52.5 $ long L for low gm
xsinkn jn cmc vss vss sky130_fd_pr__nfet_01v8 w=38 l=4 nf=38 ad=5.9 as=5.9 pd=52.5 ps=52.5

* REGULATED NMOS CASCODES
* The folding nodes carry the drains of the pair and the sinks, about 7 uS,
* so a plain cascode left the output near 15 MOhm and the gain 5% low.
* Each cascode gate is driven by a common-source booster, which multiplies
* the output resistance by about 200 and sets the folding node near 0.34 V.
* The boosters sense the folding nodes ahead of the chopper, and the gate quad
* of the chopper hands each booster's output to the cascode that is connected
* to its node. Boosters behind the chopper put their own offset there, and the
* folding-node voltage then alternated with the phase and left about 26 uV of
* input offset per mV of booster offset.
xcasnp outn gp sp vss sky130_fd_pr__nfet_01v8 w=64 l=2 nf=16 ad=11.6 as=11.6 pd=82.9 ps=82.9 $ 8 uA, L = 2 against low drain voltage
xcasnn outp gn sn vss sky130_fd_pr__nfet_01v8 w=64 l=2 nf=16 ad=11.6 as=11.6 pd=82.9 ps=82.9
xboostp ga jp vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=2 nf=16 ad=11.6 as=11.6 pd=82.9 ps=82.9 $ weak inversion at 0.5 uA
xboostn gb jn vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=2 nf=16 ad=11.6 as=11.6 pd=82.9 ps=82.9
xloadpa gam vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two P units in series, 0.5 uA
xloadpb ga vbp gam vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadna gbm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadnb gb vbp gbm vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Each booster loop crosses over near 2 MHz on these capacitors. Without them
* it crossed at 6 to 7 MHz with 38 to 53 degrees of margin, against the pole
* of the folding node.
xcboostp ga vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ about 0.5 pF
xcboostn gb vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* PMOS SOURCES
* 8 P units each; chopped by the top quad of the folding-node chopper.
xsrcp tp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=8 ad=5.8 as=5.8 pd=42.9 ps=42.9
xsrcn tn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=8 ad=5.8 as=5.8 pd=42.9 ps=42.9

* PMOS CASCODES
* 8 uA at W = 8 um per uA, the replica density.
xcaspp outn vcp up vdd sky130_fd_pr__pfet_01v8 w=64 l=1 nf=8 ad=11.6 as=11.6 pd=82.9 ps=82.9
xcaspn outp vcp un vdd sky130_fd_pr__pfet_01v8 w=64 l=1 nf=8 ad=11.6 as=11.6 pd=82.9 ps=82.9

* WIRING
* Estimated routing at the folding nodes, which set the second pole.
cwjp jp vss 30f
cwjn jn vss 30f
cwtp tp vss 20f
cwtn tn vss 20f
.ends ota
