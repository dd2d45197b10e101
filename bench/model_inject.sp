* ratchop input chopper injection, input current against input common mode
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include model_fixture.sp

.param dcm=0.2 vcmc=0.72
.csparam dcm_v={dcm}

* CLOCK AND CODE
* The logic is held cleared, and its outputs are overdriven as in the held
* decks: enabled, reset released, and the gated clock running from 2.5 us with
* 2 ns edges, so the clock generator drives every chopper as in operation
* while the virtual grounds and the outputs stay held. cmc is held at its
* value in the held phase, since a loop through the held outputs would have
* no capacitance in it. Code 0.
ven en 0 0
vclk clk 0 0
vpd xdut.pd 0 0
vrst xdut.rst 0 0
vcmc xdut.cmc 0 {vcmc}
vck xdut.ck 0 pulse(0 {vdd} 2.5u 2n 2n {5u-2n} 10u)
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0

* COMMON MODE
* dcm below mid-rail, then above it from 25 us.
vicm icm 0 pwl(0 {-dcm} 25u {-dcm} 26u {dcm})

.control
tran 50n 42.5u 0 50n
meas tran ip_low avg i(vminp) from=12.5u to=22.5u
meas tran in_low avg i(vminn) from=12.5u to=22.5u
meas tran ip_high avg i(vminp) from=32.5u to=42.5u
meas tran in_high avg i(vminn) from=32.5u to=42.5u
let injection_na_per_v = 1e9*((ip_high - in_high) - (ip_low - in_low))/(2*dcm_v)
print injection_na_per_v ip_low in_low ip_high in_high > inject.txt
.endc
.end
