.include ../netlist/ratchop.sp

.param vdd=1.8 vodc=0

* SUPPLY
vdd vdd 0 {vdd}

* DRIVES
* Zero sources that the runs give an AC magnitude of 1 in turn, each one
* driving a pair of terminals apart (d) or together (c).
vacind acind 0 dc 0 ac 0
vacinc acinc 0 dc 0 ac 0
vacvgd acvgd 0 dc 0 ac 0
vacvgc acvgc 0 dc 0 ac 0
vacoutd acoutd 0 dc 0 ac 0

* INPUTS AT MID-RAIL
* icm moves the common mode for the input chopper's injection.
binp inpf 0 v = {vdd/2} + v(icm) + v(acinc) + v(acind)/2
vminp inpf inp 0
binn innf 0 v = {vdd/2} + v(icm) + v(acinc) - v(acind)/2
vminn innf inn 0

* VIRTUAL GROUNDS AT VGCM
* Held by sources, so the OTA's own transconductance, output admittance and
* noise are read with no loop around them. Rb then carries no current.
bvgp vgpf 0 v = v(xdut.xvgbias.vgcm) + v(acvgc) + v(acvgd)/2
vmvgp vgpf xdut.vgp 0
bvgn vgnf 0 v = v(xdut.xvgbias.vgcm) + v(acvgc) - v(acvgd)/2
vmvgn vgnf xdut.vgn 0

* OUTPUTS
* Held at mid-rail, or apart by vodc for the linearity record, with the
* harness's 5 pF loads.
bop opf 0 v = {vdd/2 + vodc/2} + v(acoutd)/2
vop outp opf 0
bon onf 0 v = {vdd/2 - vodc/2} - v(acoutd)/2
von outn onf 0
cloadp outp 0 5p
cloadn outn 0 5p

* MACRO
* The instance matches the harness, so every device draws the mismatch of the
* whole-circuit runs.
xdut vdd 0 inp inn outp outn clk en t0 t1 t2 t3 t4 ratchop
