.include chop_in.sp
.include chop_fold.sp
.include chop_fb.sp
.include inpair.sp

.subckt core inp inn ap an vgp vgn tail jp jn sp sn tp tn up un ga gb gp gn outp outn bp bn
+ q1 q1b q2 q2b p1 p1b p2 p2b f1 f1b f2 f2b vdd vss
xchop_in inp inn ap an q1 q1b q2 q2b vdd vss chop_in
xinpair vgp vgn tail jp jn vdd inpair
xchop_fold jp jn sp sn tp tn up un ga gb gp gn f1 f1b f2 f2b vdd vss chop_fold
xchop_fb outp outn bp bn p1 p1b p2 p2b vdd vss chop_fb
.ends core
