ratchop_ctrl clock gate with the clock stopped high
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/ctrl/ratchop_ctrl.sp
.param vdd=1.8

* DRIVE
* The clock runs from 2.5 us and stops high at 52.5 us. EN falls at 55 us,
* while the clock is high, and a second EN pulse at 70 us finds the clock
* still stopped. rdy is high throughout.
vdd vdd 0 {vdd}
vrdy rdy 0 {vdd}
vck cks 0 pwl(0 0 2.5u 0 2.502u {vdd} 7.5u {vdd} 7.502u 0 12.5u 0 12.502u {vdd} 17.5u {vdd} 17.502u 0
+ 22.5u 0 22.502u {vdd} 27.5u {vdd} 27.502u 0 32.5u 0 32.502u {vdd} 37.5u {vdd} 37.502u 0
+ 42.5u 0 42.502u {vdd} 47.5u {vdd} 47.502u 0 52.5u 0 52.502u {vdd})
rck cks clk 100
ven ens 0 pwl(0 0 1u 0 1.002u {vdd} 55u {vdd} 55.002u 0 70u 0 70.002u {vdd} 71u {vdd} 71.002u 0)
ren ens en 100

xdut clk en rdy ck pd rst vdd 0 ratchop_ctrl
cck ck 0 20f
cpd pd 0 20f
crst rst 0 20f

.control
tran 10n 90u 0 10n
meas tran ck_running max v(ck) from=30u to=50u
meas tran ck_disabled_v max v(ck) from=56u to=90u
meas tran rst_disabled min v(rst) from=56u to=90u
let rst_disabled_v = v(vdd)[0] - rst_disabled

* RELEASE SKEW
* rst against ck on the CLK edge that releases the reset, positive when rst falls later
let half = v(vdd)[0]/2
meas tran t_ck_start when v(ck)=$&half rise=1
meas tran t_rst_release when v(rst)=$&half fall=1
let release_skew_ns = 1e9*(t_rst_release - t_ck_start)
print ck_running ck_disabled_v rst_disabled_v release_skew_ns
.endc
.end
