* ratchop trim condition, chopped offset current and trim DAC step, CHf held
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include ../netlist/ratchop.sp

.param vdd=1.8

* SUPPLY AND INPUTS
vdd vdd 0 {vdd}
vcm inp 0 {vdd/2}
rshort inp inn 1k
ven en 0 0
vclk clk 0 0

* CASES
* CHf held in phase 1 (f1 high) at codes 0 and +15, then in phase 2 at +15
* and 0. Each point needs gmin stepping, about 2 s, so there are only four.
vcase case 0 0
bphase phase 0 v = v(case) > 1.5 ? 1 : 0
bmag mag 0 v = v(case) > 0.5 && v(case) < 2.5 ? 1 : 0
bt0 t0 0 v = v(mag)*v(vdd)
bt1 t1 0 v = v(mag)*v(vdd)
bt2 t2 0 v = v(mag)*v(vdd)
bt3 t3 0 v = v(mag)*v(vdd)
vt4 t4 0 0

* MACRO
* The instance matches the harness, so every device draws the mismatch of the
* confirmation run.
xdut vdd 0 inp inn outp outn clk en t0 t1 t2 t3 t4 ratchop

* HELD STATE
* EN low clears the logic. These sources overdrive its outputs and the clock
* drivers: enabled, reset released, CHf held in the phase of the case.
vpd xdut.pd 0 0
vrst xdut.rst 0 0
bf1 xdut.f1 0 v = (1 - v(phase))*v(vdd)
bf1b xdut.f1b 0 v = v(phase)*v(vdd)
bf2 xdut.f2 0 v = v(phase)*v(vdd)
bf2b xdut.f2b 0 v = (1 - v(phase))*v(vdd)

* OUTPUTS AT MID-RAIL
vop outp 0 {vdd/2}
von outn 0 {vdd/2}

* COMMON-MODE LOOP
* Stands in for the CMFB, which has no DC path, and sets cmc for zero
* common-mode current into the output sources. The tanh bounds cmc while the
* first point converges; the gain at zero is 1 V/uA.
bcmc xdut.cmc 0 v = 0.75 + 0.2*tanh(5e6*(i(vop)+i(von)))

.control
save vop#branch von#branch xdut.cmc @m.xdut.xota.xtail.msky130_fd_pr__pfet_01v8[id]
dc vcase 0 3 1
let source_dvt_uv = 1e6*(@m.xdut.xota.xsrcp.msky130_fd_pr__pfet_01v8[delvto] - @m.xdut.xota.xsrcn.msky130_fd_pr__pfet_01v8[delvto])
print source_dvt_uv

* CURRENT INTO OUTP LESS CURRENT INTO OUTN
let idiff = 1e9*(i(vop)-i(von))
let idiff1_zero_na = idiff[0]
let idiff1_plus_na = idiff[1]
let idiff2_plus_na = idiff[2]
let idiff2_zero_na = idiff[3]
print idiff1_zero_na idiff1_plus_na idiff2_plus_na idiff2_zero_na

* BIAS CHECKS
let icm_max_na = vecmax(abs(1e9*(i(vop)+i(von))))
let tail_min_ua = vecmin(abs(1e6*@m.xdut.xota.xtail.msky130_fd_pr__pfet_01v8[id]))
print icm_max_na tail_min_ua
print v(xdut.cmc)
.endc
.end
