* ratchop full-scale output, 4 mV at 1 kHz, from enable
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include harness.sp
.param vin=4m

.control
set wr_singlescale
set wr_vecnames
tran 50n 1.2m 0 $&tmax
let vod = v(outp)-v(outn)
let rst = v(xdut.rst)
let ck = v(xdut.ck)
let go = (v(en) + v(xdut.rdy) - abs(v(en) - v(xdut.rdy)))/2
wrdata wave.txt vod rst ck go
.endc
.end
