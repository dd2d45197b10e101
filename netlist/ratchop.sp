.include chop_in.sp
.include chop_fold.sp
.include chop_fb.sp
.include inpair.sp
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

* INPUT AND FEEDBACK NETWORK
xchop_in INP INN ap an q1 q1b q2 q2b VDD VSS chop_in
xcaps ap an bp bn vgp vgn OUTP OUTN VSS caps
xvgbias vgp vgn rst pd vbp VDD VSS vgbias
xchop_fb OUTP OUTN bp bn p1 p1b p2 p2b VDD VSS chop_fb

* OTA
xinpair vgp vgn tail jp jn VDD inpair
xota tail jp jn sp sn tp tn up un ga gb gp gn OUTP OUTN cmc vbp vcp VDD VSS ota
xchop_fold jp jn sp sn tp tn up un ga gb gp gn f1 f1b f2 f2b VDD VSS chop_fold
xtrimdac TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 jp jn pd vbp VDD VSS trimdac
xcmfb OUTP OUTN cmc p1 p1b p2 p2b rst pd vbn VDD VSS cmfb
.ends ratchop
