* ratchop untrimmed offset and pre-trim ripple, inputs shorted, code 0
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include harness.sp

.control
set wr_singlescale
set wr_vecnames
tran 50n 260u 0 200n
let vod = v(outp)-v(outn)
wrdata wave.txt vod
.endc
.end
