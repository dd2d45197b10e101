.subckt inpair vgp vgn tail jp jn vdd
* INPUT PAIR
* 30 uA each near weak inversion, gm about 500 uS (LVT PMOS gm/Id tops out
* near 17 here, so the current sets gm). At W*L of 720 um^2 the kit's
* mismatch gives a threshold sigma near 0.39 mV a device, about 80% of the
* offset current that the DAC must trim. LVT devices and the bulk on the tail
* leave the tail 0.5 V of headroom at 1.62 V and -40 C, where the standard
* PMOS would need a source-gate voltage near 1.2 V.
xm1 jp vgp tail tail sky130_fd_pr__pfet_01v8_lvt w=480 l=1.5 nf=24 ad=75.4 as=75.4 pd=527.54 ps=527.54 $ 20 um fingers
xm2 jn vgn tail tail sky130_fd_pr__pfet_01v8_lvt w=480 l=1.5 nf=24 ad=75.4 as=75.4 pd=527.54 ps=527.54

* DUMMIES
* Off devices at both ends of the array keep the edge fingers matched.
xd1 tail vdd tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=1.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xd2 tail vdd tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=1.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends inpair
