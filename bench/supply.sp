* ratchop supply current, enabled, clock running
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include harness.sp

.control
tran 50n 150u 0 $&tmax
meas tran iavg avg i(vdd) from=100u to=150u
let idd_ua = -iavg*1e6
print idd_ua
.endc
.end
