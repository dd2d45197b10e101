* ratchop untrimmed offset and pre-trim ripple, inputs shorted, code 0
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include harness.sp

.control
set wr_singlescale
set wr_vecnames
tran 50n 205u 0 $&tmax
let vod = v(outp)-v(outn)
let rst = v(xdut.rst)
let ck = v(xdut.ck)
let go = (v(en) + v(xdut.rdy) - abs(v(en) - v(xdut.rdy)))/2
wrdata wave.txt vod rst ck go
.endc
.end
