.subckt chop_in inp inn ap an q1 q1b q2 q2b vdd vss
* INPUT CHOPPER
* LVT gates at the bridge common mode (mid-rail). W/L of 8 on the NMOS keeps each
* switch under 2.5 kOhm at 1.62 V and -40 C, which its noise budget needs.
* Phase 1 passes inp to ap and inn to an, phase 2 crosses them.
xs1n inp q1 ap vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1p inp q1b ap vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the NMOS width for equal injection
xs2n inn q1 an vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2p inn q1b an vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs3n inp q2 an vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3p inp q2b an vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs4n inn q2 ap vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs4p inn q2b ap vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends chop_in
