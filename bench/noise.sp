* ratchop input-referred noise, chopped estimate from .noise in a held phase
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include held.sp

.control
set wr_singlescale
set wr_vecnames

* SETTLE WITH THE CLOCK RUNNING
tran 50n 200u 0 100n
meas tran settledp avg v(outp) from=160u to=200u
meas tran settledn avg v(outn) from=160u to=200u
meas tran settledc avg v(cmc) from=160u to=200u
meas tran vdd_level avg v(vdd) from=160u to=200u
alterparam vfixp = $&settledp
alterparam vfixn = $&settledn
alterparam vfixc = $&settledc
alterparam rfix = 1
alterparam ck0 = $&vdd_level
alterparam nin = 1

* PHASE 1 HELD
reset
noise v(outp,outn) vnin dec 20 10 2meg 1
setplot noise1
display
.endc
.end
