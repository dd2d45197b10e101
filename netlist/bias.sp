.subckt bias pd rdy vbp vbn vcp vcn vdd vss

* POWER-DOWN
xpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoffbp vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoffcp vcp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoffbn vbn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoffcn vcn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoffnc nc pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* BETA MULTIPLIER
* The NMOS pair runs in weak inversion with a 1:8 ratio, so the unit current
* is n*UT*ln(8)/R, close to PTAT. The cascode shifts below are drops across
* resistors carrying that current, which keeps them near 0.3 V.
xp3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ P unit
xp4 nc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ P unit
xn1 nc nc vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2a vbp nc ns vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2b vbp nc ns vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2c vbp nc ns vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2d vbp nc ns vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2e vbp nc ns vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2f vbp nc ns vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2g vbp nc ns vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2h vbp nc ns vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrc ns vss vss sky130_fd_pr__res_high_po w=0.35 l=71 $ 70 kOhm, 1 uA at tt

* NMOS BIAS AND CASCODE
* vcn sits one resistor drop above vbn. The sum of that PTAT drop and the
* vbn-to-cascode Vgs difference holds the N unit drain at 0.27 to 0.38 V.
* vbn is the CMFB's reference for the sink gates, and the CMFB moves the output
* common mode by exactly cmc - vbn. The N unit's drain therefore sits a second
* PTAT drop below its gate, near the folding nodes where the sinks run (0.25 to
* 0.45 V over the corners). With the unit diode-connected the sinks needed up to
* 7.8 mV more than vbn at ff_85C_1v98.
xp5 vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrn vcn vbn vss sky130_fd_pr__res_xhigh_po w=0.35 l=31.9 $ 235 kOhm
xrnd vbn vnd vss sky130_fd_pr__res_high_po w=0.35 l=405 $ about 400 kOhm, the type of xrc so the drop tracks I_U
xn5 vnd vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ N unit

* PMOS CASCODE
* Replica of the consumer cascode below a resistor drop from vdd. The hvt
* replica adds a nearly constant 50 to 70 mV to the PTAT drop, which
* flattens the P unit drain over the corners.
xrp vdd pa vss sky130_fd_pr__res_xhigh_po w=0.35 l=38 $ 280 kOhm
xp6 vcp vcp pa vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn6 vcp nc vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion, vcp is 0.15 V at ss

* START-UP
* The pull-up takes its gate from vcn, so it is off once the reference runs
* and leaves only nanoamperes in st. The injector pulls vbp to ground, not to
* nc, because a vbp-to-nc short is a stable low-current state at 1.62 V.
xsucut sutop pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsupu st vcn sutop vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsusense st nc vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsuclr st pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsuinj vbp st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* READY FLAG
* A degenerated P copy charges dly once st has fallen. The resistor clips the
* start-up overshoot, so rdy follows the settling and not the peak current,
* and the cascode keeps the end of the ramp from kicking vbp.
xrdres vdd rs vss sky130_fd_pr__res_xhigh_po w=0.35 l=101 $ 750 kOhm
* In power-down rs is tied to vdd. Left to the resistor alone, with the copy
* off, the operating point had a second solution at -56 kV in one mismatch
* sample, through the resistor's voltage coefficient against the node shunt,
* and rdy never rose (note on the ready flag's operating point).
xrdoff rs pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrdsrc rc vbp rs vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdcas dly vcp rc vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdclr dly st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrdpd dly pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrdcap vdd dly vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about 0.4 pF, inverted while dly is low
xrdi1p rdyb dly vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrdi1n rdyb dly vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrdi2p rdy rdyb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrdi2n rdy rdyb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends bias
