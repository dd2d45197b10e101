.subckt ota tail jp jn sp sn tp tn up un outp outn cmc vbp vcp vcn vdd vss
* TAIL
* 40 P units, 4 um fingers at L = 2 as in the bias reference, since narrow
* fingers carry less current per um.
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=2 nf=40 ad=24.36 as=24.36 pd=180.18 ps=180.18

* NMOS SINKS
* 28 uA each, 28 N units (1 um fingers at L = 4). Their gates are the common-mode control, so the
* switched-capacitor loop trims them around the bias voltage.
xsinkp jp cmc vss vss sky130_fd_pr__nfet_01v8 w=28 l=4 nf=28 ad=4.35 as=4.35 pd=38.7 ps=38.7 $ long L for low gm
xsinkn jn cmc vss vss sky130_fd_pr__nfet_01v8 w=28 l=4 nf=28 ad=4.35 as=4.35 pd=38.7 ps=38.7

* NMOS CASCODES
* 8 uA at 0.25 uA/um, the density that the bias replica sets.
xcasnp outn vcn sp vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=5.8 as=5.8 pd=42.9 ps=42.9
xcasnn outp vcn sn vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=5.8 as=5.8 pd=42.9 ps=42.9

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
