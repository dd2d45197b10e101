* Shared bench fixture: supply, bridge, clock, enable, trim pins and loads.
.include ../netlist/ratchop.sp

.param vdd=1.8 per=10u tclk=2.5u ten=1u vin=0 fin=1k vdc=0 code0=0 code1=0 code2=0 code3=0 code4=0 duty=0.5 rarm=500 dcm=0

* STEP BOUND
* The transients bound their step to tmax, 1/50 of the chopping period, which a
* run can set.
.param tmax=200n
.csparam tmax={tmax}

* SUPPLY
vdd vdd 0 {vdd}

* BRIDGE
* Each arm is rarm (500 Ohm unless a run sets it) from the mid-rail common mode,
* which dcm moves.
* vdc and the sine are split evenly between the two arms. The DC part is the
* sine's offset, because a transient ignores the dc value of a source that has a sine.
vcm cm 0 {vdd/2 + dcm}
vbrp brp cm sin({vdc/2} {vin/2} {fin} 0)
vbrn brn cm sin({-vdc/2} {-vin/2} {fin} 0)
rbrp brp inp {rarm}
rbrn brn inn {rarm}

* CLOCK AND ENABLE
* 100 Ohm source, 2 ns edges. EN rises at ten, and falls for loff from toff,
* which lies past every run unless a deck sets it.
* Every edge time is rounded to a whole number of 2^-40 s (0.9 ps), so that
* ngspice's breakpoint arithmetic is exact. With decimal times it rounds at
* some edges, loses the start or the end of the edge as a breakpoint, and can
* then cross the whole edge in one step, over which the flip-flops of the
* logic may settle in either state (design notes).
.param toff=1 loff=200n tedge=2n tgrid=9.094947017729282e-13
.func snap(t) {floor(t/tgrid+0.5)*tgrid}
vclk clks 0 pulse(0 {vdd} {snap(tclk)} {snap(tedge)} {snap(tedge)} {snap(duty*per)-snap(tedge)} {snap(per)})
rclk clks clk 100
ven ens 0 pwl(0 0 {snap(ten)} 0 {snap(ten)+snap(tedge)} {vdd} {snap(toff)} {vdd} {snap(toff)+snap(tedge)} 0
+ {snap(toff+loff)} 0 {snap(toff+loff)+snap(tedge)} {vdd})
ren ens en 100

* TRIM PINS
vt0 t0 0 {code0*vdd}
vt1 t1 0 {code1*vdd}
vt2 t2 0 {code2*vdd}
vt3 t3 0 {code3*vdd}
vt4 t4 0 {code4*vdd}

* LOADS
cloadp outp 0 5p
cloadn outn 0 5p

xdut vdd 0 inp inn outp outn clk en t0 t1 t2 t3 t4 ratchop
