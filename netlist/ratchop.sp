.include core.sp
.include ota.sp
.include caps.sp
.include cmfb.sp
.include vgbias.sp
.include bias.sp
.include trimdac.sp
.include clkgen.sp
.include ../build/ctrl/ratchop_ctrl.sp

.subckt ratchop VDD VSS INP INN OUTP OUTN CLK EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
* CONTROL
xctrl CLK EN rdy ck pd rst VDD VSS ratchop_ctrl
xclkgen ck rst q1 q1b q2 q2b p1 p1b p2 p2b f1 f1b f2 f2b VDD VSS clkgen
xbias pd rdy vbp vbn vcp vcn VDD VSS bias $ vcn is left internal, since the NMOS cascodes are regulated

* CORE
* Input pair and the three choppers, drawn as one common-centroid block.
xcore INP INN ap an vgp vgn tail jp jn sp sn tp tn up un ga gb gp gn OUTP OUTN bp bn
+ q1 q1b q2 q2b p1 p1b p2 p2b f1 f1b f2 f2b VDD VSS core

* INPUT AND FEEDBACK NETWORK
xcaps ap an bp bn vgp vgn OUTP OUTN VSS caps
xvgbias vgp vgn rst pd vbp VDD VSS vgbias

* OTA
xota tail jp jn sp sn tp tn up un ga gb gp gn OUTP OUTN cmc vbp vcp VDD VSS ota
xtrimdac TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 jp jn pd vbp VDD VSS trimdac
xcmfb OUTP OUTN cmc p1 p1b p2 p2b rst pd vbn VDD VSS cmfb
.ends ratchop
