* input_stage: resistively loaded NMOS pair

.subckt input_stage inp inn outp outn ib vdd vss

* tail, 128x the reference
* The W=4 diode and a W=512 tail keep the tail's saturation voltage low enough for
* 130 mV of margin at ss_hot_rlow with the input at 1.1 V.
XMB ib ib vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT tail ib vss vss sky130_fd_pr__nfet_01v8 W=512 L=0.5 nf=64 ad=74.24 as=76.56 pd=530.6 ps=547.1 ; 3.2 mA

* input pair
* gm of about 20 mS a device at ss_hot keeps the pair's own noise near 2 nV/rtHz and the
* stage gain near 13 dB, so the first gain cell adds little noise behind it.
XM1A outn inp tail vss sky130_fd_pr__nfet_01v8_lvt W=120 L=0.15 nf=20 ad=17.4 as=19.14 pd=125.8 ps=138.4 ; lvt leaves the tail room at a 1.1 V input, ss_cold
XM1B outp inn tail vss sky130_fd_pr__nfet_01v8_lvt W=120 L=0.15 nf=20 ad=17.4 as=19.14 pd=125.8 ps=138.4

* loads, four units each: 1.6 mA drops 0.4 units-mA, as before
XRLA1 vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRLA2 vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRLA3 vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRLA4 vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRLB1 vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRLB2 vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRLB3 vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRLB4 vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=3.2

* wire loads
CWA outn vss 6f
CWB outp vss 6f
CWT tail vss 4f
.ends input_stage
