* VGCM REFERENCE
* vb sits one Vgs above a 600 kOhm drop that carries half a P unit current.
.subckt vgref vb pd vbp vdd vss
xprefa pref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two P units in series, I_U/2
xprefb vb vbp pref vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnref vb vb rr vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrref rr vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=81.4 $ 600 kOhm
xoffvb vb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends vgref

* VGCM BUFFER
* Flipped voltage follower, so vgcm copies rr and sinks the charge that the
* input chopper pushes onto the virtual grounds at enable. It sources only its
* bias current, which charges the 20 pF of input capacitors in reset: four
* branches of I_U/2 (2 I_U) bring the virtual grounds to vgcm before release.
* With one branch they were released 170 to 250 mV low at ff_85C_1v98_rchigh
* and crept back through Rb over some 200 us, which moved the gain by 1 per mille.
* The shunt's gate is a port of its own (sg), so that a testbench can break the
* loop there. vgbias ties it to fx.
.subckt vgbuf vgcm fx sg vb pd vbp vdd vss
xpfvfa0 pfvf0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ I_U/2 as above, each branch
xpfvfb0 fx vbp pfvf0 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpfvfa1 pfvf1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpfvfb1 fx vbp pfvf1 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpfvfa2 pfvf2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpfvfb2 fx vbp pfvf2 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpfvfa3 pfvf3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpfvfb3 fx vbp pfvf3 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnfol0 fx vb vgcm vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ each matches xnref at I_U/2
xnfol1 fx vb vgcm vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnfol2 fx vb vgcm vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnfol3 fx vb vgcm vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnshunt vgcm sg vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccomp fx vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF; 50 fF put the crossover above the vgcm pole
xoffcm vgcm pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xofffx fx pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends vgbuf

* BIAS RESISTORS AND RESET SWITCHES
.subckt vgrb vgp vgn vgcm rst vss
* high_po, not xhigh_po: the kit's xhigh_po body is a behavioural resistor that
* makes no noise in .noise and has no temperature coefficient in ngspice.
* 12.5 MOhm nominal per side, 10.3 MOhm at the low corner and -40 C.
xrbp1 vgp rbp1 vss sky130_fd_pr__res_high_po w=0.35 l=4180 $ 4.17 MOhm each
xrbp2 rbp1 rbp2 vss sky130_fd_pr__res_high_po w=0.35 l=4180
xrbp3 rbp2 vgcm vss sky130_fd_pr__res_high_po w=0.35 l=4180
xrbn1 vgn rbn1 vss sky130_fd_pr__res_high_po w=0.35 l=4180
xrbn2 rbn1 rbn2 vss sky130_fd_pr__res_high_po w=0.35 l=4180
xrbn3 rbn2 vgcm vss sky130_fd_pr__res_high_po w=0.35 l=4180

* Minimum-area NMOS, so the injected charge is about 0.2 fC per side.
* In reset the switches hang both virtual grounds (about 24 pF behind their
* on-resistance) on vgcm, and the buffer's loop then fell at 40 dB a decade
* through its crossover. The resistor isolates that load from the buffer. It is
* shared, so the switches still join vgp and vgn directly.
xriso vgcm vgr vss sky130_fd_pr__res_high_po w=0.35 l=10 $ about 10 kOhm, 0.3 us with the input capacitors
xswp vgp rst vgr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswn vgn rst vgr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends vgrb

.subckt vgbias vgp vgn rst pd vbp vdd vss
xref vb pd vbp vdd vss vgref
xbuf vgcm fx fx vb pd vbp vdd vss vgbuf
xrb vgp vgn vgcm rst vss vgrb
.ends vgbias
