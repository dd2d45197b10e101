* ratchop power-down current, EN low, clock running
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include harness.sp
.param ten=1

.control
tran 50n 60u 0 $&tmax
meas tran iavg avg i(vdd) from=20u to=60u
let ipd_ua = -iavg*1e6
print ipd_ua
.endc
.end
