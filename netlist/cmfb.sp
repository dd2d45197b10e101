.subckt cmfb outp outn cmc p1 p1b p2 p2b rst pd vbn vdd vss
* LOCAL INVERTERS
xipdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xipdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xirsp rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xirsn rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* VDD/2 REFERENCE
* Two matched 180 kOhm xhigh_po halves, 5 uA at 1.8 V. The header and footer
* open the divider in power-down.
xhead vtop pd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrtop vtop vref vss sky130_fd_pr__res_xhigh_po w=0.69 l=62 $ about 180 kOhm
xrbot vref vbot vss sky130_fd_pr__res_xhigh_po w=0.69 l=62
xfoot vbot pdb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF against the refresh kicks

* SENSE CAPACITORS
* 400 fF a side against about 1.9 pF of sink gates on cmc.
xcsp1 cmc outp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsp2 cmc outp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsp3 cmc outp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsp4 cmc outp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsn1 cmc outn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsn2 cmc outn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsn3 cmc outn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsn4 cmc outn sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* REFRESH CAPACITORS
* One 100 fF unit per side and phase. Set a charges between vref and vbn in p1 and
* joins the sense capacitors in p2; set b does the opposite.
xcrap crapc crapo sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcran cranc crano sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcrbp crbpc crbpo sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcrbn crbnc crbno sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* REFRESH SWITCHES, SET A
xa1n crapo p1 vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xa1p crapo p1b vref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xa2n crapc p1 vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xa2p crapc p1b vbn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xa3n crano p1 vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xa3p crano p1b vref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xa4n cranc p1 vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xa4p cranc p1b vbn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xa5n crapo p2 outp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xa5p crapo p2b outp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xa6n crapc p2 cmc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xa6p crapc p2b cmc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xa7n crano p2 outn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xa7p crano p2b outn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xa8n cranc p2 cmc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xa8p cranc p2b cmc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* REFRESH SWITCHES, SET B
xb1n crbpo p2 vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb1p crbpo p2b vref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb2n crbpc p2 vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb2p crbpc p2b vbn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb3n crbno p2 vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb3p crbno p2b vref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb4n crbnc p2 vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb4p crbnc p2b vbn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb5n crbpo p1 outp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb5p crbpo p1b outp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb6n crbpc p1 cmc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb6p crbpc p1b cmc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb7n crbno p1 outn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb7p crbno p1b outn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb8n crbnc p1 cmc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb8p crbnc p1b cmc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* RESET
* While rst is high the outputs sit at vref and cmc at vbn, so the sense
* capacitors hold their working charge when the clock starts. The refresh
* capacitors are charged by p2 and p1 as left static during reset.
xr1n outp rst vref vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1p outp rstb vref vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr2n outn rst vref vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr2p outn rstb vref vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr3n cmc rst vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr3p cmc rstb vbn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* RESET DIVIDER
* The sinks sit at vbn in reset, some mV off their working gate voltage, so the
* OTA drives a common-mode current that the 90 kOhm divider alone let lift the
* outputs by 0.7 V at ff_85C_1v98_rchigh. The sense capacitors kept that at
* release and the refresh took it out at 0.64 a period, which set the start-up.
* 20 kOhm halves, on in reset only (about 50 uA), hold it near 40 mV.
xrdp1 rd1 pd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* xrdp2 is off after release with VDD/2 across it. At L = 0.15 it leaked 19 nA
* into vref at ff_85C_1v98; at L = 0.35 and twice the width it leaks under 1 pA
* with the same on-resistance.
xrdp2 rd2 rstb rd1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrdrt rd2 vref vss sky130_fd_pr__res_high_po w=0.35 l=20 $ about 20 kOhm
xrdrb vref rd3 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrdn1 rd3 rst rd4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrdn2 rd4 pdb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* POWER-DOWN CLAMP
xpdc cmc pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends cmfb
