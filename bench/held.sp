* Held-phase fixture: the amplifier wired from its blocks with loop-injection
* points, clock and reset driven directly, and the floating output and
* common-mode nodes pinned to their settled values through large inductors.
.include ../netlist/ratchop.sp

.param vdd=1.8 per=10u ck0=0 rst0=0 rfix=1e15 vfixp=0.9 vfixn=0.9 vfixc=0.7 dm=0 dmi=0 cm=0 cmi=0 fold=0 lfix=1e-6
.param boosta=0 boostai=0 boostb=0 boostbi=0 buffer=0 bufferi=0

* SUPPLY AND BRIDGE
* The bridge resistors are noiseless because the noise figure is the amplifier's own.
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
vnin brp cm dc 0 ac 0
rbrp brp inp 500 noisy=0
rbrn cm inn 500 noisy=0

* CLOCK AND RESET
* The DC values hold the phase in .op, .ac and .noise: ck at ck0*vdd, reset at rst0*vdd.
vck cks 0 dc {ck0*vdd} pulse(0 {vdd} 2.5u 2n 2n {per/2-2n} {per})
rck cks ck 100
vrst rsts 0 dc {rst0*vdd} pwl(0 {vdd} 20u {vdd} 20.002u 0)
rrst rsts rst 100
vpd pd 0 0

* AMPLIFIER
xbias pd rdy vbp vbn vcp vcn vdd 0 bias
xclkgen ck rst q1 q1b q2 q2b p1 p1b p2 p2b f1 f1b f2 f2b vdd 0 clkgen
xcore inp inn ap an vgp vgn tail jp jn sp sn tp tn up un gax gbx gp gn outp outn bpx bnx
+ q1 q1b q2 q2b p1 p1b p2 p2b f1 f1b f2 f2b vdd 0 core
xcaps ap an bp bn vgp vgn outp outn 0 caps
xvgref vb pd vbp vdd 0 vgref
xvgbuf vgcm fx fxg vb pd vbp vdd 0 vgbuf
xvgrb vgp vgn vgcm rst 0 vgrb
xota tail jp jn sp sn tp tn up un ga gb gp gn outp outn cmc vbp vcp vdd 0 ota
xtrimdac 0 0 0 0 0 jp jn pd vbp vdd 0 trimdac
xcmfb senp senn cmc p1 p1b p2 p2b rst pd vbn vdd 0 cmfb
cloadp outp 0 5p
cloadn outn 0 5p

* INJECTION
* Voltage and current, differential at the feedback plates, common mode at the
* CMFB sense inputs, at each booster output ahead of the gate quad, and at the
* vgcm buffer's shunt gate; a differential current at the folding nodes for
* the noise bench.
vinjp bp bpx dc 0 ac {dm/2}
vinjn bn bnx dc 0 ac {-dm/2}
iinjp 0 bp dc 0 ac {dmi/2}
iinjn 0 bn dc 0 ac {-dmi/2}
vsenp senp outp dc 0 ac {cm}
vsenn senn outn dc 0 ac {cm}
isenp 0 senp dc 0 ac {cmi/2}
isenn 0 senn dc 0 ac {cmi/2}
ifold jp jn dc 0 ac {fold/2}
vinja gax ga dc 0 ac {boosta}
iinja 0 gax dc 0 ac {boostai}
vinjb gbx gb dc 0 ac {boostb}
iinjb 0 gbx dc 0 ac {boostbi}
vinjg fxg fx dc 0 ac {buffer}
iinjg 0 fxg dc 0 ac {bufferi}

* FIXTURES
lfixp outp fixp {lfix}
rfixp fixp fixp2 {rfix}
vfixp fixp2 0 {vfixp}
lfixn outn fixn {lfix}
rfixn fixn fixn2 {rfix}
vfixn fixn2 0 {vfixn}
lfixc cmc fixc {lfix}
rfixc fixc fixc2 {rfix}
vfixc fixc2 0 {vfixc}
