* ratchop ripple parameters, held-phase offset current, DAC step and output node
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include model_held.sp

.control
save all @m.xdut.xota.xtail.msky130_fd_pr__pfet_01v8[id]

* OFFSET CURRENT AND DAC STEPS
dc vcase 0 5 1
let idiff = 1e9*(i(vop)-i(von))
let idiff1_zero_na = idiff[0]
let idiff1_plus_na = idiff[1]
let idiff2_plus_na = idiff[2]
let idiff2_zero_na = idiff[3]
let idiff2_minus_na = idiff[4]
let idiff1_minus_na = idiff[5]
let icm_max_na = vecmax(abs(1e9*(i(vop)+i(von))))
let cmc_v = v(xdut.cmc)[0]
let vbn_v = v(xdut.vbn)[0]
let tail_min_ua = vecmin(abs(1e6*@m.xdut.xota.xtail.msky130_fd_pr__pfet_01v8[id]))
let source_dvt_uv = 1e6*(@m.xdut.xota.xsrcp.msky130_fd_pr__pfet_01v8[delvto] - @m.xdut.xota.xsrcn.msky130_fd_pr__pfet_01v8[delvto])
print idiff1_zero_na idiff1_plus_na idiff2_plus_na idiff2_zero_na idiff2_minus_na idiff1_minus_na icm_max_na tail_min_ua source_dvt_uv cmc_v vbn_v

* OUTPUT NODE
* The virtual grounds apart give Ctot, the outputs apart Cout and Cfb.
set wr_singlescale
set wr_vecnames
foreach case 0 3
  alter vcase dc = $case
  foreach drive vgd outd
    alter @vac{$drive}[acmag] = 1
    ac dec 10 10 100k
    wrdata ac_{$case}_{$drive}.txt i(vop) i(von) i(vmvgp) i(vmvgn)
    alter @vac{$drive}[acmag] = 0
  end
end
.endc
.end
