* GATES
* Every pfet is 0.25 um long, because pfet_01v8 at 0.15 um leaks about 50 nA/um at ff_85C_1v98.
.subckt clkgen_inv a y vdd vss wn=0.42 wp=1 nlen=0.15 plen=0.25
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={nlen} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={plen} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt clkgen_nor2 a b y vdd vss wn=0.42 wp=2
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt clkgen_nand2 a b y vdd vss wn=0.84 wp=1
xna y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* DELAY STAGE
* Long channels set about 4 ns a stage with their own gate load. At low overdrive the
* mobility and threshold shifts over temperature partly cancel. Over the crossings of
* the ranges the dead time still spans 10.6 ns (fast, -40 C, 1.98 V) to 23.5 ns (slow,
* 85 C, 1.62 V), against the own rows' 10 ns minimum.
.subckt clkgen_delay a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=3 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice wn to balance the edges
.ends

.subckt clkgen ck rst q1 q1b q2 q2b p1 p1b p2 p2b f1 f1b f2 f2b vdd vss

* CLOCK INPUT
xckb ck ckb vdd vss clkgen_inv $ one small load on the clock gate cell
xckd ckb ckd vdd vss clkgen_inv wn=0.84 wp=2 $ drives a nor2 and a nand2

* NON-OVERLAP CORE
* A phase turns on only after the other has been off for four delay stages.
xa1 ckb d2 a1 vdd vss clkgen_nor2
xa2 ckd d1 a2 vdd vss clkgen_nor2
xd1a a1 d1a vdd vss clkgen_delay
xd1b d1a d1b vdd vss clkgen_delay
xd1c d1b d1c vdd vss clkgen_delay
xd1d d1c d1 vdd vss clkgen_delay
xd2a a2 d2a vdd vss clkgen_delay
xd2b d2a d2b vdd vss clkgen_delay
xd2c d2b d2c vdd vss clkgen_delay
xd2d d2c d2 vdd vss clkgen_delay

* RESET HOLD
* Six stages against the core's four: rst falls on the edge that starts phase 1, so the
* hold must outlast the core's dead time or q1 would drop out for a moment.
xra rst ra vdd vss clkgen_delay
xrb ra rb vdd vss clkgen_delay
xrc rb rc vdd vss clkgen_delay
xrd rc rd vdd vss clkgen_delay
xre rd re vdd vss clkgen_delay
xrf re hold vdd vss clkgen_delay

* Q SET
xq1n a1 hold nq1 vdd vss clkgen_nor2
xq2n a2 hold nq2 vdd vss clkgen_nor2
xq1 nq1 q1 vdd vss clkgen_inv wn=0.5 wp=1.5 $ 60 fF in about 1 ns
xq1x nq1 q1x vdd vss clkgen_inv
xq1b q1x q1b vdd vss clkgen_inv wn=0.5 wp=1.5 $ 60 fF in about 1 ns
xq2 nq2 q2 vdd vss clkgen_inv wn=0.5 wp=1.5 $ 60 fF in about 1 ns
xq2x nq2 q2x vdd vss clkgen_inv
xq2b q2x q2b vdd vss clkgen_inv wn=0.5 wp=1.5 $ 60 fF in about 1 ns

* P SET
* Both phases stay on through the reset hold, as the q set does. The outputs, bp
* and bn are then one node, so Cfb leaves reset with no differential charge.
* With one phase held, Cfb kept the output difference that the OTA's offset
* current builds across the weak reset switches of the CMFB, and Rb alone
* took the step out of the virtual grounds.
xp1x a1 hold p1x vdd vss clkgen_nor2
xp1 p1x p1 vdd vss clkgen_inv wn=0.6 wp=1.8 $ 80 fF in about 1 ns
xp1b a1 hold p1b vdd vss clkgen_nor2 wn=0.6 wp=3.6 $ 80 fF in about 1 ns
xp2x a2 hold p2x vdd vss clkgen_nor2
xp2 p2x p2 vdd vss clkgen_inv wn=0.6 wp=1.8 $ 80 fF in about 1 ns
xp2b a2 hold p2b vdd vss clkgen_nor2 wn=0.6 wp=3.6 $ 80 fF in about 1 ns

* F SET
* A phase turns off only after the other is on at its output line, then through two
* inverters of 1.5 um length, so the overlap stays between 1.1 and 2.8 ns over the crossings of
* process, supply and temperature with the core as load.
xc1 ckb e2 c1 vdd vss clkgen_nand2
xc2 ckd e1 c2 vdd vss clkgen_nand2
xf1x c1 f1x vdd vss clkgen_inv
xf1 f1x f1 vdd vss clkgen_inv wn=1 wp=3 $ 150 fF in about 1 ns
xf1b c1 f1b vdd vss clkgen_inv wn=1 wp=3 $ 150 fF in about 1 ns
xf2x c2 f2x vdd vss clkgen_inv
xf2 f2x f2 vdd vss clkgen_inv wn=1 wp=3 $ 150 fF in about 1 ns
xf2b c2 f2b vdd vss clkgen_inv wn=1 wp=3 $ 150 fF in about 1 ns
xe1a f1 e1a vdd vss clkgen_inv nlen=1.5 plen=1.5 $ overlap delay
xe1 e1a e1 vdd vss clkgen_inv nlen=1.5 plen=1.5 $ overlap delay
xe2a f2 e2a vdd vss clkgen_inv nlen=1.5 plen=1.5 $ overlap delay
xe2 e2a e2 vdd vss clkgen_inv nlen=1.5 plen=1.5 $ overlap delay

.ends
