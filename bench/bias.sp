bias reference start-up, enable step and supply ramp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../netlist/bias.sp

* ENABLE STEP
* The supply is up from the start and pd is released at 2 us.
vdd1 vdd1 0 {vdd}
vpd1 pdsrc1 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
rpd1 pdsrc1 pd1 100
xstep pd1 rdy1 vbp1 vbn1 vcp1 vcn1 vdd1 0 bias
cbp1 vbp1 vdd1 3p
cbn1 vbn1 0 0.5p
ccn1 vcn1 0 1p
ccp1 vcp1 vdd1 1p
xcopy1 dcopy1 vbp1 vdd1 vdd1 sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vcopy1 dcopy1 0 0.9
crdy1 rdy1 0 5f

* SUPPLY RAMP
* pd is held low and the supply ramps from 0 V, so the reference has to leave
* its zero-current state by itself.
vdd2 vdd2 0 pwl(0 0 100u {vdd})
vpd2 pdsrc2 0 0
rpd2 pdsrc2 pd2 100
xramp pd2 rdy2 vbp2 vbn2 vcp2 vcn2 vdd2 0 bias
cbp2 vbp2 vdd2 3p
cbn2 vbn2 0 0.5p
ccn2 vcn2 0 1p
ccp2 vcp2 vdd2 1p
xcopy2 dcopy2 vbp2 vdd2 vdd2 sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vcopy2 dcopy2 0 0.9
crdy2 rdy2 0 5f

.control
save v(vdd1) v(rdy1) i(vcopy1) v(vdd2) v(rdy2) i(vcopy2)
* Start from all nodes at 0 V so that the zero-current state is really visited.
tran 10n 160u 0 10n uic

* Settling is the last sample outside 1 % of the final current, and ready is the
* last sample with rdy below half the supply, so neither measure can miss.
let vfinal = v(vdd1)[length(time) - 1]
meas tran ifinal1 avg i(vcopy1) from=150u to=160u
meas tran ifinal2 avg i(vcopy2) from=150u to=160u

let late1 = time * (abs(i(vcopy1) - ifinal1) gt 0.01 * abs(ifinal1))
let low1 = time * (v(rdy1) lt 0.5 * vfinal)
let done1 = 0.5 * (vecmax(late1) + vecmax(low1) + abs(vecmax(late1) - vecmax(low1)))
let start_us = (done1 - 2u) * 1e6
let ibias_ua = ifinal1 * 1e6
print start_us
print ibias_ua

let late2 = time * (abs(i(vcopy2) - ifinal2) gt 0.01 * abs(ifinal2))
let low2 = time * (v(rdy2) lt 0.5 * vfinal)
let done2 = 0.5 * (vecmax(late2) + vecmax(low2) + abs(vecmax(late2) - vecmax(low2)))
let wait2 = done2 - 90u
let start_us = 0.5 * (wait2 + abs(wait2)) * 1e6
let ibias_ua = ifinal2 * 1e6
print start_us
print ibias_ua
.endc
.end
