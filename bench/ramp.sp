* ratchop power-up with EN tied high: supply ramp, then the clock, 4 mV DC input
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../netlist/ratchop.sp

.param vdd=1.8 tramp=100u per=10u tclk=112.5u vdc=4m

* SUPPLY RAMP
vdd vdd 0 pwl(0 0 {tramp} {vdd})

* BRIDGE
* Its common mode follows the supply, as a ratiometric bridge does.
ecm cm 0 vdd 0 0.5
vbrp brp cm {vdc/2}
vbrn brn cm {-vdc/2}
rbrp brp inp 500
rbrn brn inn 500

* ENABLE AND CLOCK
* EN is tied to the supply. The clock starts once the supply is up, as a
* microcontroller's clock would.
ren vdd en 100
* Edge times on a 2^-40 s grid, as in the shared fixture
.param tedge=2n tgrid=9.094947017729282e-13
.func snap(t) {floor(t/tgrid+0.5)*tgrid}
vclk clks 0 pulse(0 {vdd} {snap(tclk)} {snap(tedge)} {snap(tedge)} {snap(per/2)-snap(tedge)} {snap(per)})
rclk clks clk 100

* TRIM PINS AT CODE 0
vt t0 0 0

* LOADS
cloadp outp 0 5p
cloadn outn 0 5p

xdut vdd 0 inp inn outp outn clk en t0 t0 t0 t0 t0 ratchop

.control
set wr_singlescale
set wr_vecnames
save outp outn xdut.rst xdut.rdy xdut.vgp xdut.vgn vdd
tran 50n 450u 0 200n uic
let vod = v(outp)-v(outn)
wrdata wave.txt vod
meas tran rst_at_ramp_end find v(xdut.rst) at=100u
meas tran t_rdy when v(xdut.rdy)=0.81 rise=1
meas tran t_release when v(xdut.rst)=0.81 fall=1
meas tran vgp_min min v(xdut.vgp) from=0 to=450u
meas tran vod_final avg vod from=400u to=450u
.endc
.end
