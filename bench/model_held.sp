.include model_fixture.sp

* CASES
* 0 to 3: phase 1 at codes 0 and +15, then phase 2 at +15 and 0.
* 4 and 5: code -15 in phase 2, then in phase 1, for the sign bit.
* 6: the input and feedback choppers open, the folding chopper in phase 1.
vcase case 0 0
bphase phase 0 v = v(case) > 1.5 && v(case) < 4.5 ? 1 : 0
bmag mag 0 v = (v(case) > 0.5 && v(case) < 2.5) || (v(case) > 3.5 && v(case) < 5.5) ? 1 : 0
bsign sign 0 v = v(case) > 3.5 && v(case) < 5.5 ? 1 : 0
bopen open 0 v = v(case) > 5.5 ? 1 : 0
bon1 on1 0 v = (1 - v(phase))*(1 - v(open))
bon2 on2 0 v = v(phase)*(1 - v(open))
bt0 t0 0 v = v(mag)*v(vdd)
bt1 t1 0 v = v(mag)*v(vdd)
bt2 t2 0 v = v(mag)*v(vdd)
bt3 t3 0 v = v(mag)*v(vdd)
bt4 t4 0 v = v(sign)*v(vdd)

* HELD STATE
vicm icm 0 0
ven en 0 0
vclk clk 0 0
vpd xdut.pd 0 0
vrst xdut.rst 0 0
bq1 xdut.q1 0 v = v(on1)*v(vdd)
bq1b xdut.q1b 0 v = (1 - v(on1))*v(vdd)
bq2 xdut.q2 0 v = v(on2)*v(vdd)
bq2b xdut.q2b 0 v = (1 - v(on2))*v(vdd)
bp1 xdut.p1 0 v = v(on1)*v(vdd)
bp1b xdut.p1b 0 v = (1 - v(on1))*v(vdd)
bp2 xdut.p2 0 v = v(on2)*v(vdd)
bp2b xdut.p2b 0 v = (1 - v(on2))*v(vdd)
bf1 xdut.f1 0 v = (1 - v(phase))*v(vdd)
bf1b xdut.f1b 0 v = v(phase)*v(vdd)
bf2 xdut.f2 0 v = v(phase)*v(vdd)
bf2b xdut.f2b 0 v = (1 - v(phase))*v(vdd)

* FEEDBACK PLATES
* A differential current drive into the chopper side of the plates, for the
* case with the feedback chopper open. The inductors hold each plate in DC at
* the output that its chopper connects it to, and are open in the .ac runs.
vacplate acplate 0 dc 0 ac 0
bplatep 0 xdut.bp i = v(acplate)/2
bplaten 0 xdut.bn i = -v(acplate)/2
bholdp holdp 0 v = v(phase) > 0.5 ? v(outp) : v(outn)
bholdn holdn 0 v = v(phase) > 0.5 ? v(outn) : v(outp)
lholdp xdut.bp holdp 1e12
lholdn xdut.bn holdn 1e12

* COMMON-MODE LOOP
* Stands in for the CMFB, which has no DC path, and sets cmc for zero
* common-mode current into the output sources. The tanh bounds cmc while the
* first point converges; the gain at zero is 1 V/uA.
bcmc xdut.cmc 0 v = 0.75 + 0.2*tanh(5e6*(i(vop)+i(von)))

