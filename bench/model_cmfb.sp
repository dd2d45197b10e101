* ratchop CMFB refresh load, outputs held apart with the clock running
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../netlist/cmfb.sp
.include ../netlist/clkgen.sp

.param vdd=1.8 vcmc=0.72 vvbn=0.74 split=50m

* SUPPLY AND CLOCK
* 100 Ohm source, 2 ns edges, as in the harness.
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 2.5u 2n 2n {5u-2n} 10u)
rclk clks ck 100
vrst rst 0 0
vpd pd 0 0
xclkgen ck rst q1 q1b q2 q2b p1 p1b p2 p2b f1 f1b f2 f2b vdd 0 clkgen

* HELD NODES
* cmc and vbn at the values of the held-phase operating point.
vop outp 0 {vdd/2 + split/2}
von outn 0 {vdd/2 - split/2}
vcmc cmc 0 {vcmc}
vvbn vbn 0 {vvbn}
xcmfb outp outn cmc p1 p1b p2 p2b rst pd vbn vdd 0 cmfb

.control
* Both signs of the split, so the common-mode refresh current drops out of
* the difference.
foreach sign 1 -1
  alterparam split = {$sign*0.05}
  reset
  tran 50n 102.5u 0 50n
  meas tran ip avg i(vop) from=52.5u to=102.5u
  meas tran in avg i(von) from=52.5u to=102.5u
  let idiff = ip - in
  print idiff > cmfb_{$sign}.txt
end
.endc
.end
