* ratchop start-up from enable, +-4 mV DC, enable in either clock phase
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include harness.sp

.control
set wr_singlescale
set wr_vecnames
let case = 0
foreach input 4m -4m
  foreach enable 1u 5u
    alterparam vdc = $input
    alterparam ten = $enable
    reset
    tran 50n 320u 0 $&tmax
    let vod = v(outp)-v(outn)
    let rst = v(xdut.rst)
    let ck = v(xdut.ck)
    let go = (v(en) + v(xdut.rdy) - abs(v(en) - v(xdut.rdy)))/2
    wrdata case{$&case}.txt vod rst ck go
    let case = case + 1
  end
end
.endc
.end
