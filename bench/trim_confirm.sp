* ratchop ripple after trim, inputs shorted, code held from the trim condition
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include harness.sp

.control
set wr_singlescale
set wr_vecnames
tran 50n 203u 0 $&tmax
let vod = v(outp)-v(outn)
let rst = v(xdut.rst)
let ck = v(xdut.ck)
let go = (v(en) + v(xdut.rdy) - abs(v(en) - v(xdut.rdy)))/2
wrdata confirm.txt vod rst ck go
meas tran supply avg v(vdd) from=100u to=200u
let source_dvt_uv = 1e6*(@m.xdut.xota.xsrcp.msky130_fd_pr__pfet_01v8[delvto] - @m.xdut.xota.xsrcn.msky130_fd_pr__pfet_01v8[delvto])
print source_dvt_uv
.endc
.end
