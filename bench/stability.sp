* ratchop loop margins, differential and common mode, clock held in each phase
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

* HELD PHASES
foreach phase 1 2
  if $phase = 1
    alterparam ck0 = $&vdd_level
  else
    alterparam ck0 = 0
  end
  alterparam dm = 1
  alterparam cm = 0
  reset
  op
  let cm_shift_mv = 1e3*abs((v(outp)+v(outn))/2 - (settledp+settledn)/2)
  print cm_shift_mv
  let sat_margin_mv = 1e3
  foreach device xota.xtail.msky130_fd_pr__pfet_01v8 xota.xsrcp.msky130_fd_pr__pfet_01v8 xota.xsrcn.msky130_fd_pr__pfet_01v8 xota.xcaspp.msky130_fd_pr__pfet_01v8 xota.xcaspn.msky130_fd_pr__pfet_01v8 xota.xsinkp.msky130_fd_pr__nfet_01v8 xota.xsinkn.msky130_fd_pr__nfet_01v8 xota.xcasnp.msky130_fd_pr__nfet_01v8 xota.xcasnn.msky130_fd_pr__nfet_01v8 xinpair.xm1.msky130_fd_pr__pfet_01v8_lvt xinpair.xm2.msky130_fd_pr__pfet_01v8_lvt
    let margin = 1e3*(abs(@m.$device[vds]) - abs(@m.$device[vdsat]))
    if margin < sat_margin_mv
      let sat_margin_mv = margin
    end
  end
  print sat_margin_mv
  ac dec 20 1 100meg
  let loop = -(v(bpx)-v(bnx))/(v(bp)-v(bn))
  let loop_re = real(loop)
  let loop_im = imag(loop)
  wrdata dm{$phase}.txt loop_re loop_im
  alterparam dm = 0
  alterparam cm = 1
  reset
  ac dec 20 1 100meg
  let loop = -(v(outp)+v(outn))/(v(senp)+v(senn))
  let loop_re = real(loop)
  let loop_im = imag(loop)
  wrdata cm{$phase}.txt loop_re loop_im
end
.endc
.end
