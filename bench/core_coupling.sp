core coupling across the feedback capacitors, bp to vgp and bn to vgn
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../netlist/core.sp
.param vdd=1.8

* BIAS
* Every port sits on a source, so the current into vgp's source under an AC
* swing on bp is the coupling between those two nets alone.
vdd vdd 0 {vdd}
vss vss 0 0
vinp inp 0 {vdd/2}
vinn inn 0 {vdd/2}
vap ap 0 {vdd/2}
van an 0 {vdd/2}
vvgp vgp 0 0.3
vvgn vgn 0 0.3
vtail tail 0 1.1
vjp jp 0 0.3
vjn jn 0 0.3
vsp sp 0 0.3
vsn sn 0 0.3
vtp tp 0 {vdd-0.3}
vtn tn 0 {vdd-0.3}
vup up 0 {vdd-0.3}
vun un 0 {vdd-0.3}
vga ga 0 1.0
vgb gb 0 1.0
vgatep gp 0 1.0
vgaten gn 0 1.0
voutp outp 0 {vdd/2}
voutn outn 0 {vdd/2}
vbp bp 0 {vdd/2} ac 1
vbn bn 0 {vdd/2} ac 0

* PHASES
* Phase 1 of every set is on.
vq1 q1 0 {vdd}
vq1b q1b 0 0
vq2 q2 0 0
vq2b q2b 0 {vdd}
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}
vf1 f1 0 {vdd}
vf1b f1b 0 0
vf2 f2 0 0
vf2b f2b 0 {vdd}

xcore inp inn ap an vgp vgn tail jp jn sp sn tp tn up un ga gb gp gn outp outn bp bn
+ q1 q1b q2 q2b p1 p1b p2 p2b f1 f1b f2 f2b vdd vss core

.control
ac lin 1 1meg 1meg
let cfb_coupling_p_ff = abs(imag(i(vvgp)))/(2*pi*1e6)*1e15
alter vbp acmag=0
alter vbn acmag=1
ac lin 1 1meg 1meg
let cfb_coupling_n_ff = abs(imag(i(vvgn)))/(2*pi*1e6)*1e15
let cfb_coupling_p_ff = ac1.cfb_coupling_p_ff
let cfb_coupling_ff = (cfb_coupling_p_ff + cfb_coupling_n_ff + abs(cfb_coupling_p_ff - cfb_coupling_n_ff))/2
print cfb_coupling_p_ff cfb_coupling_n_ff cfb_coupling_ff
.endc
.end
