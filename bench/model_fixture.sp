.include ../netlist/ratchop.sp

.param vdd=1.8 vodc=0

* SUPPLY
vdd vdd 0 {vdd}
ven en 0 0
vclk clk 0 0

* DRIVES
* Zero sources that the runs give an AC magnitude of 1 in turn, each one
* driving a pair of terminals apart (d) or together (c).
vacind acind 0 dc 0 ac 0
vacinc acinc 0 dc 0 ac 0
vacvgd acvgd 0 dc 0 ac 0
vacvgc acvgc 0 dc 0 ac 0
vacoutd acoutd 0 dc 0 ac 0

* INPUTS AT MID-RAIL
binp inpf 0 v = {vdd/2} + v(acinc) + v(acind)/2
vminp inpf inp 0
binn innf 0 v = {vdd/2} + v(acinc) - v(acind)/2
vminn innf inn 0

* VIRTUAL GROUNDS AT VGCM
* Held by sources, so the OTA's own transconductance, output admittance and
* noise are read with no loop around them. Rb then carries no current.
bvgp vgpf 0 v = v(xdut.xvgbias.vgcm) + v(acvgc) + v(acvgd)/2
vmvgp vgpf xdut.vgp 0
bvgn vgnf 0 v = v(xdut.xvgbias.vgcm) + v(acvgc) - v(acvgd)/2
vmvgn vgnf xdut.vgn 0

* OUTPUTS
* Held at mid-rail, or apart by vodc for the linearity record, with the
* harness's 5 pF loads.
bop opf 0 v = {vdd/2 + vodc/2} + v(acoutd)/2
vop outp opf 0
bon onf 0 v = {vdd/2 - vodc/2} - v(acoutd)/2
von outn onf 0
cloadp outp 0 5p
cloadn outn 0 5p

* CASES
* Every chopper held in phase 1 at codes 0 and +15, then in phase 2 at +15
* and 0.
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
* whole-circuit runs.
xdut vdd 0 inp inn outp outn clk en t0 t1 t2 t3 t4 ratchop

* HELD STATE
* EN low clears the logic. These sources overdrive its outputs and the clock
* drivers: enabled, reset released, every chopper in the phase of the case.
vpd xdut.pd 0 0
vrst xdut.rst 0 0
bq1 xdut.q1 0 v = (1 - v(phase))*v(vdd)
bq1b xdut.q1b 0 v = v(phase)*v(vdd)
bq2 xdut.q2 0 v = v(phase)*v(vdd)
bq2b xdut.q2b 0 v = (1 - v(phase))*v(vdd)
bp1 xdut.p1 0 v = (1 - v(phase))*v(vdd)
bp1b xdut.p1b 0 v = v(phase)*v(vdd)
bp2 xdut.p2 0 v = v(phase)*v(vdd)
bp2b xdut.p2b 0 v = (1 - v(phase))*v(vdd)
bf1 xdut.f1 0 v = (1 - v(phase))*v(vdd)
bf1b xdut.f1b 0 v = v(phase)*v(vdd)
bf2 xdut.f2 0 v = v(phase)*v(vdd)
bf2b xdut.f2b 0 v = (1 - v(phase))*v(vdd)

* COMMON-MODE LOOP
* Stands in for the CMFB, which has no DC path, and sets cmc for zero
* common-mode current into the output sources. The tanh bounds cmc while the
* first point converges; the gain at zero is 1 V/uA.
bcmc xdut.cmc 0 v = 0.75 + 0.2*tanh(5e6*(i(vop)+i(von)))

