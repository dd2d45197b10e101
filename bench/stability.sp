* ratchop loop margins, clock held in each phase and in reset
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include held.sp

.control
set wr_singlescale
set wr_vecnames

* SETTLE WITH THE CLOCK RUNNING
tran 50n 200u 0 50n
meas tran settledp avg v(outp) from=160u to=200u
meas tran settledn avg v(outn) from=160u to=200u
meas tran settledc avg v(cmc) from=160u to=200u
meas tran earlierp avg v(outp) from=120u to=160u
meas tran earliern avg v(outn) from=120u to=160u
let drift_mv = 1e3*abs(settledp+settledn-earlierp-earliern)/2
print drift_mv
let settled_cm = (settledp+settledn)/2
set settled_cm = "$&settled_cm"
* The fixtures are 1 uH in the transient and 1 TH in the held runs. A large
* inductor behind the open resistor leaves a floating node that stalls the
* transient at a clock edge (1 H still did at ss_n40C_1v62), and 1 MH would
* resonate with the output and cmc capacitance near 30 and 100 Hz.
alterparam vfixp = $&settledp
alterparam vfixn = $&settledn
alterparam vfixc = $&settledc
alterparam rfix = 1
alterparam lfix = 1e12

* HELD PHASES
foreach phase 1 2
  if $phase eq 1
    alterparam ck0 = 1
  else
    alterparam ck0 = 0
  end

  * operating point
  alterparam dm = 1
  alterparam cm = 0
  reset
  op
  let cm_shift_mv = 1e3*abs(v(outp)/2+v(outn)/2-$settled_cm)
  let fixp = abs(i(vfixp))
  let fixn = abs(i(vfixn))
  let fixture_na = 1e9*(fixp+fixn+abs(fixp-fixn))/2
  let sat_margin_mv = 1e3
  foreach device xota.xtail.msky130_fd_pr__pfet_01v8 xota.xsrcp.msky130_fd_pr__pfet_01v8 xota.xsrcn.msky130_fd_pr__pfet_01v8 xota.xcaspp.msky130_fd_pr__pfet_01v8 xota.xcaspn.msky130_fd_pr__pfet_01v8 xota.xsinkp.msky130_fd_pr__nfet_01v8 xota.xsinkn.msky130_fd_pr__nfet_01v8 xota.xcasnp.msky130_fd_pr__nfet_01v8 xota.xcasnn.msky130_fd_pr__nfet_01v8 xota.xboostp.msky130_fd_pr__nfet_01v8_lvt xota.xboostn.msky130_fd_pr__nfet_01v8_lvt
    let margin = 1e3*(abs(@m.{$device}[vds]) - abs(@m.{$device}[vdsat]))
    if margin lt sat_margin_mv
      let sat_margin_mv = margin
    end
  end
  * The core may be extracted, flat and renumbered, so the pair is read from its nodes.
  let pair_vsd_mv = 1e3*(v(tail)-v(jp))
  if v(tail)-v(jn) lt v(tail)-v(jp)
    let pair_vsd_mv = 1e3*(v(tail)-v(jn))
  end
  print cm_shift_mv fixture_na sat_margin_mv pair_vsd_mv v(q1) v(q2) v(p1) v(p2) v(f1) v(f2) > op{$phase}.txt

  * differential loop
  ac dec 20 1 100meg
  let loop = -(v(bpx)-v(bnx))/(v(bp)-v(bn))
  let loop_re = real(loop)
  let loop_im = imag(loop)
  wrdata dm{$phase}v.txt loop_re loop_im
  alterparam dm = 0
  alterparam dmi = 1
  reset
  ac dec 20 1 100meg
  let returned = i(vinjp)-i(vinjn)
  let loop = returned/(1-returned)
  let loop_re = real(loop)
  let loop_im = imag(loop)
  wrdata dm{$phase}i.txt loop_re loop_im

  * common-mode loop
  alterparam dmi = 0
  alterparam cm = 1
  reset
  ac dec 20 1 100meg
  let loop = -(v(outp)+v(outn))/(v(senp)+v(senn))
  let loop_re = real(loop)
  let loop_im = imag(loop)
  wrdata cm{$phase}v.txt loop_re loop_im
  alterparam cm = 0
  alterparam cmi = 1
  reset
  ac dec 20 1 100meg
  let returned = i(vsenp)+i(vsenn)
  let loop = returned/(1-returned)
  let loop_re = real(loop)
  let loop_im = imag(loop)
  wrdata cm{$phase}i.txt loop_re loop_im
  alterparam cmi = 0

  * booster loops, broken between each booster and the gate quad
  foreach side a b
    alterparam boost{$side} = 1
    reset
    ac dec 20 10 1g
    let loop = -v(g{$side})/v(g{$side}x)
    let loop_re = real(loop)
    let loop_im = imag(loop)
    wrdata boost{$side}{$phase}v.txt loop_re loop_im
    alterparam boost{$side} = 0
    alterparam boost{$side}i = 1
    reset
    ac dec 20 10 1g
    let returned = i(vinj{$side})
    let loop = returned/(1-returned)
    let loop_re = real(loop)
    let loop_im = imag(loop)
    wrdata boost{$side}{$phase}i.txt loop_re loop_im
    alterparam boost{$side}i = 0
  end

  * vgcm buffer, loaded by the Rb strings
  alterparam buffer = 1
  reset
  ac dec 20 10 1g
  let loop = -v(fx)/v(fxg)
  let loop_re = real(loop)
  let loop_im = imag(loop)
  wrdata buffer{$phase}v.txt loop_re loop_im
  alterparam buffer = 0
  alterparam bufferi = 1
  reset
  ac dec 20 10 1g
  let returned = i(vinjg)
  let loop = returned/(1-returned)
  let loop_re = real(loop)
  let loop_im = imag(loop)
  wrdata buffer{$phase}i.txt loop_re loop_im
  alterparam bufferi = 0
end

* HELD RESET
* In reset every node has a DC path, so the fixtures are opened. The reset
* switches hang the virtual grounds, with the input capacitors behind them,
* on vgcm.
alterparam ck0 = 0
alterparam rst0 = 1
alterparam rfix = 1e15
alterparam buffer = 1
reset
op
print v(rst) v(vgcm) v(vgp) v(vgn) v(fx) v(q1) v(q2) > opreset.txt
ac dec 20 10 1g
let loop = -v(fx)/v(fxg)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata buffer0v.txt loop_re loop_im
alterparam buffer = 0
alterparam bufferi = 1
reset
ac dec 20 10 1g
let returned = i(vinjg)
let loop = returned/(1-returned)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata buffer0i.txt loop_re loop_im
.endc
.end
