* ratchop model parameters, held-phase operating point, terminal .ac runs and .noise
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include ../netlist/ratchop.sp

.param vdd=1.8 vodc=0 rarm=500

* SUPPLY
vdd vdd 0 {vdd}
ven en 0 0
vclk clk 0 0

* DRIVES
* Every terminal drive is a zero source that the runs below give an AC
* magnitude of 1 in turn. acd drives the virtual grounds differentially and is
* the input of the noise run.
vacinp acinp 0 dc 0 ac 0
vacinn acinn 0 dc 0 ac 0
vacvgp acvgp 0 dc 0 ac 0
vacvgn acvgn 0 dc 0 ac 0
vacoutp acoutp 0 dc 0 ac 0
vacoutn acoutn 0 dc 0 ac 0
vacd acd 0 dc 0 ac 0

* INPUTS AT MID-RAIL
binp inpf 0 v = {vdd/2} + v(acinp)
vminp inpf inp 0
binn innf 0 v = {vdd/2} + v(acinn)
vminn innf inn 0

* VIRTUAL GROUNDS AT VGCM
* Held by sources, so the OTA's own transconductance, output admittance and
* noise are read with no loop around them. Rb then carries no current.
bvgp vgpf 0 v = v(xdut.xvgbias.vgcm) + v(acvgp) + v(acd)/2
vmvgp vgpf xdut.vgp 0
bvgn vgnf 0 v = v(xdut.xvgbias.vgcm) + v(acvgn) - v(acd)/2
vmvgn vgnf xdut.vgn 0

* OUTPUTS
* Held at mid-rail, or apart by vodc for the linearity record, with the
* harness's 5 pF loads.
bop opf 0 v = {vdd/2 + vodc/2} + v(acoutp)
vop outp opf 0
bon onf 0 v = {vdd/2 - vodc/2} + v(acoutn)
von outn onf 0
cloadp outp 0 5p
cloadn outn 0 5p
bnout nout 0 v = i(vop) - i(von)

* CASES
* Every chopper held in phase 1 at codes 0 and +15, then in phase 2 at +15
* and 0. Each point needs gmin stepping, about 2 s.
vcase case 0 0
bphase phase 0 v = v(case) > 1.5 ? 1 : 0
bmag mag 0 v = v(case) > 0.5 && v(case) < 2.5 ? 1 : 0
bt0 t0 0 v = v(mag)*v(vdd)
bt1 t1 0 v = v(mag)*v(vdd)
bt2 t2 0 v = v(mag)*v(vdd)
bt3 t3 0 v = v(mag)*v(vdd)
vt4 t4 0 0

* MACRO
* The instance matches the harness, so every device draws the mismatch of the
* whole-circuit runs.
xdut vdd 0 inp inn outp outn clk en t0 t1 t2 t3 t4 ratchop

* HELD STATE
* EN low clears the logic. These sources overdrive its outputs and the clock
* drivers: enabled, reset released, every chopper in the phase of the case.
vpd xdut.pd 0 0
vrst xdut.rst 0 0
bq1 xdut.q1 0 v = (1 - v(phase))*v(vdd)
bq1b xdut.q1b 0 v = v(phase)*v(vdd)
bq2 xdut.q2 0 v = v(phase)*v(vdd)
bq2b xdut.q2b 0 v = (1 - v(phase))*v(vdd)
bp1 xdut.p1 0 v = (1 - v(phase))*v(vdd)
bp1b xdut.p1b 0 v = v(phase)*v(vdd)
bp2 xdut.p2 0 v = v(phase)*v(vdd)
bp2b xdut.p2b 0 v = (1 - v(phase))*v(vdd)
bf1 xdut.f1 0 v = (1 - v(phase))*v(vdd)
bf1b xdut.f1b 0 v = v(phase)*v(vdd)
bf2 xdut.f2 0 v = v(phase)*v(vdd)
bf2b xdut.f2b 0 v = (1 - v(phase))*v(vdd)

* COMMON-MODE LOOP
* Stands in for the CMFB, which has no DC path, and sets cmc for zero
* common-mode current into the output sources. The tanh bounds cmc while the
* first point converges; the gain at zero is 1 V/uA.
bcmc xdut.cmc 0 v = 0.75 + 0.2*tanh(5e6*(i(vop)+i(von)))

.control
save all @m.xdut.xota.xtail.msky130_fd_pr__pfet_01v8[id]

* OFFSET CURRENT AND DAC STEP
dc vcase 0 3 1
let idiff = 1e9*(i(vop)-i(von))
let idiff1_zero_na = idiff[0]
let idiff1_plus_na = idiff[1]
let idiff2_plus_na = idiff[2]
let idiff2_zero_na = idiff[3]
let icm_max_na = vecmax(abs(1e9*(i(vop)+i(von))))
let cmc_v = v(xdut.cmc)[0]
let vbn_v = v(xdut.vbn)[0]
let tail_min_ua = vecmin(abs(1e6*@m.xdut.xota.xtail.msky130_fd_pr__pfet_01v8[id]))
let source_dvt_uv = 1e6*(@m.xdut.xota.xsrcp.msky130_fd_pr__pfet_01v8[delvto] - @m.xdut.xota.xsrcn.msky130_fd_pr__pfet_01v8[delvto])
print idiff1_zero_na idiff1_plus_na idiff2_plus_na idiff2_zero_na icm_max_na tail_min_ua source_dvt_uv cmc_v vbn_v

* TERMINAL RUNS
* One drive at a time in each phase at code 0, then both virtual grounds
* together for the common-mode conversion.
set wr_singlescale
set wr_vecnames
foreach case 0 3
  alter vcase dc = $case
  foreach drive inp inn vgp vgn outp outn
    alter @vac{$drive}[acmag] = 1
    ac dec 10 10 100k
    wrdata ac_{$case}_{$drive}.txt i(vop) i(von) i(vminp) i(vminn) i(vmvgp) i(vmvgn) v(inp) v(inn) v(xdut.ap) v(xdut.an) v(outp) v(outn) v(xdut.xcaps.bfp) v(xdut.xcaps.bfn)
    alter @vac{$drive}[acmag] = 0
  end
  alter @vacvgp[acmag] = 1
  alter @vacvgn[acmag] = 1
  ac dec 10 10 100k
  wrdata ac_{$case}_cm.txt i(vop) i(von) i(vminp) i(vminn) i(vmvgp) i(vmvgn) v(inp) v(inn) v(xdut.ap) v(xdut.an) v(outp) v(outn) v(xdut.xcaps.bfp) v(xdut.xcaps.bfn)
  alter @vacvgp[acmag] = 0
  alter @vacvgn[acmag] = 0

  * one-phase noise of the OTA and core, as differential output current
  noise v(nout) vacd dec 10 10 1meg 1
  setplot previous
  wrdata noise_{$case}.txt all
end
.endc
.end
